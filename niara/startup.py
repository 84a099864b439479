"""Start-up figures of the reference: python3 -m niara.startup"""

import math
import sys

import numpy as np

from . import measure, spice
from .bench import progress, say

CODES = (0, 15)
RAMP_S = 10e-6
STOP_S = 30e-6
WITHIN_PCT = 1.0
# Untrimmed reference current I0 over every corner and crossing, with margin, built on 19.5 uA (the
# plan's tt value; 18.6 uA is read at tt). The start-up bench reads 0.64 of 19.5 uA at ss_cold and 1.32
# at ff, 85 C, 1.14 V; the dead state and the 1 uA of injection lie far below.
RUNNING_I0_UA = (0.50 * 19.5, 1.70 * 19.5)


def running_range(code):
    """(low, high) ITEST in uA of a reference in its running state at this code."""
    return tuple(share * (26 + 2 * code) / 37 for share in RUNNING_I0_UA)


def settling(code, running, time, current):
    """(settle time in us, error at STOP_S in %) of one ramp; current is ITEST in uA.

    A reference outside the running range, or off its running state at STOP_S, never settles,
    and one that has not settled by STOP_S reads the time simulated after the ramp, a lower bound.
    """
    if len(time) < 2 or time[-1] < STOP_S * (1 - 1e-9):
        raise measure.MeasureError(f"code {code}: the ramp run stops at {time[-1] if len(time) else 0:g} s, before {STOP_S:g} s")
    final = float(np.interp(STOP_S, time, current))
    off = abs(final / running - 1) * 100
    settle = measure.settle_time(time, current, RAMP_S, final) * 1e6
    window = (STOP_S - RAMP_S) * 1e6
    low, high = running_range(code)

    # Refuse a reference that settled somewhere other than its running state
    if not low <= running <= high:
        progress(f"code {code}: the operating point gives ITEST {running:.3f} uA, outside the running range {low:.2f} to {high:.2f} uA")
        settle = math.inf
    if off > WITHIN_PCT:
        progress(f"code {code}: ITEST at 30 us is {final:.3f} uA, {off:.2f} % from the running state {running:.3f} uA")
        settle = math.inf
    if settle > window:
        # Not within 1 % of the running state in all the time simulated after the ramp: the
        # figure printed is that time, a lower bound that fails the 5 us limit
        progress(f"code {code}: not settled in the {window:g} us after the ramp; {window:g} us is printed as a lower bound")
        settle = window
    progress(f"code {code}: running {running:.3f} uA, {final:.3f} uA at 30 us, settles {settle:.3g} us after the ramp")
    return settle, off


def main(argv):
    if argv:
        raise SystemExit("usage: python3 -m niara.startup")
    try:
        where = spice.folder()
        log = (where / "run.log").read_text() if (where / "run.log").is_file() else ""
        if not log:
            raise spice.SimulationError(f"{where / 'run.log'} is missing or empty: run bench/startup.sp first")

        # Read each code's running state and ramp, as the deck wrote them
        worst, worst_off = 0.0, 0.0
        for code in CODES:
            running = spice.printed(log, f"running_code{code}_ua")
            time, (current,) = spice.table(where / f"startup_code{code}.txt", 1)
            settle, off = settling(code, running, time, -current * 1e6)
            say(f"settle_code{code}_us", settle)
            worst, worst_off = max(worst, settle), max(worst_off, off)
        say("running_error_pct", worst_off)
        say("settle_us", worst)
    except (spice.SimulationError, measure.MeasureError) as error:
        raise SystemExit(f"startup: {error}") from None


if __name__ == "__main__":
    main(sys.argv[1:])
