#!/usr/bin/env python3
"""Merged netlist against Magic's, recorded"""

import argparse
import csv
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "tools")]

from niara.merge_check import BENCHES, CheckError, compare, figures, worst  # noqa: E402
from record import RecordError, record, tree_of  # noqa: E402

CORNER = "tt"
VIEW = "extracted core"
LAYOUT = ("layout", "circuit")


def run_figures(out):
    """The figures of each bench of one signoff output folder at tt."""
    found = {}
    for bench in BENCHES:
        log = Path(out) / "spec" / bench / CORNER / "command.log"
        if not log.is_file():
            raise CheckError(f"{log} is missing")
        found[bench] = figures(log.read_text(), log)
    return found


def layout_commit(root=ROOT):
    """The last commit that changed the drawn core's scripts or the circuits that size it."""
    try:
        done = subprocess.run(["git", "-C", str(root), "log", "-1", "--format=%h", "--", *LAYOUT],
                              capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        raise RecordError(f"{root} is not a git tree") from None
    if not done.stdout.strip():
        raise RecordError(f"no commit in {root} changes {' or '.join(LAYOUT)}")
    return done.stdout.strip()


def number(value, allowed=None):
    """A trim code as it is, any other figure to four decimals."""
    return f"{value:g}" if allowed == 0 else f"{value:.4f}"


def write_table(rows, path, heading):
    with open(path, "w", newline="") as stream:
        stream.write(f"# {heading}\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(["figure", "bench", "magic", "merged", "difference", "allowed", "met"])
        for figure, bench, magic, merged, difference, allowed, met in rows:
            writer.writerow([figure, bench, number(magic, allowed), number(merged, allowed), number(difference, allowed),
                             "" if allowed is None else f"{allowed:g}", "" if met is None else ("yes" if met else "no")])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the merged netlist's run with Magic's and record both.")
    parser.add_argument("magic", help="signoff output folder of the run on Magic's netlist")
    parser.add_argument("merged", help="signoff output folder of the run on the merged netlist")
    parser.add_argument("--run", required=True)
    parser.add_argument("--magic-command", required=True)
    parser.add_argument("--merged-command", required=True)
    parser.add_argument("--tree", help="the commit the runs were made from (default: this tree's)")
    parser.add_argument("--records", default=str(ROOT / "doc" / "records"))
    options = parser.parse_args(argv)

    try:
        print(f"merge_check: reading {options.magic} and {options.merged}", flush=True)
        rows = compare(run_figures(options.magic), run_figures(options.merged))
        tree = options.tree or tree_of(ROOT)
        layout = layout_commit()

        # Print the comparison
        for figure, bench, magic, merged, difference, allowed, met in rows:
            verdict = "" if met is None else f" (at most {allowed:g}: {'met' if met else 'MISSED'})"
            print(f"merge_check: {bench}.{figure}: Magic's {number(magic, allowed)}, merged {number(merged, allowed)}, "
                  f"difference {number(difference, allowed)}{verdict}", flush=True)
        figure, bench, _, _, difference, allowed, _ = worst(rows)
        print(f"merge_check: closest to its allowance: {bench}.{figure}, {number(difference, allowed)} of {allowed:g}",
              flush=True)

        # Record both runs and the table, and swap the folder in only once it is whole
        final = Path(options.records) / options.run
        partial = Path(options.records) / f".{options.run}.partial"
        if partial.exists():
            shutil.rmtree(partial)
        partial.mkdir(parents=True)
        try:
            record("magic", options.magic, VIEW, options.magic_command, tree, partial)
            record("merged", options.merged, VIEW, options.merged_command, tree, partial)
            write_table(rows, partial / "comparison.csv",
                        f"written by tools/merge_check.py (make merge-check) at {CORNER}, tree {tree}, "
                        f"layout of niara_core at commit {layout}")
            if final.exists():
                shutil.rmtree(final)
            partial.rename(final)
        except BaseException:
            shutil.rmtree(partial, ignore_errors=True)
            raise
        print(f"merge_check: recorded in {final}", flush=True)
    except (CheckError, RecordError, OSError) as error:
        print(f"merge_check: error: {error}", file=sys.stderr)
        return 1

    missed = [f"{bench}.{figure}" for figure, bench, *_, met in rows if met is False]
    if missed:
        print(f"merge_check: the merged netlist misses Magic's in {', '.join(missed)}", file=sys.stderr)
        return 1
    print("merge_check: the merged netlist reproduces Magic's within every allowance", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
