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
