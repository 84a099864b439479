"""Production trim of the reference current."""

import math

NOMINAL_UA = 20.0
LOWEST_UA = 1.0
HIGHEST_UA = 100.0
TOP_CODE = 15
BITS = 4
BASE_UNITS = 26
BIT_UNITS = 2


class TrimError(Exception):
    pass


def checked(reading, code):
    """A reading in uA, or TrimError for a missing, non-numeric or impossible one."""
    if reading is None:
        raise TrimError(f"code {code}: no reading")
    if isinstance(reading, bool):
        raise TrimError(f"code {code}: reading {reading!r} is not a number")
    try:
        value = float(reading)
    except (TypeError, ValueError):
        raise TrimError(f"code {code}: reading {reading!r} is not a number") from None
    if not math.isfinite(value):
        raise TrimError(f"code {code}: reading {reading!r} is not a number")
    if not LOWEST_UA <= value <= HIGHEST_UA:
        raise TrimError(f"code {code}: reading {value:g} uA is outside {LOWEST_UA:g} to {HIGHEST_UA:g} uA")
    return value


def trim(read, log=print, nominal=NOMINAL_UA):
    """Pick the code whose ITEST reading is nearest the nominal; read(code) returns uA.

    Returns (code, reading, log lines). The lower code wins a tie.
    """
    lines = []

    def measure(code):
        value = checked(read(code), code)
        lines.append(f"code {code:2d} ({code:04b}): ITEST {value:.4f} uA")
        log(lines[-1])
        return value

    # Search from the MSB down
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | 1 << bit
        if measure(trial) <= nominal:
            code = trial

    # Compare the result with the code above
    best, best_reading = code, measure(code)
    if code < TOP_CODE:
        above = measure(code + 1)
        if abs(above - nominal) < abs(best_reading - nominal):
            best, best_reading = code + 1, above

    # Refuse a code that leaves the reading more than one step off
    step = best_reading * BIT_UNITS / (BASE_UNITS + BIT_UNITS * best)
    if abs(best_reading - nominal) > step:
        raise TrimError(f"code {best}: ITEST {best_reading:.4f} uA is more than one step ({step:.3f} uA) from {nominal:g} uA, out of trim range")
    lines.append(f"picked code {best} ({best:04b}): ITEST {best_reading:.4f} uA")
    log(lines[-1])
    return best, best_reading, lines
