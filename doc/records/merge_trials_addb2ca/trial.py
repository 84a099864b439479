#!/usr/bin/env python3
"""One two-tone trial on a variant of the core"""

import csv
import os
import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from niara import iip3, measure  # noqa: E402

USAGE = "usage: trial.py RUN_FOLDER NAME CORE [TONE_DBM [RELTOL]]"


def with_core(cells, core):
    """The cells of a run with niara_core's subcircuit taken from another netlist."""
    pattern = r"(?ms)^\.subckt niara_core\b.*?^\.ends\b[^\n]*"
    found = re.search(pattern, core)
    if not found or len(re.findall(pattern, cells)) != 1:
        raise SystemExit("trial: niara_core is not once in both netlists")
    return re.sub(pattern, lambda _: found.group(0), cells)


def main(argv):
    if len(argv) not in (4, 5, 6):
        raise SystemExit(USAGE)

    # Take the corner's header and cells from a mixer bench run, such as build/trials/mixer_merged
    run, name, core = Path(argv[1]), argv[2], Path(argv[3])
    level = float(argv[4]) if len(argv) > 4 else -30.0
    reltol = float(argv[5]) if len(argv) > 5 else None
    bench = run / "spec" / "mixer" / "tt"
    folder = ROOT / "build" / "trials" / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(with_core((bench / "cells.spice").read_text(), core.read_text()))
    os.environ.update(SIGNOFF_HEADER=str(bench / "header.spice"), SIGNOFF_NETLIST=str(folder / "cells.spice"),
                      SIGNOFF_DIR=str(folder), SPICE_USERINIT_DIR=str(run / "spice"))

    # Run the two tones at code 7, which tt trims
    began = time.monotonic()
    level, if_low, if_high, im3_low, im3_high = iip3.two_tone(7, level, reltol)
    seconds = time.monotonic() - began
    row = [name, core.name, f"{level:g}", f"{reltol or iip3.RELTOL:g}", f"{measure.dbm(if_low):.3f}",
           f"{measure.db20(im3_low / if_low):.2f}", f"{measure.db20(im3_high / if_high):.2f}", f"{seconds:.0f}"]
    print("trial: " + ", ".join(row), flush=True)
    with open(ROOT / "build" / "trials" / "trials.csv", "a", newline="") as stream:
        csv.writer(stream, lineterminator="\n").writerow(row)


if __name__ == "__main__":
    main(sys.argv)
