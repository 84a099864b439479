"""Untrimmed conversion gain."""

import sys

from . import bench, macro, measure, netlist, spice, trim

# The code that the production trim picks at tt
UNTRIMMED_CODE = 7


def checked_code(code):
    """The trimmed code at tt, refused unless it is UNTRIMMED_CODE."""
    if code != UNTRIMMED_CODE:
        raise trim.TrimError(f"the trim picks code {code} at tt, not {UNTRIMMED_CODE}; "
                             "the untrimmed gain must use the code that tt picks")
    return code


def untrimmed_bench():
    name, process, vdd, temp, seed = spice.corner()
    sample = f", sample seed {seed}" if seed else ""

    # Confirm the code at the nominal typical corner
    if name == "tt" and seed is None:
        bench.progress(f"trim at {process}, {macro.TRIM_TEMP:g} C, {macro.TRIM_VDD:g} V")
        code, _ = macro.trimmed(log=bench.progress)
        checked_code(code)

    bench.progress(f"whole-macro transient at {process}, {temp:g} C, {vdd:g} V{sample}, code {UNTRIMMED_CODE}")
    figures, _ = bench.mixing(UNTRIMMED_CODE, -30, "untrimmed")
    bench.say("code", UNTRIMMED_CODE)
    bench.say("gain_db", figures["gain_db"])


def main(argv):
    if argv:
        raise SystemExit("usage: python3 -m niara.untrimmed")
    try:
        untrimmed_bench()
    except (spice.SimulationError, measure.MeasureError, netlist.NetlistError, trim.TrimError) as error:
        raise SystemExit(f"untrimmed: {error}") from None


if __name__ == "__main__":
    main(sys.argv[1:])
