Start-up bench refused a working reference
==========================================

At ss_cold the start-up bench failed a reference that had started.

Cause
  The bench requires the running ITEST to lie inside the range of the untrimmed current for the code. That range started at 0.70 of the tt design value, but the operating point at ss_cold reads 0.65 of it (8.93 uA at code 0; signoff sim startup --corner ss_cold, schematic, before the reference cascode was lowered). The bench also printed an infinite settling time for a refused state, which the sign-off reads as no value rather than as a miss.

Fix
  The range is now 0.50 to 1.70 of the tt value (ff_hot read 1.43 in the same run of the startup bench at ff_hot), still far above a dead reference or the 1 uA of injection. A reference that is refused or never settles is given the whole 20 us after the ramp, a lower bound that fails the 5 us limit.
