Design review
=============

The plan was reviewed before design work by reading the requirements, the plan and the locked limits and working concrete cases by hand. A second reading later added cases 11 to 13, and a review of the first cut, which read the netlists and the waveforms of a clean-clone CI run at tt, added cases 14 to 17. The model's first block runs, read against the transistors, added cases 18 and 19, and case 20 is the last finding of the first cut's review. A review of the drawn core, which read the layout script, the GDS and its extracted netlist and put parts of that netlist into the static core bench, added cases 21 to 26, and a try of the README's commands on a fresh machine case 27. The table keeps each finding that held, how the design answers it, and the run or test that shows it. Severity is serious where a row would have passed or failed wrongly, and minor where only a margin moved.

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
     - tools/merge_fingers.py merges the parallel fingers of Magic's netlist into w and ng with their junction areas summed and every capacitor kept, and the models configuration simulates that netlist under the cell's extracted key.
     - the figures at tt on Magic's and the merged netlist side by side, the mismatch spread too (the note on merged fingers); tests/test_merge_fingers.py; the CI time (the note on CI time)
   * - 27
     - minor
     - On a fresh clone with an empty HOME, `make mixer` drew the layout and stopped, because the model that the configuration loads was built only by `make test`. Both commands also needed packages that only .ci/run installed.
     - `make setup` installs the pinned packages and patch, and `make mixer` and `make test` run it and build the layout, the merged netlist and the model they need. .ci/run runs `make setup`, `make test` and then `make mixer`.
     - .ci/run on a clean clone with an empty HOME (the note on CI time)
