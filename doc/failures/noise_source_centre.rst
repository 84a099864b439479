Noise source centre held by a capacitor
=======================================

The first AC ground for the centre of the noise bench's RF source was a follower of VG_RF through 1 Mohm into 1 F. At ss_cold the estimate read 121 dB and the source's output noise 5 fV/rtHz.

Cause
  At ss_cold the operating point converges only by ngspice's transient fallback. The fallback integrates every capacitor, and 1 F stayed at 0 V, so the RF gates sat near 0 V and the RF pair was off.

Fix
  The centre is a plain voltage source. The control block opens the four source resistors, runs an operating point, sets each centre to the level that VG_RF and VB_LO take, then restores the resistors. Setting the centre to VG_RF with the source connected did not converge, because VG_RF follows a centre that pulls it through 100 ohm (3.5 mV each pass). The bench refuses a run whose centres lie more than 10 uV from their bias levels.
