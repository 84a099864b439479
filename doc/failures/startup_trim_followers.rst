Start-up operating point with trim pins that follow VDD
=======================================================

The trim pins of the start-up bench were first strapped to the ramped supply by controlled sources that follow VDD. On the schematic at ss_cold with code 15, the operating point that the bench takes as the running state then gave ITEST 0.001 uA and an IF common mode of 26 mV, and ref_startup and if_cm_startup read 20 us, although the ramp itself ended at 18.7 uA.

Cause
  At ss_cold the operating point fails gmin stepping and converges by source stepping or the transient fallback. With the controlled sources the stepping took another path and stopped in a state with every current off. The merged extraction at the same corner was not affected.

Fix
  Each trim pin is a plain source whose dc value is the pin's level and whose PWL repeats VDD's ramp to that level, so the pin still ramps with the supply and the operating point is the one the bench had before. Both views then read the running state at every corner (18.71 uA at ss_cold with code 15).
