Supply-step operating point at the wrong supply
===============================================

At ss_cold with code 15 the supply-step bench read the step down by 60 mV as unsettled, because ITEST at the end of the hold lay more than 0.1 % from the operating point taken for that supply.

Cause
  The operating points at VDD less 60 mV were set through the dc value of the PWL supply. At ss_cold they need ngspice's transient fallback, which takes the PWL's value at time 0 and ignores its dc value, so that operating point was really taken at the nominal supply.

Fix
  The supply offset of each operating point is a source of its own (VOFFSET) in series with the PWL supply. The operating points also take the transient's tolerances, so that both agree to far better than the 0.1 % that a hold may end from its operating point.
