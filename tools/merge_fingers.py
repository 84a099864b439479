#!/usr/bin/env python3
"""Finger merge of an extracted netlist"""

import re
import sys
from decimal import localcontext
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from niara import netlist  # noqa: E402

MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}
AREAS = ("ad", "as", "pd", "ps")
REQUIRED = ("w", "l", "ad", "as", "pd", "ps")
# The areas of one copy are a mean, so they are rounded to this many digits
AREA_DIGITS = 9
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SUFFIXES = {exponent: suffix for suffix, exponent in netlist.SCALES.items()}


class MergeError(Exception):
    pass


def format_value(value):
    if value == 0:
        return "0"
    exponent = max(-18, min(12, value.adjusted() // 3 * 3))
    return f"{value.scaleb(-exponent).normalize():f}{SUFFIXES[exponent]}"


def statements(text):
    """Physical lines grouped into statements, each with its continuation lines"""
    grouped = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if stripped.startswith("+"):
            if not grouped or grouped[-1][1][0].strip()[:1] in ("", "*"):
                raise MergeError(f"line {number}: continuation line without a statement above it")
            grouped[-1][1].append(line)
        else:
            grouped.append((number, [line]))
    return grouped


def finger(number, words):
    """One MOS finger, with drain and source in sorted order"""
    positional = [word for word in words if "=" not in word]
    if len(positional) != 6 or positional != words[:6]:
        raise MergeError(f"line {number}: a MOS line needs a name, four nets, the model and then parameters")
    name, drain, gate, source, bulk, model = positional

    # Read parameters
    texts = {}
    order = []
    for word in words[6:]:
        key, _, value = word.partition("=")
        key = key.lower()
        if not key or not value:
            raise MergeError(f"line {number}: unread parameter {word!r}")
        if key in texts:
            raise MergeError(f"line {number}: {key} given twice")
        texts[key] = value
        order.append(key)
    for key in REQUIRED:
        if key not in texts:
            raise MergeError(f"line {number}: {name} has no {key}")
    try:
        values = {key: netlist.value(texts[key]) for key in REQUIRED}
        values["ng"] = netlist.value(texts.get("ng", "1"))
        values["m"] = netlist.value(texts.get("m", "1"))
    except netlist.NetlistError as error:
        raise MergeError(f"line {number}: {name}: {error}") from None

    # Check values
    if values["w"] <= 0 or values["l"] <= 0:
        raise MergeError(f"line {number}: {name} needs a positive w and l")
    for key in ("ng", "m"):
        if values[key] < 1 or values[key] != values[key].to_integral_value():
            raise MergeError(f"line {number}: {name} has {key}={texts[key]}, not a whole count")
    # Magic gives a diffusion shared by several fingers to one of them, so a single finger may
    # carry zero area; only the merged sum must not, checked when the group is written
    for key in ("ad", "as", "pd", "ps"):
        if values[key] < 0:
            raise MergeError(f"line {number}: {name} has a negative {key}")

    # Sort drain and source
    swapped = drain > source
    if swapped:
        drain, source = source, drain
        values = {SWAPPED.get(key, key): value for key, value in values.items()}

    # Only copies of the same device merge, so w and ng are part of the group
    others = []
    for key in order:
        if key not in AREAS and key not in ("l", "m"):
            try:
                others.append((key, netlist.value(texts[key]).normalize()))
            except netlist.NetlistError:
                others.append((key, texts[key].lower()))
    group = (model.lower(), drain, gate, source, bulk, values["l"].normalize(), tuple(sorted(others)))
    return {"name": name, "nets": positional[1:5], "model": model, "order": order, "texts": texts,
            "values": values, "swapped": swapped, "group": group}


def merged_line(fingers):
    """One instance of the shared device whose m counts every copy, with the mean areas of one copy.

    The kit's subcircuits scale the outer fringe capacitance cfrw as 1/ng, so an ng device holds
    the fringe of one finger. Copies under m keep the fringe of every finger, as Magic's devices do.
    """
    first = fingers[0]
    copies = sum(part["values"]["m"] for part in fingers)
    totals = {key: sum(part["values"][key] * part["values"]["m"] for part in fingers) for key in AREAS}

    # Magic gives the whole diffusion of a finger whose source and drain are one net to its
    # drain; split it evenly, so that the merged device keeps the extracted total on both sides
    shorted = first["nets"][0].lower() == first["nets"][2].lower()
    if shorted:
        for drain, source in (("ad", "as"), ("pd", "ps")):
            totals[drain] = totals[source] = (totals[drain] + totals[source]) / 2

    # The kit's subcircuit computes its own junction areas when as is zero, so a merged device
    # must carry the extracted ones
    for key in ("ad", "as"):
        if totals[key] <= 0:
            raise MergeError(f"{first['name']}: the merged {key} is zero, and the kit would compute its own junction areas")
    if len(fingers) == 1 and not shorted:
        return " ".join([first["name"], *first["nets"], first["model"]] +
                        [f"{key}={first['texts'][key]}" for key in first["order"]])

    # Write the first copy's parameters in its own order, with the count last
    with localcontext() as context:
        context.prec = AREA_DIGITS
        means = {key: total / copies for key, total in totals.items()}
    if first["swapped"]:
        means = {SWAPPED.get(key, key): value for key, value in means.items()}
    words = [first["name"], *first["nets"], first["model"]]
    for key in first["order"]:
        if key in AREAS:
            words.append(f"{key}={format_value(means[key])}")
        elif key != "m":
            words.append(f"{key}={first['texts'][key]}")
    words.append(f"m={int(copies)}")
    return " ".join(words)


def merge_counted(text, source="netlist"):
    """The merged netlist with its finger, device and element counts"""
    output = []
    groups = {}
    cell = None
    scope = depth = elements = fingers = 0
    for number, lines in statements(text):
        joined = " ".join([lines[0]] + [line.strip()[1:] for line in lines[1:]])
        words = re.sub(r"\s*=\s*", "=", joined.split(";", 1)[0]).split()
        first = words[0].lower() if words else ""

        # Scope each subcircuit
        if first == ".subckt":
            if len(words) < 2:
                raise MergeError(f"line {number}: .subckt without a name")
            cell = cell or words[1]
            scope += 1
            depth += 1
        elif first == ".ends":
            scope += 1
            depth -= 1
            if depth < 0:
                raise MergeError(f"line {number}: .ends without a .subckt")

        # Collect fingers
        positional = [word for word in words if "=" not in word]
        if first.startswith("x") and positional and positional[-1].lower() in MODELS:
            part = finger(number, words)
            fingers += int(part["values"]["ng"] * part["values"]["m"])
            key = (scope, part["group"])
            if key not in groups:
                groups[key] = []
                output.append(groups[key])
            groups[key].append(part)
            continue

        # Keep everything else
        if first and first[0] not in "*.":
            elements += 1
        output.extend(lines)

    if cell is None:
        raise MergeError("no .subckt in the netlist")
    if depth:
        raise MergeError("a .subckt has no .ends")
    lines = [f"* {cell}, fingers merged by tools/merge_fingers.py from {source}"]
    lines += [merged_line(entry) if isinstance(entry, list) else entry for entry in output]
    return "\n".join(lines) + "\n", fingers, len(groups), elements


def merge(text, source="netlist"):
    return merge_counted(text, source)[0]


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py INPUT OUTPUT", file=sys.stderr)
        return 2
    try:
        path = Path(argv[1])
        if not path.is_file():
            raise MergeError(f"no netlist at {path}")
        text, fingers, devices, elements = merge_counted(path.read_text(), argv[1])
    except MergeError as error:
        print(f"merge_fingers: error: {error}", file=sys.stderr)
        return 1
    Path(argv[2]).write_text(text)
    print(f"merge_fingers: {fingers} MOS fingers into {devices} devices, {elements} other elements kept, wrote {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
