"""Whole-macro stimulus levels and the trim."""

import math

from . import spice, trim

RF_HZ = 2.44e9
LO_HZ = 2.42e9
IF_HZ = 20e6
WINDOW_S = 100e-9
STOP_S = 400e-9
SOURCE_OHM = 50.0
IF_LOAD = "1p"
ITEST_V = 0.6
TRIM_TEMP = 27.0
TRIM_VDD = 1.2


def side_amplitude(dbm):
    """Open-circuit peak of each of the two antiphase 50 ohm sources for this available power in 100 ohm."""
    # P = (2 A / sqrt 2)^2 / (4 x 100 ohm), so A = sqrt(200 ohm x P)
    return math.sqrt(200 * 1e-3 * 10 ** (dbm / 10))


def itest_reader(vdd=TRIM_VDD, temp=TRIM_TEMP, tag=None, deck="trim"):
    """read(code) -> ITEST in uA from the operating point of the whole macro (deck trim) or the pair (iq_trim)."""

    def read(code):
        log = spice.run_deck(deck, f"{tag or deck}_code{code}", temp=temp, vdd=vdd, code=code)
        return spice.printed(log, "-i(vtest)*1e6")

    return read


def trimmed(log=print, deck="trim"):
    """The production procedure at this corner's process, 27 C and 1.2 V."""
    code, reading, _ = trim.trim(itest_reader(deck=deck), log=log)
    return code, reading
