#!/usr/bin/env python3
"""Two netlists of the core compared, recorded"""

import argparse
import csv
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "tools")]

from niara.netlist_check import COMPARISONS, CheckError, compare, worst  # noqa: E402
from niara.spice import SimulationError, figures  # noqa: E402
from record import RecordError, record, tree_of, whole  # noqa: E402

CORNER = "tt"
VIEW = "extracted core"
LAYOUT = ("layout", "circuit")


def run_figures(out, benches):
    """The figures of each bench of one signoff output folder at tt."""
    found = {}
    for bench in benches:
        log = Path(out) / "spec" / bench / CORNER / "command.log"
        if not log.is_file():
            raise CheckError(f"{log} is missing")
        try:
            found[bench] = figures(log.read_text(), log)
        except SimulationError as error:
            raise CheckError(str(error)) from None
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


def write_table(rows, path, heading, labels):
    with open(path, "w", newline="") as stream:
        stream.write(f"# {heading}\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(["figure", "bench", *labels, "difference", "allowed", "met"])
        for figure, bench, first, second, difference, allowed, met in rows:
            writer.writerow([figure, bench, number(first, allowed), number(second, allowed), number(difference, allowed),
                             "" if allowed is None else f"{allowed:g}", "" if met is None else ("yes" if met else "no")])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the runs of two netlists of the core and record both.")
    parser.add_argument("comparison", choices=sorted(COMPARISONS))
    parser.add_argument("first", help="signoff output folder of the run on the first netlist (Magic's, or capacitance only)")
    parser.add_argument("second", help="signoff output folder of the run on the second netlist (merged, or rc)")
    parser.add_argument("--run", required=True)
    parser.add_argument("--first-command", required=True)
    parser.add_argument("--second-command", required=True)
    parser.add_argument("--tree", help="the commit the runs were made from (default: this tree's)")
    parser.add_argument("--records", default=str(ROOT / "doc" / "records"))
    options = parser.parse_args(argv)
    comparison = COMPARISONS[options.comparison]
    first_label, second_label = comparison.labels

    try:
        print(f"netlist_check: {comparison.name}, reading {options.first} and {options.second}", flush=True)
        rows = compare(run_figures(options.first, comparison.benches), run_figures(options.second, comparison.benches),
                       comparison)
        tree = options.tree or tree_of(ROOT)
        layout = layout_commit()

        # Print the comparison
        for figure, bench, first, second, difference, allowed, met in rows:
            verdict = "" if met is None else f" (at most {allowed:g}: {'met' if met else 'MISSED'})"
            print(f"netlist_check: {bench}.{figure}: {first_label} {number(first, allowed)}, {second_label} "
                  f"{number(second, allowed)}, difference {number(difference, allowed)}{verdict}", flush=True)
        figure, bench, _, _, difference, allowed, _ = worst(rows)
        print(f"netlist_check: closest to its allowance: {bench}.{figure}, {number(difference, allowed)} of {allowed:g}",
              flush=True)

        # Record both runs and the table, and swap the folder in only once it is whole
        final = Path(options.records) / options.run
        with whole(final) as partial:
            record(first_label, options.first, VIEW, options.first_command, tree, partial)
            record(second_label, options.second, VIEW, options.second_command, tree, partial)
            write_table(rows, partial / "comparison.csv",
                        f"written by tools/netlist_check.py ({comparison.target}) at {CORNER}, tree {tree}, "
                        f"layout of niara_core at commit {layout}", comparison.labels)
        print(f"netlist_check: recorded in {final}", flush=True)
    except (CheckError, RecordError, OSError) as error:
        print(f"netlist_check: error: {error}", file=sys.stderr)
        return 1

    missed = [f"{bench}.{figure}" for figure, bench, *_, met in rows if met is False]
    if missed:
        print(f"netlist_check: the {second_label} netlist misses the {first_label} one in {', '.join(missed)}", file=sys.stderr)
        return 1
    print(f"netlist_check: the {second_label} netlist agrees with the {first_label} one within every allowance", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
