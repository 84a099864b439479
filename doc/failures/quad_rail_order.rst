Source and IF nets coupled unevenly in the quad
===============================================

The first redraw of the quad with end dummies kept its rail order, IFC, SRC, SRC, IFC from each row outward (IFC_P, SRC_P, SRC_N, IFC_N in the lower row and IFC_N, SRC_P, SRC_N, IFC_P in the upper one). The symmetry check, which now judges every coupling row, read SRC_N 1.5 and 1.4 fF more than SRC_P to IFC_P and IFC_N (`make symmetry` on the working tree after commit 22b0421), against a bar of 1 fF.

Cause
  The Metal1 stubs of a unit stand side by side, a source stub between two drain stubs. Their coupling runs over the length of the shorter stub. Where an IF rail is the outermost one, that is the source stub's length, so the source net on the farther rail couples more to that IF net in every unit. Both rows put SRC_N on the farther source rail.

Fix
  The source rails come first in both rows, in reversed order from row to row (SRC_P, SRC_N below and SRC_N, SRC_P above), then a ground shield, the two IF rails in reversed order, and an outer ground rail. Every source stub is now the shorter one, every IF stub crosses both source rails, and the RF current's nodes carry the shortest stubs. The source pair then read 88.6 and 88.2 fF with every row within 1 fF, and so did the IF pair.
