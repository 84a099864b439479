Merged fingers
==============

Magic extracts the drawn core with one device a finger, 409 MOS devices where the schematic has 29 instances. `make extract` merges the fingers that share all four nets, the model, the length and the finger width into one device each with tools/merge_fingers.py. The merged device carries the summed w, ng, ad, as, pd and ps, and every wiring capacitor and every other element of Magic's netlist is kept as it is, so the merged core holds 16 MOS devices and all of Magic's capacitance. signoff/niara_mixer.toml simulates the merged netlist in every bench.

Comparison at tt
----------------

Both netlists were simulated from the same drawn core (commit 52bf703), in runs of `signoff sim signoff/niara_mixer.toml` at tt: the mixer bench with five mismatch samples, and the compression, cmfb_loop and noise benches without samples. The runs on Magic's netlist set the configuration's merged netlist aside with `-D merged=`. The wall time is that of the mixer bench's saved deck rerun by hand with `ngspice -b` in its run folder, one after the other on an idle machine with 8 cores, and each rerun wrote the same waveforms as its bench run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Magic's netlist
     - Merged netlist
   * - Conversion gain at -30 dBm
     - 11.37 dB
     - 11.47 dB
   * - Input P1dB
     - -13.02 dBm
     - -12.94 dBm
   * - CMFB phase margin, worst of codes 0, 7, 15 and two LO states
     - 65.1 deg
     - 64.9 deg
   * - CMFB unity-gain frequency
     - 3.80 to 4.51 MHz
     - 4.21 to 4.94 MHz
   * - SSB noise figure, static-LO estimate in its earlier form (the note on the noise figure)
     - 17.50 dB
     - 17.50 dB
   * - Supply current while mixing
     - 4.870 mA
     - 4.871 mA
   * - LO-to-IF feedthrough, nominal
     - -100.2 dBc
     - -101.2 dBc
   * - Conversion gain, 5 mismatch samples
     - 11.32 to 11.43 dB (sigma 0.044 dB)
     - 11.43 to 11.48 dB (sigma 0.023 dB)
   * - IF offset, 5 mismatch samples
     - 0.14 to 7.15 mV (sigma 2.95 mV)
     - -9.42 to 7.60 mV (sigma 8.02 mV)
   * - LO-to-IF feedthrough, 5 mismatch samples
     - -88.7 to -60.5 dBc
     - -93.8 to -53.5 dBc
   * - Wall time of one whole-macro transient of 400 ns
     - 405 s
     - 69 s

The merged netlist reads 0.10 dB more gain and a CMFB loop about 0.4 MHz faster. The kit's sg13_lv_nmos and sg13_lv_pmos set the outer fringe capacitance of a device as 2e-16/ng and 1e-16/ng, so an ng device carries the fringe of one finger where each of Magic's one-finger devices carries its own. The merged devices therefore have less gate capacitance on RFG, LOG, the quad sources and the gates of the CMFB loads, exactly as the schematic's ng devices have. The schematic read 0.1 to 0.2 dB more gain than Magic's netlist at every corner, and the merged netlist lies between the two. The noise estimate, the supply current and P1dB agree to 0.001 dB, 0.001 mA and 0.08 dB.

The mismatch samples differ more, because the draws differ. The kit draws a device's width and length once an instance (2 nm of length at one sigma for both sg13_lv devices) without scaling by its area, and its threshold and mobility by its area. Each of Magic's fingers draws its own width and length, so 22 fingers average their length errors. A merged device draws once for all its fingers, as an ng device of the schematic does, and its length error is the full 2 nm, about 4.7 times the average of 22 draws. The merged netlist thus keeps the schematic's larger spread of offset, which reaches -9.4 to 7.6 mV against 0.1 to 7.2 mV, and the feedthrough row, which runs five samples, is judged on that spread. Five samples pin a sigma only to about a third, so the two spreads of gain and feedthrough are alike within what five samples can tell. The merged netlist's samples are those of the CI run, which gives the same figures to the last digit.
