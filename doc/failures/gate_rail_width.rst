Wide gate rails drawn narrow
============================

The first drawing with 1.2 um RF and LO gate rails failed the kit's DRC with two M2.b spacing errors beside the RFG_N port.

Cause
  The row spaced its gate rails for their widths but drew every gate rail 0.4 um wide, so the port's via array and a stub's via pair stood 0.012 um apart on Metal2 where the rail should have joined them.

Fix
  Gate rails are drawn at their widths, and a gate target given by position, such as the tie strip that the dummies' gates reach, stays 0.4 um.
