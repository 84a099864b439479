"""Whole-macro figures on two netlists of the core: python3 -m niara.netlist_check gain|p1db|two_tone"""

import math
import sys
from dataclasses import dataclass
from time import monotonic

from . import bench as benches, iip3, macro, measure, spice, trim
from .bench import progress, say

LEVEL_DBM = -30.0
# One transient on a netlist of one device a finger takes 10 to 23 minutes on Magic's netlist
# and 38 to more than 45 on the rc extraction beside other runs, past the mixer bench's
# 10 minute guard, so these benches run the same benches with a longer one
TRANSIENT_MINUTES = 90


@dataclass(frozen=True)
class Comparison:
    """Two runs of the macro on two netlists of the core, and what must agree between them."""
    name: str
    target: str
    labels: tuple
    limits: tuple
    shown: tuple
    benches: tuple


# Each figure that must agree: (figure, bench that prints it, largest difference); then those
# printed beside them and never judged
MERGE = Comparison(
    "merge", "make merge-check", ("magic", "merged"),
    limits=(("code", "gain", 0), ("code", "two_tone", 0), ("im3_low_dbc", "two_tone", 0.5),
            ("im3_high_dbc", "two_tone", 0.5), ("gain_db", "gain", 0.05), ("p1db_dbm", "p1db", 0.1)),
    shown=(("if_dbm", "two_tone"), ("transient_s", "two_tone"), ("transient_s", "gain"), ("idd_ma", "gain"),
           ("lo_if_dbc", "gain"), ("if_offset_mv", "gain"), ("if_cm_v", "gain"), ("rf_return_loss_db", "gain"),
           ("gain_small_db", "p1db")),
    benches=("gain", "p1db", "two_tone"))
WIRING = Comparison(
    "wiring", "make wiring-check", ("c", "rc"),
    limits=(("code", "gain", 0), ("gain_db", "gain", 0.1)),
    shown=(("idd_ma", "gain"), ("if_offset_mv", "gain"), ("lo_if_dbc", "gain"), ("if_cm_v", "gain"),
           ("rf_return_loss_db", "gain"), ("transient_s", "gain")),
    benches=("gain",))
COMPARISONS = {comparison.name: comparison for comparison in (MERGE, WIRING)}


class CheckError(Exception):
    pass


def gain_bench():
    """The mixer bench, the gain among its figures, with the longer guard."""
    benches.mixer_bench(minutes=TRANSIENT_MINUTES)


def p1db_bench():
    """The compression bench's search, with the longer guard."""
    benches.compression_bench(minutes=TRANSIENT_MINUTES)


def two_tone_bench():
    """The trim, then one two-tone transient at LEVEL_DBM, with its wall time."""
    code, _ = macro.trimmed(log=progress)
    began = monotonic()
    level, if_low, if_high, im3_low, im3_high = iip3.two_tone(code, LEVEL_DBM)
    seconds = monotonic() - began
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


def compare(first, second, comparison=MERGE):
    """Rows (figure, bench, first, second, difference, allowed or None, met or None) from each netlist's figures by bench.

    A figure missing from either side fails the comparison.
    """
    rows, missing = [], []
    for figure, where, allowed in comparison.limits + tuple((figure, where, None) for figure, where in comparison.shown):
        values = []
        for name, netlist in zip(comparison.labels, (first, second)):
            value = netlist.get(where, {}).get(figure)
            if value is None:
                missing.append(f"{where}.{figure} on the {name} netlist")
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


COMMANDS = {"gain": gain_bench, "p1db": p1db_bench, "two_tone": two_tone_bench}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in COMMANDS:
        raise SystemExit(f"usage: python3 -m niara.netlist_check {'|'.join(COMMANDS)}")
    try:
        COMMANDS[sys.argv[1]]()
    except (spice.SimulationError, measure.MeasureError, trim.TrimError) as error:
        raise SystemExit(f"netlist_check: {error}") from None
