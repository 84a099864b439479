"""Whole-macro test fixtures: sources through 50 ohm, the next-stage loads, and the trim."""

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


def trim_pins(code, supply="{vdd}"):
    return "\n".join(f"VTRIM{bit} trim{bit} 0 {supply if code >> bit & 1 else 0}" for bit in range(4))


def macro(code, rf_dbm=None, lo_dbm=None, supply="VDD vdd 0 {vdd}"):
    """The macro with its supply, trim pins, ITEST held at 0.6 V, 50 ohm sources and 1 pF on each IF pin."""
    lines = ["* supply and pins", supply, trim_pins(code), f"VTEST itest 0 {ITEST_V}"]
    for name, dbm, frequency in (("rf", rf_dbm, RF_HZ), ("lo", lo_dbm, LO_HZ)):
        amplitude = 0 if dbm is None else side_amplitude(dbm)
        lines += [f"* {name} source, two 50 ohm halves in antiphase",
                  f"V{name}p {name}_sp 0 dc 0 sin(0 {amplitude:.6g} {frequency:g} 0 0 0)",
                  f"V{name}n {name}_sn 0 dc 0 sin(0 {amplitude:.6g} {frequency:g} 0 0 180)",
                  f"R{name}p {name}_sp {name}_p {SOURCE_OHM:g}",
                  f"R{name}n {name}_sn {name}_n {SOURCE_OHM:g}"]
    lines += ["* next stage", f"CIFP if_p 0 {IF_LOAD}", f"CIFN if_n 0 {IF_LOAD}",
              "xmixer vdd 0 rf_p rf_n lo_p lo_n if_p if_n trim0 trim1 trim2 trim3 itest niara_mixer"]
    return "\n".join(lines)


def itest_reader(vdd=TRIM_VDD, temp=TRIM_TEMP, tag="trim"):
    """read(code) -> ITEST in uA from the operating point of the whole macro."""

    def read(code):
        body = macro(code) + "\n.control\nop\nprint -i(VTEST)*1e6\n.endc\n"
        log = spice.run(f"{tag}_code{code}", f"ITEST at code {code}", body, temp=temp, vdd=vdd)
        return spice.printed(log, "-i(vtest)*1e6")

    return read


def trimmed(log=print):
    """The production procedure at this corner's process, 27 C and 1.2 V."""
    code, reading, _ = trim.trim(itest_reader(), log=log)
    return code, reading
