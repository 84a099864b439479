"""Reference current over trim code and temperature."""

import csv
import math
import sys

from . import macro, measure, netlist, spice, trim

CODES = range(trim.TOP_CODE + 1)
TEMPERATURES_C = (-40.0, -20.0, 0.0, 27.0, 50.0, 85.0)


class ReferenceError(Exception):
    pass


def _curve(temperatures, currents):
    temperatures, currents = list(temperatures), list(currents)
    if len(temperatures) != len(currents):
        raise ReferenceError(f"{len(temperatures)} temperatures against {len(currents)} readings")
    pairs = []
    for temperature, current in zip(temperatures, currents):
        try:
            pair = float(temperature), float(current)
        except (TypeError, ValueError):
            raise ReferenceError(f"reading {current!r} at {temperature!r} C is not a number") from None
        if not all(math.isfinite(value) for value in pair) or pair[1] <= 0:
            raise ReferenceError(f"reading {current!r} uA at {temperature!r} C is not a positive current")
        pairs.append(pair)
    if len(pairs) < 2 or len({temperature for temperature, _ in pairs}) != len(pairs):
        raise ReferenceError("the curve needs two or more readings at distinct temperatures")
    return pairs


def drift_pct(temperatures, currents, nominal_c=macro.TRIM_TEMP):
    """Spread of the current over the range (max less min) in % of the reading at nominal_c."""
    pairs = _curve(temperatures, currents)
    at_nominal = [current for temperature, current in pairs if temperature == nominal_c]
    if not at_nominal:
        raise ReferenceError(f"no reading at {nominal_c:g} C")
    values = [current for _, current in pairs]
    return (max(values) - min(values)) / at_nominal[0] * 100


def drift_ppm_per_c(temperatures, currents, nominal_c=macro.TRIM_TEMP):
    """Box-method temperature coefficient: the spread in ppm of the nominal reading over the span in C."""
    pairs = _curve(temperatures, currents)
    span = max(temperature for temperature, _ in pairs) - min(temperature for temperature, _ in pairs)
    return drift_pct(temperatures, currents, nominal_c) * 1e4 / span


def write_curves(path, corner, code, codes, temperatures):
    with open(path, "w", newline="") as stream:
        stream.write(f"# written by niara.reference at {corner}, trimmed code {code}\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(["sweep", "x", "itest_ua"])
        writer.writerows(("code", trial, f"{current:.6g}") for trial, current in codes.items())
        writer.writerows(("temp_c", f"{temperature:g}", f"{current:.6g}") for temperature, current in temperatures.items())


def reference_bench():
    name, process = spice.corner()[:2]

    # Trim at the corner's process and passives
    print(f"# trim at {process}, {macro.TRIM_TEMP:g} C, {macro.TRIM_VDD:g} V", flush=True)
    code, _ = macro.trimmed(log=lambda line: print(f"# {line}", flush=True))

    # Sweep the code at the trim conditions
    sweep = macro.itest_reader(vdd=macro.TRIM_VDD, temp=macro.TRIM_TEMP, tag="sweep")
    codes = {}
    for trial in CODES:
        codes[trial] = trim.checked(sweep(trial), trial)
        print(f"# code {trial:2d}: ITEST {codes[trial]:.4f} uA at {macro.TRIM_TEMP:g} C", flush=True)

    # Sweep the temperature at the trimmed code
    temperatures = {}
    for level in TEMPERATURES_C:
        reader = macro.itest_reader(vdd=macro.TRIM_VDD, temp=level, tag=f"temp{level:+g}")
        temperatures[level] = trim.checked(reader(code), code)
        print(f"# {level:g} C: ITEST {temperatures[level]:.4f} uA at code {code}", flush=True)

    write_curves(spice.folder() / "reference.csv", name, code, codes, temperatures)
    print(f"code = {code}", flush=True)
    print(f"drift_pct = {drift_pct(list(temperatures), list(temperatures.values())):.6g}", flush=True)
    print(f"drift_ppm_per_c = {drift_ppm_per_c(list(temperatures), list(temperatures.values())):.6g}", flush=True)


def main(argv):
    if argv:
        raise SystemExit("usage: python3 -m niara.reference")
    try:
        reference_bench()
    except (spice.SimulationError, measure.MeasureError, netlist.NetlistError, trim.TrimError, ReferenceError) as error:
        raise SystemExit(f"reference: {error}") from None


if __name__ == "__main__":
    main(sys.argv[1:])
