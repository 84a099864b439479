#!/usr/bin/env python3
"""Two-tone records from the iip3 runs"""

import argparse
import datetime
import re
import sys
from pathlib import Path

sys.path[:0] = [str(Path(__file__).resolve().parent), str(Path(__file__).resolve().parent.parent)]

from niara.spice import SimulationError, figures  # noqa: E402
from record import RecordError, tree_of  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
HEADER = "corner,tone_dbm,if_dbm,im3_low_dbc,im3_high_dbc,iip3_dbm,im3_slope,code"
LEVEL = re.compile(r"^level(?P<index>\d+)_(?P<name>tone_dbm|if_dbm|im3_low_dbc|im3_high_dbc)$")


def view(folder):
    """'schematic' when the run's cells hold niara_core's own subcircuits, else 'extracted core'."""
    cells = folder / "cells.spice"
    if not cells.exists():
        raise SystemExit(f"iip3_records: {cells} is missing")
    return "schematic" if re.search(r"(?im)^\.subckt\s+niara_gilbert\b", cells.read_text()) else "extracted core"


def corner_rows(root, corner, problems):
    folder = root / corner / "spec" / "iip3" / corner
    log = folder / "command.log"
    if not log.exists():
        problems.append(f"{corner}: {log} is missing")
        return [], None, None
    try:
        found = figures(log.read_text(), log)
    except SimulationError as error:
        raise SystemExit(f"iip3_records: {error}") from None

    # Group the per-level figures
    levels = {}
    for name, value in found.items():
        match = LEVEL.match(name)
        if match:
            levels.setdefault(int(match["index"]), {})[match["name"]] = value
    if not levels:
        problems.append(f"{corner}: no level in {log}")
    summary = [found.get(name) for name in ("iip3_dbm", "im3_slope", "code")]
    if None in summary:
        problems.append(f"{corner}: no iip3_dbm, im3_slope or code in {log}")

    rows = []
    for index in sorted(levels):
        level = levels[index]
        if len(level) != 4:
            problems.append(f"{corner}: level {index} is incomplete in {log}")
            continue
        iip3, slope, code = summary
        rows.append(",".join([
            corner, f"{level['tone_dbm']:.1f}", f"{level['if_dbm']:.2f}", f"{level['im3_low_dbc']:.2f}",
            f"{level['im3_high_dbc']:.2f}", "" if iip3 is None else f"{iip3:.2f}",
            "" if slope is None else f"{slope:.3f}", "" if code is None else f"{code:.0f}"]))
    day = datetime.date.fromtimestamp(log.stat().st_mtime)
    return rows, day, view(folder)


def main(argv):
    parser = argparse.ArgumentParser(prog="iip3_records.py", description="Write doc/records/iip3.csv from the iip3 runs.")
    parser.add_argument("runs", help="folder that holds one signoff --out folder per corner")
    parser.add_argument("csv")
    parser.add_argument("--corners", default=",".join(CORNERS), help="the corners run, of " + ", ".join(CORNERS))
    parser.add_argument("--tree", help="the commit the runs were made from (default: this tree's)")
    options = parser.parse_args(argv)
    root, target = Path(options.runs), Path(options.csv)
    corners = [corner for corner in options.corners.split(",") if corner]
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown or not corners or len(set(corners)) != len(corners):
        raise SystemExit(f"iip3_records: --corners {options.corners!r} must name some of {', '.join(CORNERS)}, once each")

    # Read each corner
    problems, lines, days, views = [], [], [], set()
    for corner in corners:
        print(f"iip3_records: reading {corner}", flush=True)
        rows, day, seen = corner_rows(root, corner, problems)
        lines += rows
        if day:
            days.append(day)
            views.add(seen)
    if len(views) > 1:
        problems.append(f"the runs mix views: {', '.join(sorted(views))}")

    # Write what was read, then fail on anything missing
    if lines:
        try:
            tree = options.tree or tree_of(Path(__file__).resolve().parent.parent)
        except RecordError as error:
            raise SystemExit(f"iip3_records: {error}") from None
        stamp = max(days).isoformat()
        made = "make iip3" if corners == list(CORNERS) else f"the steps of make iip3 at {', '.join(corners)} alone"
        first = (f"# made by {made} (signoff sim linearity/niara_mixer.toml iip3), {' and '.join(sorted(views))}, "
                 f"tree {tree}, {stamp}")
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text("\n".join([first, HEADER, *lines]) + "\n")
        print(f"iip3_records: wrote {len(lines)} rows to {target}", flush=True)
    for problem in problems:
        print(f"iip3_records: {problem}", flush=True)
    if problems or not lines:
        raise SystemExit(1)


if __name__ == "__main__":
    main(sys.argv[1:])
