Two-tone intercept
==================

The third-order intercept of NIARA-MIXER is read from two RF tones of equal level, 10 MHz apart. The tones at 2.44 and 2.45 GHz mix with the 2.42 GHz LO to IF tones at 20 and 30 MHz, and their third-order products fall at 10 MHz (2 x 2.44 GHz less 2.45 GHz) and 40 MHz. Each transient runs for 400 ns, and its last 100 ns are the DFT window. The window holds whole periods of both RF tones, the LO, both IF tones and both products, so every tone is read without leakage.

Testbench
---------

bench/two_tone.sp holds the whole macro as the mixer bench does. The supply, the trim pins and ITEST at 0.6 V are the same, and each RF and LO source is a pair of 50 ohm halves in antiphase. Each RF half carries the sum of the two tones. The LO is at 0 dBm, each IF pin is loaded by 1 pF, and the transient uses gear integration with steps of at most 8 ps, like the mixer bench, but at reltol=1e-6 in place of 1e-4, because the products lie 70 dB or more below the IF tones (see Accuracy of the products). Two .param lines near the top of the deck set the trim code (code) and the level of each tone (tone_dbm). The level is the available power of one tone from the 100 ohm differential source, as for P1dB.

The command bench `python3 -m niara.iip3` runs the production trim at the corner, then the deck at the three levels in the table below, side by side. It reads the amplitude of each IF tone and each product in IF_P less IF_N over the window.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - Tone levels
     - -34, -30 and -26 dBm a tone
   * - reltol
     - 1e-6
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

Then tools/iip3_records.py writes doc/records/iip3.csv from the three run logs, including those of a corner whose fit was refused. linearity/niara_mixer.toml is not in signoff/, so CI does not run it. On the merged extraction one corner takes about 4 minutes, of which the three transients side by side take about 3.5, and the tolerance check about 6 minutes.

To run the deck by hand, add includes of the header.spice and cells.spice of a run folder (build/iip3/tt/spec/iip3/tt) below its title line. The deck includes ../circuit/niara_mixer.spice, so ngspice must start in bench/, and it must load the kit's OSDI models as the .spiceinit of that run does (build/iip3/tt/spice/.spiceinit).

Results
-------

The figures below come from one run of `make iip3` at commit f0a436d, on the merged extraction of niara_core beside the schematics of the other blocks, without mismatch. The IF level is that of the 20 MHz tone. The records are in doc/records/iip3.csv, whose first line names the tree.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trim code
     - IIP3
     - IM3 slope
     - Fit
   * - tt
     - 7
     - 1.13 dBm
     - 3.10
     - accepted
   * - ss_cold
     - 9
     - 0.34 dBm
     - 3.07
     - accepted
   * - ff_hot
     - 4
     - 1.69 dBm
     - 3.05
     - accepted

The fit is accepted at every corner, and the IIP3 is 0.34 dBm at worst, at ss_cold. At tt it lies 14.1 dB above the compression bench's P1dB of -12.94 dBm. The lower product (10 MHz) sets the figure at tt and ss_cold, the upper (40 MHz) at ff_hot. Each corner's levels and products are given below.

.. list-table:: tt (27 C, 1.2 V), trim code 7
   :header-rows: 1

   * - Tone level
     - IF at 20 MHz
     - IM3 at 10 MHz
     - IM3 at 40 MHz
   * - -34 dBm
     - -22.80 dBm
     - -70.60 dBc
     - -70.87 dBc
   * - -30 dBm
     - -18.82 dBm
     - -62.38 dBc
     - -62.62 dBc
   * - -26 dBm
     - -14.86 dBm
     - -53.82 dBc
     - -54.05 dBc
   * - IIP3
     -
     - 1.13 dBm
     - 1.26 dBm
   * - Fitted slope
     -
     - 3.09
     - 3.10

.. list-table:: ss_cold (ss, -40 C, 1.14 V), trim code 9
   :header-rows: 1

   * - Tone level
     - IF at 20 MHz
     - IM3 at 10 MHz
     - IM3 at 40 MHz
   * - -34 dBm
     - -21.57 dBm
     - -68.97 dBc
     - -68.80 dBc
   * - -30 dBm
     - -17.58 dBm
     - -60.73 dBc
     - -60.79 dBc
   * - -26 dBm
     - -13.62 dBm
     - -52.34 dBc
     - -52.46 dBc
   * - IIP3
     -
     - 0.34 dBm
     - 0.34 dBm
   * - Fitted slope
     -
     - 3.07
     - 3.04

.. list-table:: ff_hot (ff, 85 C, 1.26 V), trim code 4
   :header-rows: 1

   * - Tone level
     - IF at 20 MHz
     - IM3 at 10 MHz
     - IM3 at 40 MHz
   * - -34 dBm
     - -24.61 dBm
     - -71.54 dBc
     - -71.52 dBc
   * - -30 dBm
     - -20.63 dBm
     - -63.61 dBc
     - -63.51 dBc
   * - -26 dBm
     - -16.67 dBm
     - -55.19 dBc
     - -55.11 dBc
   * - IIP3
     -
     - 1.72 dBm
     - 1.69 dBm
   * - Fitted slope
     -
     - 3.04
     - 3.05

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

Both merged rows and Magic's are the extracted core. The transient times were read beside other runs on the 8 cores, so Magic's netlist takes about five times as long as the merged one. The schematic reads -68.64 and -68.58 dBc at this level (see Accuracy of the products). `make iip3` simulates the merged netlist, so the table of results and doc/records/iip3.csv must be rerun with the present merge. From the -30 dBm level alone, the intercepts can be expected to rise by about 3 dB. `make merge-check` (the note on merged fingers) compares both netlists again each time the merge or the core changes.

Accuracy of the products
------------------------

The products lie 50 to 90 dB below the IF tones, close to the accuracy of the transient. The tolerance bench (`signoff sim linearity/niara_mixer.toml iip3_tolerance --corner tt`, the first step of `make iip3`) runs the lowest level, -34 dBm a tone, on the merged extraction at the deck's reltol=1e-6 and at 1e-7 side by side, and fails when a product moves by more than 0.5 dB. It gives:

.. list-table:: Merged extraction at tt, -34 dBm a tone
   :header-rows: 1

   * - reltol
     - IM3 at 10 MHz
     - IM3 at 40 MHz
   * - 1e-6
     - -70.60 dBc
     - -70.87 dBc
   * - 1e-7
     - -70.76 dBc
     - -71.02 dBc

The products move by at most 0.16 dB, so reltol=1e-6 is used at every level. A hand run of the same level at reltol=1e-5, with ngspice on the same deck and the same merged extraction, gave -71.39 and -71.97 dBc, 0.8 and 1.1 dB from 1e-6. One transient on the merged extraction took about 100 s at 1e-5, 190 s at 1e-6 and 330 s at 1e-7 on a loaded machine.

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
