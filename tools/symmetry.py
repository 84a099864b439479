#!/usr/bin/env python3
"""Wiring symmetry of the extracted core"""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from niara import netlist  # noqa: E402

PAIRS = [("IFC_P", "IFC_N"), ("LOG_P", "LOG_N"), ("RFG_P", "RFG_N"), ("xgilbert_src_p", "xgilbert_src_n")]
SHARE = 0.02
FLOOR = 1.0
BETWEEN = "(each other)"


class SymmetryError(Exception):
    pass


def allowed(first, second):
    """The largest difference allowed between two capacitances in fF: SHARE of the larger or FLOOR."""
    return max(SHARE * max(abs(first), abs(second)), FLOOR)


def apart(first, second):
    return abs(first - second) > allowed(first, second)


@dataclass
class Result:
    a: str
    b: str
    total_a: float
    total_b: float
    rows: list
    limit: float

    @property
    def difference(self):
        return abs(self.total_a - self.total_b)

    @property
    def percent(self):
        larger = max(abs(self.total_a), abs(self.total_b))
        return 100.0 * self.difference / larger if larger else 0.0

    @property
    def failing(self):
        """The rows whose two couplings differ by more than the bar.

        An antiphase aggressor pair X_P, X_N injects in proportion to
        [C(A, X_P) - C(B, X_P)] - [C(A, X_N) - C(B, X_N)], so rows that differ in opposite
        directions cancel in the totals and must each be judged.
        """
        return [row for row in self.rows if apart(row[1], row[2])]

    @property
    def holds(self):
        return self.difference <= self.limit and not self.failing


def farads(word):
    try:
        return float(netlist.value(word, unit="f"))
    except netlist.NetlistError:
        raise SymmetryError(f"not a capacitance: {word!r}") from None


def net(node):
    """The net a node belongs to, because an rc extraction splits a net into sub-nodes (NET__labelNxtM)."""
    cut = node.find("__")
    return node[:cut] if cut > 0 else node


def statements(text):
    """Lines of the one .subckt, with continuations joined and comments dropped."""
    # Join continuation lines
    joined = []
    for line in text.splitlines():
        line = re.split(r";|\s\$", line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise SymmetryError("a continuation line opens the netlist")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)

    # Keep the single cell
    starts = [index for index, line in enumerate(joined) if line.lower().startswith(".subckt")]
    if not starts:
        raise SymmetryError("the netlist has no .subckt")
    if len(starts) > 1:
        raise SymmetryError(f"found {len(starts)} .subckt blocks, but a flat extraction of one cell is expected")
    body = joined[starts[0]:]
    ends = [index for index, line in enumerate(body) if line.lower().startswith(".ends")]
    if not ends:
        raise SymmetryError("the .subckt has no .ends")
    return body[:ends[0]]


def nodes(words):
    """The nodes of one element line, by its letter."""
    letter = words[0][0].lower()
    plain = [word for word in words[1:] if "=" not in word]
    if letter == "x":
        return plain[:-1]
    if letter == "m":
        return plain[:4]
    if letter in "crl":
        return plain[:2]
    return []


def capacitances(text):
    """Wiring capacitance in fF between every pair of nets, keyed by net and then by the other net.

    Every net of the cell has an entry, so a net that carries no C line maps to an empty dict.
    Names are kept as first spelled, and a later spelling in another case joins that net.
    """
    lines = statements(text)
    spelling = {}

    def name(node):
        node = net(node)
        return spelling.setdefault(node.casefold(), node)

    table = {}
    for port in lines[0].split()[2:]:
        table.setdefault(name(port), {})

    for line in lines[1:]:
        words = line.split()
        if words[0].startswith("."):
            continue
        for node in nodes(words):
            table.setdefault(name(node), {})
        if words[0][0] not in "cC":
            continue

        # Read one wiring capacitor
        if len(words) != 4:
            raise SymmetryError(f"a capacitor line needs two nodes and a value: {line!r}")
        first, second = name(words[1]), name(words[2])
        value = farads(words[3]) * 1e15

        # Skip capacitance within one net. Both plates sit on the same net once sub-nodes are
        # folded, so it loads no other net and would only inflate the total.
        if first == second:
            continue

        table[first][second] = table[first].get(second, 0.0) + value
        table[second][first] = table[second].get(first, 0.0) + value
    return table


def find(table, wanted):
    for key in table:
        if key.casefold() == wanted.casefold():
            return key
    raise SymmetryError(f"no net {wanted} in the netlist")


def compare(table, a, b):
    """Both nets' totals and their capacitance to every other net, with the pair's own capacitor on both."""
    a, b = find(table, a), find(table, b)
    if a == b:
        raise SymmetryError(f"{a} cannot pair with itself")
    on_a, on_b = table[a], table[b]

    # Build the rows, largest mismatch first
    rows = [(BETWEEN, on_a.get(b, 0.0), on_b.get(a, 0.0))]
    others = (set(on_a) | set(on_b)) - {a, b}
    for other in sorted(others, key=lambda key: (-abs(on_a.get(key, 0.0) - on_b.get(key, 0.0)), key.casefold())):
        rows.append((other, on_a.get(other, 0.0), on_b.get(other, 0.0)))

    total_a, total_b = sum(on_a.values()), sum(on_b.values())
    return Result(a, b, total_a, total_b, rows, allowed(total_a, total_b))


def report(result):
    names = [other for other, _, _ in result.rows] + ["net", "total"]
    width = max(len(name) for name in names)
    column = max(len(result.a), len(result.b), 4) + 6
    lines = [f"{'net':<{width}}  {'fF on ' + result.a:>{column}}  {'fF on ' + result.b:>{column}}  {'difference':>10}  "
             f"{'allowed':>8}"]
    for other, on_a, on_b in result.rows + [("total", result.total_a, result.total_b)]:
        mark = "  FAIL" if apart(on_a, on_b) else ""
        lines.append(f"{other:<{width}}  {on_a:>{column}.3f}  {on_b:>{column}.3f}  {on_a - on_b:>10.3f}  "
                     f"{allowed(on_a, on_b):>8.3f}{mark}")
    verdict = "holds" if result.holds else "FAIL"
    lines.append(f"symmetry: {result.a}/{result.b} {result.total_a:.1f} fF against {result.total_b:.1f} fF, "
                 f"{result.percent:.1f} % apart, {len(result.failing)} of {len(result.rows)} rows apart: {verdict}")
    return "\n".join(lines)


def read(path):
    path = Path(path)
    if not path.is_file():
        raise SymmetryError(f"no netlist at {path}")
    return path.read_text()


def main(argv):
    parser = argparse.ArgumentParser(prog="symmetry.py", description="Compare the wiring capacitance of net pairs, in total and row by row.")
    parser.add_argument("netlist")
    parser.add_argument("--pair", nargs=2, action="append", metavar=("A", "B"))
    options = parser.parse_args(argv[1:])

    try:
        print(f"symmetry: reading {options.netlist}", flush=True)
        table = capacitances(read(options.netlist))
        results = []
        for a, b in options.pair or PAIRS:
            result = compare(table, a, b)
            print(report(result) + "\n", flush=True)
            results.append(result)
    except SymmetryError as error:
        print(f"symmetry: error: {error}", file=sys.stderr)
        return 2
    return 0 if all(result.holds for result in results) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
