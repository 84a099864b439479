"""Merged netlist against Magic's: python3 -m niara.merge_check"""

import math
import re
import sys
import time

from . import iip3, macro, measure, spice, trim
from .bench import progress, say

LEVEL_DBM = -30.0

# Each figure that the merge must reproduce: (figure, bench that prints it, largest difference)
LIMITS = (
    ("code", "mixer", 0),
    ("code", "two_tone", 0),
    ("im3_low_dbc", "two_tone", 0.5),
    ("im3_high_dbc", "two_tone", 0.5),
    ("gain_db", "mixer", 0.05),
    ("p1db_dbm", "compression", 0.1),
)
# Printed beside them and never judged
SHOWN = (
    ("if_dbm", "two_tone"),
    ("transient_s", "two_tone"),
    ("idd_ma", "mixer"),
    ("gain_small_db", "compression"),
)
BENCHES = ("mixer", "compression", "two_tone")
FIGURE = re.compile(r"^(?P<name>[a-z0-9_]+) = (?P<value>\S+)$")


class CheckError(Exception):
    pass


def bench():
    """The trim, then one two-tone transient at LEVEL_DBM, with its wall time."""
    code, _ = macro.trimmed(log=progress)
    began = time.monotonic()
    level, if_low, if_high, im3_low, im3_high = iip3.two_tone(code, LEVEL_DBM)
    seconds = time.monotonic() - began
    low_dbc = measure.db20(im3_low / if_low)
    high_dbc = measure.db20(im3_high / if_high)
    progress(f"{level:g} dBm a tone: IM3 {low_dbc:.2f} dBc at {iip3.IM3_HZ[0] / 1e6:g} MHz and "
             f"{high_dbc:.2f} dBc at {iip3.IM3_HZ[1] / 1e6:g} MHz, transient {seconds:.0f} s")
    say("code", code)
    say("tone_dbm", level)
    say("if_dbm", measure.dbm(if_low))
    say("im3_low_dbc", low_dbc)
    say("im3_high_dbc", high_dbc)
    say("transient_s", seconds)


def figures(text, source):
    """Every 'name = number' line of a bench log; a later line replaces an earlier one."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match["value"])
        except ValueError:
            raise CheckError(f"{source}: unparsed line {line.strip()!r}") from None
        if not math.isfinite(value):
            raise CheckError(f"{source}: {match['name']} is {match['value']}")
        found[match["name"]] = value
    return found


def compare(magic, merged):
    """Rows (figure, bench, Magic's, merged, difference, allowed or None, met or None) from each netlist's figures by bench.

    A figure missing from either side fails the comparison.
    """
    rows, missing = [], []
    for figure, where, allowed in LIMITS + tuple((figure, where, None) for figure, where in SHOWN):
        values = []
        for name, netlist in (("Magic's", magic), ("merged", merged)):
            value = netlist.get(where, {}).get(figure)
            if value is None:
                missing.append(f"{where}.{figure} on {name} netlist")
            values.append(value)
        if None in values:
            continue
        difference = values[1] - values[0]
        met = None if allowed is None else abs(difference) <= allowed
        rows.append((figure, where, values[0], values[1], difference, allowed, met))
    if missing:
        raise CheckError(f"no {', '.join(missing)}")
    return rows


def worst(rows):
    """The judged row whose difference uses the largest share of its allowance."""
    judged = [row for row in rows if row[5] is not None]
    if not judged:
        raise CheckError("no judged figure")

    def share(row):
        if row[5] == 0:
            return math.inf if row[4] else 0.0
        return abs(row[4]) / row[5]

    return max(judged, key=share)


if __name__ == "__main__":
    if sys.argv[1:]:
        raise SystemExit("usage: python3 -m niara.merge_check")
    try:
        bench()
    except (spice.SimulationError, measure.MeasureError, trim.TrimError) as error:
        raise SystemExit(f"merge_check: {error}") from None
