Design review
=============

The plan was reviewed before design work by reading the requirements, the plan and the locked limits and working concrete cases by hand. A second reading later added cases 11 to 13, and a review of the first cut, which read the netlists and the waveforms of a clean-clone CI run at tt, added cases 14 to 17. The model's first block runs, read against the transistors, added cases 18 and 19, and case 20 is the last finding of the first cut's review. A review of the drawn core, which read the layout script, the GDS and its extracted netlist and put parts of that netlist into the static core bench, added cases 21 to 26, and a try of the README's commands on a fresh machine case 27. A review of every bench, the measurement code, the model and its extraction, the datasheet and its records, with reruns of the start-up bench, the noise deck and a two-tone run of the model, added cases 28 to 41. A reading of the plan for the quadrature pair, before its design, added cases 42 to 46, and the pair's first runs case 47. A review of the rewired core, which measured widths and via counts in the GDS, read Magic's capacitance-only and resistance extractions and the merged netlist, and reran the static core bench on the rc extraction and the two-tone test on five versions of the core, added cases 48 to 53. The table keeps each finding that held, how the design answers it, and the run or test that shows it. Severity is serious where a row would have passed or failed wrongly, and minor where only a margin moved.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - serious
     - The sense resistors carry no common-mode current, so the IF common-mode node sees about 2.5 kohm, not 1.5 kohm. At ss_cold with code 0 the second pole of the CMFB loop falls onto its unity-gain frequency and the margin drops below 55 degrees.
     - Most of the IF filter capacitance sits across IFC_P and IFC_N. The OTA steers its whole tail current into VCMFB, and the gates of the four CMFB load devices (about 6 pF) make the dominant pole, with no compensation capacitor. A strong VB_LOAD diode keeps the pole-zero pair of the fixed loads' gates above the crossover (case 14). The loop is measured at codes 0, 15 and the picked code, with the LO at its crossing and at its peak.
     - cmfb_pm row at every corner through the cmfb_loop bench on the extracted core, which breaks the loop at the VCMFB_O and VCMFB_G ports (64.9 degrees worst at tt, 61.1 degrees at ss_cold and 69.1 degrees at ff_hot, each on code 0, in the CI run of commit e594c4f on the merged extraction)
   * - 2
     - serious
     - A trim step is 5.4 % of I0, so at ff_hot the half step and the DNL leave too little for the supply term, and at tt the nominal fell on a tie between codes 5 and 6.
     - I0 is 18.6 uA at tt, so that 20.0 uA lands on code 7 (20.11 uA, against 19.12 uA at code 6), off any tie and in the middle of the codes 3 to 11 that the corners and crossings pick. The reference mirror, the trim outputs and ITEST are cascoded, and a cascode on the wide NMOS device holds the change of ITEST from 1.14 to 1.26 V to 0.43 % at tt and 0.53 % with the ss_cold process and passives, both at 27 C, over the plan's 0.5 % by 0.03 % there. A tie keeps the lower code.
     - ref_trimmed row; the trim bench prints supply_change_pct at each process corner, 27 C
   * - 3
     - serious
     - The coupling capacitors are open in .op, .ac and .noise, so a static bench that drives the macro pins holds the LO gates at VB_LO whatever the source does.
     - The static benches drive RFG and LOG of the core blocks from bench sources through 50 ohm, centred on VG_RF and VB_LO as the bias block makes them.
     - cmfb_loop and noise benches
   * - 4
     - serious
     - A whole-macro .noise at 20 MHz sees the source through the coupling capacitors, about 2 kohm, and reads tens of dB high. The PMOS loads reach the IF without the 2/pi loss.
     - The noise bench runs on the blocks with a 100 ohm differential source at RFG, scales the noise that adds at the IF directly by (pi/2)^2, and adds 3 dB for the image. It is labelled an estimate.
     - nf_ssb stretch row (17.4 dB at tt on the extracted core after case 15, listed in signoff/pending)
   * - 5
     - minor
     - With I0 above 26.4 uA every bit is rejected and code 0 is never read, and at code 15 the code above does not exist.
     - The procedure always reads the result code, skips the upper read at 15, and stops when the final reading is more than one step from nominal.
     - tests/test_trim.py, both ends of the code range
   * - 6
     - minor
     - Levels made from a current times an rppd move with I(T)R(T), which left the PMOS loads short of headroom at ss_cold.
     - VCM_REF comes from an rppd divider at 0.75 VDD.
     - gain and p1db rows at ss_cold and ff_hot
   * - 7
     - minor
     - After trim the gain tracks R times the square root of mu Cox, which leaves ff_hot near 8 dB.
     - The tt gain is centred near 11.5 dB (11.50 dB on the extracted core), which leaves 10.11 dB at ff_hot and 12.37 dB at ss_cold inside the row.
     - gain row at every corner
   * - 8
     - minor
     - A replica with a single 1/N switch runs at twice the density of a real switch, so the RF current while mixing runs above plan and the CMFB share carries nearly twice its budget.
     - The replica switch is a 1/N copy of the switch pair. `make load_currents` prints the CMFB share of the load current on the schematic, outside CI, because the extracted core has no device probes (20.9 % at tt).
     - supply_current and cmfb_pm rows; cmfb_share_pct of make load_currents
   * - 9
     - minor
     - A serial compression sweep of eight or nine transients a corner takes too long for CI.
     - The P1dB secant search uses at most four transients a corner, and runs the first three side by side (the note on the compression bench's time limit).
     - recorded CI wall time
   * - 10
     - minor
     - A stacked cascoded NMOS diode at IREF leaves the trim mirror no headroom at 1.14 V on ss.
     - The IREF input is a low-voltage cascode with its node near 0.6 V.
     - ref_trimmed and ref_startup at ss_cold
   * - 11
     - serious
     - The start-up row compared ITEST only with its own 30 us value, so a reference stuck at its start-up current would settle at once and pass.
     - The start-up bench reads the running state from the operating point for the same corner and code, requires it inside the range expected for the code, and requires ITEST at 30 us within 1 % of it. Otherwise the figure is the whole 20 us after the ramp, which fails the row.
     - ref_startup row; the planted start-up detector fault, which leaves the reference dead at ss_cold
   * - 12
     - serious
     - The gain, compression and feedthrough rows bind the extracted core, but the plan ran them on the schematic core alone, so a drawn core that loses gain would pass.
     - niara_core is drawn by layout/niara_core.py, and signoff/niara_mixer.toml lists it with its layout, so the mixer, compression and feedthrough benches simulate the extracted core that CI builds, at every corner and sample, as the merged extraction (case 26). A run without that netlist fails these rows as not measured.
     - gain, p1db and lo_if_feedthrough rows in CI, whose notes name the extraction; signoff/niara_core.toml for the kit's DRC and LVS decks
   * - 13
     - serious
     - The fast, hot, low-supply crossing (ff, 85 C, 1.14 V) is never run, yet the PMOS loads have the least headroom there because the constant-gm current is highest under the lowest VCM_REF.
     - The PMOS loads are sized for their Vdsat at that crossing (1.4 uA/um at tt, 1 um long after case 15), which leaves the fixed loads 0.057 V above Vdsat there on the schematic. The crossing is one of the corners of crossings/niara_mixer.toml, at which every block's shortest bench runs.
     - make crossings, outside CI: trim, startup, cmfb_loop and mixer at ff, 85 C, 1.14 V and at both passives-against-transistors crossings, on the extracted core (9.43 dB at ff, 85 C, 1.14 V), and compression at all three (-12.85 dBm there on the extracted core, -12.95 dBm on the schematic)
   * - 14
     - serious
     - The CMFB loop crossed unity at 0.36 to 0.56 MHz against the plan's 3 to 4 MHz. In the mixer bench at tt the IF common mode dipped about 20 mV when the LO started and was still moving across the DFT window (0.311 V over 100 to 200 ns, 0.321 V over 300 to 400 ns), and the 6 pF compensation capacitor would have been the largest device of the core.
     - The OTA's dump fingers and the compensation capacitor were removed, and the VB_LOAD diode was made eight times stronger (the note on the slow CMFB loop). The mixer bench prints the change of the IF common mode across the DFT window, and a row of the project's own configuration holds it at most 2 mV.
     - cmfb_pm row and the project's if_cm_drift row at every corner on the extracted core (unity gain at 3.3 to 5.9 MHz, and a drift of 0.0007, 0.006 and 0.008 mV at tt, ss_cold and ff_hot, in the CI run of commit e594c4f on the merged extraction)
   * - 15
     - minor
     - At tt the RF pair put 2 x 9.4 nV/rtHz and the PMOS loads 16 x 4.1 nV/rtHz at the IF against 4.5 nV/rtHz from the source, so nf_ssb read 19.6 dB against the 14 dB stretch row while P1dB had about 10 dB of margin.
     - One attempt, kept: the RF pair runs at gm/ID 9.4 (66 um) and the loads at half their width (the note on the noise figure). nf_ssb falls by 2.0 to 2.1 dB at every corner, P1dB by 2.1 to 2.6 dB, and the fixed loads keep 0.057 V above Vdsat at ff, 85 C, 1.14 V. The row stays a stretch row.
     - nf_ssb stretch row through the noise bench (17.5 dB at tt and 16.7 to 18.5 dB over the corners on the merged extraction, in the CI run of commit e594c4f), listed in signoff/pending
   * - 16
     - minor
     - The differential DC offset at IF_P and IF_N was not reported, though the model and the datasheet need it.
     - The mixer bench prints if_offset_mv, the mean of IF_P minus IF_N over whole IF periods of the DFT window. With the five mismatch samples that the feedthrough row runs it is a figure, not a row.
     - mixer bench in CI (-0.005 mV nominal and -9.42 to 7.60 mV over the five samples at tt on the merged extraction, run of commit e594c4f); tests/test_measure.py for the measurement
   * - 17
     - minor
     - make crossings ran the compression bench at ff, 85 C, 1.14 V alone, so P1dB at the two passives-against-transistors crossings was never seen.
     - make crossings runs the compression bench at all three crossings, on the extracted core.
     - make crossings, outside CI (the note on the crossings). On the extracted core P1dB is -12.85, -11.31 and -15.29 dBm at the three crossings, against -12.95, -11.42 and -15.32 dBm on the schematic.
   * - 18
     - serious
     - The plan takes the model's conversion gain as half the fundamental of the static RF-to-IF gain over one LO cycle. At tt that is 13.10 dB against 11.50 dB from the transistors, so model_gain would fail. The IF transimpedance falls from 949 ohm at the LO peak to 552 ohm at the crossing, where both switches of a pair conduct, and the IF capacitors hold the IF voltage over the cycle, so the IF current meets the mean conductance.
     - bench/model_blocks.sp reads the static gain and the IF transimpedance over the LO range, and the model bench takes both at 32 points of the cycle. The conversion gain is half the fundamental of their ratio, the commutated transconductance, over the mean IF conductance (11.89 dB at tt), and the model's tanh commutation is fitted to the transconductance (the note on the model's gain).
     - model_gain row at tt and the own row model_gain_range at every corner through the model bench (model against transistors 11.505 against 11.499 dB at tt, 12.42 against 12.37 dB at ss_cold, 10.13 against 10.11 dB at ff_hot, `signoff sim signoff/niara_mixer.toml model`); tests/test_model.py
   * - 19
     - minor
     - A compression placed ahead of the IF pole acts on the RF-rate products, whose peaks are about twice the IF swing, and put the model's P1dB near -19 dBm at tt against -13.1 dBm on the transistors.
     - The model compresses after the IF pole, with vsat referred to the IF (0.40 V at tt) from the DC sweep at RFG with the LO at its peak (the note on the model's compression).
     - model bench, which prints the model's P1dB beside the compression bench's (-14.9, -14.8 and -14.0 dBm at tt, ss_cold and ff_hot); gates nothing
   * - 20
     - minor
     - The benches were decks assembled from Python strings, so a designer could neither read nor rerun one by hand.
     - Each bench is a plain ngspice deck in bench/ with its trim code and stimulus as .param lines. The start-up deck runs from signoff with a post script, and the other benches stay commands that run the trim, pass the code and measure what the deck wrote.
     - the figures of every bench, unchanged to their printed digits on the schematic at tt and on the extracted core at tt for startup and cmfb_loop, except three figures at the noise floor (IF drift, IF offset and the start-up running error) that moved in their last digits; tests/test_spice.py and tests/test_startup.py
   * - 21
     - serious
     - Every wire of the first drawn core was 0.4 um wide and every via single. The RF pair's 3.5 mA at tt left its Metal2 rail by one Via2 and ran 17 um down a 0.4 um Metal3 line to the VSS port, about 8.8 mA/um and 13 ohm. The extraction held capacitance only, so no bench saw it. With 9 ohm put in series with the RF pair's sources, the static IF common mode moved by 144 mV, and with 13 ohm VCMFB pinned at 1.185 V.
     - Every piece of the DC path is drawn for its current at ff_hot against the kit's current-density limits, with via arrays, an 8 um VSS strap from the RF row to the VSS port, and VDD fed to each load row at both ends and the middle. signoff/niara_core.toml extracts the core with its resistance (parasitics = "rc"). The RF pair's sources see 0.56 ohm to the VSS port and the loads 0.47 ohm to the VDD port.
     - core_if_cm on the rc extraction at the three corners in signoff/niara_core.toml (in the CI run of commit e594c4f, 1.76, 1.55 and 2.14 mV at tt, ss_cold and ff_hot, against 1.75, 1.49 and 2.18 mV on the schematic; the core current 2.1 % under the schematic's); the table of DC paths (the note on the DC paths)
   * - 22
     - serious
     - Every load row ordered its rails IFC_P, IFC_N, VDD, so IFC_N had 108 fF to VDD and IFC_P 62.8 fF, and the totals were 237 and 198 fF. The RF row's rail order gave SRC_P 18.7 fF to VSS and SRC_N 12.5 fF.
     - The load rows alternate the two IF rails. The two quad rows hold their four rails in reversed orders, and the RF row swaps its two source rails at the axis. The IF lines between the IF capacitors run between two VSS lines.
     - `make symmetry` in `make test` (in the CI run of commit e594c4f, IFC_P and IFC_N 261.1 and 262.8 fF, the quad sources 92.4 and 91.2 fF, within 2 % or 1 fF); tests/test_symmetry.py
   * - 23
     - serious
     - The quad was a common centroid for the LO phase only. Both IFC_P switches stood in the left column and both IFC_N switches in the right, so a horizontal gradient gave an IF offset that the CMFB loop cannot remove.
     - Each switch is drawn as two halves, and the upper quad row is a half turn of the lower, so that each switch, IF side and LO phase has its centroid at the quad's centre.
     - LVS match in both configurations; `make symmetry` (LOG_P and LOG_N 24.2 and 24.1 fF in the CI run of commit e594c4f); the mixer bench's offset over five mismatch samples (the note on merged fingers)
   * - 24
     - minor
     - The RF row was ordered P N P N, so the centroids of the two RF devices lay one unit (2.02 um) apart. The eleven two-finger units of each device cannot share one centroid in a row of 22, because the 22 positions sum to an odd number.
     - The RF row is mirrored about the axis. Each half holds ten two-finger units in the order P N N P and, next to the axis, a one-finger unit of each device. Diffusion, poly and NWell of the whole core are mirror images about the axis.
     - LVS match; `make symmetry` (RFG_P and RFG_N 17.2 and 17.9 fF in the CI run of commit e594c4f)
   * - 25
     - minor
     - The load array and the PMOS mirror of the OTA stood 0.3 to 0.6 um off the axis, because the script placed them by the PCell's outline, which includes the NWell margin on one side only.
     - Every unit is placed by its diffusion's width.
     - the layout's diffusion, poly and NWell against their mirror image about the axis, which differ by 0 um2
   * - 26
     - serious
     - Magic's netlist holds one device a finger, 409 MOS against 29 instances in the schematic. One whole-macro transient took 8 to 18 minutes on it, and CI took 43 to 47 minutes against the 30 aimed at.
     - tools/merge_fingers.py merges the parallel fingers of Magic's netlist into w and ng with their junction areas summed and every capacitor kept, and the models configuration simulates that netlist under the cell's extracted key. Case 50 later changed the merge to copies of one finger under m.
     - the figures at tt on Magic's and the merged netlist side by side, the mismatch spread too (the note on merged fingers); tests/test_merge_fingers.py; the CI time (the note on CI time)
   * - 27
     - minor
     - On a fresh clone with an empty HOME, `make mixer` drew the layout and stopped, because the model that the configuration loads was built only by `make test`. Both commands also needed packages that only .ci/run installed.
     - `make setup` installs the pinned packages and patch, and `make mixer` and `make test` run it and build the layout, the merged netlist and the model they need. .ci/run runs `make setup`, `make test` and then `make mixer`.
     - .ci/run on a clean clone with an empty HOME (the note on CI time)
   * - 28
     - serious
     - The noise estimate formed (S + W + (pi/2)^2 D) / S and added 3 dB for the image, so the noise D added after the switches, which the image band does not bring, was counted twice. With the bench's own contributions at tt it printed 17.45 dB where the single-sideband form gives 15.6 dB.
     - niara/measure.py forms F = 2 (S + W) / S + (pi/2)^2 D / S, and the row's figure says so (the note on the noise figure).
     - tests/test_measure.py (the known answer 15.59 dB for S = 27.5, W/S = 7.5, D/S = 7.8, and each group read at its own frequency in both orders); noise bench in CI (14.85, 14.09 and 15.81 dB at tt, ss_cold and ff_hot, CI run of commit 88106e4)
   * - 29
     - minor
     - The noise bench counted the switches' noise ahead of the switches, with the RF pair's, because they touch the RF pair's drains and the LO nets.
     - Only devices on RFG_P and RFG_N, the termination and the RF pair, count ahead of the switches. A switch passes its own noise to the IF unconverted while both switches of its pair conduct, so the switches, the LO port and everything after them count after the switches.
     - tests/test_netlist.py (the groups of a hierarchical and a flat core); the bench's printed groups (4 devices ahead of the switches on the merged extraction)
   * - 30
     - minor
     - W was read at 20 MHz, where the RF pair's flicker noise counts, while a switching mixer converts the RF pair's noise from around the LO.
     - The deck reads every generator at 20 MHz and at 2.44 GHz. The estimate takes W/S at 2.44 GHz and D/S at 20 MHz, and the bench prints the RF pair's input-referred noise at both.
     - noise bench in CI (3.26 and 2.38 nV/rtHz at tt, CI run of commit 88106e4); tests/test_measure.py
   * - 31
     - minor
     - Each 50 ohm source half of the noise deck returned to a follower of VG_RF, a 1.3 kohm node at 20 MHz, so the source carried VG_RF's own swing and noise onto both halves. A first mend held the centre with 1 F, which the transient fallback at ss_cold left at 0 V (a failure note).
     - The centre is a plain source that the deck sets to the level that VG_RF takes with the source open, an AC ground at every frequency, and likewise for the LO about VB_LO. The bench refuses a centre more than 10 uV from its bias level.
     - noise bench at every corner in CI (both source halves 3.69 nV/rtHz at the IF at tt)
   * - 32
     - minor
     - The start-up bench saved ITEST alone, held the trim gates of code 15 at 1.2 V while VDD was still at 0 V, and printed 0 us where ITEST entered its band 0.8 to 2 us before the ramp's end.
     - The deck saves IFC_P, IFC_N and VCMFB and ramps each trim pin at 1 with the supply. It prints the entry time before the ramp's end as a figure of its own, and the IF common mode's settling after the ramp, which the own row if_cm_startup holds at 5 us. Trim pins that followed VDD through controlled sources let the operating point at ss_cold converge to a dead state on the schematic (a failure note), so each pin is a source that repeats VDD's ramp.
     - if_cm_startup and ref_startup at every corner in CI (entry 1.68, 1.22 and 0.79 us before the ramp's end, IF common mode 0 us after it, CI run of commit 88106e4); tests/test_startup.py
   * - 33
     - serious
     - The reference's beta multiplier, with its cascodes and start-up, was shown stable only by the slow 10 us ramp.
     - bench/supply_step.sp steps VDD by 60 mV up and down with 1 ns edges from the steady state at codes 0 and 15, and prints ITEST's settling to 1 % and its overshoot after each step. The own row ref_supply_step holds the settling at 2 us.
     - ref_supply_step at every corner in CI (18, 34 and 14 ns at tt, ss_cold and ff_hot, overshoot at most 5.4 %, CI run of commit 88106e4); tests/test_supply_step.py
   * - 34
     - serious
     - The two-tone levels (-30, -26 and -22 dBm a tone) straddled two limits. At -22 dBm the peak envelope is 3 dB from P1dB, so fifth-order terms steepened the slope, and at -30 dBm the products read 1.1 to 1.4 dB high at reltol=1e-4. The fit was refused at tt and ff_hot.
     - The test runs -34, -30 and -26 dBm at reltol=1e-6, and a tolerance bench reruns -34 dBm at 1e-7 and fails when a product moves by more than 0.5 dB.
     - `make iip3` at commit f0a436d on the merged extraction (fit accepted at every corner, IIP3 1.13, 0.34 and 1.69 dBm, slopes 3.05 to 3.10; the products move 0.16 dB at 1e-7), recorded in doc/records/iip3.csv and doc/records/iip3_tolerance_f0a436d; tests/test_iip3.py
   * - 35
     - serious
     - The model took its IF conductance and vk from the 0 dBm LO cycle and reused them at every LO level. At tt it gave 8.21 dB at an LO of -6 dBm against 6.51 dB on the schematic.
     - The commutated transconductance and the IF load are fitted over the instantaneous LO level from -7 to +7 dBm, so one parameter set follows the LO level. The model_edges bench compares the model with the transistors at an LO of -6 dBm at tt, held by the own row model_weak_lo at 1 dB.
     - model_weak_lo in CI (0.09 dB, 6.52 against 6.43 dB, CI run of commit 88106e4); the model's sweep and hand transients on the merged extraction at tt (model against transistors 6.52, 11.59 and 13.22 dB against 6.43, 11.47 and 12.96 dB at -6, 0 and +6 dBm); tests/test_model.py
   * - 36
     - serious
     - One vsat tanh() fixed the model's IIP3 at P1dB + 9.6 dB, about 20 dB above the transistors' products, and put its P1dB 1.8 to 2.0 dB early at every corner.
     - The model carries the RF pair's third-order term, the load's third- and fifth-order terms and the compression that the CMFB loop adds to IF swings slower than its bandwidth, each fitted from static block runs. The model_edges bench compares it at RF -14 dBm at every corner, held by the own row model_compressed at 0.5 dB, and prints its two-tone IIP3.
     - model_compressed in CI (0.12, 0.25 and 0.14 dB); the model's P1dB -13.07, -13.07 and -11.73 dBm against the compression bench's -12.94, -13.12 and -11.81 dBm; the model's IIP3 0.18, 0.83 and 1.17 dBm against the transistors' 1.13, 0.34 and 1.69 dBm (CI run of commit 88106e4 and `make iip3` at commit f0a436d)
   * - 37
     - minor
     - The model fault's report, which shows the model's gain under the sense-resistor slip, was not kept.
     - The CI record keeps signoff's report of both configurations, faults included.
     - doc/records/before_rfterm_88106e4/niara_mixer.report.json (the model gives -3.01 to -4.00 dB under the slip, the transistors -3.24 dB at tt)
   * - 38
     - minor
     - The model drew no supply current, fixed its output resistance at 10 ohm and took its IF pole at the LO peak alone.
     - The model has a vdd pin whose current follows the LO level from the block runs, takes the buffer's gain and output resistance from the IF pins' impedance, and takes its IF pole with the load averaged over the LO cycle. The datasheet's model section lists what it still leaves out.
     - model bench in CI (4.874 against 4.871 mA at tt, 188.5 ohm); model_edges (4.754 against 4.757 mA at an LO of -6 dBm)
   * - 39
     - minor
     - The records labelled the extracted-core and model figures "schematic", the model sweeps named no tree and kept no log, the README called P1dB interpolated where it is the level of the search's last transient, and niara/measure.py called the compression levels dBm at RFG.
     - tools/record.py writes the view that each row simulated (the model benches' rows as the model), `make model-sweeps` records the sweeps with their logs and tree, and both labels name the available power of the 100 ohm source and the search's transient.
     - tests/test_record.py; doc/records/before_rfterm_88106e4/values.csv and doc/records/sweeps_c13a011
   * - 40
     - minor
     - Gain against temperature came from the model alone.
     - `make gain-temperature` runs the mixer bench on the merged extraction at tt at -40 and 85 C with the code that tt trims at 27 C, and the datasheet plots those points beside the model's curve.
     - doc/records/temperature_c13a011 (11.48 and 10.11 dB at -40 and 85 C; 11.65 and 10.24 dB in the earlier run temperature_898c4c8, on the core before its signal nets were redrawn); tests/test_datasheet.py
   * - 41
     - minor
     - The noise-figure estimate stays above the 14 dB stretch row after the correction.
     - A second recorded attempt widened the RF pair at the same current. It lowered the estimate by 0.7 dB and lifted the ss_cold gain past 13 dB, so it was not kept, and the row stays in signoff/pending with its figures.
     - the note on the noise figure; signoff/pending
   * - 42
     - serious
     - Moving the RF termination out of the core for the quadrature pair would leave the static decks with no termination, so the noise estimate would lose the termination's noise and read about 10 dB, meeting the 14 dB stretch row wrongly.
     - The termination is the drawn block niara_rfterm, placed in niara_mixer, niara_mixer_iq and every static deck that holds the core (cmfb_loop, noise, core_static, model_blocks). The noise bench refuses a netlist in which the niara_rfterm instance adds no generator ahead of the switches.
     - tests/test_netlist.py (a deck without the termination, or with its generators dropped, is refused); the note on the termination move (gain, P1dB, CMFB margin, nf_ssb and the model's gain error before and after, at the three corners)
   * - 43
     - serious
     - One bias block drives the load gates of both cores, so VB_LOAD carries twice the gate capacitance, whose pole the bias block's diode was sized to keep above the CMFB crossing, and one core's common mode reaches the other's loads through it.
     - The cmfb_loop_iq bench breaks each core's loop in turn with the other closed, at codes 0, 15 and the picked code and both LO states, held by the own row iq_cmfb_pm at 55 degrees at every corner. The bias block is not resized.
     - iq_cmfb_pm in CI (68.1, 65.5 and 70.9 degrees at tt, ss_cold and ff_hot on the merged extraction); tests/test_bench.py reads each run's own core
   * - 44
     - serious
     - A 0.3 dB imbalance limit was 2 sigma of the mismatch budget, so a correct design would fail one seed set in five, and 30 dB of image rejection could never fail beside 0.3 dB and 1.5 degrees.
     - Gain imbalance at most 0.5 dB, phase error at most 1.5 degrees and image rejection at least 30 dB, each over 5 samples at tt. The exact image rejection of an ideal combination gives 30.0 dB at 0.5 dB and 1.5 degrees together (the small-angle form gives 29.8 dB), so the image-rejection row can fail alone only at both limits at once.
     - iq_imbalance, iq_phase and iq_image_rejection in CI (at worst 0.120 dB, 0.32 degree and 42.7 dB); tests/test_iq.py (30.00, 30.82 and 37.66 dB known answers)
   * - 45
     - serious
     - A planted fault reruns its row at every corner and sample, so a fault aimed at a sampled pair row would rerun six pair transients.
     - The pair's fault (the Q core's LO wires exchanged in the top level) aims at the own row iq_phase_nominal, the phase error at tt without mismatch, so it reruns one trim and one pair transient.
     - the faults section of niara_mixer.report.json in the CI record
   * - 46
     - minor
     - Two cores on one RF input double the gate capacitance on RFG, which the gain, referred to the RFG voltage, does not see but the match to the 100 ohm source does.
     - The iq and mixer benches print the return loss at RF_P and RF_N from the transient, and niara_rfterm alone holds its own row of 15 dB at every corner.
     - rfterm_return_loss on the rc extraction (41.3, 26.3 and 29.3 dB, CI run of commit d6a6de1); iq.rf_return_loss_db 10.85 dB and mixer.rf_return_loss_db 13.03 dB at tt (CI run of commit 89aeb52)
   * - 47
     - minor
     - The first image-rejection measurement refused readings above 120 dB, which the nominal pair nearly gives (115.2 dB at ss_cold), so a nominal run could have stopped the bench.
     - A pair whose paths agree beyond the DFT's resolution reads 120 dB, and the bench says so in its log.
     - the note on the image rejection of a pair without mismatch; tests/test_iq.py
   * - 48
     - serious
     - The LO termination was drawn about 150 ohm, not 100. Each LOG port reached its rppd half through one Via2, 28 um of 0.4 um Metal3 and another single Via2 (18.7 ohm), and VB_LO joined the two halves over a 95 um Metal2 line (27.7 ohm). On the rc extraction the LO input read 151 - j36 ohm at 2.42 GHz, and the LO at the gates 1.8 dB stronger than simulated, which with the gain's LO slope would lift the ss_cold gain to about 12.8 dB. Every whole-macro figure is on a capacitance-only netlist, which cannot see it.
     - The termination is drawn as niara_rfterm is: the halves on their sides on either side of the axis, their inner contacts on one Metal1 plate that drops to both centre-tap capacitors at its middle, each outer contact on a full-height via stack to a 4 um Metal4 feed, which lands on its LO rail through a pad beside the axis. The centre-tap capacitors moved under the plate, and the IF capacitors outside them.
     - own row lo_term_wiring of the lo_term bench on the rc extraction, the termination over its two rppd halves as the schematic sizes them, at most 1.05 at every corner (1.027, 1.023 and 1.030; the LO input 99.8 - j15.8 ohm and 22.1 dB at tt); the note on the DC paths
   * - 49
     - serious
     - The other signal nets passed single Via2s and 0.4 um lines: 12.0 ohm from RFG to the RF gates, 19.3 ohm from LOG to the LO gates, 69.5 ohm between the two sense resistors and 22 to 25 ohm to each IF capacitor plate.
     - Gate rails 1.2 um wide with their stubs on via pairs, the RF gate ports and the LO pads on via arrays, the sense resistors' SENSE ends on one Metal1 plate, the IF trunks 3 um with the capacitor tabs on TopVia1 rows. A mixing transient on the rc extraction against one on Magic's capacitance-only netlist found the VSS return and the quad's sources carrying most of the difference, and the RF pair now returns into the VSS port on a stitched strap over its ground rail, with every stub on as many vias as its rail holds.
     - own rows rf_gate_series and lo_gate_series (2.15 and 1.14 ohm against 3 ohm) and sense_between (0.67 to 0.80 % against 1 %) at every corner; doc/signal_nets.rst (`make signal-nets`); `make wiring-check` (run wiring_check_4f77deb: 11.235 dB on the rc extraction against 11.332 dB on Magic's capacitance-only netlist, within 0.1 dB; 0.19 dB apart on the first drawing)
   * - 50
     - serious
     - The merged netlist read the two-tone products 6 dB high against Magic's netlist of the same layout (-61.9 against -68.1 dBc at -30 dBm at tt), so every IIP3 record was about 3 dB low. Coupling capacitors and junction areas were not the cause.
     - The kit divides the outer fringe capacitance cfrw by ng, so an ng device carries the fringe of one finger, and on the PMOS loads that fringe couples each IF node to VB_LOAD and VCMFB_G. The merge writes each group as copies of its finger under m, which keep every finger's fringe.
     - `make merge-check` (products, gain and P1dB of both netlists at tt, recorded); run merge_check_4f77deb on the redrawn core: products 0.04 and 0.33 dB below Magic's, gain within 0.0001 dB and P1dB within 0.005 dB; the steps of `make iip3` at tt (run iip3_66e51db): IIP3 3.94 dBm against 1.13 dBm on the ng merge; the note on merged fingers and its trials; tests/test_merge_fingers.py (the merged instance draws the fingers' currents and charges)
   * - 51
     - serious
     - Both quad rows ended in IFC_P switches at both ends without dummies, so an edge effect lands on one IF side, as an offset that the CMFB loop cannot remove. The CMFB pair was two 4-finger units 31.5 um apart without dummies, and its sense resistors hung on single Via2s whose spread exceeded the rppd pair's matching.
     - Each quad row ends in the switch pair on SRC_P, one switch on each IF side with its drains outside, then a dummy. The OTA pair is ABBA about its tail in two-finger units with a dummy at each end. Each sense resistor is two parallel halves, interdigitated P N N P on the axis, on via arrays.
     - the kit's DRC and LVS in signoff/niara_core.toml; the symmetry check; the IF offsets of the mismatch samples in CI
   * - 52
     - minor
     - The symmetry check judged each pair by its totals, so coupling rows that differ in opposite directions cancelled: IFC_P coupled 1.45 fF more to VSS and 1.35 fF less to VB_LOAD than IFC_N, and the IF nets were 11.6 fF apart in their coupling to SRC_N. An antiphase pair X_P, X_N injects in proportion to [C(P, X_P) - C(N, X_P)] - [C(P, X_N) - C(N, X_N)], which cancels only when each net couples equally to both nets of the pair.
     - Every coupling row is judged with the total's bar of 2 % or 1 fF, keeping the same-net comparison. The quad holds its source rails first, a shield, its IF rails and ground, each pair reversed from row to row; a guard gives RFG_P the ground beside it that the tie strip gives RFG_N; the load pattern exchanges the sides.
     - `make symmetry` in CI, every row of the four pairs within its bar; tests/test_symmetry.py (a case whose totals agree while a row does not); the notes on the quad's rail order, the RF gate ground and the load pattern
   * - 53
     - minor
     - On a fresh clone with an empty HOME, `make mixer` alone stopped because no rule built the termination's layout; CI missed it, because it ran `make test` first.
     - Every target that simulates the whole macro depends on both drawn cells, the merged netlist and the model, and .ci/run runs `make mixer` first on its clean clone, then `make test`.
     - .ci/run on a clean clone (doc/ci_time.rst)
   * - 54
     - serious
     - The redrawn core drew each sense resistor as two parallel rppd of half the schematic's width, which the schematic did not name. `signoff run signoff/niara_core.toml --only lvs` matched, but the kit's LVS deck in `make lvs` compares w and m as they stand and left both IF nets, SENSE and every device on them unmatched, so CI stopped.
     - The schematic names what is drawn, rppd w=2u m=2 for each sense resistor, and the layout draws each as its m halves of the schematic's width and refuses another m. The drawing is the same shape for shape; the schematic's sense resistance falls by 0.29 %, from the kit's width offset and head resistance.
     - `make lvs` and signoff's LVS in CI; the note on the sense resistors drawn as halves
   * - 55
     - serious
     - At ss_cold with code 15 the start-up bench's operating point failed its Newton steps, and ngspice's transient fallback, which starts each PWL source at its value at time 0, returned the circuit without supply as the running state. ref_startup and if_cm_startup then read 20 us, and the planted start-up fault counted as not caught.
     - The deck holds every PWL source flat at its full value (ramp=0) for the operating point and ramps it (ramp=1) only for the transients, so that the fallback, where it is used, starts from the powered circuit.
     - ref_startup and if_cm_startup in CI (0 us at every corner, ITEST 18.704 uA against 18.711 uA at 30 us at ss_cold with code 15), the start-up fault caught at ss_cold; tests/test_macro.py (each operating point sees ramp=0, each ramp transient ramp=1); the note on the start-up running state read from the unpowered circuit
   * - 56
     - minor
     - The planted sense-resistor fault is a patch on the circuit's lines; once the redraw changed their comment it no longer applied, and its two fault items ended in errors, not catches.
     - The patch carries the lines as they stand, and every patch in tests/faults applies to the tree.
     - the faults section of niara_mixer.report.json in the CI record (gain -3.34 dB at tt, model -3.10 to -4.08 dB)
   * - 57
     - serious
     - No document named the LO waveform; a square LO of equal fundamental lifts the gain past 13 dB at ss, -40 C, 1.26 V.
     - Pins and operating range name a sine.
     - README, datasheet; square-LO case not recorded
