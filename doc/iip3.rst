Two-tone intercept
==================

The third-order intercept of NIARA-MIXER is read from two RF tones of equal level, 10 MHz apart. The tones at 2.44 and 2.45 GHz mix with the 2.42 GHz LO to IF tones at 20 and 30 MHz, and their third-order products fall at 10 MHz (2 x 2.44 GHz less 2.45 GHz) and 40 MHz. Each transient runs for 400 ns, and its last 100 ns are the DFT window. The window holds whole periods of both RF tones, the LO, both IF tones and both products, so every tone is read without leakage.

Testbench
---------

bench/two_tone.sp holds the whole macro as the mixer bench does. The supply, the trim pins and ITEST at 0.6 V are the same, and each RF and LO source is a pair of 50 ohm halves in antiphase. Each RF half carries the sum of the two tones. The LO is at 0 dBm, each IF pin is loaded by 1 pF, and the transient uses the mixer bench's options (gear, reltol=1e-4, steps of at most 8 ps). Two .param lines near the top of the deck set the trim code (code) and the level of each tone (tone_dbm). The level is the available power of one tone from the 100 ohm differential source, as for P1dB.

The command bench `python3 -m niara.iip3` runs the production trim at the corner, then the deck at the three levels in the table below, side by side. It reads the amplitude of each IF tone and each product in IF_P less IF_N over the window.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - Tone levels
     - -30, -26 and -22 dBm a tone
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

The slope of each product against the tone level is fitted by least squares. A fit is accepted only when both slopes lie within 3 +- 0.3 dB per dB, because otherwise the levels are not in the third-order region and the extrapolation does not hold. The bench prints its figures first, then exits non-zero when a slope lies outside, a transient fails or a reading is missing.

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

You run the test at the three locked corners, one after another, with `make iip3`. It needs the drawn core (`make layout`). For each corner it runs a command of this form::

    signoff sim linearity/niara_mixer.toml iip3 --corner tt --samples 0 -j 1 --out build/iip3/tt

Then tools/iip3_records.py writes doc/records/iip3.csv from the three run logs, including those of a corner whose fit was refused. linearity/niara_mixer.toml is not in signoff/, so CI does not run it. On the extracted core one corner takes about 11 minutes, of which the three transients take about 10. With `--schematic` a corner takes about 2 minutes.

To run the deck by hand, add includes of the header.spice and cells.spice of a run folder (build/iip3/tt/spec/iip3/tt) below its title line. The deck includes ../circuit/niara_mixer.spice, so ngspice must start in bench/, and it must load the kit's OSDI models as the .spiceinit of that run does (build/iip3/tt/spice/.spiceinit).

Results
-------

The figures below come from one run of the command above at each corner, on the extracted core (niara_core extracted from the drawn layout with its wiring capacitance, beside the schematics of the other blocks), without mismatch. The IF level is that of the 20 MHz tone. The records are in doc/records/iip3.csv.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trim code
     - IIP3
     - IM3 slope
     - Fit
   * - tt
     - 7
     - 3.24 dBm
     - 3.56
     - refused
   * - ss_cold
     - 9
     - 2.25 dBm
     - 3.14
     - accepted
   * - ff_hot
     - 4
     - 3.68 dBm
     - 3.39
     - refused

The fit is refused at tt and ff_hot, where the 10 MHz product rises 3.56 and 3.39 dB per dB over the three levels, so the macro has no accepted IIP3 at those corners from this run, and `make iip3` fails. At ss_cold the fit is accepted and the IIP3 is 2.25 dBm, set by the 40 MHz product. The intercepts read at tt and ff_hot, 3.24 and 3.68 dBm, are printed for reference only. Each corner's levels, products and intercepts are given below.

.. list-table:: tt (27 C, 1.2 V), trim code 7
   :header-rows: 1

   * - Tone level
     - IF at 20 MHz
     - IM3 at 10 MHz
     - IM3 at 40 MHz
   * - -30 dBm
     - -18.82 dBm
     - -70.07 dBc
     - -67.67 dBc
   * - -26 dBm
     - -14.87 dBm
     - -60.16 dBc
     - -58.93 dBc
   * - -22 dBm
     - -10.99 dBm
     - -49.40 dBc
     - -48.84 dBc
   * - IIP3
     -
     - 3.94 dBm
     - 3.24 dBm
   * - Fitted slope
     -
     - 3.56
     - 3.33

.. list-table:: ss_cold (ss, -40 C, 1.14 V), trim code 9
   :header-rows: 1

   * - Tone level
     - IF at 20 MHz
     - IM3 at 10 MHz
     - IM3 at 40 MHz
   * - -30 dBm
     - -17.56 dBm
     - -66.99 dBc
     - -64.33 dBc
   * - -26 dBm
     - -13.61 dBm
     - -58.56 dBc
     - -56.72 dBc
   * - -22 dBm
     - -9.72 dBm
     - -49.73 dBc
     - -48.47 dBc
   * - IIP3
     -
     - 3.21 dBm
     - 2.25 dBm
   * - Fitted slope
     -
     - 3.14
     - 2.96

.. list-table:: ff_hot (ff, 85 C, 1.26 V), trim code 4
   :header-rows: 1

   * - Tone level
     - IF at 20 MHz
     - IM3 at 10 MHz
     - IM3 at 40 MHz
   * - -30 dBm
     - -20.64 dBm
     - -70.02 dBc
     - -68.28 dBc
   * - -26 dBm
     - -16.68 dBm
     - -60.51 dBc
     - -59.51 dBc
   * - -22 dBm
     - -12.79 dBm
     - -50.78 dBc
     - -50.29 dBc
   * - IIP3
     -
     - 4.22 dBm
     - 3.68 dBm
   * - Fitted slope
     -
     - 3.39
     - 3.23

Accuracy of the products
------------------------

The products lie 50 to 90 dB below the IF tones, close to the accuracy of the transient. To see how close, the deck was run on the schematic at tt (code 7) with reltol=1e-5 and 1e-6 in place of 1e-4 and nothing else changed, with ngspice in a copy of the schematic run folder. The table gives both products (10 MHz and 40 MHz) in dBc.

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

At -30 dBm the three settings differ by up to 2.9 dB, and at -26 and -22 dBm by at most 0.6 dB. With the deck's reltol=1e-4 the products at -30 dBm read 1.1 to 1.4 dB higher than with 1e-6, and at -34 dBm 1.9 to 2.6 dB higher, so -30 dBm is the lowest level in use. Note that even with reltol=1e-6 the products rise 3.43 dB per dB over -30 to -22 dBm, so the refusal at tt does not come from the integration. Over -34, -30 and -26 dBm with reltol=1e-6 the fit on the schematic is accepted, with a slope of 3.21 and an IIP3 of 4.13 dBm. A transient at reltol=1e-6 took about 8 minutes on the schematic, against about 1.7 minutes at 1e-4.
