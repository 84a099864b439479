#!/usr/bin/env python3
"""Record a signoff run for the datasheet."""

import argparse
import contextlib
import csv
import datetime
import hashlib
import math
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from niara import spice  # noqa: E402

VIEWS = ("schematic", "extracted core", "model")
CURVE_FILES = ("reference.csv", "model_sweeps.csv")
LARGEST_CURVE_BYTES = 64 * 1024
LOOP_POINTS = 100
# The models configuration, and its benches that simulate the Verilog-A model
CONFIG = ROOT / "signoff" / "niara_mixer.toml"
MODEL_BENCHES = ("model", "model_edges")


class RecordError(Exception):
    pass


def tree_of(root):
    """The commit of a clean tree, or 'working tree after COMMIT'."""
    try:
        head = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"],
                              capture_output=True, text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "-C", str(root), "status", "--porcelain"],
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise RecordError(f"{root} is not a git tree: give the tree with --tree") from None
    return f"working tree after {head}" if changes else head


def copied_curve(source, target):
    """Copy a bench's small CSV curve whose first line names its writer."""
    text = source.read_text()
    if len(text.encode()) > LARGEST_CURVE_BYTES:
        raise RecordError(f"{source} holds {len(text.encode())} bytes, more than a small curve")
    if not text.startswith("# written by "):
        raise RecordError(f"{source}: the first line does not name what wrote it")
    target.write_text(text)


def loop_curves(folder, corner, code, target):
    """The Tian probe readings of the picked code at both LO states, thinned to LOOP_POINTS or fewer a state."""
    rows = []
    for state in ("crossing", "peak"):
        readings = []
        for run in ("v", "i"):
            path = folder / f"loop_code{code}_{state}_{run}.txt"
            try:
                frequencies, columns = spice.complex_table(path, 2)
            except (spice.SimulationError, ValueError) as error:
                raise RecordError(f"{path}: {error}") from None
            readings.append((frequencies, columns))
        (frequencies, (v1, i1)), (check, (v2, i2)) = readings
        if len(frequencies) != len(check) or any(abs(a - b) > 1e-6 * a for a, b in zip(frequencies, check)):
            raise RecordError(f"{folder}: the two probe runs of code {code}, LO {state}, differ in frequency")
        step = max(1, math.ceil(len(frequencies) / LOOP_POINTS))
        for index in range(0, len(frequencies), step):
            values = [v1[index], i1[index], v2[index], i2[index]]
            rows.append([code, state, f"{frequencies[index]:.6g}"] +
                        [f"{part:.10g}" for value in values for part in (value.real, value.imag)])
    with open(target, "w", newline="") as stream:
        stream.write(f"# written by tools/record.py from loop_code{code}_crossing and loop_code{code}_peak "
                     f"(_v.txt and _i.txt) of the cmfb_loop bench at {corner}, one point in {step}\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(["code", "state", "frequency_hz", "v1_re", "v1_im", "i1_re", "i1_im",
                         "v2_re", "v2_im", "i2_re", "i2_im"])
        writer.writerows(rows)


def printed_code(log):
    found = re.findall(r"(?m)^code = (\d+)$", log)
    if not found:
        raise RecordError("the cmfb_loop log prints no code")
    return int(found[-1])


def gds_size(path, cell):
    import gdstk

    library = gdstk.read_gds(str(path))
    found = [top for top in library.top_level() if top.name == cell]
    if not found:
        raise RecordError(f"{path} holds no top cell {cell}")
    (x0, y0), (x1, y1) = found[0].bounding_box()
    digest = hashlib.sha256(path.read_bytes()).hexdigest()
    return (f"# written by tools/record.py from the bounding box of {cell} in {path.name} (sha256 {digest[:16]})\n"
            f"width_um = {x1 - x0:.6g}\nheight_um = {y1 - y0:.6g}\narea_um2 = {(x1 - x0) * (y1 - y0):.6g}\n")


def folder_log(folder):
    """The printed figures of one bench folder: a command bench's command.log, or a deck bench's post.log."""
    for name in ("command.log", "post.log"):
        if (folder / name).is_file():
            return folder / name
    raise RecordError(f"{folder} holds no command.log or post.log")


def model_rows(config=CONFIG):
    """Names of the configuration's rows whose figure a model bench prints, its included files read too."""
    rows, seen, pending = {}, set(), [Path(config)]
    while pending:
        path = pending.pop()
        if path in seen:
            continue
        seen.add(path)
        try:
            with open(path, "rb") as stream:
                table = tomllib.load(stream)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise RecordError(f"{path}: {error}") from None
        if "include" in table:
            pending.append(ROOT / table["include"])
        for spec in table.get("spec", []):
            if "name" not in spec or "figure" not in spec:
                raise RecordError(f"{path}: a [[spec]] without a name or a figure")
            rows[spec["name"]] = spec["figure"].split(".")[0]
    if not rows:
        raise RecordError(f"{config} holds no rows")
    return {name for name, bench in rows.items() if bench in MODEL_BENCHES}


def merged_values(paths, view, modelled=()):
    """The rows of each values.csv under one header, with the view that each row simulated in its netlist column.

    signoff writes "schematic" in that column for a run of kind models even where it simulated the extracted
    core or the model, so the column is written from the view that the run is recorded with, and "model" for
    the rows in `modelled`, whose figures the model benches print.
    """
    header, rows = None, []
    for path in paths:
        with open(path, newline="") as stream:
            table = list(csv.reader(stream))
        if not table or (header and table[0] != header):
            raise RecordError(f"{path} has no header, or not the header of the other values.csv")
        header = table[0]
        if "netlist" not in header:
            raise RecordError(f"{path}: the header {','.join(header)} has no netlist column")
        for count, row in enumerate(table[1:], 2):
            if len(row) != len(header):
                raise RecordError(f"{path}:{count}: unparsed line {','.join(row)[:80]!r}")
        rows += table[1:]
    column = header.index("netlist")
    return [header, *(row[:column] + ["model" if row[0] in modelled else view] + row[column + 1:] for row in rows)]


@contextlib.contextmanager
def whole(final):
    """A folder beside final that replaces it only once the block has written it whole."""
    final = Path(final)
    partial = final.parent / f".{final.name}.partial"
    if partial.exists():
        shutil.rmtree(partial)
    partial.mkdir(parents=True)
    try:
        yield partial
        if final.exists():
            shutil.rmtree(final)
        partial.rename(final)
    except BaseException:
        shutil.rmtree(partial, ignore_errors=True)
        raise


def record(run, outs, view, command, tree, records, values=None, reports=(), gds=None):
    if view not in VIEWS:
        raise RecordError(f"view {view!r} is not one of {', '.join(VIEWS)}")
    if not re.fullmatch(r"[A-Za-z0-9_.-]+", run):
        raise RecordError(f"run name {run!r} must be one word of letters, digits, _, . and -")
    outs = [outs] if isinstance(outs, (str, Path)) else list(outs)
    specs = [Path(out) / "spec" for out in outs]
    for spec in specs:
        if not spec.is_dir():
            raise RecordError(f"{spec} is missing: OUT must be a signoff output folder")
    sources = [Path(values)] if values else [spec / "values.csv" for spec in specs]
    for source in sources:
        if not source.is_file():
            raise RecordError(f"{source} is missing" + ("" if values else ": give the run's values.csv with --values"))
    table = merged_values(sources, view, model_rows())

    # Gather the command logs
    logs, seen = [], {}
    for spec in specs:
        found = sorted(folder_log(folder) for folder in spec.glob("*/*") if folder.is_dir())
        if not found:
            raise RecordError(f"{spec} holds no BENCH/CORNER/command.log")
        for path in found:
            key = path.parent.parent.name, path.parent.name
            if key in seen:
                raise RecordError(f"{'/'.join(key)} is in both {seen[key]} and {spec}")
            seen[key] = spec
            if not path.read_text().strip():
                raise RecordError(f"{path} is empty")
        logs += found

    # Build the run's folder beside the records, and swap it in only once it is whole
    final = Path(records) / run
    with whole(final) as target:
        newest = max(path.stat().st_mtime for path in logs)
        made = datetime.datetime.fromtimestamp(newest, datetime.timezone.utc).date().isoformat()
        (target / "run.txt").write_text(f"command: {command}\nview: {view}\ntree: {tree}\nmade: {made}\n")
        with open(target / "values.csv", "w", newline="") as stream:
            csv.writer(stream, lineterminator="\n").writerows(table)
        print(f"record: {run}/values.csv, {len(table) - 1} values, netlist {view}", flush=True)
        for report in reports:
            report = Path(report)
            if not report.is_file():
                raise RecordError(f"{report} is missing")

            # Name signoff's build/signoff/NAME/report.json after its configuration
            name = f"{report.parent.name}.report.json" if report.name == "report.json" else report.name
            if (target / name).exists():
                raise RecordError(f"two reports would be kept as {name}")
            shutil.copyfile(report, target / name)
            print(f"record: {run}/{name}", flush=True)
        if gds:
            path, cell = gds
            (target / f"{cell}.size.txt").write_text(gds_size(Path(path), cell))

        # Copy each log and its small curves
        for path in logs:
            corner_folder = path.parent
            bench, corner = corner_folder.parent.name, corner_folder.name
            (target / bench).mkdir(exist_ok=True)
            shutil.copyfile(path, target / bench / f"{corner}.log")
            print(f"record: {run}/{bench}/{corner}.log", flush=True)
            curves = [name for name in CURVE_FILES if (corner_folder / name).is_file()]
            if len(curves) > 1:
                raise RecordError(f"{corner_folder} holds {' and '.join(curves)}, and a corner keeps one curve")
            for name in curves:
                copied_curve(corner_folder / name, target / bench / f"{corner}.csv")
                print(f"record: {run}/{bench}/{corner}.csv from {name}", flush=True)
            # Keep the loop-gain probe readings where the run left them; a copy of logs alone has none
            if bench == "cmfb_loop" and corner == "tt" and any(corner_folder.glob("loop_code*.txt")):
                loop_curves(corner_folder, corner, printed_code(path.read_text()), target / bench / f"{corner}.csv")
                print(f"record: {run}/{bench}/{corner}.csv from the loop-gain probe files", flush=True)
    print(f"record: {len(logs)} logs of {', '.join(map(str, outs))} in {final}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Copy a signoff run's command logs into doc/records/RUN.")
    parser.add_argument("--run", required=True)
    parser.add_argument("--out", required=True, action="append",
                        help="the signoff output folder, which holds spec/; give it again to join the logs of two runs")
    parser.add_argument("--view", required=True, choices=VIEWS)
    parser.add_argument("--command", required=True)
    parser.add_argument("--tree", help="the commit the run was made from (default: this tree's)")
    parser.add_argument("--records", default=str(ROOT / "doc" / "records"))
    parser.add_argument("--values", help="the run's values.csv, in place of those in OUT/spec (for a run stopped early)")
    parser.add_argument("--report", action="append", default=[],
                        help="a report.json to keep beside the logs, as NAME.report.json for build/signoff/NAME/report.json")
    parser.add_argument("--gds", nargs=2, metavar=("GDS", "CELL"), help="record the size of a drawn cell")
    options = parser.parse_args(argv)
    try:
        record(options.run, options.out, options.view, options.command, options.tree or tree_of(ROOT),
               options.records, options.values, options.report, options.gds)
    except (RecordError, OSError) as error:
        raise SystemExit(f"record: {error}") from None


if __name__ == "__main__":
    main()
