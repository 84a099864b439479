rc transient stopped by the mixer bench's time limit
====================================================

The first run of `make wiring-check` stopped on the core's rc extraction with "mixer: ngspice ran past 10 minutes", while the run on Magic's capacitance-only netlist finished its transient in 516 s (commit 8047748).

Cause
  The mixer bench bounds one transient at 10 minutes, for the merged netlist, whose transient takes 1 to 3 minutes. A netlist of one device a finger takes several times longer, and its rc extraction adds about 2,500 wiring resistors and their nodes.

Fix
  The comparison runs the gain bench of unmerged/niara_mixer.toml, the mixer bench with a longer limit, as `make merge-check` does. At 45 minutes a transient it finished on the rc extraction of commit 8047748 in 2295 s, side by side with the capacitance-only run, and stopped again on that of commit 9b54ef5, while three more transients of the merge comparison ran on the machine. The limit is now 90 minutes a transient and 120 minutes a bench. signoff/niara_mixer.toml keeps the 10 minute limit.
