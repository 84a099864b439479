"""Supply-step figures of the reference: python3 -m niara.supply_step"""

import math
import sys

import numpy as np

from . import measure, spice
from .bench import progress, say
from .startup import CODES, running_range

# Steps of bench/supply_step.sp: name, start of the 1 ns edge, and the supply after it against vdd
STEPS = (("rise", 0.5e-6, 0.06), ("return_down", 4.5e-6, 0.0), ("fall", 8.5e-6, -0.06), ("return_up", 12.5e-6, 0.0))
HOLD_S = 4e-6
EDGE_S = 1e-9
SUPPLY_TOLERANCE_V = 1e-3
WITHIN_PCT = 1.0
# The value at the end of a hold must lie this close to the operating point at its supply, or
# the reference has not settled in the hold
REACHED_PCT = 0.1
LEVELS = {0.06: "high", 0.0: "nominal", -0.06: "low"}


def check_supply(code, time, supply):
    """The nominal supply of a run, after checking that it steps as STEPS says."""
    stop = STEPS[-1][1] + HOLD_S
    if len(time) < 4 or time[-1] < stop * (1 - 1e-9):
        raise measure.MeasureError(f"code {code}: the step run stops at {time[-1] if len(time) else 0:g} s, before {stop:g} s")
    nominal = float(np.interp(STEPS[0][1], time, supply))
    previous = 0.0
    for name, start, offset in STEPS:
        for at, expected in ((start, previous), (start + EDGE_S, offset), (start + HOLD_S, offset)):
            level = float(np.interp(at, time, supply)) - nominal
            if abs(level - expected) > SUPPLY_TOLERANCE_V:
                raise measure.MeasureError(f"code {code}: the supply at {at * 1e6:.4g} us is {level * 1e3:+.1f} mV from the start, "
                                           f"not {expected * 1e3:+.0f} mV as the {name} step has it")
        previous = offset
    return nominal


def step_response(code, name, time, current, start, direction, settled):
    """(settle time in us, overshoot in %) of ITEST (uA) in the hold that begins with the edge at `start`.

    The settle time counts from the start of the edge to the last time ITEST leaves 1 % of its
    value at the end of the hold. The overshoot is the peak of ITEST past that value in the
    direction of the supply step, never below 0. A hold that ends more than REACHED_PCT from
    `settled`, the operating point at the hold's supply, reads HOLD_S, a lower bound.
    """
    stop = start + HOLD_S
    inside = (time >= start) & (time <= stop)
    hold_time, hold_current = time[inside], current[inside]
    if len(hold_time) < 4:
        raise measure.MeasureError(f"code {code}: the {name} hold holds {len(hold_time)} points")
    final = float(np.interp(stop, time, current))
    settle = measure.settle_time(hold_time, hold_current, start, final, share=WITHIN_PCT / 100) * 1e6
    overshoot = max(0.0, float(np.max((hold_current - final) * direction)) / abs(final) * 100)

    # Refuse a hold that ends away from the operating point at its supply
    off = abs(final / settled - 1) * 100
    if off > REACHED_PCT:
        progress(f"code {code}: ITEST at the end of the {name} hold is {final:.3f} uA, {off:.2f} % from the operating point {settled:.3f} uA")
        settle = math.inf
    if settle > HOLD_S * 1e6:
        progress(f"code {code}: not settled in the {name} hold; {HOLD_S * 1e6:g} us is printed as a lower bound")
        settle = HOLD_S * 1e6
    progress(f"code {code}: {name} step, ITEST {final:.3f} uA at the end of the hold, settles in {settle:.3g} us, overshoot {overshoot:.3g} %")
    return settle, overshoot


def stepping(code, levels, time, current, supply):
    """{step name: (settle time in us, overshoot in %)} of one run; levels maps 'nominal', 'high' and 'low' to the operating points in uA."""
    check_supply(code, time, supply)
    low, high = running_range(code)
    if not low <= levels["nominal"] <= high:
        raise measure.MeasureError(f"code {code}: the operating point gives ITEST {levels['nominal']:.3f} uA, outside the running range {low:.2f} to {high:.2f} uA")

    # Check the steady state before the first edge
    before = time < STEPS[0][1]
    if before.sum() < 2:
        raise measure.MeasureError(f"code {code}: no points before the first step")
    away = float(np.max(np.abs(current[before] / levels["nominal"] - 1))) * 100
    if away > REACHED_PCT:
        raise measure.MeasureError(f"code {code}: ITEST before the first step is {away:.2f} % from the operating point, not in its steady state")

    figures = {}
    previous = 0.0
    for name, start, offset in STEPS:
        direction = 1 if offset > previous else -1
        figures[name] = step_response(code, name, time, current, start, direction, levels[LEVELS[offset]])
        previous = offset
    return figures


def main(argv):
    if argv:
        raise SystemExit("usage: python3 -m niara.supply_step")
    try:
        where = spice.folder()
        log = (where / "run.log").read_text() if (where / "run.log").is_file() else ""
        if not log:
            raise spice.SimulationError(f"{where / 'run.log'} is missing or empty: run bench/supply_step.sp first")

        # Read the operating points at the three supplies, as the deck printed them
        levels = {code: {level: spice.printed(log, f"dc_code{code}_{level}_ua") for level in LEVELS.values()} for code in CODES}

        # Measure each code's steps
        worst, worst_overshoot = 0.0, 0.0
        for code in CODES:
            time, (current, supply) = spice.table(where / f"supply_step_code{code}.txt", 2)
            figures = stepping(code, levels[code], time, -current * 1e6, supply)
            for name, (settle, overshoot) in figures.items():
                say(f"settle_{name}_code{code}_us", settle)
                say(f"overshoot_{name}_code{code}_pct", overshoot)
                worst, worst_overshoot = max(worst, settle), max(worst_overshoot, overshoot)
        say("overshoot_pct", worst_overshoot)
        say("settle_us", worst)
    except (spice.SimulationError, measure.MeasureError) as error:
        raise SystemExit(f"supply_step: {error}") from None


if __name__ == "__main__":
    main(sys.argv[1:])
