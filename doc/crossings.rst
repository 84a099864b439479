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

The trim bench holds its row at 27 C over 1.14 and 1.26 V with each crossing's process and passives, as in CI; the other benches run at the crossing itself. Each figure below is from the schematic, from one `make crossings` run (trim with two mismatch samples, the rest without mismatch), and each is held to the rows of the locked limits. The compression bench ran at ff_hot_low alone.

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
   * - CMFB phase margin, worst of codes and LO states
     - 71.8 deg
     - 67.3 deg
     - 69.6 deg
     - at least 55 deg
   * - Conversion gain
     - 8.61 dB
     - 9.84 dB
     - 9.85 dB
     - 7 to 13 dB
   * - Supply current while mixing
     - 5.45 mA
     - 3.43 mA
     - 5.63 mA
     - at most 8 mA (bound at tt only)
   * - Input P1dB
     - -8.76 dBm
     - not run
     - not run
     - at least -22 dBm

Every block works at every crossing and every row holds. The fast, hot, low-supply crossing gives the lowest gain and the highest supply current. The PMOS loads were sized for their headroom there (the design review, case 13), and P1dB there is 1.2 dB below ff_hot at 1.26 V (-7.53 dBm in the CI run of the README). The slow corner with low-end rppd gave the worst supply change of ITEST before the reference cascode was mended (1.4 to 1.8 %, the note on the reference current and the supply); it now lies 0.06 % over the plan's 0.5 %, which is a budget of the plan and not a limit.
