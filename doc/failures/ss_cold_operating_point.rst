Operating point at ss_cold
==========================

At ss_cold the mixer and cmfb_loop benches stopped, because the bench code refused every operating point that ngspice reached only by its transient fallback.

Cause
  At -40 C on the slow corner, gmin stepping and source stepping both fail on the whole macro and on the static core fixture, while the reference and bias blocks alone converge. More iterations, finer steps, a smaller gmin and tighter tolerances did not help, and the node that blocks the stepping was not found. The self-biased reference has a second, zero-current solution, which probably makes the stepping fragile.

Fix
  The transient operating point is a converged DC solution, so the benches now use it and say so in their log. They still judge the state that was reached (a dead reference gives no gain, no loop gain and no supply current), and the start-up bench holds the running state to its range.
