Start-up running state after the termination move
=================================================

The schematic run of commit 89aeb52 read ref_startup and if_cm_startup at 20 us at ss_cold. With code 15 the operating point that the start-up bench takes as the running state gave ITEST 0.0009 uA, while the merged extraction at the same corner, and every other corner, read the running state. The symptom is the one that the trim pins' own sources had cured before (the note on trim pins that follow VDD).

Cause
  At ss_cold the operating point fails gmin stepping and converges by source stepping, or else by the transient fallback. The reference has a second DC solution with every current off, and once the termination left niara_gilbert the schematic's netlist took a stepping path that ended there. The ramp itself was not affected.

Fix
  The deck gives ngspice a nodeset near the reference's running state (the diode node at 0.55 V and the PMOS mirror gate 0.65 V below VDD). A nodeset only guides the first solution, so the operating point is still a full DC solution. The schematic then reads 18.71 uA at ss_cold with code 15 (schematic run schematic_77f22da). The merged extraction reads the entry times of the 89aeb52 run unchanged at the three corners (1.69, 1.22 and 0.79 us, clean-clone CI run of commit 0ec0e68), where the planted start-up fault is still caught by ref_startup at ss_cold.

A later failure of the same rows on the redrawn core traced the state with every current off to ngspice's transient fallback, which starts the deck's PWL sources at 0 V and so returned the circuit without supply (the note on the start-up running state read from the unpowered circuit). The second DC solution named above was not confirmed node by node.
