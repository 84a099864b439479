Start-up running state read from the unpowered circuit
======================================================

The clean-clone CI run of commit a26592c, the first to reach the start-up bench on the core redrawn for its signal nets, read ref_startup and if_cm_startup at 20 us at ss_cold. With code 15 the operating point that the bench takes as the running state gave ITEST -0.001 uA and an IF common mode of 27 mV, while the ramp itself reached 18.71 uA and 0.854 V. The planted start-up fault then counted as not caught, because the row failed without it.

Cause
  At ss_cold with code 15 the operating point failed gmin stepping and source stepping, and ngspice fell back on its transient operating point: a transient from zero with every source at its transient value. The supply and the trim pins are PWL sources that start at 0 V, so that fallback returned the circuit without supply: VDD and every trim pin at 0 V, read from a copy of the deck that printed every node. The nodeset of the earlier note guides only the first Newton step and does not reach the fallback. The same fallback may be what the earlier note (start-up running state after the termination move) took for a second DC solution with every current off; that run was not read node by node, so this is not confirmed. The start-up circuit is static: with the diode node at 0 V its detector is off, the weak pull-up holds the injectors' gate high and the injectors feed the diode. Read from the circuit, then, a powered reference with every current off cannot hold; no simulation was run to show it.

Fix
  bench/startup.sp takes a parameter ramp. With ramp=0 every PWL source is flat at its full value, so the operating point, and its fallback where Newton fails, sees the powered circuit; the control block sets ramp=1 before each ramp transient. At ss_cold with code 15 the operating point still converges only by the fallback, which signoff notes for the bench, and now reads 18.704 uA, 0.036 % from the ramp's 18.711 uA at 30 us. At ss_cold `signoff sim signoff/niara_mixer.toml startup --corner ss_cold` reads both rows at 0 us, with ITEST entering its band 1.22 us before the ramp's end; tt and ff_hot read 0 us with entries of 1.69 and 0.79 us.
