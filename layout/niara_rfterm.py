#!/usr/bin/env python3
"""niara_rfterm layout"""

import math
import sys
from pathlib import Path


sys.path.insert(0, str(Path(__file__).resolve().parent))
from niara_core import M1, M2, M3, M4, M5, ROOT, TM1, Core, microns, sizes, snap  # noqa: E402


def main(out):
    devices = sizes("niara_rfterm.spice")
    core = Core("niara_rfterm")
    kit = core.kit

    # Tie the substrate along the bottom. The strip is 0.8 um plus whole 2 um via steps wide
    # because its strap's vias start at its left end and must fall symmetric about the axis.
    _, cap = devices["XCVGRF"]
    half = microns(cap["w"]) / 2 + 0.6
    tie = 0.4 + math.floor(half - 0.4)
    tap_y = 0.0
    core.tap("ptap1", -tie, tap_y, tie, tap_y + 1.0)
    tap_rail = tap_y + 0.5

    # Lay the resistors on their sides, mirrored about the axis, the VG_RF contact inside
    width = microns(devices["XRRFP"][1]["w"])
    inner = 1.5
    middle = snap(tap_y + 1.0 + 1.5 + width / 2)
    outer = core.lying_pair(devices["XRRFP"], devices["XRRFN"], inner, middle)

    # Carry the RF contacts to Metal3 through full-height via arrays
    landing = 1.2
    for x in (-outer, outer):
        core.array(M1, M2, x, middle, 0.3, width)
        core.box(M2, x - landing / 2, middle - width / 2, x + landing / 2, middle + width / 2)
        core.array(M2, M3, x, middle, landing, width)
        core.box(M3, x - landing / 2, middle - width / 2, x + landing / 2, middle + width / 2)

    # Join the inner contacts with one Metal2 plate, equally long each side of the axis
    for x in (-inner, inner):
        core.array(M1, M2, x, middle, 0.3, width)
    core.box(M2, -inner - landing / 2, middle - width / 2, inner + landing / 2, middle + width / 2)

    # Place the capacitor on the axis above the resistors
    side = microns(cap["w"])
    cap_y = snap(middle + width / 2 + 4.0)
    core.place(kit("cmim", w=cap["w"], l=cap["l"]), -side / 2, cap_y)

    # Bring the top plate down to Metal3 below the bottom plate through three stacks, because
    # the kit's via stack holds one TopVia1 however many columns it is given
    stack_y = snap(cap_y - 2.0)
    stacks = (-1.4, 0.0, 1.4)
    for x in stacks:
        core.via(M3, TM1, x, stack_y, 3, 3)

    # Merge the stacks' metal, and reach into the top plate on TopMetal1
    for layer in (M3, M4, M5):
        core.box(layer, stacks[0] - 0.555, stack_y - 0.51, stacks[-1] + 0.555, stack_y + 0.51)
    core.box(TM1, stacks[0] - 0.82, stack_y - 0.82, stacks[-1] + 0.82, cap_y + 1.0)

    # Run VG_RF up the axis from the plate to the stacks
    stem = 1.5
    stem_y = snap(middle + width / 2 - stem / 2)
    core.array(M2, M3, 0.0, stem_y, stem, stem)
    core.wire(M3, 0.0, stem_y, 0.0, stack_y, width=stem)

    # Tie the bottom plate to the strip at both edges
    tab = 1.2
    tab_x = snap(half - 1.1)
    for x in (-tab_x, tab_x):
        core.box(M5, x - tab / 2, tap_rail - 0.51, x + tab / 2, cap_y)
        core.array(M2, M5, x, tap_rail, tab, 0.6)
    core.array(M2, M3, 0.0, tap_rail, 2.0, 0.6)

    # Ports on Metal3
    ports = {"VSS": (0.0, tap_rail), "RFG_P": (-outer, middle), "RFG_N": (outer, middle),
             "VG_RF": (0.0, (stem_y + stack_y) / 2)}
    for name, (x, y) in ports.items():
        core.label(M3, name, x, y)

    core.write(out)


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/gds/niara_rfterm.gds")
