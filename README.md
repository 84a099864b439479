# NIARA-MIXER

NIARA-MIXER is a 2.44 GHz double-balanced downconversion mixer for the receive path of a 2.4 GHz radio, delivered as a hard macro in IHP SG13G2 (sg13_lv devices at 1.2 V). It converts RF at 2.44 GHz with a 2.42 GHz LO into a 20 MHz IF with about 10 dB of conversion gain. The core is an active-load Gilbert cell. PMOS current sources carry its DC current, rppd sense resistors set the load of each IF side, and a common-mode feedback loop holds the IF level at 0.75 VDD. A constant-gm reference with a 4-bit trim sets every current, and a copy of it leaves on the ITEST pin so that the tester can trim each part at 27 C.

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

All figures are from the schematic (no block is drawn yet) with the kit's junction areas and estimated wire loads. Each names the command that made it. The trim procedure picked code 6 at tt.

| Figure | Value | Limit | Run |
|---|---|---|---|
| Conversion gain, RF 2.44 GHz to IF 20 MHz, -30 dBm | 10.37 dB | 7 to 13 dB | `signoff sim signoff/niara_mixer.toml mixer --corner tt`, schematic |
| Conversion gain, 5 mismatch samples | 10.37 to 10.48 dB | 7 to 13 dB | same run |
| Supply current while mixing | 4.44 mA | at most 8 mA | same run |
| LO-to-IF feedthrough, worst of 5 samples | -58.4 dBc | at most -25 dBc (stretch) | same run |
| CMFB share of the load current | 18.3 % | | same run |
| Input P1dB, interpolated from the last two of four transients | -9.2 dBm | at least -22 dBm | `signoff sim signoff/niara_mixer.toml compression --corner tt`, schematic |
| CMFB phase margin, worst of codes 0, 6, 15 and two LO states | 67.3 deg | at least 55 deg | `signoff sim signoff/niara_mixer.toml cmfb_loop --corner tt`, schematic |
| Start-up, settling after the 10 us ramp, codes 0 and 15 | 0 us | at most 5 us | `signoff sim signoff/niara_mixer.toml startup --corner ss_cold,ff_hot`, schematic |
| Trimmed ITEST error at 1.14 and 1.26 V, 10 samples | 2.64 % | at most 5 % | `signoff sim signoff/niara_mixer.toml trim --corner tt`, schematic |
| ITEST change from 1.14 to 1.26 V | 0.40 to 0.45 % | | same run |
| SSB noise figure, static-LO estimate | 19.6 dB | at most 14 dB (stretch) | `signoff sim signoff/niara_mixer.toml noise --corner tt`, schematic |
| Model conversion gain error | not built | at most 1 dB | |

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
| niara_gilbert | RF and LO terminations, RF pair, switching quad, PMOS loads (fixed and CMFB shares) and the IF filter capacitor |
| niara_cmfb | rppd sense pair and the single-stage OTA with its compensation capacitor |
| niara_core | niara_gilbert and niara_cmfb, the cell to be drawn |
| niara_ifbuf | NMOS source followers with NMOS sinks |
| niara_mixer | the four cap_cmim coupling capacitors and the blocks above |

## Trim

The production procedure in niara/trim.py reads ITEST at 27 C and 1.2 V. It sets each bit from the MSB down and keeps it while the reading stays at or below 20.0 uA, then reads the result code and the code above it and keeps the nearer (the lower on a tie). It logs every reading. A missing, non-numeric or out-of-range reading stops it with an error, and so does a final reading more than one step from 20.0 uA. The procedure takes the reading as a function, so the same code drives a meter or ngspice.

## Set-up and use

The project needs ngspice 45 with the IHP SG13G2 kit under $PDK_ROOT, Python 3 with numpy and pytest, and the sign-off command `signoff`. Only the last line SIGNOFF PASS of `signoff run` means that the design is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending.

Run the main job, the trim and then a whole-macro transient at tt that prints the results:

    make mixer

Run the tests, which are the Python tests and then `signoff run` on every configuration in signoff/:

    make test

`make gmid` writes the gm/ID tables into build/gmid. The CI entry is .ci/run, which installs what it uses and then runs `make test`.
