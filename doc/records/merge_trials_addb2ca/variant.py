#!/usr/bin/env python3
"""Trial variants of the merged core"""

import sys
from decimal import Decimal
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from niara import netlist  # noqa: E402
from tools.merge_fingers import format_value  # noqa: E402

# Outer fringe capacitance of one finger at ng=1, F per um of finger width
FRINGE = {"sg13_lv_nmos": Decimal("2e-16"), "sg13_lv_pmos": Decimal("1e-16")}
USAGE = "usage: variant.py m|fringe|copies SOURCE TARGET [all | DEVICE ...]"


def parameters(words):
    return dict(word.split("=", 1) for word in words[6:])


def as_copies(words):
    """An ng device as copies of one finger under m, with the mean areas of a finger."""
    values = parameters(words)
    count = netlist.value(values["ng"])
    values["w"] = format_value(netlist.value(values["w"]) / count)
    for key in ("ad", "as", "pd", "ps"):
        values[key] = format_value(netlist.value(values[key]) / count)
    values["ng"] = "1"
    values["m"] = str(count)
    return [" ".join(words[:6] + [f"{key}={value}" for key, value in values.items()])]


def with_fringe(words):
    """An ng device with the fringe of its other ng - 1 fingers added on both gate edges."""
    values = parameters(words)
    count = netlist.value(values["ng"])
    finger_um = netlist.value(values["w"]) / count * Decimal("1e6")
    missing = float((count - 1) * FRINGE[words[5]] * finger_um)
    drain, gate, source = words[1:4]
    return [" ".join(words), f"Cfringe_{words[0]}_d {gate} {drain} {missing:.6g}",
            f"Cfringe_{words[0]}_s {gate} {source} {missing:.6g}"]


def separate(words):
    """Copies under m written as that many separate instances."""
    count = int(parameters(words).get("m", "1"))
    if count == 1:
        return [" ".join(words)]
    kept = [word for word in words if not word.startswith("m=")]
    return [" ".join([f"{words[0]}_{index}"] + kept[1:]) for index in range(count)]


def main(argv):
    if len(argv) < 4 or argv[1] not in ("m", "fringe", "copies"):
        raise SystemExit(USAGE)
    mode, source, target, names = argv[1], Path(argv[2]), Path(argv[3]), set(argv[4:])
    change = {"m": as_copies, "fringe": with_fringe, "copies": separate}[mode]
    lines = []
    for line in source.read_text().splitlines():
        words = line.split()
        chosen = "sg13_lv_" in line and ("all" in names or words[0] in names)
        if chosen and (mode == "copies" or int(netlist.value(parameters(words).get("ng", "1"))) > 1):
            lines += change(words)
        else:
            lines.append(line)
    target.write_text("\n".join(lines) + "\n")
    print(f"variant: wrote {target} ({mode} on {', '.join(sorted(names)) or 'nothing'})")


if __name__ == "__main__":
    main(sys.argv)
