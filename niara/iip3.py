"""Two-tone IIP3 of the whole macro: python3 -m niara.iip3"""

import re
import sys
from concurrent.futures import ThreadPoolExecutor

from . import macro, measure, spice, trim
from .bench import progress, say

DECK = "two_tone"
# Every level lies 13 dB or more below P1dB in peak envelope, where fifth-order terms are small
LEVELS_DBM = (-34.0, -30.0, -26.0)
# The deck's reltol, and the tighter one of the tolerance bench
RELTOL = 1e-7
TIGHTER_RELTOL = 1e-8
AGREEMENT_DB = 0.5
SPACING_HZ = 10e6
IF_HZ = (macro.RF_HZ - macro.LO_HZ, macro.RF_HZ + SPACING_HZ - macro.LO_HZ)
IM3_HZ = (2 * IF_HZ[0] - IF_HZ[1], 2 * IF_HZ[1] - IF_HZ[0])
SIDE_BY_SIDE = 3


def with_reltol(body, reltol):
    """The deck body with its one reltol, which must be RELTOL, replaced by `reltol`."""
    found = re.findall(r"(?im)^\.options\b.*\breltol=([^\s]+)", body)
    try:
        values = [float(value) for value in found]
    except ValueError:
        values = []
    if len(found) != 1 or values != [RELTOL]:
        raise spice.SimulationError(f"{DECK}.sp sets reltol {', '.join(found) or 'nowhere'}, not once to {RELTOL:g}")
    return re.sub(r"(?im)^(\.options\b.*\breltol=)[^\s]+", lambda match: f"{match.group(1)}{reltol:g}", body)


def two_tone(code, level, reltol=None):
    """(level, IF tones, IM3 products) as differential peak amplitudes over the DFT window."""
    tag = f"tone{level:+.1f}".replace(".", "_") + (f"_reltol{reltol:.0e}" if reltol else "")
    progress(f"transient at {level:g} dBm a tone" + (f", reltol={reltol:g}" if reltol else ""))
    title, body = spice.load(DECK, code=code, tone_dbm=level)
    if reltol:
        body = with_reltol(body, reltol)
    spice.simulate(tag, title, spice.renamed(body, DECK, tag), minutes=90)

    time, (if_p, if_n) = spice.table(spice.folder() / f"{tag}.txt", 2)
    start, stop = macro.STOP_S - macro.WINDOW_S, macro.STOP_S
    output = if_p - if_n
    found = [abs(measure.tone(time, output, frequency, start, stop, points=65536)) for frequency in IF_HZ + IM3_HZ]
    return (level, *found)


def tolerance():
    """The products at the lowest level with the deck's reltol and a decade tighter."""
    code, _ = macro.trimmed(log=progress)
    level = min(LEVELS_DBM)
    progress(f"two-tone transients with code {code} at {level:g} dBm a tone, reltol={RELTOL:g} and {TIGHTER_RELTOL:g} side by side")
    with ThreadPoolExecutor(2) as pool:
        rows = list(pool.map(lambda reltol: two_tone(code, level, reltol), (RELTOL, TIGHTER_RELTOL)))
    products = [[measure.db20(row[3] / row[1]), measure.db20(row[4] / row[2])] for row in rows]
    for reltol, (low, high) in zip((RELTOL, TIGHTER_RELTOL), products):
        progress(f"reltol={reltol:g}: IM3 {low:.2f} dBc at {IM3_HZ[0] / 1e6:g} MHz and {high:.2f} dBc at {IM3_HZ[1] / 1e6:g} MHz")
    say("code", code)
    say("tone_dbm", level)
    say("im3_low_dbc", products[0][0])
    say("im3_high_dbc", products[0][1])
    say("tighter_im3_low_dbc", products[1][0])
    say("tighter_im3_high_dbc", products[1][1])
    change = max(abs(a - b) for a, b in zip(*products))
    say("im3_change_db", change)
    if change > AGREEMENT_DB:
        raise measure.MeasureError(f"the products move {change:.2f} dB with reltol a decade tighter, more than {AGREEMENT_DB:g} dB")


def main():
    code, _ = macro.trimmed(log=progress)
    progress(f"two-tone transients with code {code} at {', '.join(f'{level:g}' for level in LEVELS_DBM)} dBm, "
             f"{SIDE_BY_SIDE} side by side")

    # Run every level, and report each failure before giving up
    with ThreadPoolExecutor(min(SIDE_BY_SIDE, len(LEVELS_DBM))) as pool:
        futures = [pool.submit(two_tone, code, level) for level in LEVELS_DBM]
    rows, failures = [], []
    for level, future in zip(LEVELS_DBM, futures):
        try:
            rows.append(future.result())
        except (spice.SimulationError, measure.MeasureError) as error:
            progress(f"{level:g} dBm failed: {error}")
            failures.append(f"{level:g} dBm")

    # Print each level
    for index, (level, if_low, if_high, im3_low, im3_high) in enumerate(rows, 1):
        if_dbm = measure.dbm(if_low)
        low_dbc = measure.db20(im3_low / if_low)
        high_dbc = measure.db20(im3_high / if_high)
        progress(f"{level:g} dBm a tone: IF {if_dbm:.2f} dBm at {IF_HZ[0] / 1e6:g} MHz, "
                 f"IM3 {low_dbc:.2f} dBc at {IM3_HZ[0] / 1e6:g} MHz and {high_dbc:.2f} dBc at {IM3_HZ[1] / 1e6:g} MHz")
        say(f"level{index}_tone_dbm", level)
        say(f"level{index}_if_dbm", if_dbm)
        say(f"level{index}_im3_low_dbc", low_dbc)
        say(f"level{index}_im3_high_dbc", high_dbc)
    if failures:
        raise spice.SimulationError(f"no two-tone result at {', '.join(failures)}")

    # Print the intercepts, then judge the slopes
    iip3, slope, products = measure.two_tone_fit(rows)
    for name, (intercept, own_slope) in products.items():
        say(f"iip3_{name}_dbm", intercept)
        say(f"im3_{name}_slope", own_slope)
    say("iip3_dbm", iip3)
    say("im3_slope", slope)
    say("code", code)
    measure.two_tone_iip3(rows)


if __name__ == "__main__":
    if sys.argv[1:] not in ([], ["tolerance"]):
        raise SystemExit("usage: python3 -m niara.iip3 [tolerance]")
    try:
        tolerance() if sys.argv[1:] else main()
    except (spice.SimulationError, measure.MeasureError, trim.TrimError) as error:
        raise SystemExit(f"iip3: {error}") from None
