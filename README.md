# NIARA-MIXER

NIARA-MIXER is a 2.44 GHz double-balanced downconversion mixer for the receive path of a 2.4 GHz radio, delivered as a hard macro in IHP SG13G2 (sg13_lv devices at 1.2 V). It converts RF at 2.44 GHz with a 2.42 GHz LO into a 20 MHz IF with about 11.3 dB of conversion gain. The core is an active-load Gilbert cell. PMOS current sources carry its DC current, rppd sense resistors set the load of each IF side, and a common-mode feedback loop holds the IF level at 0.75 VDD. A constant-gm reference with a 4-bit trim sets every current, and a copy of it leaves on the ITEST pin so that the tester can trim each part at 27 C. A Verilog-A model of the signal path (model/niara_mixer.va) takes its parameters from block simulations at each corner, and the datasheet (doc/datasheet.md) collects every figure by view and run.

The project is signed off by `signoff`, the sign-off command installed on the machine, which the project needs beside ngspice, KLayout and OpenVAF. Only the last line SIGNOFF PASS of `signoff run` means that a configuration is signed off. The IP holds no logic, because the trim code arrives on four static pins, so there is no logic testbench, OpenROAD flow or logic fault.

```
 RF_P/N --cmim--> RFG --niara_rfterm: 2x50R rppd-- VG_RF <---+
                   |                                          |        niara_bias
                   v          niara_core                      |    VG_RF VB_LO VB_LOAD
          RF pair (pseudo-diff) --> LO quad --> IFC_P/N ------+--> niara_ifbuf --> IF_P/N
 LO_P/N --cmim--> LOG --2x50R rppd-- VB_LO <------------------+    VCM_REF VB_OTA VB_BUF ITEST
                  PMOS loads <-- CMFB OTA <-- rppd sense
 TRIM[3:0] --> niara_ref (beta multiplier, start-up, trim mirror) --IREF 20 uA--> niara_bias
```

## Results

Each figure comes from `signoff run signoff/niara_mixer.toml` as CI runs it through `make test`, in the clean-clone run of commit c13a011 that the note on CI time records (doc/records/ci_c13a011), unless the row names another command. The view says what was simulated. In the merged view every bench simulates niara_core as Magic extracts it from the drawn layout, with its wiring capacitance and its parallel fingers merged (doc/merged_fingers.rst), beside the schematics of niara_ref, niara_bias and niara_ifbuf. The trim procedure picked code 7 at tt.

| Figure | Value | Limit | View | Run |
|---|---|---|---|---|
| Conversion gain, RF 2.44 GHz to IF 20 MHz, -30 dBm | 11.33 dB | 7 to 13 dB | merged extraction | mixer bench at tt |
| Conversion gain, 5 mismatch samples | 11.21 to 11.38 dB | 7 to 13 dB | merged extraction | same bench |
| Supply current while mixing | 4.87 mA | at most 8 mA | merged extraction | same bench |
| LO-to-IF feedthrough, worst of 5 samples | -53.1 dBc | at most -25 dBc (stretch) | merged extraction | same bench |
| IF offset, IF_P less IF_N, nominal and 5 samples | -0.018 mV, -3.64 to 3.72 mV | | merged extraction | same bench |
| IF common mode at IF_P and IF_N | 0.38 V | | merged extraction | same bench |
| IF common-mode drift across the DFT window | 0.003 mV | at most 2 mV (own row) | merged extraction | same bench |
| Input P1dB, the level of the search's transient that reads 1 dB of compression within 0.05 dB (at most four transients) | -13.0 dBm | at least -22 dBm | merged extraction | compression bench at tt |
| Input IIP3, two tones at -34, -30 and -26 dBm | 3.94 dBm (IM3 slope 3.19) | | merged extraction, same layout | the steps of `make iip3` at tt at commit 66e51db (run iip3_66e51db), outside CI |
| CMFB phase margin, worst of codes 0, 7, 15 and two LO states | 64.6 deg | at least 55 deg | merged extraction | cmfb_loop bench at tt |
| CMFB unity-gain frequency | 3.78 to 4.49 MHz | | merged extraction | same bench |
| CMFB share of the load current | 20.9 % | | schematic | `make load_currents` at tt, outside CI |
| Start-up, settling after the 10 us ramp, codes 0 and 15 | 0 us | at most 5 us | merged extraction | startup bench at tt |
| Start-up, ITEST within 1 % for good, before the ramp's end (least of codes 0 and 15) | 1.69 us | | merged extraction | same bench |
| Start-up, IF common mode within 10 mV, after the ramp's end | 0 us | at most 5 us (own row) | merged extraction | same bench |
| ITEST settling to 1 % after 60 mV supply steps, worst of four steps and codes 0 and 15 | 0.018 us | at most 2 us (own row) | merged extraction | supply_step bench at tt |
| ITEST overshoot after those steps | 3.7 % | | merged extraction | same bench |
| Trimmed ITEST error at 1.14 and 1.26 V, 10 samples | 2.54 % | at most 5 % | merged extraction in the macro | trim bench at tt |
| ITEST change from 1.14 to 1.26 V | 0.38 to 0.43 % | | same | same bench |
| SSB noise figure, static-LO estimate F = 2 (S + W) / S + (pi/2)^2 D / S | 14.85 dB | at most 14 dB (stretch) | merged extraction | noise bench at tt |
| RF pair noise referred to the input, at 20 MHz and at 2.44 GHz | 3.26 and 2.38 nV/rtHz | | merged extraction | same bench |
| Static IF common-mode error of the core alone | 1.86 mV | at most 10 mV (own row) | rc extraction of the core | `signoff run signoff/niara_core.toml` at tt, in the same CI run |
| LO termination over its two rppd halves | 1.027 | at most 1.05 (own row) | rc extraction of the core | lo_term bench of the same run |
| Series resistance into the RF and LO gate groups | 2.15 and 1.14 ohm | at most 3 ohm (own rows) | rc extraction of the core | same bench |
| Wiring between the two sense resistors, over one sense rppd | 0.73 % | at most 1 % (own row) | rc extraction of the core | same bench |
| LO input impedance and return loss, 2.42 GHz, LO at its crossing | 99.8 - j15.8 ohm, 22.1 dB | | rc extraction of the core | same bench |
| Area of niara_core | 26501 um2 (125.0 x 212.0 um) | | layout | same run |
| Area of niara_rfterm | 1976 um2 (37.2 x 53.1 um) | | layout | `signoff run signoff/niara_rfterm.toml`, same CI run |
| Return loss of niara_rfterm alone, 100 ohm differential source, 2.44 GHz | 41.3 dB (Zin 101.7 ohm in the CI run of commit d6a6de1) | at least 15 dB (own row) | rc extraction of the termination | `signoff run signoff/niara_rfterm.toml` in the same CI run |
| Return loss at RF_P, RF_N, 2.44 GHz, with the couplers and the RF pair | 12.39 dB | | merged extraction | mixer bench at tt |
| Model conversion gain, -30 dBm | 11.49 dB | 7 to 13 dB (own row) | model | model bench at tt |
| Model conversion gain error against the transistors | 0.16 dB (11.490 against 11.332 dB) | at most 1 dB | model and merged extraction | same bench |
| Model input P1dB | -12.9 dBm (transistors -13.0 dBm) | | model | same bench |
| Model supply current | 4.87 mA (transistors 4.87 mA) | | model | same bench |
| Model gain error with the LO at -6 dBm | 0.10 dB (6.38 against 6.28 dB) | at most 1 dB (own row) | model and merged extraction | model_edges bench at tt |
| Model gain error at RF -14 dBm | 0.20 dB (10.77 against 10.57 dB) | at most 0.5 dB (own row) | model and merged extraction | same bench |
| Model two-tone IIP3 over -34, -30 and -26 dBm | 0.56 dBm (transistors 3.94 dBm, run iip3_66e51db) | | model | same bench |

At the other locked corners (same run; the trim bench at each corner's process and passives, 27 C):

| Figure | ss_cold (ss, -40 C, 1.14 V) | ff_hot (ff, 85 C, 1.26 V) | Limit | View |
|---|---|---|---|---|
| Trim code picked | 9 | 4 | | merged extraction in the macro |
| Conversion gain | 12.14 dB | 9.97 dB | 7 to 13 dB | merged extraction |
| Supply current while mixing | 3.51 mA | 5.94 mA | (bound at tt only) | merged extraction |
| IF common mode | 0.27 V | 0.49 V | | merged extraction |
| IF common-mode drift | 0.033 mV | 0.021 mV | at most 2 mV (own row) | merged extraction |
| IF offset, nominal | -0.031 mV | -0.013 mV | | merged extraction |
| Input P1dB | -13.1 dBm | -11.8 dBm | at least -22 dBm | merged extraction |
| CMFB phase margin, worst | 61.0 deg (code 0) | 68.8 deg (code 0) | at least 55 deg | merged extraction |
| CMFB unity-gain frequency | 3.90 to 5.34 MHz | 3.10 to 3.89 MHz | | merged extraction |
| Start-up settling | 0 us | 0 us | at most 5 us | merged extraction |
| Start-up, ITEST within 1 % before the ramp's end | 1.22 us | 0.79 us | | merged extraction |
| Start-up, IF common-mode settling | 0 us | 0 us | at most 5 us (own row) | merged extraction |
| ITEST settling after 60 mV supply steps | 0.035 us | 0.017 us | at most 2 us (own row) | merged extraction |
| ITEST overshoot after those steps | 5.4 % | 2.4 % | | merged extraction |
| Trimmed ITEST error, 10 samples | 2.30 % | 2.89 % | at most 5 % | merged extraction in the macro |
| ITEST change from 1.14 to 1.26 V | 0.48 to 0.53 % | 0.31 to 0.38 % | | same |
| SSB noise figure, static-LO estimate | 14.09 dB | 15.81 dB | at most 14 dB (stretch) | merged extraction |
| Return loss at RF_P, RF_N | 12.81 dB | 11.62 dB | | merged extraction |
| Return loss of niara_rfterm alone | 26.3 dB | 29.3 dB | at least 15 dB (own row) | rc extraction of the termination |
| Static IF common-mode error of the core alone | 1.61 mV | 2.27 mV | at most 10 mV (own row) | rc extraction of the core |
| LO termination over its two rppd halves | 1.023 | 1.030 | at most 1.05 (own row) | rc extraction of the core |
| Wiring between the two sense resistors, over one sense rppd | 0.67 % | 0.80 % | at most 1 % (own row) | rc extraction of the core |
| LO input impedance and return loss | 107.5 - j18.7 ohm, 20.3 dB | 92.0 - j13.3 ohm, 21.9 dB | | rc extraction of the core |
| Model conversion gain | 12.38 dB | 10.11 dB | 7 to 13 dB (own row) | model |
| Model gain error against the transistors | 0.24 dB | 0.14 dB | (bound at tt only) | model and merged extraction |
| Model input P1dB | -12.8 dBm | -11.6 dBm | | model |
| Model gain error at RF -14 dBm | 0.36 dB | 0.20 dB | at most 0.5 dB (own row) | model and merged extraction |
| Model two-tone IIP3 | 1.26 dBm | 1.52 dBm | | model |
| Input IIP3, two tones at -34, -30 and -26 dBm (`make iip3` at commit f0a436d, outside CI, on the ng merge of the core before its signal nets were redrawn, which read the products about 6 dB high at tt) | 0.34 dBm (slope 3.07) | 1.69 dBm (slope 3.05) | | merged extraction (ng merge) |

No limit is missed, though the noise-figure estimate stays 0.1 to 1.8 dB above the 14 dB stretch row after two recorded attempts at the sizes (the note on the noise figure). The estimate counts the noise of the source and of everything ahead of the switches twice, for the signal band and the image band, and the noise added after the switches once, scaled by (pi/2)^2 against the signal's conversion loss. The earlier form counted the latter twice and gave 17.5 dB at tt. The gain at ss_cold, 12.14 dB, is the row with the least margin. Two budgets of the plan are missed. The ITEST change from 1.14 to 1.26 V reaches 0.53 % with the ss_cold process and passives, against the plan's 0.5 %, and the IF common mode at ss_cold is 0.27 V, under the plan's 0.35 V. The merged netlist keeps each finger as a copy under m, and at tt it reads the gain, P1dB and two-tone products of Magic's own netlist of the same layout (11.3322 dB both, run merge_check_4f77deb, doc/merged_fingers.rst). The whole-macro benches simulate the core's capacitance-only extraction; the wiring resistance, which only the core's own configuration extracts, moved the gain by 0.097 dB in one mixing transient at tt (11.235 dB on the rc extraction against 11.332 dB, run wiring_check_4f77deb) and lowers the core current by 0.9 % in its static bench (doc/dc_paths.rst). The gain at tt moved from 11.47 dB in the CI run of commit 89aeb52 to 11.33 dB. About 0.10 dB of that is the fringe term of the earlier ng merge, which read 11.47 dB where Magic's netlist of the same earlier layout read 11.37 dB (run merge_check_c1f120e); the rest came with the redrawn core, at whose LO and RF gates the model's block runs read 246 and 184 fF, against 179 and 139 fF before. The crossings are in doc/crossings.rst (`make crossings`). Every row held there on Magic's extraction of the core as drawn before its wiring was redrawn, P1dB included (-15.29 dBm worst, at ff, 85 C, 1.14 V with rppd and cap_cmim at their high end). They have not been rerun on the core as drawn now.

The RF termination is the drawn block niara_rfterm, no longer part of niara_gilbert, so that the quadrature pair can share one. doc/termination_move.md (`make termination-move`) sets the clean-clone CI runs before the move (doc/records/before_rfterm_88106e4) and after it (doc/records/after_rfterm_89aeb52) side by side at the three corners. The gain moved by at most 0.0001 dB, P1dB by 0.002 dB, the CMFB margin by 0.09 degree, the noise-figure estimate by 0.001 dB and the model's gain error by 0.0002 dB. The mismatch samples draw anew, because devices left the netlist, so the sample figures moved more (the worst LO-to-IF feedthrough from -53.5 to -52.5 dBc). Every record made outside CI names its commit: the temperature points, the untrimmed gain, the model's block runs and its sweeps were rerun on the core as drawn now (commit c13a011), the two-tone test at tt on the same layout (commit 66e51db), and the reference's drift over temperature, which reads ITEST alone, before the move (commit 898c4c8), on the core as drawn then.

The two-tone test (`make iip3`, doc/iip3.rst) has run at tt on the merged netlist of the core as drawn now, at reltol=1e-7: IIP3 3.94 dBm with an IM3 slope of 3.19 (run iip3_66e51db), and the products at -34 dBm move by 0.04 dB when reltol is a decade tighter. At tt the IIP3 lies 16.9 dB above P1dB. At ss_cold and ff_hot it has not been rerun since the merge was repaired; the earlier ng merge read 0.34 and 1.69 dBm there (commit f0a436d), with its products about 6 dB high at tt. The trimmed ITEST rises by about 50 % from -40 to 85 C (about 4000 ppm/C) at every process corner, because the constant-gm reference holds the transconductance of the core rather than its current. With the code that tt trims at 27 C, the merged extraction reads a gain of 11.48 dB at -40 C and 10.11 dB at 85 C (`make gain-temperature`, run temperature_c13a011), and the model's sweep gives 11.72 and 10.25 dB there (run sweeps_c13a011). The datasheet (doc/datasheet.md) gives these and every other figure by view and run.

Every row at every corner is judged by `signoff run`, and what is not met or not built yet is listed in signoff/pending. In the CI run the three configurations end SIGNOFF PASS, and the four planted faults of niara_mixer and the layout fault of niara_core are caught. Exchanging the Q core's LO wires in the pair reads a phase error of 179.999 degrees. Under the sense-resistor slip the transistors' gain at tt falls to -3.34 dB, and the model, whose parameters come from block runs of the slipped circuit, gives -3.10 to -4.08 dB over the corners (the faults section of niara_mixer.report.json in doc/records/ci_c13a011). The start-up fault reads ref_startup at 20 us at ss_cold. signoff/pending keeps the project's own open item, the noise-figure estimate.

## Quadrature pair

niara_mixer_iq (circuit/niara_mixer_iq.spice) is a second top level for a receiver that takes I and Q from one RF input. One trimmed reference, one bias block and one RF termination serve two cores, and each core has its own LO couplers and IF buffer. The trim is made once, on the pair's one ITEST pin. The bias block's outputs are gate voltages and termination centre taps that carry no DC current, so one block drives both cores unchanged. Both RF pairs hang on the shared RFG nodes, which doubles the gate capacitance that the RF source sees.

```
                        +--> niara_core I <-- LOI_P/N (cmim) --> niara_ifbuf --> IFI_P/N
 RF_P/N --cmim--> RFG --+        ^
             niara_rfterm        |  VG_RF VB_LO VB_LOAD VCM_REF VB_OTA VB_BUF
                        +--> niara_core Q <-- LOQ_P/N (cmim) --> niara_ifbuf --> IFQ_P/N
 TRIM[3:0] --> niara_ref --IREF--> niara_bias --> ITEST
```

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | as niara_mixer |
| RF_P, RF_N | input | RF, AC-coupled into the one 100 ohm differential termination that both RF pairs share |
| LOI_P, LOI_N | input | I LO, 0 dBm differential sine, AC-coupled into its own 100 ohm termination |
| LOQ_P, LOQ_N | input | Q LO, 0 dBm differential sine, 90 degrees behind the I LO, into its own 100 ohm termination |
| IFI_P, IFI_N, IFQ_P, IFQ_N | output | the two IF outputs, each pin loaded by 1 pF |
| TRIM0 to TRIM3, ITEST | input, output | as niara_mixer: one trim and one test pin for both paths |

The iq bench (bench/iq.sp, `python3 -m niara.bench iq`) runs the production trim on the pair (bench/iq_trim.sp), reads ITEST at 1.14 and 1.26 V, and then runs one transient at the corner with the RF at -30 dBm and the two LOs at 0 dBm each in exact quadrature. From a DFT over the last 100 ns it prints the gain of each path, the gain imbalance, the phase of IFQ against IFI less 90 degrees, the image rejection that these two give after an ideal combination of the IF outputs (the combination is not part of the IP), the supply current, each path's IF offset and the return loss at RF_P and RF_N. The image rejection is 10 log((1 + 2 g cos phi + g^2) / (1 - 2 g cos phi + g^2)) for the amplitude ratio g and the phase error phi. It gives 30.0 dB with 0.5 dB and 1.5 degrees together (the small-angle form gives 29.8 dB). The cmfb_loop_iq bench breaks each core's CMFB loop in turn with the other closed, at codes 0, 15 and the picked code, with the broken core's LO at its crossing while the other's is at its peak and the reverse.

Each figure comes from the clean-clone CI run of commit c13a011 (doc/records/ci_c13a011), with both cores as the merged extraction.

| Figure | tt | ss_cold | ff_hot | tt, 5 mismatch samples | Limit |
|---|---|---|---|---|---|
| Trim code picked on the pair | 7 | 9 | 4 | 6 to 7 | |
| Trimmed ITEST error at 1.14 and 1.26 V | 0.76 % | 2.45 % | 2.11 % | 0.53 to 2.58 % | at most 5 % at every corner (own row) |
| Conversion gain, I path | 11.31 dB | 12.11 dB | 9.95 dB | 11.21 to 11.50 dB | 7 to 13 dB at every corner (own row) |
| Conversion gain, Q path | 11.31 dB | 12.11 dB | 9.95 dB | 11.17 to 11.54 dB | 7 to 13 dB at every corner (own row) |
| Gain imbalance, absolute | 0.0004 dB | 0.0004 dB | 0.0002 dB | 0.011 to 0.080 dB | at most 0.5 dB over the samples (own row) |
| Phase error, absolute | 0.0015 deg | 0.0003 deg | 0.0014 deg | 0.09 to 0.36 deg | at most 1.5 deg over the samples, and without mismatch at tt (own rows) |
| Image rejection, ideal combination | 91.4 dB | 93.5 dB | 94.7 dB | 45.1 to 59.9 dB | at least 30 dB over the samples (own row) |
| Supply current of the pair | 9.28 mA | 6.69 mA | 11.33 mA | 8.77 to 10.13 mA | at most 16 mA at tt (own row) |
| IF offset, I path | -0.019 mV | -0.032 mV | -0.013 mV | -7.66 to 5.60 mV | |
| IF offset, Q path | -0.017 mV | -0.031 mV | -0.012 mV | -2.03 to 10.03 mV | |
| RF return loss at RF_P, RF_N, 2.44 GHz | 9.93 dB | 10.13 dB | 9.53 dB | 9.91 to 9.94 dB | |
| CMFB phase margin of each core, the other closed, worst | 67.3 deg | 64.6 deg | 70.2 deg | | at least 55 deg at every corner (own row) |

Without mismatch the two cores are the same netlist, so the nominal imbalance, phase error and image rejection show only the simulator's tolerance, and the samples judge the pair. The nominal IF offset of each path (-0.019 and -0.017 mV at tt) lies within 2 uV of the single mixer's (-0.018 mV), so the other path's LO, which reaches each core through the shared RFG, adds no offset that the bench resolves. Over the samples the offsets (-7.66 to 10.03 mV) spread wider than the single mixer's (-3.64 to 3.72 mV). The pair draws 9.28 mA at tt, 0.46 mA less than two single mixers (2 x 4.87 mA), since one reference and one bias block serve both cores. The return loss at the pins is 9.9 dB against the single mixer's 12.4 dB, because the second RF pair and the longer RFG wiring add capacitance on RFG. The termination alone holds at least 26.3 dB (signoff/niara_rfterm.toml, rc extraction, same CI run). The shared VB_LOAD node carries twice the load-gate capacitance, yet the CMFB margins of the pair lie 1.4 to 3.6 degrees above the single mixer's at the same corners, more than 10 degrees above the 55 degree limit. The planted fault iq_q_lo_swapped exchanges the LO wires of the Q core in the top level, which turns the phase error to 180 degrees, and it is aimed at the nominal phase row so that it reruns one pair transient.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.26 V, -40 to 85 C |
| RF_P, RF_N | input | RF, AC-coupled into a 100 ohm differential termination |
| LO_P, LO_N | input | LO, 0 dBm differential sine, AC-coupled into a 100 ohm differential termination |
| IF_P, IF_N | output | IF from source followers, each loaded by 1 pF |
| TRIM0 to TRIM3 | input | static trim code, TRIM3 the MSB; a pin at VDD adds its branch |
| ITEST | output | sinks a copy of the trimmed reference, 20.0 uA nominal, with the pin held at 0.6 V |

The gain rows are met with a sine LO. A square LO of the same fundamental switches the quad harder and lifts the gain past the 13 dB limit at the slow corner at -40 C and 1.26 V.

## Blocks

Each block is one hand-written SPICE subcircuit in circuit/, with the reason for each size beside the device. The sizes come from the gm/ID tables that `make gmid` builds from ngspice sweeps.

| Block | Contents |
|---|---|
| niara_ref | Beta multiplier with an NMOS pair of ratio 4 and an rppd source resistor, low-voltage cascoded PMOS mirror, start-up, and the cascoded 4-bit trim mirror that sources IREF |
| niara_bias | Cascoded IREF input near 0.6 V, the RF replica that sets VG_RF, VB_LO, VCM_REF from an rppd divider at 0.75 VDD, VB_LOAD, VB_OTA, VB_BUF and the ITEST copy |
| niara_rfterm | the RF termination, two 50 ohm rppd halves from RFG_P and RFG_N to VG_RF and the capacitor that holds VG_RF, drawn by layout/niara_rfterm.py (ports VSS, RFG_P, RFG_N, VG_RF; niara_core and niara_gilbert no longer carry VG_RF) |
| niara_gilbert | LO termination with its centre capacitor in two halves, RF pair with a dummy at each end, switching quad, PMOS loads (fixed and CMFB shares) and the IF filter capacitor in two antiparallel halves |
| niara_cmfb | rppd sense pair and the single-stage OTA, whose dominant pole is the gate capacitance of the CMFB load share |
| niara_core | niara_gilbert and niara_cmfb, drawn by layout/niara_core.py. The CMFB loop leaves it at VCMFB_O (OTA output) and VCMFB_G (CMFB load gates), which niara_mixer joins |
| niara_ifbuf | NMOS source followers with NMOS sinks |
| niara_mixer | the four cap_cmim coupling capacitors and one each of the blocks above |
| niara_mixer_iq | the quadrature pair: one niara_ref, niara_bias and niara_rfterm, two niara_core and two niara_ifbuf, and six couplers |

## Layout

![niara_core as drawn](doc/niara_core.png)

layout/niara_core.py draws niara_core with gdstk. It places the kit's own PCells, drawn one at a time through the klayout module of Python, and joins them with straight wires and via arrays. The script reads every device size from circuit/niara_gilbert.spice and circuit/niara_cmfb.spice, so `make layout` redraws a changed size, and no GDS is kept in the repository. The drawn core measures 125.0 x 212.0 um and its area is 26501 um2 (the niara_core.area_um2 figure of `signoff run signoff/niara_core.toml`).

From the bottom up, the core is placed as follows:

| Group | Placement |
|---|---|
| MIM capacitors | one row, the two halves of the LO termination's centre capacitor on either side of the axis and the two IF halves outside them, each IF half under its own side's trunk |
| IF cross lines | the bottom plate of each IF half crosses to the far side on a 2 um Metal2 line, the two lines between two ground lines |
| LO termination | the two 50 ohm rppd halves lie on their sides on either side of the axis, as in niara_rfterm. Their inner contacts share one Metal1 plate, which drops to both centre-tap capacitors at its middle. Each outer contact rises through via arrays over its whole 10 um height to a 4 um Metal4 feed, which lands on its LO rail in the quad through a pad beside the axis |
| RF pair | one row mirrored about the axis; each half holds ten two-finger units in the order P N N P, a one-finger unit of each device next to the axis, and a dummy at its end; a ground guard lies between the row and RFG_P, as the tie strip lies beside RFG_N |
| Switching quad | each switch in two halves of 11 fingers, two rows of four halves with a dummy at each end, the upper row a half turn of the lower, so that each switch, IF side and LO phase has its centroid at the quad's centre; each row ends in the switch pair on SRC_P, one switch on each IF side, with its drain strips toward the dummy |
| CMFB OTA | the input pair ABBA about its tail, in two-finger units, with a dummy at each end |
| Sense resistors | each drawn as two parallel halves, interdigitated P N N P on the axis above the OTA; SENSE joins their lower contacts on one Metal1 plate that drops onto the OTA's SENSE rail |
| PMOS loads | sixteen instances in four rows of four in one NWell, the two sides in the pattern NPPN, PNNP, PNNP, NPPN from the bottom row and the CMFB share on one diagonal pair of corners |

Diffusion, poly and NWell are mirror images about the axis. The wiring is ordered so that each net of a differential pair has the same neighbours. Each quad row holds its source rails first, a ground shield, its IF rails and an outer ground rail, both pairs in reversed order from row to row, so that every IF stub crosses both source rails and every source net runs beside every IF net over the same lengths. The load rows alternate their rails (IFC_P, IFC_N, VDD and IFC_N, IFC_P, VDD), the RF row swaps its two source rails at the axis, and the IF cross lines run between two ground lines.

Every piece of the DC path is drawn for its current at ff_hot, with via arrays wherever it changes layer, and every source and drain stub stands on as many vias as its rail holds. The RF pair returns into the VSS port on the axis through its 3 um ground rail and a stitched 2.4 um Metal3 strap over it. A 6 um strap carries ground on down the axis between the LO termination's outer stacks to the ground lines, the guards and the capacitors' bottom plates, which draw no current. The loads take VDD from Metal3 trunks at both ends of their rows and from an 8 um strap down the axis, which meet in a 3 um strap across the top. IFC_P and IFC_N run on 3 um Metal3 trunks at 34 um either side of the axis, and each IF port sits where its sense line leaves the trunk, the point whose common mode the CMFB loop holds (doc/failures/sense_tap_common_mode.rst). The table of the DC paths, with each width and via count against the kit's current-density limits, and the effect of the wiring resistance are in doc/dc_paths.rst. Substrate ties surround the NMOS rows, with a column between the two inner halves of the quad, so that no N+ area lies farther than 20 um from a tie. Every port is labelled on Metal3, VB_OTA on Metal2.

Every signal net is drawn for what the simulations of the capacitance-only netlist assume of it: the RF and LO gate rails are 1.2 um wide with their stubs on via pairs, the LO feeds 4 um, the sense path a Metal1 plate, and the IF capacitor plates and sense lines reach their trunks through via arrays. doc/signal_nets.rst (`make signal-nets`) gives the wiring resistance of every signal net from the rc extraction, and the lo_term bench of signoff/niara_core.toml holds the budgets as rows at every corner:

| Row | Figure on the rc extraction | Limit |
|---|---|---|
| lo_term_wiring | the LO termination's differential resistance over that of its two rppd halves as circuit/niara_gilbert.spice sizes them, both read at 1 kHz in the same deck | at most 1.05 |
| rf_gate_series, lo_gate_series | the series resistance from RFG_P or RFG_N (LOG_P or LOG_N) into its gates, each gate loaded by its width, the worse side | at most 3 ohm |
| sense_between | the resistance between the SENSE ends of the IFC_P and IFC_N sense halves, the largest, over one sense rppd | at most 1 % |

The bench also prints the LO input impedance and return loss at 2.42 GHz, driven through 2 x 50 ohm with the LO at its crossing. `make wiring-check` runs one mixing transient at tt on the rc extraction beside one on Magic's capacitance-only netlist, both one device a finger, and records both (doc/dc_paths.rst gives the result).

The project runs these checks on the drawn core besides signoff's own:

| Command | Check |
|---|---|
| `make lvs` | the kit's KLayout LVS deck (run_lvs.py, deep mode) on niara_core and niara_rfterm against the circuit files; tools/lvs.py writes the schematic with the kit devices as M, R and C lines, because the deck's reader builds no device from an X line |
| `make rules` | tools/rules.py measures LU.b and the wide-metal spacing rules of the kit on the GDS, prints the worst distance and spacing of each rule with its place, and fails on a violation |
| `make symmetry` | tools/symmetry.py reads Magic's capacitance-only netlist of the core and prints, for IFC_P/IFC_N, LOG_P/LOG_N, RFG_P/RFG_N and the two quad sources, the total wiring capacitance of each net and its capacitance to every other net; it fails when the two totals of a pair, or the two values of any row, differ by more than 2 % or 1 fF, whichever is larger |
| `make layout-plot` | redraws doc/niara_core.png |

The rule script is not a copy of the kit's deck. On two small layouts built by tests/cases/rule_layouts.py, a 0.22 um gap beside a 0.5 um Metal2 line over a 5 um run (M2.e) and a 0.4 um gap between two 11 um Metal2 lines over a 12 um run (M2.f), the kit's KLayout DRC deck (run_drc.py, maximal rule set) reported no error, and tools/rules.py reported both. Until the deck catches them, the rule script is the only check of these rules on the drawn core.

The symmetry check judges each row, because an antiphase aggressor pair X_P, X_N injects into a pair in proportion to [C(P, X_P) - C(N, X_P)] - [C(P, X_N) - C(N, X_N)], which cancels only when each net couples equally to both nets of the pair. On the present layout every row holds:

| Pair | Totals | Apart | Rows within 2 % or 1 fF |
|---|---|---|---|
| IFC_P, IFC_N | 311.4 and 310.5 fF | 0.3 % | 21 of 21 |
| LOG_P, LOG_N | 37.0 and 36.6 fF | 1.2 % (inside the 1 fF floor) | 11 of 11 |
| RFG_P, RFG_N | 25.2 and 24.9 fF | 1.2 % (inside the 1 fF floor) | 9 of 9 |
| SRC_P, SRC_N | 94.8 and 94.4 fF | 0.4 % | 8 of 8 |

signoff/niara_core.toml is the configuration of the drawn core. It requires zero errors in the kit's KLayout DRC deck and an LVS match, extracts the core with its wiring resistance (parasitics = "rc"), and holds the static IF common mode of that extraction within 10 mV of VCM_REF (bench/core_static.sp, biased by bench current sources into diode-connected devices at the bias block's currents) and the four rows of the lo_term bench above. The static decks place niara_rfterm on the core's RF gates as the macro does, so the configuration lists that cell too and checks its DRC and LVS as well.

### RF termination

![niara_rfterm as drawn](doc/niara_rfterm.png)

layout/niara_rfterm.py draws niara_rfterm with the same classes as the core. The two 50 ohm rppd halves lie on their sides, mirrored about the vertical axis, with their VG_RF contacts inside and joined by one Metal2 plate. The 1.9 pF capacitor stands on the axis above them, its top plate brought down to VG_RF through three via stacks, and its bottom plate tied at both edges to the substrate tie along the bottom. Each RF contact lands on a 1.2 um Metal3 strip the full 10 um height of the resistor, through via arrays. The flattened layout is a mirror image of itself on every layer. signoff/niara_rfterm.toml judges the cell alone: the kit's DRC deck, LVS, and its input return loss from a 100 ohm differential source at 2.44 GHz (bench/rfterm.sp), at least 15 dB at every corner. It extracts the cell with its wiring resistance, about 1.0 ohm from each RF port to its resistor and 2.5 ohm across the inner plate, which raise the input impedance by 2.0 ohm at tt.

### Merged fingers

Magic's netlist holds one device a finger, 419 MOS where the schematic has 35 instances, and a whole-macro transient on it takes several times as long as on the schematic. `make extract` therefore writes two netlists of the core. `signoff extract` gives Magic's own, capacitance only, in build/magic/niara_core.spice. tools/merge_fingers.py then merges the devices that share all four nets, the model, the length, the width and the finger count into one instance of the finger each, in build/merged/niara_core.spice. The instance keeps the finger's w, carries the mean junction areas and perimeters of its fingers in ad, as, pd and ps, and counts the fingers in m, which the kit's sg13_lv_nmos and sg13_lv_pmos pass to the PSP model. Every wiring capacitor and every other element is kept as it is. The core then holds 17 MOS instances. signoff/niara_mixer.toml names the merged netlist under the cell's extracted key, and signoff checks that it matches the schematic and keeps at least half of Magic's capacitance. Every simulation of the whole macro uses it.

The fingers are copies under m, not one ng device, because the kit's subcircuits scale the outer fringe capacitance of a device as 1/ng. An ng device carries the fringe of one finger where Magic's one-finger devices each carry their own, and on the PMOS loads that fringe couples each IF node to VB_LOAD and VCMFB_G: the ng form read the two-tone products 6 dB high. The copies share one mismatch draw of threshold and mobility, as the fingers of an ng device of the schematic do, while the kit's width error falls on each finger. `make merge-check` compares the merged netlist with Magic's at tt each time the merge or the core changes, and doc/merged_fingers.rst gives the comparison, the trials that found the cause and the mismatch samples on both netlists.

## Trim

The production procedure in niara/trim.py reads ITEST at 27 C and 1.2 V. It sets each bit from the MSB down and keeps it while the reading stays at or below 20.0 uA, then reads the result code and the code above it and keeps the nearer (the lower on a tie). It logs every reading. A missing, non-numeric or out-of-range reading stops it with an error, and so does a final reading more than one step from 20.0 uA. The procedure takes the reading as a function, so the same code drives a meter or ngspice.

## Model

model/niara_mixer.va is a Verilog-A model of the macro's signal path for OpenVAF. `make model` compiles it into build/model/niara_mixer.osdi, which the signoff configuration loads for every simulation through its [spice] osdi key. Load it by hand with `osdi build/model/niara_mixer.osdi` in .spiceinit, or `pre_osdi` in a control block, and instantiate it as an N device of the model type niara_mixer_va (bench/model_mixing.sp shows the fixture). The model is continuous in time and uses ddt() alone, because OpenVAF compiles cross, timer, transition, idtmod and absdelay and then gives wrong results.

| Port | Function |
|---|---|
| rf_p, rf_n | RF pins, each through the 3.75 pF coupler to its gate node |
| rfg_p, rfg_n | gate nodes behind the couplers, terminated to ground, where the gain is referred |
| lo_p, lo_n | LO pins, through the couplers to internal gate nodes |
| if_p, if_n | IF pins about their common mode, behind the buffer's output resistance |
| vdd | supply, which draws the macro's current |
| vss | ground |

The model's equations follow the signal. Each RF and LO gate node has its termination and input capacitance to ground. The differential RF voltage passes one RF pole and the RF pair's third-order term. The switching quad turns it into a current into the IF node whose transconductance is a function of the instantaneous LO level, a soft sign of the LO level over vk whose height grows with the LO's magnitude. The IF node holds the IF capacitor and a load conductance that also follows the LO level, so that the IF pole and the gain follow the load averaged over the LO cycle, as on the transistors, and the gain follows the LO power. The load adds its own third- and fifth-order terms, and the CMFB loop adds a compression that grows with the square of the IF swing low-passed at the loop's bandwidth, because the loop holds the common mode only against slower swings. The IF buffer's gain, its output resistance and the common mode set the IF pins, and the supply current follows the LO level with a time constant of a few LO periods.

| Parameter | Taken from (bench/model_blocks.sp, niara_core as the merged extraction, code from the production trim) | tt, CI run of c13a011 |
|---|---|---|
| rterm_rf, cin_rf, rterm_lo, cin_lo | .ac at 2.44 and 2.42 GHz, LO at its crossing: the port voltage for a 1 V EMF behind two 50 ohm halves | 49.7 ohm, 184 fF, 49.8 ohm, 246 fF |
| gsw, vk, sharpness, gsw_slope | static gain to IFC and IFC transimpedance from DC steps of the RF and of a test current into IFC at 257 LO levels up to the peak of a +7 dBm LO; their ratio is the commutated transconductance, fitted over the LO level | -7.96 mS, 260 mV |
| yload, yload_slope, ycross, cross_power | the IFC conductance over the same LO levels | 0.84 mS at the peak |
| fp_rf, rf_cubic | switch drain current into IFC shorted for AC, at 2.44 GHz against 100 MHz, and a DC sweep of the RF at RFG, LO at its peak | 13.1 GHz |
| cif | the IF response at IFC, LO at its peak; the bench prints the IF pole that it gives with the load averaged over the LO cycle | 1.37 pF (IF pole 122 MHz) |
| load_cubic, load_fifth, cmfb_cubic, cmfb_extra, cmfb_knee, cmfb_power, fp_cmfb | DC sweeps of a test current into IFC with the CMFB loop closed and with the load gates held, and the load gates' answer to a common-mode current at IFC | fp_cmfb 6.92 MHz |
| gbuf, rout | the buffer's gain from IFC to the IF pins and the IF pins' differential impedance at 20 MHz | 0.84, 188.5 ohm |
| voff, vcm | operating point, LO at its crossing | 0 mV, 0.379 V |
| idd0, idd1, idd2 | the supply current over the LO levels of the static sweep | 4.87 mA at 0 dBm |

The model bench (`python3 -m niara.model model`) runs the production trim, the block runs above, the model and the whole macro on transistors at -30 dBm with the same sources and loads, and prints model.gain_db, transistor_gain_db, gain_error_db, the supply currents and the model's P1dB. The transistors' transient runs beside the block runs, and the model's runs take seconds. The locked row model_gain holds the error at tt. The project's own row model_gain_range holds model.gain_db at 7 to 13 dB at every corner, so a slip in the circuit reaches a row of the model through the block runs: the planted fault sense_resistor_length_model, the sense-resistor slip that also fails gain_typical, fails that row. The fault aims at this bench, so that it reruns none of the model_edges transients.

The model_edges bench (`python3 -m niara.model edges`) compares the model with the transistors at the edges of its range, with the parameters from the corner's block runs: RF -14 dBm, near compression, at every corner (own row model_compressed, at most 0.5 dB), and an LO of -6 dBm at tt (own row model_weak_lo, at most 1 dB). It also runs the model in the two-tone fixture (bench/model_two_tone.sp) over the levels of `make iip3` and prints the model's IIP3. The datasheet's long sweeps (gain against RF power to +5 dBm, against LO power and against temperature) come from the model at each corner, made by `make model-sweeps` outside CI.

The model leaves out noise, offset and LO feedthrough from mismatch, any dependence on the supply voltage or the trim code within a corner, the rise of the supply current with the RF level, the IF common-mode node (so its two IM3 products differ by 1 to 2 dB where the transistors' are equal), start-up and bias settling, and any frequency dependence beyond one RF pole and one IF pole.

The block runs apply two lessons, each with a note in doc/failures/. The conversion gain is averaged over the IF load of the cycle, because the static gain alone gave 13.10 dB at tt against the transistors' 11.50 dB on the core as first drawn. The compression acts after the IF pole on the IF swing alone.

## Set-up and use

The project needs ngspice 45 with the IHP SG13G2 kit under $PDK_ROOT, OpenVAF, KLayout, Magic (through signoff) and a Python that carries its klayout module (named by PYTHON_EXE), and the sign-off command `signoff`. It runs as root on a Debian machine, because `make setup` installs patch from Debian where it is missing. Only the last line SIGNOFF PASS of `signoff run` means that the design is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending.

`make setup` installs the Python packages at pinned versions (numpy 2.4.6, pytest 9.2.0, gdstk 1.0.3 and matplotlib 3.11.2 in python3, and gdstk 1.0.3 in the Python that carries KLayout). The two commands below run it first, and they build what they need: the layout, the merged netlist and the model.

Run the main job, the trim and then a whole-macro transient at tt that prints the results:

    make mixer

Run the tests, which are the Python tests, `make layout`, `make rules`, `make lvs`, `make symmetry`, `make extract` and `make model`, and then `signoff run` on every configuration in signoff/:

    make test

`make gmid` writes the gm/ID tables into build/gmid, and `make crossings` runs each block's shortest bench at the crossings, outside CI. `make iip3` runs the two-tone test at the three corners after its tolerance check at tt (doc/iip3.rst) and writes doc/records/iip3.csv. `make model-sweeps` runs the model's long sweeps and records them as doc/records/sweeps_COMMIT, `make gain-temperature` runs the mixer bench at tt at -40 and 85 C with the code that tt trims and records it as doc/records/temperature_COMMIT, and `make reference` and `make untrimmed` run the reference's drift over temperature and the gain at the code that tt picks, all outside CI. `make record` copies the logs and values of any other run into doc/records with its command, view and tree, and `make datasheet` writes doc/datasheet.md and its plots from the records. `make mixer`, `make crossings` and every bench that holds niara_core need the merged netlist of the drawn core, which `make extract` writes to build/merged/niara_core.spice after `make layout`. `make signal-nets` writes doc/signal_nets.rst from the core's rc extraction, `make wiring-check` runs one mixing transient at tt on that extraction beside one on Magic's capacitance-only netlist and records both as doc/records/wiring_check_COMMIT, and `make merge-check` compares the merged netlist with Magic's at tt (gain, P1dB and the two-tone products at -30 dBm) and records both as doc/records/merge_check_COMMIT, all outside CI. The CI entry is .ci/run, which installs make, runs `make setup`, then `make mixer` on its clean clone, as a new user runs it, and then `make test`.

## Testbenches

Each testbench is a plain ngspice deck in bench/, which sets its trim code and stimulus in .param lines near its top and leaves the models, the corner and the cells to the run. The start-up and supply-step decks need no trimmed code, so signoff runs them itself and niara/startup.py and niara/supply_step.py read what they write. The start-up deck ramps VDD from 0 V in 10 us at codes 0 and 15, with each trim pin at 1 ramping with the supply, and its post script prints when ITEST last leaves 1 % of its final value after the ramp (row ref_startup), how long before the ramp's end it entered that band for good, and when the IF common mode last leaves 10 mV of its final value (own row if_cm_startup). The supply-step deck starts from the steady state and steps VDD 60 mV up and back, then 60 mV down and back, with 1 ns edges and 4 us holds at codes 0 and 15, and prints the settling of ITEST to 1 % and its overshoot after each step (own row ref_supply_step). The noise deck holds the LO at its peak, sets the centre of each 50 ohm source to the open level of its bias node so that it is an AC ground, and reads every generator's output noise at 20 MHz and at 2.44 GHz for the estimate of doc/nf_attempt.rst. Every other bench is a command in niara/, because it first runs the production trim on bench/trim.sp and then passes the picked code to its own deck and measures what the deck wrote. The mixer and compression benches share bench/mixer.sp. The pair's benches run the same way on bench/iq_trim.sp, bench/iq.sp and bench/cmfb_loop_iq.sp, which hold niara_mixer_iq or, for the loop, its blocks with each core's RF and LO driven statically. bench/rfterm.sp is the termination's own plain deck.

To rerun a deck by hand, go to a bench's run folder (for example build/signoff/niara_mixer/spec/mixer/tt), which holds the corner's header.spice and cells.spice, and give ngspice both files ahead of the deck:

    SPICE_USERINIT_DIR=../../../spice ngspice -b header.spice cells.spice ../../../../../../bench/mixer.sp

ngspice reads the three files as one deck, the deck finds circuit/niara_mixer.spice beside itself, and the .spiceinit in the run's spice folder loads the kit's OSDI models and the mixer model. Edit the .param lines of a copy to try another code or level. A command bench also leaves each deck as it ran, with its parameters set (trim_code7.sp, loop_code0_peak.sp), and `ngspice -b trim_code7.sp` in the run folder reruns it as it is. The start-up bench leaves run.sp beside cells.spice.
