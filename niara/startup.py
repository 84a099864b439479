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
IF_CM_WITHIN_V = 0.010
# Untrimmed reference current I0 over every corner and crossing, with margin, built on 19.5 uA (the
# plan's tt value; 18.6 uA is read at tt). The start-up bench reads 0.64 of 19.5 uA at ss_cold and 1.32
# at ff, 85 C, 1.14 V; the dead state and the 1 uA of injection lie far below.
RUNNING_I0_UA = (0.50 * 19.5, 1.70 * 19.5)


def running_range(code):
    """(low, high) ITEST in uA of a reference in its running state at this code."""
    return tuple(share * (26 + 2 * code) / 37 for share in RUNNING_I0_UA)


def _full_run(code, time):
    if len(time) < 2 or time[-1] < STOP_S * (1 - 1e-9):
        raise measure.MeasureError(f"code {code}: the ramp run stops at {time[-1] if len(time) else 0:g} s, before {STOP_S:g} s")


def _bounded(code, what, settle, refusals):
    """The settle time in us, or the time simulated after the ramp, a lower bound that fails every row,
    where a refusal stands or the signal has not settled by STOP_S."""
    window = (STOP_S - RAMP_S) * 1e6
    for refusal in refusals:
        progress(f"code {code}: {refusal}")
    if refusals or settle > window:
        progress(f"code {code}: {what} is not settled in the {window:g} us after the ramp; {window:g} us is printed as a lower bound")
        return window
    return settle


def settling(code, running, time, current):
    """(settle time in us, error at STOP_S in %) of one ramp; current is ITEST in uA.

    A reference outside the running range, or off its running state at STOP_S, never settles,
    and one that has not settled by STOP_S reads the time simulated after the ramp, a lower bound.
    """
    _full_run(code, time)
    final = float(np.interp(STOP_S, time, current))
    off = abs(final / running - 1) * 100
    settle = measure.settle_time(time, current, RAMP_S, final) * 1e6
    low, high = running_range(code)

    # Refuse a reference that settled somewhere other than its running state
    refusals = []
    if not low <= running <= high:
        refusals.append(f"the operating point gives ITEST {running:.3f} uA, outside the running range {low:.2f} to {high:.2f} uA")
    if off > WITHIN_PCT:
        refusals.append(f"ITEST at 30 us is {final:.3f} uA, {off:.2f} % from the running state {running:.3f} uA")
    settle = _bounded(code, "ITEST", settle, refusals)
    progress(f"code {code}: running {running:.3f} uA, {final:.3f} uA at 30 us, settles {settle:.3g} us after the ramp")
    return settle, off


def entry(code, time, current):
    """Time in us before the end of the ramp at which ITEST enters 1 % of its STOP_S value for good; 0 if it enters later."""
    _full_run(code, time)
    final = float(np.interp(STOP_S, time, current))
    entered = time[0] + measure.settle_time(time, current, time[0], final)
    return max(RAMP_S - entered, 0.0) * 1e6


def if_cm_settling(code, running, time, common):
    """Time in us after the end of the ramp at which the IF common mode last leaves 10 mV of its STOP_S value.

    A common mode more than 10 mV from the operating point's at STOP_S, or one that has not
    settled by STOP_S, reads the time simulated after the ramp, a lower bound.
    """
    _full_run(code, time)
    final = float(np.interp(STOP_S, time, common))
    if not final > IF_CM_WITHIN_V:
        raise measure.MeasureError(f"code {code}: the IF common mode at 30 us is {final:g} V, not a running level")
    settle = measure.settle_time(time, common, RAMP_S, final, share=IF_CM_WITHIN_V / final) * 1e6

    # Refuse a common mode that is still away from the operating point at the end of the run
    refusals = []
    if abs(final - running) > IF_CM_WITHIN_V:
        refusals.append(f"the IF common mode at 30 us is {final:.4f} V, {(final - running) * 1e3:+.1f} mV from the operating point")
    settle = _bounded(code, "the IF common mode", settle, refusals)
    progress(f"code {code}: IF common mode {running:.4f} V at the operating point, {final:.4f} V at 30 us, settles {settle:.3g} us after the ramp")
    return settle


def main(argv):
    if argv:
        raise SystemExit("usage: python3 -m niara.startup")
    try:
        where = spice.folder()
        log = (where / "run.log").read_text() if (where / "run.log").is_file() else ""
        if not log:
            raise spice.SimulationError(f"{where / 'run.log'} is missing or empty: run bench/startup.sp first")

        # Read each code's running state, as the deck printed it
        running = {code: spice.printed(log, f"running_code{code}_ua") for code in CODES}
        running_if_cm = {code: spice.printed(log, f"running_if_cm_code{code}_v") for code in CODES}

        # Measure each code's ramp
        worst, worst_off, least_entry, worst_if_cm = 0.0, 0.0, math.inf, 0.0
        for code in CODES:
            time, (current, if_p, if_n, cmfb) = spice.table(where / f"startup_code{code}.txt", 4)
            current = -current * 1e6
            settle, off = settling(code, running[code], time, current)
            ahead = entry(code, time, current) if settle == 0 else 0.0
            if_cm_settle = if_cm_settling(code, running_if_cm[code], time, (if_p + if_n) / 2)

            # Report the CMFB output for the record; no row holds it
            cmfb_final = float(np.interp(STOP_S, time, cmfb))
            cmfb_settle = measure.settle_time(time, cmfb, RAMP_S, cmfb_final, share=IF_CM_WITHIN_V / abs(cmfb_final)) * 1e6
            progress(f"code {code}: VCMFB {cmfb_final:.4f} V at 30 us, last leaves 10 mV of it {cmfb_settle:.3g} us after the ramp")

            say(f"settle_code{code}_us", settle)
            say(f"entry_code{code}_us", ahead)
            say(f"if_cm_settle_code{code}_us", if_cm_settle)
            worst, worst_off = max(worst, settle), max(worst_off, off)
            least_entry, worst_if_cm = min(least_entry, ahead), max(worst_if_cm, if_cm_settle)
        say("running_error_pct", worst_off)
        say("entry_us", least_entry)
        say("if_cm_settle_us", worst_if_cm)
        say("settle_us", worst)
    except (spice.SimulationError, measure.MeasureError) as error:
        raise SystemExit(f"startup: {error}") from None


if __name__ == "__main__":
    main(sys.argv[1:])
