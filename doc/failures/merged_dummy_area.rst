Merged netlist refused the RF row's dummies
===========================================

The first version of tools/merge_fingers.py refused any finger with as = 0, because the kit's sg13_lv_nmos computes its own junction areas when as is zero. On Magic's netlist of the core as drawn before the wiring was redrawn for its currents, it stopped at three fingers of the RF row's dummies, whose four terminals are all VSS and which carry as = 0 and ps = 0.

Cause
  Magic gives a diffusion that several devices share to one of them. The dummies' sources are joined to the substrate ties' VSS diffusion, and one dummy finger carried the whole of it (177 um2 with 742 um of perimeter) while the others carried none.

Fix
  A single finger may carry zero area, and the tool refuses a merged device whose summed ad or as is zero. The dummy group sums to a positive area. Its junction is between VSS and VSS, so its size changes nothing in the circuit.
