"""Merged netlist against Magic's: python3 -m niara.merge_check gain|p1db|two_tone"""

import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from time import monotonic

from . import bench as benches, iip3, iq, macro, measure, spice, trim
from .bench import progress, say

LEVEL_DBM = -30.0
# One transient on Magic's netlist takes 11 to 23 minutes beside other runs, past the mixer
# bench's 10 minute guard, so these benches run the same deck with a longer one
TRANSIENT_MINUTES = 60

# Each figure that the merge must reproduce: (figure, bench that prints it, largest difference)
LIMITS = (
    ("code", "gain", 0),
    ("code", "two_tone", 0),
    ("im3_low_dbc", "two_tone", 0.5),
    ("im3_high_dbc", "two_tone", 0.5),
    ("gain_db", "gain", 0.05),
    ("p1db_dbm", "p1db", 0.1),
)
# Printed beside them and never judged
SHOWN = (
    ("if_dbm", "two_tone"),
    ("transient_s", "two_tone"),
    ("transient_s", "gain"),
    ("idd_ma", "gain"),
    ("lo_if_dbc", "gain"),
    ("if_offset_mv", "gain"),
    ("if_cm_v", "gain"),
    ("rf_return_loss_db", "gain"),
    ("gain_small_db", "p1db"),
)
BENCHES = ("gain", "p1db", "two_tone")
FIGURE = re.compile(r"^(?P<name>[a-z0-9_]+) = (?P<value>\S+)$")


class CheckError(Exception):
    pass


def mixing(code, rf_dbm, tag):
    """The figures of one transient of the mixer bench's deck, read as that bench reads them."""
    time, columns = benches.transient("mixer", tag, benches.PROBES, TRANSIENT_MINUTES, code=code, rf_dbm=rf_dbm)
    if_p, if_n, rfg_p, rfg_n, log_p, log_n, supply, rf_p, rf_n, rf_sp, rf_sn = columns[:len(benches.PROBES)]
    start, stop = macro.STOP_S - macro.WINDOW_S, macro.STOP_S
    output = if_p - if_n
    common = (if_p + if_n) / 2
    rf = measure.tone(time, rfg_p - rfg_n, macro.RF_HZ, start, stop, points=65536)
    lo = measure.tone(time, log_p - log_n, macro.LO_HZ, start, stop, points=65536)
    return {
        "gain_db": measure.db20(abs(measure.tone(time, output, macro.IF_HZ, start, stop, points=65536)) / abs(rf)),
        "idd_ma": -measure.mean_over(time, supply, start, stop) * 1e3,
        "lo_if_dbc": measure.db20(abs(measure.tone(time, output, macro.LO_HZ, start, stop, points=65536)) / abs(lo)),
        "if_cm_v": measure.mean_over(time, common, start, stop),
        "if_cm_drift_mv": abs(measure.drift(time, common, start, stop, macro.IF_HZ)) * 1e3,
        "if_offset_mv": measure.dc_offset(time, output, start, stop, macro.IF_HZ) * 1e3,
        "rf_return_loss_db": iq.return_loss_db(time, rf_p, rf_n, (rf_sp - rf_p) / macro.SOURCE_OHM,
                                               (rf_sn - rf_n) / macro.SOURCE_OHM, start, stop, macro.RF_HZ),
    }


def gain_bench():
    """The mixer bench's figures, the gain among them, with the transient's wall time."""
    code, _ = macro.trimmed(log=progress)
    progress(f"whole-macro transient with code {code} at {LEVEL_DBM:g} dBm")
    began = monotonic()
    found = mixing(code, LEVEL_DBM, "mixer")
    say("code", code)
    for name, value in found.items():
        say(name, value)
    say("transient_s", monotonic() - began)


def p1db_bench():
    """The compression bench's search, with the fixed points side by side."""
    code, _ = macro.trimmed(log=progress)

    def transient(power):
        return mixing(code, power, f"p{power:+.2f}".replace(".", "_"))["gain_db"]

    fixed = [measure.COMPRESSION_REFERENCE_DBM, *measure.COMPRESSION_GUESSES_DBM]
    progress(f"transients at {', '.join(f'{power:.2f}' for power in fixed)} dBm side by side")
    with ThreadPoolExecutor(len(fixed)) as pool:
        known = dict(zip(fixed, pool.map(transient, fixed)))

    def gain_at(power):
        if power in known:
            gain = known.pop(power)
        else:
            progress(f"transient at {power:.2f} dBm")
            gain = transient(power)
        progress(f"gain {gain:.3f} dB at {power:.2f} dBm")
        return gain

    p1db, history = measure.compression_secant(gain_at)
    say("code", code)
    say("gain_small_db", history[0][1])
    say("p1db_dbm", p1db)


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


COMMANDS = {"gain": gain_bench, "p1db": p1db_bench, "two_tone": two_tone_bench}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in COMMANDS:
        raise SystemExit(f"usage: python3 -m niara.merge_check {'|'.join(COMMANDS)}")
    try:
        COMMANDS[sys.argv[1]]()
    except (spice.SimulationError, measure.MeasureError, trim.TrimError) as error:
        raise SystemExit(f"merge_check: {error}") from None
