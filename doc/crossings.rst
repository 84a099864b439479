Crossings
=========

The specification asks for each block's shortest bench once, outside CI, at the crossings that its ranges allow: slow and cold, fast and hot at low supply, and the passives against the transistors. `make crossings` runs them from crossings/niara_mixer.toml, which adds three corners to the locked ones. The slow and cold crossing is the locked ss_cold corner, which CI runs.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Temperature
     - VDD
     - rppd and cap_cmim
   * - ff_hot_low
     - ff
     - 85 C
     - 1.14 V
     - low end (bcs)
   * - ss_cold_bcs
     - ss
     - -40 C
     - 1.14 V
     - low end (bcs)
   * - ff_hot_wcs
     - ff
     - 85 C
     - 1.14 V
     - high end (wcs)

The trim bench holds its row at 27 C over 1.14 and 1.26 V with each crossing's process and passives, as in CI; the other benches run at the crossing itself. Every bench that holds niara_core simulates its extraction from the drawn layout, so `make crossings` builds the layout first. The extracted figures below are from one `make crossings` run (trim with two mismatch samples, the rest without mismatch), P1dB from a later run of its compression step alone (below). The schematic figures beside them are from `signoff sim crossings/niara_mixer.toml mixer compression cmfb_loop --corner CROSSING --schematic --samples 0` with the same sizes (the note on the noise figure). The trim and start-up figures do not depend on the core and read the same in both views. Each figure is held to the rows of the locked limits.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot_low
     - ss_cold_bcs
     - ff_hot_wcs
     - Row
   * - Trim code picked at 27 C
     - 4
     - 3
     - 10
     -
   * - Trimmed ITEST error, worst
     - 1.82 %
     - 1.15 %
     - 1.86 %
     - at most 5 %
   * - ITEST change from 1.14 to 1.26 V at 27 C
     - 0.33 to 0.38 %
     - 0.54 to 0.56 %
     - 0.33 to 0.37 %
     - none (plan: 0.5 %)
   * - Start-up settling after the ramp, codes 0 and 15
     - 0 us
     - 0 us
     - 0 us
     - at most 5 us
   * - CMFB phase margin, worst of codes and LO states, extracted (schematic)
     - 72.7 deg (73.3 deg)
     - 63.7 deg (64.9 deg)
     - 69.2 deg (70.0 deg)
     - at least 55 deg
   * - CMFB unity-gain frequency, extracted
     - 2.38 to 3.37 MHz
     - 4.37 to 5.60 MHz
     - 2.82 to 3.36 MHz
     -
   * - Conversion gain, extracted (schematic)
     - 9.43 dB (9.52 dB)
     - 11.15 dB (11.29 dB)
     - 10.52 dB (10.62 dB)
     - 7 to 13 dB
   * - Supply current while mixing, extracted (schematic)
     - 5.82 mA (5.82 mA)
     - 3.67 mA (3.67 mA)
     - 6.01 mA (6.01 mA)
     - at most 8 mA (bound at tt only)
   * - IF common-mode drift across the DFT window, extracted
     - 0.007 mV
     - 0.008 mV
     - 0.001 mV
     - at most 2 mV (own row)
   * - LO-to-IF feedthrough, no mismatch, extracted
     - -94.5 dBc
     - -93.4 dBc
     - -95.4 dBc
     - at most -25 dBc (stretch)
   * - Input P1dB, extracted (schematic)
     - -12.85 dBm (-12.95 dBm)
     - -11.31 dBm (-11.42 dBm)
     - -15.29 dBm (-15.32 dBm)
     - at least -22 dBm

`make crossings` runs the compression bench at all three crossings. The extracted P1dB figures above are from its compression step, `signoff sim crossings/niara_mixer.toml compression --corner ff_hot_low,ss_cold_bcs,ff_hot_wcs --samples 0`, run alone on an otherwise idle machine, where it took about 15 minutes for the three crossings together (earlier starts beside a clean-clone CI run had run past the bench's time limits). The small-signal gain of that run is 9.45, 11.16 and 10.56 dB, and the extracted core compresses 0.03 to 0.11 dB later than the schematic, since it has slightly less gain. The worst crossing, ff_hot_wcs, keeps 6.7 dB of margin to the row. The schematic figures in brackets are from the runs of the note on the noise figure.

Every block works at every crossing and every row holds there on the extracted core. The fast, hot, low-supply crossing gives the lowest gain and the slowest CMFB loop, and the PMOS loads were sized for their headroom there (the design review, case 13). The extracted core reads 0.1 dB less gain than the schematic and about 1 degree less CMFB margin. The slow corner with low-end rppd gave the worst supply change of ITEST before the reference cascode was mended (1.4 to 1.8 %, the note on the reference current and the supply); it now lies 0.06 % over the plan's 0.5 %, which is a budget of the plan and not a limit.
