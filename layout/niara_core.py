#!/usr/bin/env python3
"""niara_core layout"""

import atexit
import math
import os
import re
import shutil
import sys
import tempfile
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
KLAYOUT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KLAYOUT), str(KLAYOUT / "pycell4klayout-api/source/python")]
import pya  # noqa: E402

# Give the kit's PCell library a temporary folder of its own. While it loads, it writes and
# removes files of fixed names there, so two layout runs side by side broke each other's load.
tempfile.tempdir = tempfile.mkdtemp(prefix="niara_core_")
atexit.register(shutil.rmtree, tempfile.tempdir, ignore_errors=True)
import sg13g2_pycell_lib  # noqa: E402,F401

ACTIV, POLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
M1, M2, M3, M4, M5, TM1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
LAYER_NAME = {M1: "Metal1", M2: "Metal2", M3: "Metal3", M4: "Metal4", M5: "Metal5", TM1: "TopMetal1"}
RAIL = 0.4
PITCH = 0.7
STUB = 0.16
SPACE = 0.3
VIA_PITCH = 0.41
VIA_SIDE = 0.19


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


def sizes(*names):
    """Instance name -> (model, parameters) of the subcircuit lines in the circuit files."""
    found = {}
    for name in names:
        for line in (ROOT / "circuit" / name).read_text().splitlines():
            line = line.split(";")[0].strip()
            if not line.lower().startswith("x"):
                continue
            tokens = line.split()
            words = [token for token in tokens if "=" not in token]
            found[tokens[0].upper()] = (words[-1], dict(token.split("=") for token in tokens if "=" in token))
    return found


def microns(text):
    return float(text.rstrip("u"))


class Kit:
    """The kit's PCells, each drawn once by KLayout and read into the library."""

    def __init__(self, library):
        self.library = library
        self.cells = {}
        self.layout = pya.Layout()
        self.layout.dbu = 0.001

    def __call__(self, pcell, **params):
        key = (pcell, tuple(sorted(params.items())))
        if key not in self.cells:
            label = "_".join(f"{name}{value}" for name, value in sorted(params.items()))
            name = re.sub(r"[^A-Za-z0-9_]", "p", f"{pcell}_{label}")
            made = self.layout.create_cell(pcell, "SG13_dev", {k: v for k, v in params.items()})
            if made is None:
                raise SystemExit(f"layout: the kit has no PCell {pcell}")
            static = self.layout.cell(self.layout.convert_cell_to_static(made.cell_index()))
            static.flatten(True)
            static.name = name
            options = pya.SaveLayoutOptions()
            options.format = "GDS2"
            options.select_cell(static.cell_index())
            with tempfile.TemporaryDirectory() as folder:
                path = os.path.join(folder, "cell.gds")
                self.layout.write(path, options)
                read = {cell.name: cell for cell in gdstk.read_gds(path).cells}
            # Drop the PCell's texts: the LVS deck reads 'sub!' and 'well' as tie resistors
            cell = read[name]
            cell.remove(*cell.labels)
            self.library.add(cell)
            self.cells[key] = cell
        return self.cells[key]


class Core:
    """A drawn cell of the kit's device cells and straight wires; niara_rfterm draws with it too."""

    def __init__(self, name="niara_core"):
        self.library = gdstk.Library(name, unit=1e-6, precision=1e-9)
        self.top = self.library.new_cell(name)
        self.kit = Kit(self.library)

    def write(self, out):
        """Write the GDS and print the cell's size."""
        out.parent.mkdir(parents=True, exist_ok=True)
        self.library.write_gds(str(out))
        (low_x, low_y), (high_x, high_y) = self.top.bounding_box()
        print(f"layout: wrote {out}, {high_x - low_x:.1f} x {high_y - low_y:.1f} um")

    def box(self, layer, x0, y0, x1, y1):
        self.top.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                                     layer=layer[0], datatype=layer[1]))

    def wire(self, layer, x0, y0, x1, y1, width=0.4):
        """A straight wire between two points on one axis."""
        half = width / 2
        if x0 == x1:
            self.box(layer, x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half)
        elif y0 == y1:
            self.box(layer, min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half)
        else:
            raise ValueError(f"wire from ({x0}, {y0}) to ({x1}, {y1}) is not straight")

    def via(self, lower, upper, x, y, columns=1, rows=1):
        cell = self.kit("via_stack", b_layer=LAYER_NAME[lower], t_layer=LAYER_NAME[upper],
                        vn_columns=columns, vn_rows=rows)
        self.top.add(gdstk.Reference(cell, (snap(x), snap(y))))

    def array(self, lower, upper, x, y, width, height):
        """A via array that fills a width x height crossing of two wires; columns along x."""
        columns = max(1, int((width - 0.1 - VIA_SIDE) / VIA_PITCH + 1e-6) + 1)
        rows = max(1, int((height - 0.1 - VIA_SIDE) / VIA_PITCH + 1e-6) + 1)
        self.via(lower, upper, x, y, columns, rows)

    def topvias(self, x0, y0, x1, y1):
        """TopVia1 stacks at their minimum pitch over a box, with Metal5 and TopMetal1 merged across them."""
        pitch, side = 0.84, 1.64
        columns = max(1, int((x1 - x0 - side) / pitch + 1e-6) + 1)
        rows = max(1, int((y1 - y0 - side) / pitch + 1e-6) + 1)
        left = (x0 + x1) / 2 - pitch * (columns - 1) / 2
        bottom = (y0 + y1) / 2 - pitch * (rows - 1) / 2
        for column in range(columns):
            for row in range(rows):
                self.via(M5, TM1, left + pitch * column, bottom + pitch * row)
        self.box(M5, left - 0.31, bottom - 0.31, left + pitch * (columns - 1) + 0.31, bottom + pitch * (rows - 1) + 0.31)
        self.box(TM1, min(x0, left - 0.82), min(y0, bottom - 0.82), max(x1, left + pitch * (columns - 1) + 0.82),
                 max(y1, bottom + pitch * (rows - 1) + 0.82))

    def place(self, cell, x, y, flip=False):
        self.top.add(gdstk.Reference(cell, (snap(x), snap(y)), x_reflection=flip))

    def pad(self, layer, x, y, side=0.4):
        """A square landing that meets the minimum area where a lone via stops."""
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def label(self, layer, name, x, y):
        self.top.add(gdstk.Label(name, (snap(x), snap(y)), layer=layer[0], texttype=25))

    def tap(self, kind, x0, y0, x1, y1):
        """A tie strip; a horizontal one is strapped by vias to a Metal2 cover, a vertical one joins by Metal1."""
        width, length = snap(x1 - x0), snap(y1 - y0)
        self.place(self.kit(kind, w=f"{width}u", l=f"{length}u"), x0, y0)
        if width > length:
            y = (y0 + y1) / 2
            for index in range(int((width - 0.8) // 2.0) + 1):
                self.via(M1, M2, x0 + 0.4 + 2.0 * index, y)
            self.box(M2, x0 + 0.1, y - 0.3, x1 - 0.1, y + 0.3)

    def lying_pair(self, first, second, inner, middle):
        """Two equal rppd halves on their sides, mirrored about the axis, inner contacts at +-inner; the outer x."""
        if first != second:
            raise SystemExit("layout: the halves of a termination differ in size and cannot be mirrored")
        _, params = first
        width, length = microns(params["w"]), microns(params["l"])
        cell = self.kit("rppd", w=params["w"], l=params["l"], b=params.get("b", "0"))

        # The PCell's contacts sit 0.28 um outside each end of its body
        self.top.add(gdstk.Reference(cell, (snap(-inner - 0.28), snap(middle - width / 2)), rotation=math.pi / 2))
        self.top.add(gdstk.Reference(cell, (snap(inner + 0.28), snap(middle - width / 2)), rotation=math.pi / 2,
                                     x_reflection=True))
        return snap(inner + length + 0.56)

    def resistor(self, params, x, y):
        """An rppd standing upright on its lower contact at (x, y), strapped to Metal2 at both ends; the upper y."""
        cell = self.kit("rppd", w=params["w"], l=params["l"], b=params.get("b", "0"))
        self.place(cell, x - microns(params["w"]) / 2, y + 0.28)
        top = y + 0.56 + microns(params["l"])
        columns = max(1, min(3, int(microns(params["w"]) // 1.5)))
        for end in (y, top):
            self.via(M1, M2, x, end, columns, 1)
            half = 0.2 + 0.205 * (columns - 1)
            self.box(M2, x - half, end - 0.2, x + half, end + 0.2)
        return top


class Row:
    """MOS units in a line, with their gates on one side and the source and drain rails on the other.

    Each unit's fingers keep the PCell's own diffusion and Metal1 strips. A poly bar with contacts
    joins the gates, and Metal1 stubs carry every strip and the gate to a Metal2 rail of its net.
    A row may order its rails one way left of the axis and another way right of it.
    """

    def __init__(self, core, base, height, flip=False, rails=(), right=None, widths=None, gates=None, gate_levels=()):
        self.core = core
        self.base = base
        self.height = height
        self.flip = flip
        self.rail_levels = {"left": [list(level) for level in rails]}
        self.rail_levels["right"] = [list(level) for level in right] if right else self.rail_levels["left"]
        self.split = right is not None
        self.widths = dict(widths or {})
        self.gate_levels = [list(level) for level in gate_levels]
        self.gate_y = dict(gates or {})
        self.spans = {}

    def outward(self, gate):
        return (-1 if gate else 1) if self.flip else (1 if gate else -1)

    def edge(self, gate):
        top = self.base + self.height
        return (self.base if gate else top) if self.flip else (top if gate else self.base)

    def width(self, net):
        return self.widths.get(net, RAIL)

    def depth(self):
        """Distance from the row's edge to the far side of its last rail."""
        levels = self.rail_levels["left"]
        return 0.4 + sum(max(self.width(net) for net in level) for level in levels) + SPACE * (len(levels) - 1)

    def half(self, x):
        return "right" if self.split and x > 0 else "left"

    def rail(self, net, x=0.0):
        offset = 0.4
        for level in self.rail_levels[self.half(x)]:
            size = max(self.width(name) for name in level)
            if net in level:
                return self.edge(False) + self.outward(False) * (offset + size / 2)
            offset += size + SPACE
        raise KeyError(f"no rail for {net}")

    def far(self):
        return self.edge(False) + self.outward(False) * self.depth()

    def gate(self, net):
        if net in self.gate_y:
            return self.gate_y[net]
        offset = 0.9
        for nets in self.gate_levels:
            size = max(self.width(name) for name in nets)
            if net in nets:
                return self.edge(True) + self.outward(True) * (offset + size / 2)
            offset += size + SPACE
        raise KeyError(f"no gate rail for {net}")

    def gate_depth(self):
        """Distance from the row's gate edge to the far side of its last gate rail."""
        return 0.9 + sum(max(self.width(net) for net in level) for level in self.gate_levels) + SPACE * (len(self.gate_levels) - 1)

    def reach(self, net, x, side):
        key = (net, side, self.half(x) if side == "rail" else "left")
        low, high = self.spans.get(key, (x, x))
        self.spans[key] = (min(low, x), max(high, x))

    def add(self, cell, x, source, drain, gate, stubs=None, pselect=False):
        """Place one unit with its left active edge at x; return its right active edge."""
        core = self.core
        activ = [polygon.bounding_box() for polygon in cell.get_polygons(layer=ACTIV[0], datatype=ACTIV[1])]
        height = max(top[1] for _, top in activ)
        if height > self.height + 1e-6:
            raise ValueError(f"a unit {height} um wide in a row of {self.height} um")
        low = self.base + self.height - height if self.flip else self.base
        core.place(cell, x, low + (height if self.flip else 0), flip=self.flip)
        strips = sorted({round(box[0][0] + box[1][0], 4) for box in (p.bounding_box() for p in cell.get_polygons(layer=M1[0], datatype=M1[1]))
                        if abs(box[0][1]) < 1e-6 and abs(box[1][1] - height) < 1e-6})
        fingers = sorted((box[0][0], box[1][0]) for box in (p.bounding_box() for p in cell.get_polygons(layer=POLY[0], datatype=POLY[1])))
        centres = [snap(x + strip / 2) for strip in strips]
        width = max(top[0] for _, top in activ)

        # Carry sources and drains to their rails, each stub on as many vias as its rail's width holds
        rail_edge = self.edge(False)
        for index, centre in enumerate(centres):
            net = source if index % 2 == 0 else drain
            y = self.rail(net, centre)
            rows = max(1, int((self.width(net) - 0.1 - VIA_SIDE) / VIA_PITCH + 1e-6) + 1)
            reach = (rows - 1) * VIA_PITCH / 2 + 0.15
            core.box(M1, centre - STUB / 2, rail_edge, centre + STUB / 2, y + self.outward(False) * reach)
            core.via(M1, M2, centre, y, 1, rows)
            self.reach(net, centre, "rail")

        # Join the gates with a contacted poly bar under a Metal1 strip
        out = self.outward(True)
        edge = low if self.flip else low + height
        left, right = self.gate_bar(x, edge, fingers)
        if pselect:
            core.box(PSD, left - 0.2, edge, right + 0.2, edge + out * 0.75)

        # Carry the gate to its rail, on two vias where the rail is wide enough
        y = self.gate(gate)
        for stub in map(snap, stubs or [x + width / 2]):
            core.box(M1, stub - STUB / 2, edge + out * 0.3, stub + STUB / 2, y)
            core.via(M1, M2, stub, y, 1, 2 if self.width(gate) >= 0.8 else 1)
            self.reach(gate, stub, "gate")
        return x + width

    def gate_bar(self, x, edge, fingers):
        """A contacted poly bar under a Metal1 strip along a unit's gate edge; its left and right ends."""
        core, out = self.core, self.outward(True)
        contacts = [x + (left + right) / 2 for left, right in fingers]
        left, right = min(x + fingers[0][0], contacts[0] - 0.15), max(x + fingers[-1][1], contacts[-1] + 0.15)
        core.box(POLY, left, edge + out * 0.15, right, edge + out * 0.50)
        for centre in contacts:
            core.box(CONT, centre - 0.08, edge + out * 0.27, centre + 0.08, edge + out * 0.43)
        core.box(M1, left, edge + out * 0.22, right, edge + out * 0.48)
        return left, right

    def dummy(self, cell, x, tie):
        """Place an end dummy with its left active edge at x, every terminal on Metal1 to the tie column at x = tie."""
        core = self.core
        activ = [polygon.bounding_box() for polygon in cell.get_polygons(layer=ACTIV[0], datatype=ACTIV[1])]
        height = max(top[1] for _, top in activ)
        width = max(top[0] for _, top in activ)
        low = self.base + self.height - height if self.flip else self.base
        core.place(cell, x, low + (height if self.flip else 0), flip=self.flip)
        fingers = sorted((box[0][0], box[1][0]) for box in (p.bounding_box() for p in cell.get_polygons(layer=POLY[0], datatype=POLY[1])))

        # Join the strips just outside the diffusion on the rail side
        rail_edge = self.edge(False)
        out = self.outward(False)
        core.box(M1, x, rail_edge + out * 0.05, x + width, rail_edge + out * 0.35)
        strips = sorted({round(box[0][0] + box[1][0], 4) for box in (p.bounding_box() for p in cell.get_polygons(layer=M1[0], datatype=M1[1]))
                        if abs(box[0][1]) < 1e-6 and abs(box[1][1] - height) < 1e-6})
        for strip in strips:
            centre = snap(x + strip / 2)
            core.box(M1, centre - STUB / 2, rail_edge, centre + STUB / 2, rail_edge + out * 0.35)

        # Gate bar, as a unit's
        gate_out = self.outward(True)
        edge = low if self.flip else low + height
        left, right = self.gate_bar(x, edge, fingers)

        # Both to the tie column
        core.box(M1, min(tie, left), edge + gate_out * 0.22, max(tie, right), edge + gate_out * 0.48)
        core.box(M1, min(tie, x), rail_edge + out * 0.05, max(tie, x + width), rail_edge + out * 0.35)
        return x + width

    def extend(self, net, x, gate=False):
        self.reach(net, x, "gate" if gate else "rail")

    def finish(self, drawn=None):
        """Draw each rail over the stubs that reach it, and refuse two nets that touch."""
        drawn = [] if drawn is None else drawn
        for (net, side, half), (low, high) in self.spans.items():
            if side == "gate":
                leveled = any(net in level for level in self.gate_levels)
                y, half_width = self.gate(net), (self.width(net) if leveled else RAIL) / 2
            else:
                y, half_width = self.rail(net, 1.0 if half == "right" else -1.0), self.width(net) / 2
            box = (low - 0.3, y - half_width, high + 0.3, y + half_width)
            for other, placed in drawn:
                if other != net and placed[1] < box[3] + 0.25 and box[1] < placed[3] + 0.25 \
                        and placed[0] < box[2] + 0.25 and box[0] < placed[2] + 0.25:
                    raise ValueError(f"rails {net} and {other} touch at y {y:.3f}")
            drawn.append((net, box))
            self.core.box(M2, *box)
        return drawn


def finger(device):
    _, params = device
    return snap(microns(params["w"]) / int(params.get("ng", "1")))


def split(model, params, parts):
    """A device of the circuit drawn as equal units: (w, l, ng) of each."""
    fingers = int(params.get("ng", "1"))
    if fingers % parts:
        raise SystemExit(f"layout: {fingers} fingers do not split into {parts} units")
    return dict(w=f"{snap(microns(params['w']) / parts)}u", l=params["l"], ng=str(fingers // parts))


def active(cell):
    """Width of a unit's diffusion, without the well and implant margins around it."""
    return max(box[1][0] for box in (polygon.bounding_box() for polygon in cell.get_polygons(layer=ACTIV[0], datatype=ACTIV[1])))


def main(out):
    devices = sizes("niara_gilbert.spice", "niara_cmfb.spice")
    core = Core()
    kit = core.kit

    def mos(name, parts=1):
        model, params = devices[name]
        kind = "pmos" if "pmos" in model else "nmos"
        return kit(kind, **split(model, params, parts))

    # MIM capacitors: the LO termination's centre halves on either side of the axis, below the
    # termination's plate, and the IF halves outside them, each under its own side's trunk
    trunk, if_trunk = 34.0, 3.0
    cap_top = 36.6
    vb_side = microns(devices["XCVBLOA"][1]["w"])
    if_side = microns(devices["XCIFA"][1]["w"])
    caps = {}
    for name, centre in (("XCIFA", -(vb_side + 4.0 + if_side / 2)), ("XCVBLOA", -(1.0 + vb_side / 2)),
                         ("XCVBLOB", 1.0 + vb_side / 2), ("XCIFB", vb_side + 4.0 + if_side / 2)):
        _, params = devices[name]
        side = microns(params["w"])
        x0, y0 = snap(centre - side / 2), snap(cap_top - microns(params["l"]))
        core.place(kit("cmim", w=params["w"], l=params["l"]), x0, y0)
        caps[name] = (x0, y0, x0 + side, cap_top)

    # Plate tabs above the capacitors: a top plate reaches Metal3 through a row of TopVia1
    # stacks, because the kit's via stack holds one TopVia1; a bottom plate rises on Metal5
    tab_height = 2.5
    tab_y = cap_top + 0.9 + tab_height / 2

    def top_tab(x, width):
        core.box(TM1, x - width / 2, cap_top - 1.0, x + width / 2, tab_y + tab_height / 2)
        core.topvias(x - width / 2, tab_y - tab_height / 2, x + width / 2, tab_y + tab_height / 2)
        core.array(M3, M5, x, tab_y, width, tab_height)

    # Cross the IF plates over to their sides between two ground lines, so that each IF line
    # has ground on one side and the other IF line on the other; the lines are wide, because
    # they carry the LO-frequency current of the filter
    cross = 2.0
    vss_y = 41.0
    ifc_p_y = vss_y + 0.5 + SPACE + cross / 2
    ifc_n_y = ifc_p_y + cross + SPACE
    guard_y = ifc_n_y + cross / 2 + SPACE + 0.5
    plate_x = trunk - 5.0
    edge = trunk + if_trunk / 2
    core.wire(M2, -edge, ifc_p_y, plate_x + 1.5, ifc_p_y, width=cross)
    core.wire(M2, -plate_x - 1.5, ifc_n_y, edge, ifc_n_y, width=cross)
    for y in (vss_y, guard_y):
        core.wire(M2, -edge + if_trunk + 0.5, y, edge - if_trunk - 0.5, y, width=1.0)

    # IF capacitors: each top plate under its trunk, each bottom plate up to the far side's line
    for sign, name, line_y in ((-1, "XCIFA", ifc_n_y), (1, "XCIFB", ifc_p_y)):
        top_tab(sign * trunk, if_trunk)
        core.box(M5, sign * plate_x - 1.5, cap_top, sign * plate_x + 1.5, line_y + cross / 2)
        core.array(M2, M5, sign * plate_x, line_y, 3.0, cross)
    for sign in (-1, 1):
        core.array(M2, M3, sign * trunk, ifc_p_y if sign < 0 else ifc_n_y, if_trunk, cross)

    # Centre-tap capacitors: top plates up to the termination's taps, bottom plates onto the ground line
    lo_tap = 6.5
    for sign in (-1, 1):
        top_tab(sign * lo_tap, 1.8)
        core.box(M5, sign * 20.0 - 1.0, cap_top, sign * 20.0 + 1.0, vss_y + 0.5)
        core.array(M2, M5, sign * 20.0, vss_y, 2.0, 1.0)

    # LO termination on the axis, as niara_rfterm is drawn: the halves lie on their sides, their
    # inner contacts share one Metal1 plate, and each outer contact rises on a full-height stack
    inner = 1.5
    bar_y = guard_y + 0.5 + SPACE + 0.5
    term_low = bar_y + 0.5 + 1.0
    lo_width = microns(devices["XRLOP"][1]["w"])
    middle = snap(term_low + lo_width / 2)
    outer = core.lying_pair(devices["XRLOP"], devices["XRLON"], inner, middle)
    core.box(M1, -inner - 0.15, term_low, inner + 0.15, term_low + lo_width)
    core.array(M1, M2, 0.0, middle, 2 * inner, lo_width)
    core.box(M2, -inner - 0.15, bar_y - 0.5, inner + 0.15, term_low + lo_width)

    # VB_LO from the plate down to both capacitor halves
    core.wire(M2, -lo_tap - 0.8, bar_y, lo_tap + 0.8, bar_y, width=1.0)
    for sign in (-1, 1):
        core.wire(M3, sign * lo_tap, tab_y, sign * lo_tap, bar_y, width=1.8)
        core.array(M2, M3, sign * lo_tap, bar_y, 1.8, 1.0)

    # Outer contacts: Metal1 widened outward, then Metal2, Metal3 and Metal4 over the whole height
    landing = 1.6
    feed = 4.0
    feed_x = snap(outer - 0.15 + feed / 2)
    for sign in (-1, 1):
        x0, x1 = sign * (outer - 0.15), sign * (outer - 0.15 + landing)
        core.box(M1, x0, term_low, x1, term_low + lo_width)
        for lower_layer, upper_layer in ((M1, M2), (M2, M3), (M3, M4)):
            core.box(upper_layer, x0, term_low, x1, term_low + lo_width)
            core.array(lower_layer, upper_layer, (x0 + x1) / 2, middle, landing, lo_width)

    # Everything above stands on this line
    y = term_low + lo_width + 1.0

    # RF pair: mirrored about the axis, each half in two-finger units and a one-finger unit of
    # each device next to the axis, since 11 equal units of each device have no common centroid
    rf_units = int(devices["XMRFP"][1]["ng"]) // 2
    pair_unit = mos("XMRFP", rf_units)
    _, rf_params = devices["XMRFP"]
    single = kit("nmos", w=f"{finger(devices['XMRFP'])}u", l=rf_params["l"], ng="1")
    dummy = mos("XMRFD1")
    pattern = ["P", "N", "N", "P"] * ((rf_units - 1) // 4 + 1)
    outward = [("P", single), ("N", single)] + [(side, pair_unit) for side in pattern[2:rf_units + 1]]
    if sum(1 for side, cell in outward if cell is pair_unit and side == "P") != (rf_units - 1) // 2:
        raise SystemExit("layout: the RF pair's fingers do not fill a mirrored row of P N N P units")
    gap = 0.7
    half_row = [(None, dummy)] + outward[::-1]
    rf_half = sum(active(cell) for _, cell in half_row) + gap * (len(half_row) - 1) + gap / 2

    # Switching quad: each switch in two halves, the upper row a half turn of the lower, so that
    # every switch, IF side and LO phase has its centroid at the quad's centre; each row ends in
    # the switch pair on SRC_P, one switch on each IF side, with its drains outside, then a dummy
    switch = mos("XMSW1", 2)
    switch_width = active(switch)
    switch_dummy = mos("XMSWD1")
    quad_gap, side_gap = 3.0, 1.0
    quad_half = quad_gap / 2 + 2 * side_gap + 2 * switch_width + active(switch_dummy)
    tie = max(rf_half, quad_half) + 1.5
    tap_y = y
    core.tap("ptap1", -tie - 1.0, tap_y, tie + 1.0, tap_y + 1.0)

    rf_gate_widths = {"RFG_P": 1.2, "RFG_N": 1.2}
    source_widths = {"VSS": 3.0, "SRC_P": 1.2, "SRC_N": 1.2, **rf_gate_widths}
    # A ground guard between the row and its gate rails gives RFG_P the ground beside it that the
    # tap strip gives RFG_N
    rf = Row(core, 0.0, finger(devices["XMRFP"]), flip=True, rails=[["VSS"], ["SRC_P"], ["SRC_N"]],
             right=[["VSS"], ["SRC_N"], ["SRC_P"]], widths=source_widths, gate_levels=[["GUARD"], ["RFG_P"], ["RFG_N"]],
             gates={"VSS": tap_y + 0.5})
    rf.base = tap_y + 1.2 + rf.gate_depth()
    x = -rf_half
    rf_stubs = lambda left, cell: [left + active(cell) / 4, left + 3 * active(cell) / 4] if cell is pair_unit else None
    for side, cell in half_row:
        if side is None:
            x = rf.add(cell, x, "VSS", "VSS", "VSS") + gap
        else:
            x = rf.add(cell, x, "VSS", f"SRC_{side}", f"RFG_{side}", stubs=rf_stubs(x, cell)) + gap
    x = gap / 2
    for side, cell in half_row[::-1]:
        if side is None:
            rf.add(cell, x, "VSS", "VSS", "VSS")
        elif cell is single:
            # Mirror the one-finger unit: drain next to the axis on both sides
            x = rf.add(cell, x, f"SRC_{side}", "VSS", f"RFG_{side}") + gap
        else:
            x = rf.add(cell, x, "VSS", f"SRC_{side}", f"RFG_{side}", stubs=rf_stubs(x, cell)) + gap

    # Source verticals: two a side, one from each level of the RF row's source rails, mirrored,
    # clear of the LO feeds that rise beside the axis
    verticals = {"SRC_P": (-10.5, 14.0), "SRC_N": (10.5, -14.0)}
    for net, places in verticals.items():
        for x in places:
            rf.extend(net, x)

    # Join the two halves of the VSS rail, which the split rail order draws apart, across the axis
    rf.extend("VSS", -0.01)
    rf.extend("VSS", 0.01)
    rf_port = 17.0
    rf.extend("GUARD", -rf_half, gate=True)
    rf.extend("GUARD", rf_half, gate=True)
    rf.extend("RFG_P", -rf_port, gate=True)
    rf.extend("RFG_N", rf_port, gate=True)
    rf.finish()
    for x, net in ((-rf_port, "RFG_P"), (rf_port, "RFG_N")):
        core.box(M3, x - 1.5, rf.gate(net) - 0.6, x + 1.5, rf.gate(net) + 0.6)
        core.array(M2, M3, x, rf.gate(net), 3.0, 1.2)
    rf_top = rf.far()

    # Quad rows: the lower row's rails face the RF pair, the upper row's the OTA. The source rails
    # come first, so that the RF current's nodes carry the shortest stubs, and ground rails stand
    # between them and the IF rails and outside. Each row reverses both pairs' order: every IF
    # stub then crosses both source rails, and the stubs beside each other pair every source
    # net with every IF net over the same lengths.
    quad_widths = {"IFC_P": 1.2, "IFC_N": 1.2, "SRC_P": 1.2, "SRC_N": 1.2, "LOG_P": 1.2, "LOG_N": 1.2, "SHIELD": RAIL, "VSS": 1.2}
    lower = Row(core, 0.0, finger(devices["XMSW1"]), rails=[["SRC_P"], ["SRC_N"], ["SHIELD"], ["IFC_P"], ["IFC_N"], ["VSS"]],
                widths=quad_widths, gate_levels=[["LOG_N"], ["LOG_P"]])
    lower.base = rf_top + 1.0 + lower.depth()
    upper = Row(core, 0.0, finger(devices["XMSW1"]), flip=True, rails=[["SRC_N"], ["SRC_P"], ["SHIELD"], ["IFC_N"], ["IFC_P"], ["VSS"]],
                widths=quad_widths, gate_levels=[["LOG_P"], ["LOG_N"]])
    upper.base = lower.base + lower.height + lower.gate_depth() + 0.9
    lower.gate_y = {net: lower.gate(net) for net in ("LOG_N", "LOG_P")}
    upper.gate_y = dict(lower.gate_y)
    switches = {1: ("SRC_P", "IFC_P", "LOG_P"), 2: ("SRC_P", "IFC_N", "LOG_N"), 3: ("SRC_N", "IFC_N", "LOG_P"), 4: ("SRC_N", "IFC_P", "LOG_N")}
    lefts = [-quad_half + active(switch_dummy) + side_gap, -quad_half + active(switch_dummy) + 2 * side_gap + switch_width,
             quad_gap / 2, quad_gap / 2 + switch_width + side_gap]
    for row, order, turned in ((lower, (1, 3, 4, 2), False), (upper, (2, 4, 3, 1), True)):
        for slot, (left, number) in enumerate(zip(lefts, order)):
            source, drain, gate = switches[number]
            # Four stubs a unit, those of the two rows 0.5 um apart, since a stub reaching the far
            # LO rail passes the near one
            shift = 0.25 if turned else -0.25
            stubs = [left + (2 * index + 1) * switch_width / 8 + shift for index in range(4)]
            # An odd finger count ends in a source strip on the left: exchange the nets of the
            # units so that a drain strip faces the dummy at both ends, and the upper row's
            # units are the lower row's turned half way round
            if (slot == 0) if not turned else (slot != 3):
                source, drain = drain, source
            row.add(switch, left, source, drain, gate, stubs=stubs)
        for net in ("SRC_P", "SRC_N", "IFC_P", "IFC_N"):
            row.extend(net, -quad_half + active(switch_dummy))
            row.extend(net, quad_half - active(switch_dummy))
        row.extend("IFC_P", -trunk)
        row.extend("IFC_N", trunk)
        for net in ("VSS", "SHIELD"):
            row.extend(net, -tie - 0.5)
            row.extend(net, tie + 0.5)
        row.dummy(switch_dummy, -quad_half, -tie - 0.5)
        row.dummy(switch_dummy, quad_half - active(switch_dummy), tie + 0.5)
    for row in (lower, upper):
        for net in ("LOG_P", "LOG_N"):
            row.extend(net, -quad_half + active(switch_dummy) + side_gap, gate=True)
            row.extend(net, quad_half - active(switch_dummy) - side_gap, gate=True)
    drawn = lower.finish()
    upper.finish(drawn)
    quad_top = upper.far()

    # LO pads beside the axis: LOG_P's rail widened into the upper row, LOG_N's into the lower row,
    # under the feeds from the termination
    pad_height = 3.6
    for sign, net, row, toward in ((-1, "LOG_P", upper, 1), (1, "LOG_N", lower, -1)):
        y0 = row.gate(net) - toward * 0.6
        y1 = y0 + toward * pad_height
        x0, x1 = sign * (feed_x - feed / 2), sign * (feed_x + feed / 2)
        for layer in (M2, M3):
            core.box(layer, x0, y0, x1, y1)
        core.array(M2, M3, (x0 + x1) / 2, (y0 + y1) / 2, feed, pad_height)
        core.array(M3, M4, (x0 + x1) / 2, (y0 + y1) / 2, feed, pad_height)
        core.box(M4, x0, term_low, x1, max(y0, y1))

    # Join the RF pair's source rails to both quad rows; every vertical spans the same height
    column = 2.4
    bottom = min(rf.rail("SRC_P", -1.0), rf.rail("SRC_N", -1.0))
    top = max(upper.rail("SRC_P"), upper.rail("SRC_N"))
    for net, places in verticals.items():
        for x in places:
            core.box(M3, x - column / 2, bottom - 0.6, x + column / 2, top + 0.6)
            core.array(M2, M3, x, rf.rail(net, x), column, source_widths[net])
            for row in (lower, upper):
                core.array(M2, M3, x, row.rail(net), column, quad_widths[net])

    # Substrate ties around and between the switches
    core.tap("ptap1", -0.5, lower.base, 0.5, upper.base + upper.height)
    for y in (lower.base + lower.height / 2, upper.base + upper.height / 2):
        core.via(M1, M2, 0.0, y)
        core.via(M2, M3, 0.0, y)
        core.pad(M2, 0.0, y)
    ota_tap_y = quad_top + 1.0

    # Side columns of ties, joined to the strips above and below on Metal1, and to the quad's and
    # the RF row's ground rails
    for x in (-tie - 1.0, tie):
        core.tap("ptap1", x, tap_y + 1.5, x + 1.0, ota_tap_y - 0.5)
        core.box(M1, x + 0.08, tap_y + 0.5, x + 0.92, ota_tap_y + 0.5)
        for row in (lower, upper):
            for net in ("VSS", "SHIELD"):
                core.array(M1, M2, x + 0.5, row.rail(net), 0.84, quad_widths[net])

    # CMFB amplifier: the input pair ABBA about its tail, a dummy at each end, ties below
    pair = mos("XMINP", 2)
    tail = mos("XMTAIL")
    ota_dummy = mos("XMOTD1")
    pair_width, tail_width, ota_dummy_width = active(pair), active(tail), active(ota_dummy)
    ota_gap = 0.7
    ota_half = tail_width / 2 + 2 * (ota_gap + pair_width) + ota_gap + ota_dummy_width
    ota_tie = max(tie + 1.0, ota_half + 1.0)
    core.tap("ptap1", -ota_tie, ota_tap_y, ota_tie, ota_tap_y + 1.0)
    ota_widths = {net: 0.8 for net in ("TAIL", "VCMFB_O", "DIODE", "VSS", "VB_OTA", "VCM_REF", "SENSE")}
    ota = Row(core, 0.0, max(finger(devices["XMINP"]), finger(devices["XMTAIL"])), widths=ota_widths,
              rails=[["TAIL"], ["VCMFB_O"], ["DIODE"], ["VSS"]], gate_levels=[["VB_OTA"], ["VCM_REF"], ["SENSE"]])
    ota.base = ota_tap_y + 1.0 + 0.3 + ota.depth()
    x = -ota_half
    for role in ("dummy", "A", "B", "tail", "B", "A", "dummy"):
        if role == "dummy":
            tie_x = x - 0.5 if x < 0 else x + ota_dummy_width + 0.5
            ota.dummy(ota_dummy, x, tie_x)
            core.box(M1, tie_x - 0.15, ota_tap_y + 0.5, tie_x + 0.15, ota.edge(True) + 0.48)
            x += ota_dummy_width + ota_gap
        elif role == "tail":
            x = ota.add(tail, x, "VSS", "TAIL", "VB_OTA") + ota_gap
        else:
            drain, gate = ("DIODE", "SENSE") if role == "A" else ("VCMFB_O", "VCM_REF")
            x = ota.add(pair, x, "TAIL", drain, gate, stubs=[x + pair_width / 4, x + 3 * pair_width / 4]) + ota_gap
    vcm_ref_x = trunk + 3.0
    ota.extend("VSS", 0.0)
    ota.extend("VCM_REF", vcm_ref_x, gate=True)
    for net in ("DIODE", "VCMFB_O"):
        ota.extend(net, -10.0)
        ota.extend(net, 10.0)
    ota.finish()

    # Sense resistors interdigitated P N N P on the axis, each as its two parallel halves; SENSE
    # joins their lower contacts on one Metal1 plate, which drops onto the OTA's SENSE rail
    _, sense_half = devices["XRSP"]
    if sense_half != devices["XRSN"][1]:
        raise SystemExit("layout: XRSP and XRSN differ in size and cannot be interdigitated")
    if sense_half.get("m") != "2":
        raise SystemExit("layout: the sense resistors are drawn as two parallel halves, and the circuit must say m=2")
    sense_cell = kit("rppd", w=sense_half["w"], l=sense_half["l"], b=sense_half.get("b", "0"))
    sense_width = microns(sense_half["w"])
    sense_pitch = sense_width + 1.0
    sense_x = {"P": (-1.5 * sense_pitch, 1.5 * sense_pitch), "N": (-0.5 * sense_pitch, 0.5 * sense_pitch)}
    sense_low = ota.gate("SENSE") + 0.6 + 1.5
    sense_top = sense_low + 0.56 + microns(sense_half["l"])
    for places in sense_x.values():
        for x in places:
            core.place(sense_cell, x - sense_width / 2, sense_low + 0.28)
    span = 2 * sense_pitch - 0.02
    core.box(M1, -span, sense_low - 1.0, span, sense_low + 0.15)
    core.array(M1, M2, 0.0, sense_low - 0.425, 2 * span, 1.15)
    core.box(M2, -span, ota.gate("SENSE"), span, sense_low + 0.15)

    # IFC_N joins the inner upper contacts on Metal1 and leaves right on Metal2; IFC_P joins the
    # outer ones on a Metal2 bar above and leaves left
    inner_edge = 0.5 * sense_pitch + sense_width / 2 - 0.02
    sense_line = 1.6
    core.box(M1, -inner_edge, sense_top - 0.15, inner_edge, sense_top + 0.15)
    core.array(M1, M2, 0.0, sense_top, 2 * inner_edge, 0.3)
    ifc_n_sense = sense_top + 0.15 - sense_line / 2
    ifc_p_sense = ifc_n_sense + sense_line + SPACE
    core.wire(M2, -inner_edge, ifc_n_sense, trunk + if_trunk / 2, ifc_n_sense, width=sense_line)
    for x in sense_x["P"]:
        core.box(M1, x - sense_width / 2 + 0.02, sense_top - 0.15, x + sense_width / 2 - 0.02, ifc_p_sense + sense_line / 2)
        core.array(M1, M2, x, ifc_p_sense, sense_width, sense_line)
    core.wire(M2, -trunk - if_trunk / 2, ifc_p_sense, span, ifc_p_sense, width=sense_line)
    ota_top = ifc_p_sense + sense_line / 2

    # The RF pair's return: a Metal3 strap over the RF row's ground rail, stitched along its length,
    # into the VSS port on the axis. A strap on the axis carries ground on down between the LO
    # termination's outer stacks to the ground lines, the guards and the capacitors' bottom plates,
    # which draw no current.
    strap = 6.0
    return_y = rf.rail("VSS")
    core.wire(M3, -rf_half, return_y, rf_half, return_y, width=2.4)
    stitch = strap / 2 + 2.0
    while stitch < rf_half - 1.0:
        for sign in (-1, 1):
            core.array(M2, M3, sign * stitch, return_y, 2.0, 2.4)
        stitch += 4.5
    core.wire(M3, 0.0, vss_y, 0.0, return_y, width=strap)
    core.array(M2, M3, 0.0, return_y, strap, source_widths["VSS"])
    core.array(M2, M3, 0.0, tap_y + 0.5, strap, 0.6)
    core.array(M2, M3, 0.0, vss_y, strap, 1.0)
    core.array(M2, M3, 0.0, guard_y, strap, 1.0)
    core.array(M2, M3, 0.0, rf.gate("GUARD"), strap, RAIL)

    # Ties, the quad's ties and the OTA tail on a narrow axis line above the RF row
    core.wire(M3, 0.0, rf.rail("VSS"), 0.0, ota.rail("VSS"), width=0.6)
    for y in (ota_tap_y + 0.5, ota.rail("VSS")):
        core.via(M2, M3, 0.0, y)

    # NWell: the OTA mirror, then four rows of PMOS loads
    well_bottom = ota_top + 2.0
    load = mos("XMLFP1")
    load_width = active(load)
    load_gap = 0.9
    sides = ["NPPN", "PNNP", "PNNP", "NPPN"]
    shares = ["CCFF", "FFFF", "FFFF", "FFCC"]
    row_half = (4 * load_width + 3 * load_gap) / 2
    mirror = mos("XMPD")
    mirror_width = active(mirror)
    vdd_trunk = 60.0
    trunk_width = 2.0
    well_half = max(row_half, vdd_trunk + 1.0)
    y = well_bottom + 0.6
    core.tap("ntap1", -well_half, y, well_half, y + 1.0)
    cmfb = Row(core, 0.0, finger(devices["XMPD"]), rails=[["VDD"], ["DIODE", "VCMFB_O"]], gate_levels=[["DIODE"]],
               widths={"VDD": 0.8, "DIODE": 0.8, "VCMFB_O": 0.8})
    cmfb.base = y + 1.0 + 0.3 + cmfb.depth()
    cmfb.add(mirror, -1.0 - mirror_width, "VDD", "DIODE", "DIODE", pselect=True)
    cmfb.add(mirror, 1.0, "VDD", "VCMFB_O", "DIODE", pselect=True)
    cmfb.extend("VDD", -vdd_trunk)
    cmfb.extend("VDD", vdd_trunk)
    cmfb.extend("DIODE", -10.0)
    cmfb.extend("DIODE", -10.0, gate=True)
    cmfb.extend("VCMFB_O", 10.0)
    cmfb.finish()
    for x, net in ((-10.0, "DIODE"), (10.0, "VCMFB_O")):
        core.wire(M3, x, ota.rail(net), x, cmfb.gate("DIODE") if net == "DIODE" else cmfb.rail(net), width=0.8)
        for row in (ota, cmfb):
            core.array(M2, M3, x, row.rail(net), 0.8, 0.8)
    core.array(M2, M3, -10.0, cmfb.gate("DIODE"), 0.8, 0.8)
    y = cmfb.gate("DIODE") + 0.4 + 0.6

    # PMOS loads: a 4 x 4 common centroid, the two sides ABBA in each row, the CMFB share on
    # one diagonal pair; the IF rails swap places from row to row, so each has VDD beside it twice
    load_widths = {"IFC_P": 0.8, "IFC_N": 0.8, "VDD": 1.0, "VB_LOAD": 0.8, "VCMFB_G": 0.8}
    fixed_x, cmfb_x = 52.0, 55.0
    rows, ties = [], [y]
    for index, (side_row, share_row) in enumerate(zip(sides, shares)):
        core.tap("ntap1", -well_half, y, well_half, y + 1.0)
        order = [["IFC_P"], ["IFC_N"], ["VDD"]] if index % 2 == 0 else [["IFC_N"], ["IFC_P"], ["VDD"]]
        row = Row(core, 0.0, finger(devices["XMLFP1"]), rails=order, widths=load_widths, gate_levels=[["VB_LOAD"], ["VCMFB_G"]])
        row.base = y + 1.0 + 0.9 + row.depth()
        x = -row_half
        for side, share in zip(side_row, share_row):
            gate = "VCMFB_G" if share == "C" else "VB_LOAD"
            x = row.add(load, x, "VDD", f"IFC_{side}", gate, pselect=True) + load_gap
        row.extend("IFC_P", -trunk)
        row.extend("IFC_N", trunk)
        for sign in (-1, 1):
            row.extend("VDD", sign * vdd_trunk)
            row.extend("VB_LOAD", sign * fixed_x, gate=True)
            if "C" in share_row:
                row.extend("VCMFB_G", sign * cmfb_x, gate=True)
        row.finish()
        rows.append(row)
        y = row.gate("VCMFB_G") + load_widths["VCMFB_G"] / 2 + 0.6
        ties.append(y)
    core.tap("ntap1", -well_half, y, well_half, y + 1.0)
    well_top = y + 1.6

    # VDD strap across the top, fed by a trunk at each end of the load rows
    supply_y, supply_width = y + 1.2, 3.0
    core.wire(M3, -vdd_trunk - trunk_width / 2, supply_y, vdd_trunk + trunk_width / 2, supply_y, width=supply_width)

    # VDD strap down the axis, feeding each load row's rail at its middle as the trunks feed its ends
    core.wire(M3, 0.0, rows[0].rail("VDD"), 0.0, supply_y, width=8.0)
    for row in rows:
        core.array(M2, M3, 0.0, row.rail("VDD"), 8.0, load_widths["VDD"])

    # Trunks from the IF capacitors' top plates through the quad, the sense lines and the loads
    for sign in (-1, 1):
        ifc = "IFC_P" if sign < 0 else "IFC_N"
        core.wire(M3, sign * trunk, tab_y, sign * trunk, rows[-1].rail(ifc), width=if_trunk)
        core.array(M2, M3, sign * trunk, ifc_p_sense if sign < 0 else ifc_n_sense, if_trunk, sense_line)
        for row in (lower, upper):
            core.array(M2, M3, sign * trunk, row.rail(ifc), if_trunk, quad_widths[ifc])
        for row in rows:
            core.array(M2, M3, sign * trunk, row.rail(ifc), if_trunk, load_widths[ifc])
        core.wire(M3, sign * vdd_trunk, well_bottom + 1.1, sign * vdd_trunk, supply_y, width=trunk_width)
        core.array(M2, M3, sign * vdd_trunk, cmfb.rail("VDD"), trunk_width, RAIL)
        for y in (well_bottom + 1.1, *(tie + 0.5 for tie in ties)):
            core.array(M2, M3, sign * vdd_trunk, y, trunk_width, 0.6)
        for row in rows:
            core.array(M2, M3, sign * vdd_trunk, row.rail("VDD"), trunk_width, load_widths["VDD"])
        core.wire(M3, sign * fixed_x, rows[0].gate("VB_LOAD"), sign * fixed_x, rows[-1].gate("VB_LOAD"), width=0.8)
        core.wire(M3, sign * cmfb_x, rows[0].gate("VCMFB_G"), sign * cmfb_x, rows[-1].gate("VCMFB_G"), width=0.8)
        for row in rows:
            core.array(M2, M3, sign * fixed_x, row.gate("VB_LOAD"), 0.8, 0.8)
        for row in (rows[0], rows[-1]):
            core.array(M2, M3, sign * cmfb_x, row.gate("VCMFB_G"), 0.8, 0.8)
    core.box(NWELL, -well_half - 1.0, well_bottom, well_half + 1.0, well_top)

    # Ports on Metal3. Each IF port sits where the sense line leaves its trunk, because the trunk
    # below carries the side's DC current to the quad: the CMFB loop holds the common mode there.
    ports = {
        "VDD": (0.0, supply_y), "VSS": (0.0, return_y), "RFG_P": (-rf_port, rf.gate("RFG_P")), "RFG_N": (rf_port, rf.gate("RFG_N")),
        "LOG_P": (-feed_x, upper.gate("LOG_P") + pad_height / 2 - 0.6), "LOG_N": (feed_x, lower.gate("LOG_N") - pad_height / 2 + 0.6),
        "VB_LO": (lo_tap, (tab_y + bar_y) / 2), "VB_LOAD": (-fixed_x, rows[-1].gate("VB_LOAD")),
        "VCM_REF": (vcm_ref_x, ota.gate("VCM_REF")), "VB_OTA": (0.0, ota.gate("VB_OTA")), "IFC_P": (-trunk, ifc_p_sense),
        "IFC_N": (trunk, ifc_n_sense), "VCMFB_O": (10.0, ota.rail("VCMFB_O")), "VCMFB_G": (-cmfb_x, rows[-1].gate("VCMFB_G")),
    }
    core.array(M2, M3, vcm_ref_x, ota.gate("VCM_REF"), 0.8, 0.8)
    core.pad(M3, vcm_ref_x, ota.gate("VCM_REF"), side=0.8)
    for name, (x, y) in ports.items():
        core.label(M2 if name == "VB_OTA" else M3, name, x, y)

    core.write(out)


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/gds/niara_core.gds")
