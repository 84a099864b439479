Two-tone intercept
==================

The third-order intercept of NIARA-MIXER is read from two RF tones of equal level, 10 MHz apart. The tones at 2.44 and 2.45 GHz mix with the 2.42 GHz LO to IF tones at 20 and 30 MHz, and their third-order products fall at 10 MHz (2 x 2.44 GHz less 2.45 GHz) and 40 MHz. Each transient runs for 400 ns, and its last 100 ns are the DFT window. The window holds whole periods of both RF tones, the LO, both IF tones and both products, so every tone is read without leakage.

Testbench
---------

bench/two_tone.sp holds the whole macro as the mixer bench does. The supply, the trim pins and ITEST at 0.6 V are the same, and each RF and LO source is a pair of 50 ohm halves in antiphase. Each RF half carries the sum of the two tones. The LO is at 0 dBm, each IF pin is loaded by 1 pF, and the transient uses gear integration with steps of at most 8 ps, like the mixer bench, but at reltol=1e-7 in place of 1e-4, because the products lie 75 dB or more below the IF tones (see Accuracy of the products). Two .param lines near the top of the deck set the trim code (code) and the level of each tone (tone_dbm). The level is the available power of one tone from the 100 ohm differential source, as for P1dB.

The command bench `python3 -m niara.iip3` runs the production trim at the corner, then the deck at the three levels in the table below, side by side. It reads the amplitude of each IF tone and each product in IF_P less IF_N over the window.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - Tone levels
     - -34, -30 and -26 dBm a tone
   * - reltol
     - 1e-7
   * - IF tones
     - 20 and 30 MHz
   * - IM3 products
     - 10 MHz (low) and 40 MHz (high)
   * - Transient
     - 400 ns, DFT window from 300 to 400 ns
   * - Transients side by side
     - 3

Evaluation
----------

Each product is compared with the IF tone beside it, the 10 MHz product with the 20 MHz tone and the 40 MHz product with the 30 MHz tone. The IF tones and products are given as power in 100 ohm differential, and a product's level relative to its IF tone in dBc. With the slopes held at 1 and 3, the intercept at one level is the tone level less half the product's dBc figure, and the IIP3 of a product is the mean of that over the levels. The IIP3 of the macro is the lower of the two products' figures. The IIP3 is given, like the tone level, as the available power of one tone in the 100 ohm source.

The slope of each product against the tone level is fitted by least squares. A fit is accepted only when both slopes lie within 3 +- 0.3 dB per dB, because otherwise the levels are not in the third-order region and the extrapolation does not hold. The highest level, -26 dBm a tone, puts the peak of the two-tone envelope 7 dB below P1dB, where fifth-order terms no longer steepen the slope as they did at -22 dBm. The bench prints its figures first, then exits non-zero when a slope lies outside, a transient fails or a reading is missing.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - levelN_tone_dbm, levelN_if_dbm
     - tone level and the 20 MHz IF tone at level N
   * - levelN_im3_low_dbc, levelN_im3_high_dbc
     - each product against its IF tone at level N
   * - iip3_low_dbm, iip3_high_dbm, im3_low_slope, im3_high_slope
     - intercept and fitted slope of each product
   * - iip3_dbm
     - the lower of the two intercepts
   * - im3_slope
     - the slope of the two that lies farther from 3
   * - code
     - trim code picked at the corner

Running the test
----------------

You run the test at the three locked corners, one after another, with `make iip3`. It needs the merged extraction of the drawn core (`make extract`). It first reruns the lowest level at tt with reltol a decade tighter (see Accuracy of the products), then runs a command of this form for each corner::

    signoff sim linearity/niara_mixer.toml iip3 --corner tt --samples 0 -j 1 --out build/iip3/tt

Then tools/iip3_records.py writes doc/records/iip3.csv from the three run logs, including those of a corner whose fit was refused (with --corners, from the corners run alone). linearity/niara_mixer.toml is not in signoff/, so CI does not run it. On the merged extraction at reltol=1e-7 one corner takes about 10 minutes, the three transients side by side, and the tolerance check about 20 minutes, beside other runs.

To run the deck by hand, add includes of the header.spice and cells.spice of a run folder (build/iip3/tt/spec/iip3/tt) below its title line. The deck includes ../circuit/niara_mixer.spice, so ngspice must start in bench/, and it must load the kit's OSDI models as the .spiceinit of that run does (build/iip3/tt/spice/.spiceinit).

Results
-------

The figures below come from the steps of `make iip3` at tt alone, the tolerance check and the tt corner, at commit 66e51db (run iip3_66e51db and doc/records/iip3.csv). They simulate the merged extraction of niara_core as drawn with its signal nets, merged into copies of one finger under m, beside the schematics of the other blocks, without mismatch. The IF level is that of the 20 MHz tone. The other two corners wait for the next change of the LO drive, which will move the products again.

.. list-table:: tt (27 C, 1.2 V), trim code 7
   :header-rows: 1

   * - Tone level
     - IF at 20 MHz
     - IM3 at 10 MHz
     - IM3 at 40 MHz
   * - -34 dBm
     - -22.98 dBm
     - -76.80 dBc
     - -76.54 dBc
   * - -30 dBm
     - -19.00 dBm
     - -68.42 dBc
     - -68.09 dBc
   * - -26 dBm
     - -15.04 dBm
     - -59.28 dBc
     - -58.98 dBc
   * - IIP3
     -
     - 4.08 dBm
     - 3.94 dBm
   * - Fitted slope
     -
     - 3.18
     - 3.19

The fit is accepted, and the IIP3 at tt is 3.94 dBm, set by the upper product. It lies 16.9 dB above P1dB, -12.98 dBm on the same netlist (run merge_check_4f77deb).

The earlier record, one run of `make iip3` at commit f0a436d (doc/records/iip3_f0a436d.csv), simulated the merged extraction of the core as drawn before its signal nets, with each group of fingers as one ng device, at reltol=1e-6. It read 1.13, 0.34 and 1.69 dBm at tt, ss_cold and ff_hot, with slopes of 3.05 to 3.10, about 3 dB low for the reason given below. Its levels were:

.. list-table:: Record of commit f0a436d, ng merge, IM3 at 10 and 40 MHz
   :header-rows: 1

   * - Tone level
     - tt, code 7
     - ss_cold, code 9
     - ff_hot, code 4
   * - -34 dBm
     - -70.60 and -70.87 dBc
     - -68.97 and -68.80 dBc
     - -71.54 and -71.52 dBc
   * - -30 dBm
     - -62.38 and -62.62 dBc
     - -60.73 and -60.79 dBc
     - -63.61 and -63.51 dBc
   * - -26 dBm
     - -53.82 and -54.05 dBc
     - -52.34 and -52.46 dBc
     - -55.19 and -55.11 dBc
   * - IIP3
     - 1.13 dBm
     - 0.34 dBm
     - 1.69 dBm

Merged netlist
--------------

The results above were made when the merged netlist wrote each group of fingers as one ng device. The kit gives an ng device the outer fringe capacitance of one finger, and the fringe that the PMOS loads lost raised the products by about 6 dB (the note on merged fingers). The merge now writes copies of one finger under m, which keep every finger's fringe. At tt, code 7 and -30 dBm a tone, one transient on each netlist of the layout of commit 5522506 gives the figures below. The IIP3 from one level is the tone level less half of the worse product's figure.

.. list-table::
   :header-rows: 1

   * - niara_core as
     - IM3 at 10 MHz
     - IM3 at 40 MHz
     - IIP3 from -30 dBm
     - One transient
     - Run
   * - Magic's netlist
     - -68.05 dBc
     - -68.02 dBc
     - 4.01 dBm
     - 1405 s
     - merge_check_c1f120e
   * - merged, copies under m
     - -68.43 dBc
     - -68.44 dBc
     - 4.22 dBm
     - 272 s
     - merge_check_c1f120e
   * - merged, ng devices
     - -61.92 dBc
     - -62.43 dBc
     - 0.96 dBm
     - 244 s
     - merge_trials_addb2ca

Both merged rows and Magic's are the extracted core. The transient times were read beside other runs on the 8 cores, so Magic's netlist takes about five times as long as the merged one. The schematic reads -68.64 and -68.58 dBc at this level (see Accuracy of the products). `make merge-check` (the note on merged fingers) compares both netlists again each time the merge or the core changes. On the core as drawn with its signal nets (layout of commit 9b54ef5, run merge_check_4f77deb, reltol=1e-6) it reads:

.. list-table::
   :header-rows: 1

   * - niara_core as
     - IM3 at 10 MHz
     - IM3 at 40 MHz
     - Gain
     - P1dB
     - One two-tone transient
   * - Magic's netlist
     - -68.26 dBc
     - -68.04 dBc
     - 11.332 dB
     - -12.979 dBm
     - 1487 s
   * - merged, copies under m
     - -68.30 dBc
     - -68.37 dBc
     - 11.332 dB
     - -12.983 dBm
     - 315 s

The products agree within 0.33 dB (0.5 allowed), the gain to 0.0001 dB (0.05 allowed) and P1dB within 0.005 dB (0.1 allowed). The run's comparison names the working tree after 4f77deb, because the wiring check's record had been written into the same clone of 4f77deb before it. The results table above is rerun on this merge.

Accuracy of the products
------------------------

The products lie 50 to 90 dB below the IF tones, close to the accuracy of the transient. The tolerance bench (`signoff sim linearity/niara_mixer.toml iip3_tolerance --corner tt`, the first step of `make iip3`) runs the lowest level, -34 dBm a tone, on the merged extraction at the deck's reltol=1e-7 and at 1e-8 side by side, and fails when a product moves by more than 0.5 dB. On the repaired merge and the redrawn core (run iip3_66e51db) it gives:

.. list-table:: Merged extraction at tt, -34 dBm a tone
   :header-rows: 1

   * - reltol
     - IM3 at 10 MHz
     - IM3 at 40 MHz
     - Run
   * - 1e-6
     - -75.83 dBc
     - -75.81 dBc
     - the same bench at commit 4f77deb
   * - 1e-7
     - -76.80 dBc
     - -76.54 dBc
     - iip3_66e51db
   * - 1e-8
     - -76.84 dBc
     - -76.57 dBc
     - iip3_66e51db

The products move by 0.04 dB from 1e-7 to 1e-8, so reltol=1e-7 is used at every level. At 1e-6 they sat 0.97 dB high, past the check (the note on the two-tone tolerance after the repair). The ng merge, whose products at this level lay 5 dB higher, had passed the check at 1e-6: -70.60 and -70.87 dBc against -70.76 and -71.02 dBc at 1e-7 (run iip3_tolerance_f0a436d). A hand run of that level at reltol=1e-5 then gave -71.39 and -71.97 dBc, and one transient on the merged extraction took about 100 s at 1e-5, 190 s at 1e-6 and 330 s at 1e-7 on a loaded machine.

The earlier runs at reltol=1e-4 over -30, -26 and -22 dBm, on Magic's extraction of the core as drawn before its wiring was redrawn, refused the fit at tt and ff_hot with slopes of 3.56 and 3.39. Two effects steepened them. At -22 dBm a tone the peak envelope is 3 dB from P1dB, so fifth-order terms add to the products, and at -30 dBm the products read 1.1 to 1.4 dB high at reltol=1e-4 against 1e-6. The study below, on the schematic at tt, showed the second.

.. list-table:: Schematic at tt, products against reltol
   :header-rows: 1

   * - Tone level
     - reltol=1e-4
     - reltol=1e-5
     - reltol=1e-6
   * - -38 dBm
     - not run
     - -86.36 and -88.38
     - -86.23 and -86.52
   * - -34 dBm
     - -74.46 and -75.07
     - -78.33 and -78.25
     - -77.05 and -76.96
   * - -30 dBm
     - -67.26 and -67.44
     - -70.11 and -69.16
     - -68.64 and -68.58
   * - -26 dBm
     - -58.92 and -58.85
     - -59.50 and -59.32
     - -59.36 and -59.23
   * - -22 dBm
     - -48.88 and -48.81
     - -49.30 and -49.21
     - -49.08 and -48.96

At -30 dBm the three settings differ by up to 2.9 dB, and at -26 and -22 dBm by at most 0.6 dB. With reltol=1e-4 the products at -30 dBm read 1.1 to 1.4 dB higher than with 1e-6, and at -34 dBm 1.9 to 2.6 dB higher. Even with reltol=1e-6 the products rise 3.43 dB per dB over -30 to -22 dBm, so the fifth-order terms at -22 dBm refuse the fit on their own. Over -34, -30 and -26 dBm with reltol=1e-6 the fit on the schematic is accepted, with a slope of 3.21 and an IIP3 of 4.13 dBm. A transient at reltol=1e-6 took about 8 minutes on the schematic then, against about 1.7 minutes at 1e-4.
