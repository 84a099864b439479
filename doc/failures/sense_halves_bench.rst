LO termination bench refused the interdigitated sense resistors
===============================================================

The first run of the lo_term bench on the redrawn core stopped with "2 rppd devices touch ifc_p in niara_core, not one" (`signoff sim signoff/niara_core.toml lo_term` on the working tree after commit 22b0421).

Cause
  Each sense resistor is now drawn as two parallel halves, interdigitated P N N P, and the bench's measurement expected one rppd on each IF side.

Fix
  niara/wiring.py takes every rppd on each side, and the sense figure is the largest resistance between the SENSE end of an IFC_P half and that of an IFC_N half. tests/test_wiring.py checks the pick with the halves in three orders.
