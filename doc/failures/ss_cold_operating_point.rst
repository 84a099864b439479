Operating point at ss_cold
==========================

At ss_cold the mixer and cmfb_loop benches stopped, because the bench code refused every operating point that ngspice reached only by its transient fallback.

Cause
  At -40 C on the slow corner, gmin stepping and source stepping both fail on the whole macro and on the static core fixture, while the reference and bias blocks alone converge. More iterations, finer steps, a smaller gmin and tighter tolerances did not help, and the node that blocks the stepping was not found. The self-biased reference has a second, zero-current solution, which probably makes the stepping fragile.

Fix
  The transient operating point is a converged DC solution, so the benches now use it and say so in their log. They still judge the state that was reached (a dead reference gives no gain, no loop gain and no supply current), and the start-up bench holds the running state to its range.

Second failure: the static fixture at code 0 and the LO peak
  With the fallback in place, the cmfb_loop bench still stopped at ss_cold on code 0 with the LO held at its peak: gmin stepping, source stepping and the transient operating point all failed, and ngspice left every node of the reference at NaN. The static fixture drove RFG and LOG from behavioural sources, V=v(vb_lo)+offset. Source stepping does not ramp the constant part of a behavioural source, so the LO gates started at their full offset while everything else started near zero.

Fix
  The fixture now drives RFG and LOG from linear voltage-controlled sources that follow VG_RF and VB_LO, with the LO offset in a plain voltage source in series. Source stepping then ramps the offset with the supply and converges; the operating point is the running one (ITEST 8.93 uA at code 0, as in the start-up bench), and cmfb_loop at ss_cold gives 65.8 degrees at its worst (schematic, signoff sim cmfb_loop --corner ss_cold).

Third failure: codes 10, 14 and 15 after the reference cascode moved
  After the NMOS cascode gate of the reference was lowered (see the note on the reference current and the supply), the whole-macro operating point at ss_cold failed again: gmin stepping, source stepping and the transient fallback all gave up at codes 10, 14 and 15 of the sixteen, while the other thirteen converged, several only by the fallback.

Fix
  Every simulation now carries ngspice's rshunt option at 1 Tohm, a conductance of 1 pS from each node to ground (1 pA at 1 V, far below the junction leakage at any corner). With it all sixteen codes converge at ss_cold, and at the codes that converged both ways ITEST moves by at most 0.26 %, where one of the two runs took the transient fallback (read in a sweep of the sixteen codes with and without the option). The start-up bench reads the running state at codes 0 and 15 again (8.73 and 18.70 uA, signoff sim startup --corner ss_cold, schematic).
