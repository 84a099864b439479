VCM_REF shorted to IFC_N
========================

With the IF trunks widened from 0.4 to 2 um for their current, the LVS match reported the ports VCM_REF and IFC_N shorted.

Cause
  The VCM_REF port was a Metal3 pad 1 um outside the IFC_N trunk's centre line. The trunk's new half width of 1 um reached it.

Fix
  The VCM_REF pad and the end of its gate rail stand 3 um outside the trunk's centre line, between the trunk and the sense resistor.
