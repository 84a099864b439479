# NIARA-MIXER

NIARA-MIXER is a 2.44 GHz double-balanced downconversion mixer for the receive path of a 2.4 GHz radio, delivered as a hard macro in IHP SG13G2 (sg13_lv devices at 1.2 V). It converts RF at 2.44 GHz with a 2.42 GHz LO into a 20 MHz IF with about 11.5 dB of conversion gain. The core is an active-load Gilbert cell. PMOS current sources carry its DC current, rppd sense resistors set the load of each IF side, and a common-mode feedback loop holds the IF level at 0.75 VDD. A constant-gm reference with a 4-bit trim sets every current, and a copy of it leaves on the ITEST pin so that the tester can trim each part at 27 C.

```
 RF_P/N --cmim--> RFG --2x50R rppd-- VG_RF <------------+
                   |                                     |            niara_bias
                   v          niara_core                 |        VG_RF VB_LO VB_LOAD
          RF pair (pseudo-diff) --> LO quad --> IFC_P/N -+--> niara_ifbuf --> IF_P/N
 LO_P/N --cmim--> LOG --2x50R rppd-- VB_LO <-------------+        VCM_REF VB_OTA VB_BUF ITEST
                  PMOS loads <-- CMFB OTA <-- rppd sense
 TRIM[3:0] --> niara_ref (beta multiplier, start-up, trim mirror) --IREF 20 uA--> niara_bias
```

## Results

Each figure comes from `signoff run signoff/niara_mixer.toml` as CI runs it through `make test`, in the run whose wall time the note on CI time records, unless the row names another command. The view says what was simulated. In the extracted view the gain, compression and feedthrough benches simulate niara_core as extracted from the drawn layout with its wiring capacitance, beside the schematics of niara_ref, niara_bias and niara_ifbuf. Every bench that holds niara_core simulates its extraction, so the CMFB, noise, trim and start-up figures are taken with the extracted core too. The trim procedure picked code 7 at tt.

| Figure | Value | Limit | View | Run |
|---|---|---|---|---|
| Conversion gain, RF 2.44 GHz to IF 20 MHz, -30 dBm | 11.50 dB | 7 to 13 dB | extracted core | mixer bench at tt |
| Conversion gain, 5 mismatch samples | 11.42 to 11.55 dB | 7 to 13 dB | extracted core | same bench |
| Supply current while mixing | 4.87 mA | at most 8 mA | extracted core | same bench |
| LO-to-IF feedthrough, worst of 5 samples | -62.1 dBc | at most -25 dBc (stretch) | extracted core | same bench |
| IF offset, IF_P less IF_N, nominal and 5 samples | 0.06 mV, 0.42 to 6.85 mV | | extracted core | same bench |
| IF common mode at IF_P and IF_N | 0.38 V | | extracted core | same bench |
| IF common-mode drift across the DFT window | 0.004 mV | at most 2 mV (own row) | extracted core | same bench |
| Input P1dB, interpolated from the last two of four transients | -13.1 dBm | at least -22 dBm | extracted core | compression bench at tt |
| CMFB phase margin, worst of codes 0, 7, 15 and two LO states | 65.1 deg | at least 55 deg | extracted core | cmfb_loop bench at tt |
| CMFB unity-gain frequency | 3.80 to 4.51 MHz | | extracted core | same bench |
| CMFB share of the load current | 20.9 % | | schematic | `make load_currents` at tt, outside CI |
| Start-up, settling after the 10 us ramp, codes 0 and 15 | 0 us | at most 5 us | extracted core | startup bench at tt, ss_cold and ff_hot |
| Trimmed ITEST error at 1.14 and 1.26 V, 10 samples | 2.54 % | at most 5 % | extracted core in the macro | trim bench at tt |
| ITEST change from 1.14 to 1.26 V | 0.38 to 0.43 % | | same | same bench |
| SSB noise figure, static-LO estimate | 17.4 dB | at most 14 dB (stretch) | extracted core | noise bench at tt |
| Area of niara_core | 19549 um2 (124.0 x 157.7 um) | | layout | `signoff run signoff/niara_core.toml` |
| Model conversion gain error | not built | at most 1 dB | | |

At the other locked corners (same run; the trim bench at each corner's process and passives, 27 C):

| Figure | ss_cold (ss, -40 C, 1.14 V) | ff_hot (ff, 85 C, 1.26 V) | Limit | View |
|---|---|---|---|---|
| Trim code picked | 9 | 4 | | extracted core in the macro |
| Conversion gain | 12.37 dB | 10.11 dB | 7 to 13 dB | extracted core |
| Supply current while mixing | 3.51 mA | 5.94 mA | (bound at tt only) | extracted core |
| IF common mode | 0.27 V | 0.49 V | | extracted core |
| IF common-mode drift | 0.025 mV | 0.019 mV | at most 2 mV (own row) | extracted core |
| IF offset, nominal | 0.12 mV | 0.04 mV | | extracted core |
| Input P1dB | -13.3 dBm | -12.0 dBm | at least -22 dBm | extracted core |
| CMFB phase margin, worst | 61.6 deg (code 0) | 69.2 deg | at least 55 deg | extracted core |
| CMFB unity-gain frequency | 3.92 to 5.38 MHz | 3.11 to 3.91 MHz | | extracted core |
| Start-up settling | 0 us | 0 us | at most 5 us | extracted core |
| Trimmed ITEST error, 10 samples | 2.30 % | 2.89 % | at most 5 % | extracted core in the macro |
| ITEST change from 1.14 to 1.26 V | 0.48 to 0.53 % | 0.32 to 0.38 % | | same |
| SSB noise figure, static-LO estimate | 16.6 dB | 18.4 dB | at most 14 dB (stretch) | extracted core |

No limit is missed, though the noise-figure estimate stays 2.6 to 4.4 dB above the 14 dB stretch row after one attempt to lower it (the note on the noise figure). The gain at ss_cold, 12.37 dB, is the row with the least margin. Two budgets of the plan are missed. The ITEST change from 1.14 to 1.26 V reaches 0.53 % with the ss_cold process and passives, against the plan's 0.5 %, and the IF common mode at ss_cold is 0.27 V, under the plan's 0.35 V. The schematic reads 0.1 to 0.2 dB more gain than the extracted core at each corner (the note on the noise figure gives the schematic figures). The crossings are in doc/crossings.rst (`make crossings`). Every row holds there on the extracted core, P1dB included (-15.29 dBm worst, at ff, 85 C, 1.14 V with rppd and cap_cmim at their high end).

Every row at every corner is judged by `signoff run`, and what is not met or not built yet is listed in signoff/pending.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.26 V, -40 to 85 C |
| RF_P, RF_N | input | RF, AC-coupled into a 100 ohm differential termination |
| LO_P, LO_N | input | LO, 0 dBm differential, AC-coupled into a 100 ohm differential termination |
| IF_P, IF_N | output | IF from source followers, each loaded by 1 pF |
| TRIM0 to TRIM3 | input | static trim code, TRIM3 the MSB; a pin at VDD adds its branch |
| ITEST | output | sinks a copy of the trimmed reference, 20.0 uA nominal, with the pin held at 0.6 V |

## Blocks

Each block is one hand-written SPICE subcircuit in circuit/, with the reason for each size beside the device. The sizes come from the gm/ID tables that `make gmid` builds from ngspice sweeps.

| Block | Contents |
|---|---|
| niara_ref | Beta multiplier with an NMOS pair of ratio 4 and an rppd source resistor, low-voltage cascoded PMOS mirror, start-up, and the cascoded 4-bit trim mirror that sources IREF |
| niara_bias | Cascoded IREF input near 0.6 V, the RF replica that sets VG_RF, VB_LO, VCM_REF from an rppd divider at 0.75 VDD, VB_LOAD, VB_OTA, VB_BUF and the ITEST copy |
| niara_gilbert | RF and LO terminations, RF pair with a dummy at each end, switching quad, PMOS loads (fixed and CMFB shares) and the IF filter capacitor in two antiparallel halves |
| niara_cmfb | rppd sense pair and the single-stage OTA, whose dominant pole is the gate capacitance of the CMFB load share |
| niara_core | niara_gilbert and niara_cmfb, drawn by layout/niara_core.py. The CMFB loop leaves it at VCMFB_O (OTA output) and VCMFB_G (CMFB load gates), which niara_mixer joins |
| niara_ifbuf | NMOS source followers with NMOS sinks |
| niara_mixer | the four cap_cmim coupling capacitors and the blocks above |

## Layout

![niara_core as drawn](doc/niara_core.png)

layout/niara_core.py draws niara_core with gdstk. It places the kit's own PCells, drawn one at a time through the klayout module of Python, and joins them with straight wires. The script reads every device size from circuit/niara_gilbert.spice and circuit/niara_cmfb.spice, so `make layout` redraws a changed size, and no GDS is kept in the repository. The drawn core measures 124.0 x 157.7 um and its area is 19549 um2 (the niara_core.area_um2 figure of `signoff run signoff/niara_core.toml`).

From the bottom up, the core is placed as follows:

| Group | Placement |
|---|---|
| MIM capacitors | one row, mirrored about the vertical axis, the termination centres outside and the two IF halves inside |
| RF pair | one interdigitated row of two-finger units, P and N alternating, with a dummy at each end |
| Switching quad | a 2 x 2 common centroid with the LO_P switches on one diagonal and both LO rails in the channel between the two rows |
| Sense resistors | one on each side of the quad, mirrored |
| CMFB OTA | the input pair mirrored about the tail, the PMOS mirror above |
| PMOS loads | sixteen instances in four rows of four in one NWell, the two sides ABBA in each row and the CMFB share on one diagonal pair of corners |

IFC_P and IFC_N run on Metal3 trunks of equal length at 34 um either side of the axis, and VSS runs on the axis. Substrate ties surround the NMOS rows, with a column between the two switch pairs, so that no N+ area lies farther than 20 um from a tie. Every port is labelled on Metal3, VB_OTA on Metal2.

Three checks of the project run on the drawn core besides signoff's own:

| Command | Check |
|---|---|
| `make lvs` | the kit's KLayout LVS deck (run_lvs.py, deep mode) against the circuit files; tools/lvs.py writes the schematic with the kit devices as M, R and C lines, because the deck's reader builds no device from an X line |
| `make rules` | tools/rules.py measures LU.b and the wide-metal spacing rules of the kit on the GDS, prints the worst distance and spacing of each rule with its place, and fails on a violation |
| `make layout-plot` | redraws doc/niara_core.png |

The rule script is not a copy of the kit's deck. On two small layouts built by tests/cases/rule_layouts.py, a 0.22 um gap beside a 0.5 um Metal2 line over a 5 um run (M2.e) and a 0.4 um gap between two 11 um Metal2 lines over a 12 um run (M2.f), the kit's KLayout DRC deck (run_drc.py, maximal rule set) reported no error, and tools/rules.py reported both. Until the deck catches them, the rule script is the only check of these rules on the drawn core.

signoff/niara_core.toml is the configuration of the drawn core alone. It requires zero errors in the kit's KLayout DRC deck and an LVS match, and holds the static IF common mode of the extracted core within 10 mV of VCM_REF (bench/core_static.sp, biased by bench current sources into diode-connected devices at the bias block's currents).

## Trim

The production procedure in niara/trim.py reads ITEST at 27 C and 1.2 V. It sets each bit from the MSB down and keeps it while the reading stays at or below 20.0 uA, then reads the result code and the code above it and keeps the nearer (the lower on a tie). It logs every reading. A missing, non-numeric or out-of-range reading stops it with an error, and so does a final reading more than one step from 20.0 uA. The procedure takes the reading as a function, so the same code drives a meter or ngspice.

## Set-up and use

The project needs ngspice 45 with the IHP SG13G2 kit under $PDK_ROOT, KLayout and a Python that carries its klayout module (named by PYTHON_EXE), gdstk 1.0.3 in that Python and in python3, numpy and pytest, and the sign-off command `signoff`. Only the last line SIGNOFF PASS of `signoff run` means that the design is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending.

Run the main job, the trim and then a whole-macro transient at tt that prints the results:

    make mixer

Run the tests, which are the Python tests, `make layout`, `make rules` and `make lvs`, and then `signoff run` on every configuration in signoff/:

    make test

`make gmid` writes the gm/ID tables into build/gmid, and `make crossings` runs each block's shortest bench at the crossings, outside CI. `make mixer`, `make crossings` and every bench that holds niara_core need the drawn core, which `make layout` writes to build/gds/niara_core.gds. The CI entry is .ci/run, which installs what it uses and then runs `make test`.
