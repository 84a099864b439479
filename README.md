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

All figures are from the schematic (no block is drawn yet) with the kit's junction areas and estimated wire loads. Unless a row names another command, each comes from `signoff run signoff/niara_mixer.toml` as CI runs it through `make test` (the run whose time doc/ci_time.rst records). The trim procedure picked code 7 at tt.

| Figure | Value | Limit | Run |
|---|---|---|---|
| Conversion gain, RF 2.44 GHz to IF 20 MHz, -30 dBm | 10.40 dB | 7 to 13 dB | mixer bench at tt, schematic |
| Conversion gain, 5 mismatch samples | 10.33 to 10.46 dB | 7 to 13 dB | same bench |
| Supply current while mixing | 4.56 mA | at most 8 mA | same bench |
| LO-to-IF feedthrough, worst of 5 samples | -58.2 dBc | at most -25 dBc (stretch) | same bench |
| CMFB share of the load current | 18.2 % | | same bench |
| IF common mode at IF_P and IF_N | 0.32 V | | same bench |
| Input P1dB, interpolated from the last two of four transients | -9.29 dBm | at least -22 dBm | compression bench at tt, schematic |
| CMFB phase margin, worst of codes 0, 7, 15 and two LO states | 67.2 deg | at least 55 deg | cmfb_loop bench at tt, schematic |
| CMFB unity-gain frequency | 0.38 to 0.54 MHz | | same bench |
| Start-up, settling after the 10 us ramp, codes 0 and 15 | 0 us | at most 5 us | startup bench at tt, ss_cold and ff_hot, schematic |
| Trimmed ITEST error at 1.14 and 1.26 V, 10 samples | 2.53 % | at most 5 % | trim bench at tt, schematic |
| ITEST change from 1.14 to 1.26 V | 0.38 to 0.43 % | | same bench |
| SSB noise figure, static-LO estimate | 19.6 dB | at most 14 dB (stretch) | noise bench at tt, schematic |
| Model conversion gain error | not built | at most 1 dB | |

At the other locked corners (same run, schematic; the trim bench at each corner's process and passives, 27 C):

| Figure | ss_cold (ss, -40 C, 1.14 V) | ff_hot (ff, 85 C, 1.26 V) | Limit |
|---|---|---|---|
| Trim code picked | 9 | 4 | |
| Conversion gain | 11.17 dB | 9.05 dB | 7 to 13 dB |
| Supply current while mixing | 3.28 mA | 5.58 mA | (bound at tt only) |
| IF common mode | 0.21 V | 0.43 V | |
| Input P1dB | -12.3 dBm | -7.53 dBm | at least -22 dBm |
| CMFB phase margin, worst | 65.3 deg (code 0) | 69.2 deg | at least 55 deg |
| Start-up settling | 0 us | 0 us | at most 5 us |
| Trimmed ITEST error, 10 samples | 2.30 % | 2.88 % | at most 5 % |
| ITEST change from 1.14 to 1.26 V | 0.48 to 0.53 % | 0.32 to 0.38 % | |
| SSB noise figure, static-LO estimate | 18.8 dB | 20.6 dB | at most 14 dB (stretch) |

Four budgets of the plan are missed, though no limit is. The ITEST change from 1.14 to 1.26 V reaches 0.53 % with the ss_cold process and passives, against the plan's 0.5 %. The CMFB loop crosses unity at 0.36 to 0.56 MHz over the locked corners, well below the plan's 3 to 4 MHz; its margin holds. With that slow loop the IF common mode has not settled before the DFT window, as the plan asks: it dips about 20 mV when the LO starts and is still rising 11 mV over the 100 ns window at tt (read from the mixer bench's waveforms of the same run). The gain is read from the differential output. The IF common mode at ss_cold is 0.21 V, under the plan's 0.35 V. The fast, hot, low-supply crossing and the passives against the transistors are in doc/crossings.rst (`make crossings`, schematic); every row holds there, with the lowest gain, 8.61 dB, at ff, 85 C, 1.14 V.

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

`make gmid` writes the gm/ID tables into build/gmid, and `make crossings` runs each block's shortest bench at the crossings, outside CI. The CI entry is .ci/run, which installs what it uses and then runs `make test`.
