RF gate rails coupled unevenly to ground
========================================

The RF gate rails were widened from 0.4 to 1.2 um for their series resistance. The symmetry check then read RFG_N 4.4 fF more to VSS than RFG_P (12.8 against 8.4 fF, `make symmetry` on the working tree after commit 22b0421), against a bar of 1 fF.

Cause
  The RF row's gate side faces its substrate tie strip. RFG_N, the rail farther from the row, runs 0.5 um from the strip's Metal2 cover over its whole length, and RFG_P has no ground beside it.

Fix
  A ground guard 0.4 um wide stands between the row and RFG_P, 0.3 um from the rail. With the tie strip's cover 0.3 um from RFG_N the sides read 15.3 and 16.9 fF, and with 0.5 um 15.3 and 13.9 fF, because the strip also couples through its Metal1 and diffusion. At 0.4 um they read 25.2 and 24.9 fF in all, with every row within 1 fF.
