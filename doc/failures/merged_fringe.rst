Merged netlist read the third-order products 6 dB high
======================================================

When the fingers of each device were merged into one ng device, the two-tone test at tt and -30 dBm a tone read IM3 products of -61.92 and -62.43 dBc on the merged netlist, against -68.05 and -68.02 dBc on Magic's netlist of the same drawn core (run merge_trials_addb2ca, extracted core). The IF tone read 0.14 dB higher in the same trials, and the mixer bench read a gain of 11.47 dB (CI run after_rfterm_89aeb52) against 11.37 dB on Magic's netlist (run merge_check_c1f120e).

Cause
  The kit's sg13_lv_nmos and sg13_lv_pmos set the outer fringe capacitance cfrw to 2e-16/ng and 1e-16/ng F per um of finger width, while every other term of the PSP model scales with the finger count. An ng device therefore carries the fringe of one finger where ng one-finger devices carry ng times as much. On the four PMOS loads this removed about 1 fF a finger from each gate edge, 95 fF between each IF node and VB_LOAD and 31 fF between each IF node and VCMFB_G, and the products depend on it. Writing only the loads as copies under m restored -68.04 dBc on both products, and so did adding the missing fringe to the ng loads as capacitors (-67.70 and -67.88 dBc). The RF pair and the switches moved the products by at most 0.3 dB, but the IF tone by 0.05 and 0.07 dB.

Fix
  tools/merge_fingers.py writes each group of fingers as one instance of the finger with m set to the number of fingers and the mean junction areas of one finger, so every finger keeps its own fringe. The merged netlist now reads the products 0.38 and 0.41 dB below Magic's, the gain 0.0001 dB above and P1dB 0.003 dB below (run merge_check_c1f120e). The trials are given in the note on merged fingers, and `make merge-check` repeats the comparison.
