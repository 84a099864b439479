CMFB loop bench stopped on its sweep
====================================

The cmfb_loop bench exited with a Python error on its first loop.

Cause
  The Tian loop-gain function was tested only with single complex values, and its check for a degenerate probe compared a whole sweep with a scalar.

Fix
  The function now takes equal series of probe readings, refuses non-finite or unequal ones, and has tests for a sweep and for garbled input.
