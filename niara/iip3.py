"""Two-tone IIP3 of the whole macro: python3 -m niara.iip3"""

import sys
from concurrent.futures import ThreadPoolExecutor

from . import macro, measure, spice, trim
from .bench import progress, say

DECK = "two_tone"
LEVELS_DBM = (-30.0, -26.0, -22.0)
SPACING_HZ = 10e6
IF_HZ = (macro.RF_HZ - macro.LO_HZ, macro.RF_HZ + SPACING_HZ - macro.LO_HZ)
IM3_HZ = (2 * IF_HZ[0] - IF_HZ[1], 2 * IF_HZ[1] - IF_HZ[0])
SIDE_BY_SIDE = 3


def two_tone(code, level):
    """(level, IF tones, IM3 products) as differential peak amplitudes over the DFT window."""
    tag = f"tone{level:+.1f}".replace(".", "_")
    progress(f"transient at {level:g} dBm a tone")
    spice.run_deck(DECK, tag, minutes=40, code=code, tone_dbm=level)

    time, (if_p, if_n) = spice.table(spice.folder() / f"{tag}.txt", 2)
    start, stop = macro.STOP_S - macro.WINDOW_S, macro.STOP_S
    output = if_p - if_n
    found = [abs(measure.tone(time, output, frequency, start, stop, points=65536)) for frequency in IF_HZ + IM3_HZ]
    return (level, *found)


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
    if len(sys.argv) != 1:
        raise SystemExit("usage: python3 -m niara.iip3")
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, trim.TrimError) as error:
        raise SystemExit(f"iip3: {error}") from None
