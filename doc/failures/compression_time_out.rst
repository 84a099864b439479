Compression bench past its time limit on the extracted core
===========================================================

In the first clean-clone CI run with the extracted core, the compression bench at tt, ss_cold and ff_hot ran past its limit of 40 minutes during its fourth transient, and the p1db row failed as not measured.

Cause
  The secant search runs four whole-macro transients one after another. On the extracted core one transient took 10 to 13 minutes beside the other benches of the run, against 92 s on the schematic, so the bench needed about 45 minutes.

Fix
  The reference point and the two first guesses of the search do not depend on each other, so the bench runs those three transients side by side and only the last one alone. The bench's limit is raised to 60 minutes, and the limit of one whole-macro transient from 20 to 40 minutes, because the three side-by-side transients took 17.6 minutes each while the other benches ran. The search itself and its figures are unchanged, which tests/test_bench.py checks against the plain search.
