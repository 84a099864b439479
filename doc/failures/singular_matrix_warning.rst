Recovered operating point read as a failure
===========================================

Every whole-macro run was refused although ngspice found the operating point.

Cause
  During gmin stepping ngspice prints "singular matrix: check node xbias.cm_mid1" and then converges by source stepping. The run wrapper in niara/spice.py took any line with "singular matrix" as a failed simulation.

Fix
  That warning is no longer an error pattern. An operating point that did not converge still fails, because ngspice then reports an error and aborts the analysis.
