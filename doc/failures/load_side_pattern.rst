IF nets coupled unevenly to the load gates
==========================================

With every other row of the symmetry check met, IFC_N coupled 1.35 fF more than IFC_P to VB_LOAD (35.61 against 34.26 fF) and IFC_P 0.60 fF more to VCMFB_G (`make symmetry` on the working tree after commit 22b0421). The same figures, to the last digit, were read on the core before the redraw, so they come from the load array, which the redraw did not change.

Cause
  Not isolated. Counted by hand, both IF sides have the same number of load units on each gate net, the same stubs and the same crossings with the gate rails, verticals and IF trunks. Two trials bound it. Moving the VB_LOAD and VCMFB_G verticals off the load units (from 44 and 40 um to 52 and 55 um off the axis) took the VB_LOAD row to 1.03 fF and left VCMFB_G at 0.99 fF. Reversing the IF rail order of every load row left the rows at 1.43 fF.

Fix
  The verticals stand beside the load units, and the load pattern exchanges the sides (NPPN, PNNP, PNNP, NPPN from the bottom row), which keeps the common centroid and the CMFB share on one diagonal pair. VB_LOAD and VCMFB_G then read 0.24 fF apart.
