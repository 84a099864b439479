"""Wiring resistance of the signal nets"""

import argparse
import cmath
import math
import re
import sys
from collections import deque
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import netlist, spice


class WiringError(netlist.NetlistError):
    pass


ELEMENTS = "rcxm"
GROUND = netlist.GROUND
RESIDUAL = 1e-9


@dataclass(frozen=True)
class Device:
    name: str
    cell: str
    nodes: tuple
    parameters: dict

    @property
    def mos(self):
        return self.cell.endswith(("nmos", "pmos"))

    @property
    def gate(self):
        return self.nodes[1]

    @property
    def width(self):
        """Drawn width in metres: the total width of every finger, as the kit's models read w."""
        if "w" not in self.parameters:
            raise WiringError(f"{self.name}: a MOS device without w")
        try:
            return float(netlist.value(self.parameters["w"], unit="m"))
        except netlist.NetlistError:
            raise WiringError(f"{self.name}: not a width: {self.parameters['w']!r}") from None

    def nets(self):
        return tuple(netlist.piece(node) for node in self.nodes)


def parameters(words):
    found = {}
    for word in words:
        name, _, text = word.partition("=")
        if not name or not text:
            raise WiringError(f"not a parameter: {word!r}")
        found[name] = text
    return found


def _element(statement):
    """(words, parameters) of one element statement after its name: nodes, then its cell or value."""
    words = re.sub(r"\s*=\s*", "=", statement).split()[1:]
    return [word for word in words if "=" not in word], parameters(word for word in words if "=" in word)


class Network:
    """Resistors and devices of one flat extracted cell, node names in lower case."""

    def __init__(self, cell, ports, resistors, devices):
        self.cell = cell
        self.ports = tuple(ports)
        self.resistors = list(resistors)
        self.devices = dict(devices)
        self.links = {}
        for first, second, ohms in self.resistors:
            self.links.setdefault(first, []).append((second, 1.0 / ohms))
            self.links.setdefault(second, []).append((first, 1.0 / ohms))
        self.nodes = set(self.ports) | set(self.links)
        for device in self.devices.values():
            self.nodes.update(device.nodes)

    def node(self, name):
        name = name.lower()
        if name not in self.nodes:
            raise WiringError(f"no node {name} in {self.cell}")
        return name

    def component(self, start):
        """Every node joined to start through resistors."""
        seen = {start}
        queue = deque([start])
        while queue:
            for other, _ in self.links.get(queue.popleft(), ()):
                if other not in seen:
                    seen.add(other)
                    queue.append(other)
        return seen

    def spread(self, port, loads):
        """Series resistance from port into loads, a map of node to weight.

        A current j_i = w_i / sum(w) leaves each load node i, the port is ground and the
        resistor network alone is solved: R = sum(j_i V_i). It is the low-frequency real part
        of the impedance from the port into loads that draw in proportion to their weights.
        """
        port = self.node(port)
        if not loads:
            raise WiringError(f"no load on {port}")
        total = sum(loads.values())
        if not all(weight > 0 for weight in loads.values()) or not total > 0:
            raise WiringError(f"loads on {port} need positive weights")
        reach = self.component(port)
        stranded = sorted(self.node(node) for node in loads if self.node(node) not in reach)
        if stranded:
            raise WiringError(f"no resistive path from {port} to {', '.join(stranded[:4])}"
                              + (f" and {len(stranded) - 4} more" if len(stranded) > 4 else ""))

        # Assemble the conductance matrix without the port's row
        unknowns = sorted(reach - {port})
        if not unknowns:
            return 0.0
        index = {node: position for position, node in enumerate(unknowns)}
        matrix = np.zeros((len(unknowns), len(unknowns)))
        for node in unknowns:
            row = index[node]
            for other, conductance in self.links[node]:
                matrix[row, row] += conductance
                if other != port:
                    matrix[row, index[other]] -= conductance
        current = np.zeros(len(unknowns))
        for node, weight in loads.items():
            if self.node(node) != port:
                current[index[self.node(node)]] += weight / total

        # Refine once, since milliohm and gigaohm resistors share a net
        voltage = np.linalg.solve(matrix, current)
        voltage += np.linalg.solve(matrix, current - matrix @ voltage)
        if np.linalg.norm(current - matrix @ voltage) > RESIDUAL * np.linalg.norm(current):
            raise WiringError(f"the network from {port} does not solve to {RESIDUAL:g} of its currents")
        return float(current @ voltage)

    def between(self, first, second):
        """Resistance between two nodes."""
        return self.spread(second, {first: 1.0})

    def gates(self, net):
        """Gate nodes of every MOS device on a net, with the width that each carries."""
        net = net.lower()
        widths = {}
        for device in self.devices.values():
            if device.mos and netlist.piece(device.gate) == net:
                widths[device.gate] = widths.get(device.gate, 0.0) + device.width
        if not widths:
            raise WiringError(f"no MOS gate on {net} in {self.cell}")
        return widths

    def gate_series(self, net, port=None):
        """Series resistance from the port (the net's own node unless given) into every gate on the net."""
        return self.spread(port or net, self.gates(net))

    def on(self, cell, net):
        """Devices of a cell with a terminal on a net."""
        return [device for device in self.devices.values() if device.cell == cell and net.lower() in device.nets()]

    def one(self, cell, net):
        found = self.on(cell, net)
        if len(found) != 1:
            raise WiringError(f"{len(found)} {cell} devices touch {net} in {self.cell}, not one")
        return found[0]


def terminal(device, net):
    """The node of the device's one terminal on a net."""
    nodes = [node for node in device.nodes if netlist.piece(node) == net.lower()]
    if len(nodes) != 1:
        raise WiringError(f"{device.name} has {len(nodes)} terminals on {net}, not one")
    return nodes[0]


def other_terminal(device, net, body="vss"):
    """The node of the device's terminal off the net and off its body."""
    nodes = [node for node in device.nodes if netlist.piece(node) not in (net.lower(), body)]
    if len(nodes) != 1:
        raise WiringError(f"{device.name} has {len(nodes)} terminals off {net} and {body}, not one")
    return nodes[0]


def parse(text, cell=None, origin="netlist"):
    """The Network of one flat .subckt: the only one in the text, or the one named cell."""
    statements = netlist._statements(text)
    names = {statement.split()[1] for statement in statements if statement.startswith(".subckt ") and len(statement.split()) > 1}
    if cell is None and len(names) != 1:
        raise WiringError(f"{origin} holds {len(names)} .subckt blocks; name the cell to read")
    wanted = (cell or next(iter(names))).lower()
    if wanted not in names:
        raise WiringError(f"{origin} holds no .subckt {wanted}")

    ports, resistors, devices = None, [], {}
    seen = set()
    inside = None
    for statement in statements:
        words = statement.split()
        card = words[0]

        # Find the cell's block
        if card == ".subckt":
            if inside is not None:
                raise WiringError(f"{origin}: .subckt inside .subckt {inside}")
            inside = words[1] if len(words) > 1 else ""
            if inside == wanted:
                ports = [word for word in words[2:] if "=" not in word]
            continue
        if card == ".ends":
            if inside is None:
                raise WiringError(f"{origin}: .ends without .subckt")
            inside = None
            continue
        if inside != wanted or card.startswith("."):
            continue

        # Read an element of the cell
        if card[0] not in ELEMENTS:
            raise WiringError(f"{origin}: element {card} of a kind not read: {statement!r}")
        if card in seen:
            raise WiringError(f"{origin}: element {card} appears twice")
        seen.add(card)
        plain, named = _element(statement)
        if card[0] == "r":
            if len(plain) != 3 or named:
                raise WiringError(f"{origin}: a resistor needs two nodes and a value: {statement!r}")
            try:
                ohms = float(netlist.value(plain[2], unit="ohm"))
            except netlist.NetlistError:
                raise WiringError(f"{origin}: not a resistance: {statement!r}") from None
            if not ohms > 0 or not math.isfinite(ohms):
                raise WiringError(f"{origin}: a resistance must be positive: {statement!r}")

            # Magic ties each floating net to ground through 1e15 ohm so that ngspice can
            # solve it. The tie belongs to no net of the cell, so it is dropped.
            if plain[0] in GROUND or plain[1] in GROUND:
                continue
            resistors.append((plain[0], plain[1], ohms))
        elif card[0] == "c":
            if len(plain) != 3:
                raise WiringError(f"{origin}: a capacitor needs two nodes and a value: {statement!r}")
        elif card[0] == "x":
            if len(plain) < 2:
                raise WiringError(f"{origin}: an instance needs nodes and a cell: {statement!r}")
            if plain[-1] in names:
                raise WiringError(f"{origin}: {wanted} is not flat: {card} is an instance of {plain[-1]}")
            devices[card] = Device(card, plain[-1], tuple(plain[:-1]), named)
        else:
            if len(plain) != 5:
                raise WiringError(f"{origin}: a MOS device needs four nodes and a model: {statement!r}")
            devices[card] = Device(card, plain[-1], tuple(plain[:4]), named)
        device = devices.get(card)
        if device is not None and device.mos:
            if len(device.nodes) != 4:
                raise WiringError(f"{origin}: {card} has {len(device.nodes)} nodes, not four")
            if not device.width > 0:
                raise WiringError(f"{origin}: {card} has no positive width")
    if inside is not None:
        raise WiringError(f"{origin}: .subckt {inside} has no .ends")
    return Network(wanted, ports, resistors, devices)


def read(path, cell=None):
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"no netlist at {path}")
    return parse(path.read_text(), cell, origin=path.name)


def worst(figures):
    """(name, value) of the largest of a map of figures."""
    if not figures:
        raise WiringError("no figures to pick from")
    name = max(figures, key=lambda key: figures[key])
    return name, figures[name]


# Signal nets of niara_core

GATE_GROUPS = ["rfg_p", "rfg_n", "log_p", "log_n", "vb_load", "vcmfb_g"]
PAIRS = {"rf": ("rfg_p", "rfg_n"), "lo": ("log_p", "log_n")}


@dataclass(frozen=True)
class Row:
    group: str
    path: str
    ohms: float


def gate_text(network, net):
    widths = network.gates(net)
    fingers = sum(1 for device in network.devices.values() if device.mos and netlist.piece(device.gate) == net)
    return (f"the gates of {fingers} finger{'s' if fingers > 1 else ''} ({sum(widths.values()) * 1e6:.1f} um) "
            f"on {len(widths)} node{'s' if len(widths) > 1 else ''}")


def sense_net(network):
    """The net between the sense resistors, which the OTA's input gate sits on, and the SENSE end of
    every sense rppd of each side, keyed by side; a side may be drawn as parallel halves."""
    ends = {}
    for side in ("ifc_p", "ifc_n"):
        devices = network.on("rppd", side)
        if not devices:
            raise WiringError(f"no rppd device touches {side} in {network.cell}")
        ends[side] = [other_terminal(device, side) for device in sorted(devices, key=lambda device: device.name)]
    nets = {netlist.piece(node) for nodes in ends.values() for node in nodes}
    if len(nets) != 1:
        raise WiringError(f"the sense resistors end on {', '.join(sorted(nets))}, not on one net")
    return nets.pop(), ends


def sense_between(network, ends):
    """The largest resistance between the SENSE end of an IFC_P sense rppd and that of an IFC_N one."""
    return max(network.between(first, second) for first in ends["ifc_p"] for second in ends["ifc_n"])


def part(side, index, ends):
    """A sense rppd's name in the table: the side's one rppd, or one of its halves."""
    if len(ends[side]) == 1:
        return f"the {side.upper()} sense rppd"
    return f"the {side.upper()} sense rppd's half {index + 1} of {len(ends[side])}"


def pair_series(network, pair):
    """Gate-group series resistance of each net of a pair."""
    return {net: network.gate_series(net) for net in PAIRS[pair]}


def signal_rows(network):
    """Every figure of the table of signal nets."""
    rows = []

    # Measure the gate groups
    for net in GATE_GROUPS + ["vcm_ref"]:
        rows.append(Row("Gate group", f"{net.upper()} to {gate_text(network, net)}", network.gate_series(net)))

    # Take the OTA's SENSE input from each sense resistor, since the net has no port
    sense, sense_ends = sense_net(network)
    for side in ("ifc_p", "ifc_n"):
        for index, end in enumerate(sense_ends[side]):
            rows.append(Row("Gate group", f"{sense} end of {part(side, index, sense_ends)} to {gate_text(network, sense)}",
                            network.gate_series(sense, end)))

    # Measure the LO termination
    halves = [network.one("rppd", side) for side in ("log_p", "log_n")]
    for side, half in zip(("log_p", "log_n"), halves):
        rows.append(Row("LO termination", f"{side.upper()} to its rppd",
                        network.between(side, terminal(half, side))))
    centre = [terminal(half, "vb_lo") for half in halves]
    rows.append(Row("LO termination", "between the VB_LO ends of the two rppd", network.between(*centre)))

    # Measure the sense path
    for side in ("ifc_p", "ifc_n"):
        for index, device in enumerate(sorted(network.on("rppd", side), key=lambda device: device.name)):
            rows.append(Row("Sense path", f"{side.upper()} to {part(side, index, sense_ends)}",
                            network.between(side, terminal(device, side))))
    rows.append(Row("Sense path", f"between the {sense} ends of the IFC_P and IFC_N sense rppd, the largest",
                    sense_between(network, sense_ends)))

    # Measure the IF capacitor plates, naming each half by the side on its top plate (PLUS)
    capacitors = [device for device in network.on("cap_cmim", "ifc_p") if "ifc_n" in device.nets()]
    tops = sorted(netlist.piece(device.nodes[0]) for device in capacitors)
    if tops != ["ifc_n", "ifc_p"]:
        raise WiringError(f"the cap_cmim devices across IFC_P and IFC_N have their top plates on {', '.join(tops) or 'nothing'}, "
                          "not one on each side")
    for capacitor in sorted(capacitors, key=lambda device: netlist.piece(device.nodes[0]) != "ifc_p"):
        half = "CIFA" if netlist.piece(capacitor.nodes[0]) == "ifc_p" else "CIFB"
        for side in ("ifc_p", "ifc_n"):
            plate = "top" if netlist.piece(capacitor.nodes[0]) == side else "bottom"
            rows.append(Row("IF capacitor", f"{side.upper()} to the {plate} plate of {half}",
                            network.between(side, terminal(capacitor, side))))
    return rows


# LO termination bench

LOW_HZ = 1e3
LO_HZ = 2.42e9
REFERENCE_OHM = 100.0
# A reading at LOW_HZ whose reactance exceeds this share of its resistance is not the DC resistance
REACTIVE_SHARE = 0.01


def return_loss_db(impedance, reference=REFERENCE_OHM):
    """-20 log |(Z - Zref) / (Z + Zref)|."""
    if not (cmath.isfinite(impedance) and impedance.real > 0):
        raise WiringError(f"not a passive impedance: {impedance!r}")
    reflection = abs((impedance - reference) / (impedance + reference))
    if reflection == 0:
        raise WiringError("a matched load has no finite return loss")
    return -20 * math.log10(reflection)


def differential(v_p, v_n, i_p, i_n):
    """Differential impedance from the pin voltages and the currents into the pins."""
    current = (i_p - i_n) / 2
    if current == 0:
        raise WiringError("no differential current into the pins")
    return (v_p - v_n) / current


def resistance(impedance, name):
    """The real part of a low-frequency reading, refused when it is reactive or not positive."""
    if not (cmath.isfinite(impedance) and impedance.real > 0):
        raise WiringError(f"{name}: {impedance!r} is not a resistance")
    if abs(impedance.imag) > REACTIVE_SHARE * impedance.real:
        raise WiringError(f"{name}: {impedance.real:g} {impedance.imag:+g}j ohm is reactive at {LOW_HZ:g} Hz")
    return impedance.real


def instance(path, subckt, name):
    """(cell, parameter words) of one instance in a circuit file, as it stands there."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"no circuit file at {path}")
    inside = None
    for statement in netlist._statements(path.read_text()):
        words = re.sub(r"\s*=\s*", "=", statement).split()
        if words[0] == ".subckt":
            inside = words[1] if len(words) > 1 else None
        elif words[0] == ".ends":
            inside = None
        elif inside == subckt.lower() and words[0] == name.lower():
            plain = [word for word in words[1:] if "=" not in word]
            named = [word for word in words[1:] if "=" in word]
            parameters(named)
            return plain[-1], " ".join(named)
    raise WiringError(f"no instance {name} in {subckt} of {path.name}")


LO_VECTORS = ["v(log_p)", "v(log_n)", "i(vlop)", "i(vlon)"]
LOW_VECTORS = ["v(log_p)", "v(log_n)", "v(half_p)", "v(half_n)", "v(sense_a)", "v(sense_b)", "i(vsense)"]
TEST_A = 1e-3


def lo_term_deck(body, halves, sense):
    """The static deck's body with AC sources on its LO feeds, and the schematic's halves and sense rppd beside the core.

    halves holds (cell, parameters) of XRLOP and XRLON, and sense that of XRSP. The LO feeds
    must be the static deck's RLOP and RLON of 50 ohm. The deck reads the LO input at LO_HZ
    through the feeds, then opens them and reads each resistance at LOW_HZ as an ohmmeter
    would, from a floating test current of TEST_A.
    """
    body, count = re.subn(r"(?ims)^\.control\b.*?^\.endc\s*$", "", body)
    if count != 1:
        raise WiringError(f"the static deck holds {count} control blocks, not one")

    # Put an AC source in series with each LO feed
    for side, phase in (("p", 0), ("n", 180)):
        line = re.compile(rf"(?im)^rlo{side}\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
        found = line.findall(body)
        if len(found) != 1 or found[0][1].lower() != f"log_{side}" or float(netlist.value(found[0][2])) != 50:
            raise WiringError(f"the static deck does not feed LOG_{side.upper()} through one RLO{side.upper()} of 50 ohm")
        source = found[0][0]
        body = line.sub(f"VLO{side.upper()} {source} lo_ac_{side} dc 0 ac 0.5 {phase}\n"
                        f"RLO{side.upper()} lo_ac_{side} log_{side} 50", body)

    (cell_p, values_p), (cell_n, values_n) = halves
    sense_cell, sense_values = sense
    fixture = f"""
* test current between the LO pins, off while the feeds drive them
ILOTEST log_n log_p dc 0 ac 0

* termination halves as the schematic sizes them, centre at VB_LO
EHALFC half_c 0 vb_lo 0 1
XHALFP half_p half_c 0 {cell_p} {values_p}
XHALFN half_n half_c 0 {cell_n} {values_n}
IHALFTEST half_n half_p dc 0 ac {TEST_A:g}

* one sense resistor as the schematic sizes it, both ends at VCM_REF
ESENSEA sense_level 0 vcm_ref 0 1
ESENSEB sense_b 0 vcm_ref 0 1
VSENSE sense_level sense_a dc 0 ac 1
XSENSE sense_a sense_b 0 {sense_cell} {sense_values}

.control
set num_threads=1
ac lin 1 {LO_HZ:g} {LO_HZ:g}
wrdata lo_term_lo.txt {' '.join(LO_VECTORS)}
alter @vlop[acmag]=0
alter @vlon[acmag]=0
alter @rlop[resistance]=1e12
alter @rlon[resistance]=1e12
alter @ilotest[acmag]={TEST_A:g}
ac lin 1 {LOW_HZ:g} {LOW_HZ:g}
wrdata lo_term_low.txt {' '.join(LOW_VECTORS)}
.endc
"""
    return body.rstrip() + "\n" + fixture


def ac_reading(path, vectors, frequency):
    """The complex value of each vector in an ngspice wrdata file of a one-point .ac run at frequency."""
    frequencies, columns = spice.complex_table(path, len(vectors))
    if len(frequencies) != 1 or abs(frequencies[0] / frequency - 1) > 1e-9:
        raise spice.SimulationError(f"{Path(path).name} holds {len(frequencies)} points from {frequencies[0]:g} Hz, "
                                    f"not one at {frequency:g} Hz")
    values = [complex(column[0]) for column in columns]
    if not all(cmath.isfinite(value) for value in values):
        raise spice.SimulationError(f"{Path(path).name} holds a value that is not finite")
    return values


def lo_term_figures(lo, low, between_ohm):
    """Figures of the LO termination bench from its two .ac readings.

    lo and low are the complex values of LO_VECTORS at LO_HZ and of LOW_VECTORS at LOW_HZ,
    and between_ohm the wiring between the two sense resistors.
    """
    if len(lo) != len(LO_VECTORS) or len(low) != len(LOW_VECTORS):
        raise WiringError(f"expected {len(LO_VECTORS)} and {len(LOW_VECTORS)} readings, got {len(lo)} and {len(low)}")
    impedance = differential(*lo)
    termination = resistance((low[0] - low[1]) / TEST_A, "termination")
    halves = resistance((low[2] - low[3]) / TEST_A, "rppd halves")
    sense = resistance((low[4] - low[5]) / low[6] if low[6] else complex("nan"), "sense rppd")
    return {
        "lo_term_ratio": termination / halves,
        "lo_term_ohm": termination,
        "lo_halves_ohm": halves,
        "lo_zin_real_ohm": impedance.real,
        "lo_zin_imag_ohm": impedance.imag,
        "lo_return_loss_db": return_loss_db(impedance),
        "sense_rppd_ohm": sense,
        "sense_between_ohm": between_ohm,
        "sense_between_pct": between_ohm / sense * 100,
    }


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m niara.wiring", description="Wiring resistance of the signal nets.")
    parser.add_argument("netlist")
    parser.add_argument("--cell", default=None)
    options = parser.parse_args(argv)
    try:
        print(f"wiring: reading {options.netlist}", flush=True)
        network = read(options.netlist, options.cell)
        print(f"wiring: {network.cell}, {len(network.resistors)} resistors, {len(network.devices)} devices", flush=True)
        for row in signal_rows(network):
            print(f"{row.group:<16} {row.path:<60} {row.ohms:10.3f} ohm", flush=True)
    except netlist.NetlistError as error:
        print(f"wiring: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
