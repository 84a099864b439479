Noise source centres after the transient fallback
=================================================

After the RF termination became a block of its own, the noise bench stopped at ss_cold in the clean-clone CI run of commit 1759d9d: the LO source's centre lay 28.7 uV from VB_LO, beyond the bench's 10 uV, and the RF centre 9.0 uV from VG_RF. The schematic run of the same commit stopped the same way (15.9 uV). The stretch row nf_ssb was therefore not measured at ss_cold, which signoff only notes for a stretch row.

Cause
  At ss_cold every operating point of the noise deck converges only by ngspice's transient fallback, which integrates the circuit for 10 us and keeps the last point. Slow nodes had not quite settled by then, so the level read with the sources open and the level reached with them connected differed by tens of microvolts. The new netlist only moved the residue past the bench's limit.

Fix
  The deck sets the fallback to run 100 us (`optran 1 1 1 100n 100u 0` before the first operating point). The first iteration, gmin stepping and source stepping are still tried first, so tt and ff_hot are unchanged. Rerun by hand on the ss_cold deck of the 1759d9d CI run, the centres then lie 0.3 uV and 0.001 uV from their bias levels. In the clean-clone CI run of commit 89aeb52 (merged extraction) nf_ssb reads 14.846, 14.089 and 15.807 dB at tt, ss_cold and ff_hot, as before the move.
