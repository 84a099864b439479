"""SPICE netlist reading for the benches."""

import re
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path


class NetlistError(Exception):
    pass


SCALES = {"t": 12, "g": 9, "meg": 6, "k": 3, "": 0, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15, "a": -18}
MIL = Decimal("25.4e-6")


def value(text, unit=""):
    """A SPICE number with its scale suffix, exactly; the unit's letters may follow the scale."""
    unit = re.escape(unit)
    found = re.fullmatch(rf"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?(?:{unit})?", text.strip(),
                         re.IGNORECASE)
    if not found:
        raise NetlistError(f"not a number: {text!r}")
    number = Decimal(found.group(1))
    suffix = (found.group(2) or "").lower()
    if suffix == "mil":
        return number * MIL
    return number.scaleb(SCALES[suffix])


@dataclass(frozen=True)
class Element:
    name: str
    tokens: tuple

    @property
    def kind(self):
        return self.name[0]

    def cell(self):
        """The subcircuit that an X instance names."""
        if self.kind != "x" or len(self.tokens) < 2:
            raise NetlistError(f"{self.name}: not a subcircuit instance")
        return self.tokens[-1]

    def nodes(self):
        if self.kind == "x":
            return self.tokens[:-1]
        count = TERMINALS.get(self.kind)

        # Count only the output pair of a behavioural or polynomial controlled source
        if self.kind in "eg" and (len(self.tokens) < 5 or self.tokens[2].startswith("poly")):
            count = 2
        if count is None or len(self.tokens) < count:
            raise NetlistError(f"{self.name}: the terminals of this element are not read")
        return self.tokens[:count]


@dataclass
class Subckt:
    name: str
    ports: tuple
    elements: dict


@dataclass(frozen=True)
class Device:
    path: tuple
    cell: str
    nets: tuple


TERMINALS = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "b": 2, "f": 2, "h": 2, "e": 4, "g": 4, "j": 3, "m": 4}
GROUND = {"0", "gnd"}
INCLUDE = re.compile(r'(?im)^\s*\.include\s+"?([^"\s]+)"?')


def _statements(text):
    """Lower-case statements with continuation lines joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        line = re.split(r";|\s\$|//", line, maxsplit=1)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"a continuation line with nothing to continue: {line!r}")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def _tokens(statement):
    # Close up expressions in braces and quotes, and the spaces around '=', so that a
    # parameter is one token and never read as a node
    statement = re.sub(r"\{[^}]*\}|'[^']*'", lambda found: re.sub(r"\s+", "", found.group(0)), statement)
    statement = re.sub(r"\s*=\s*", "=", statement)
    return [token for token in statement.split() if "=" not in token and token != "params:"]


class Netlist:
    def __init__(self):
        self.subckts = {}
        self.top = {}
        self.globals = set(GROUND)

    def add(self, text, title=False, origin="netlist"):
        """Read the subcircuits and top-level elements of one file; a deck's first line is its title."""
        statements = _statements(text.split("\n", 1)[1] if title and "\n" in text else ("" if title else text))
        inside = None
        control = False
        for statement in statements:
            tokens = _tokens(statement)
            if not tokens:
                raise NetlistError(f"{origin}: unparsed line {statement!r}")
            card = tokens[0]

            # Skip the control block
            if control:
                control = card != ".endc"
                continue
            if card == ".control":
                control = True
                continue

            # Open and close subcircuits
            if card == ".subckt":
                if inside is not None:
                    raise NetlistError(f"{origin}: .subckt {tokens[1:2]} inside .subckt {inside.name} is not read")
                if len(tokens) < 2:
                    raise NetlistError(f"{origin}: a .subckt line without a name")
                if tokens[1] in self.subckts:
                    raise NetlistError(f"{origin}: .subckt {tokens[1]} is defined twice")
                inside = Subckt(tokens[1], tuple(tokens[2:]), {})
                continue
            if card == ".ends":
                if inside is None:
                    raise NetlistError(f"{origin}: .ends without .subckt")
                self.subckts[inside.name] = inside
                inside = None
                continue
            if card == ".global":
                self.globals.update(tokens[1:])
                continue
            if card == ".end":
                break
            if card.startswith("."):
                continue

            # Keep each element under its scope
            scope = inside.elements if inside is not None else self.top
            if card in scope:
                raise NetlistError(f"{origin}: element {card} appears twice")
            if len(tokens) < 2:
                raise NetlistError(f"{origin}: element {card} has no terminals")
            scope[card] = Element(card, tuple(tokens[1:]))
        if inside is not None:
            raise NetlistError(f"{origin}: .subckt {inside.name} has no .ends")
        return self

    def _scope(self, path):
        """The subcircuit inside the instance path, with the chain of (scope, instance) above it."""
        chain = []
        elements, cell = self.top, None
        for name in path:
            element = elements.get(name)
            if element is None:
                raise NetlistError(f"no instance {name} in {cell.name if cell else 'the top level'}")
            if element.kind != "x" or element.cell() not in self.subckts:
                raise NetlistError(f"{'.'.join(path)}: {name} is not an instance of a subcircuit in the netlist")
            chain.append(element)
            cell = self.subckts[element.cell()]
            elements = cell.elements
        return chain

    def _resolve(self, chain, net):
        """The net seen at the top level, its hierarchy flattened by underscores."""
        for depth in range(len(chain), 0, -1):
            if net in self.globals:
                return "0" if net in GROUND else net
            instance = chain[depth - 1]
            cell = self.subckts[instance.cell()]
            nodes = instance.nodes()
            if len(nodes) != len(cell.ports):
                raise NetlistError(f"{instance.name} has {len(nodes)} nodes, and {cell.name} {len(cell.ports)} ports")
            if net not in cell.ports:
                return "_".join([element.name for element in chain[:depth]] + [net])
            net = nodes[cell.ports.index(net)]
        return "0" if net in GROUND else net

    def net(self, path, name):
        """A net of the subcircuit at instance path, seen at the top level.

        A net inside an instance below is named as an extracted netlist names it, the
        instances' names and the net's joined by underscores (xgilbert_src_p).
        """
        path = tuple(name.lower() for name in path)
        return self._resolve(self._scope(path), name.lower())

    def device(self, generator):
        """The device behind one of ngspice's noise generator names.

        A generator below the top level is named KIND.INSTANCE[.INSTANCE...].DEVICE, where
        the path may go on inside a kit subcircuit, whose inner names are not read here.
        """
        generator = generator.lower()
        if "." not in generator:
            path, kind = (generator,), generator[0]
        else:
            kind, *path = generator.split(".")
            if len(kind) != 1 or not path or not path[-1].startswith(kind):
                raise NetlistError(f"generator {generator}: not a name of the form KIND.INSTANCE...DEVICE")
        elements, chain = self.top, []
        for depth, name in enumerate(path):
            element = elements.get(name)
            if element is None:
                raise NetlistError(f"generator {generator}: no instance {name} under {'.'.join(path[:depth]) or 'the top level'}")
            chain.append(element)
            last = depth == len(path) - 1
            if element.kind == "x" and element.cell() in self.subckts:
                if last:
                    raise NetlistError(f"generator {generator}: ends at an instance of {element.cell()}, not a device")
                elements = self.subckts[element.cell()].elements
                continue

            # Stop at a primitive element or at a kit subcircuit, which must hold the rest of the path
            if element.kind == "x" and last:
                raise NetlistError(f"generator {generator}: names no device inside {element.cell()}")
            if element.kind != "x" and not last:
                raise NetlistError(f"generator {generator}: goes on below the element {name}")
            if element.kind != "x" and element.kind != kind:
                raise NetlistError(f"generator {generator}: {name} is not a device of kind {kind}")
            nets = tuple(self._resolve(chain[:-1], node) for node in element.nodes())
            return Device(tuple(path[:depth + 1]), element.cell() if element.kind == "x" else element.kind, nets)
        raise NetlistError(f"generator {generator}: names no device")

    def devices(self, elements=None, chain=()):
        """Every device of the netlist below the top level: primitives and kit subcircuits."""
        for element in (self.top if elements is None else elements).values():
            if element.kind == "x" and element.cell() in self.subckts:
                yield from self.devices(self.subckts[element.cell()].elements, chain + (element,))
                continue
            try:
                nodes = element.nodes()
            except NetlistError:
                continue
            yield Device(tuple(item.name for item in chain) + (element.name,),
                         element.cell() if element.kind == "x" else element.kind,
                         tuple(self._resolve(list(chain), node) for node in nodes))


def read(deck, files):
    """The netlist that a deck simulates: the deck after its title line, and the files that it includes.

    Each file must be one that the deck includes; the kit's model files are not read.
    """
    deck = Path(deck)
    if not deck.is_file():
        raise NetlistError(f"{deck} does not exist")
    text = deck.read_text()
    included = {(deck.parent / name).resolve() for name in INCLUDE.findall(text)}
    netlist = Netlist().add(text, title=True, origin=deck.name)
    for path in map(Path, files):
        if not path.is_file():
            raise NetlistError(f"{path} does not exist")
        if path.resolve() not in included:
            raise NetlistError(f"{deck.name} does not include {path}")
        netlist.add(path.read_text(), origin=path.name)
    return netlist


def read_cells(path):
    """The subcircuits of one netlist file."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path} does not exist")
    return Netlist().add(path.read_text(), origin=path.name)


def piece(net):
    """The net that a piece of an extracted net (NET__N) belongs to."""
    return net.split("__", 1)[0]


def noise_groups(netlist, generators, source, nets, termination):
    """(source, ahead, after) lists of noise generator names.

    source names the signal source's top-level devices and termination the top-level instances
    of the RF termination. A generator is ahead (of the switches) when its device touches one of
    `nets` (top-level names, as Netlist.net gives them), and after them otherwise. Every
    generator must map to a device, every source device and every net must be found, some
    generator must be ahead, and each termination instance must add a generator ahead.
    """
    source = {name.lower() for name in source}
    termination = {name.lower() for name in termination}
    nets = {net.lower() for net in nets}
    if not generators:
        raise NetlistError("noise_groups: no noise generators")
    if not termination:
        raise NetlistError("noise_groups: no termination instance named")
    touched = {piece(net) for device in netlist.devices() for net in device.nets}
    untouched = sorted(nets - touched)
    if untouched:
        raise NetlistError(f"noise_groups: no device touches {', '.join(untouched)}")
    groups = {"source": [], "ahead": [], "after": []}
    found = set()
    terminated = set()
    for generator in generators:
        device = netlist.device(generator)
        if len(device.path) == 1 and device.path[0] in source:
            groups["source"].append(generator)
            found.add(device.path[0])
        elif nets & {piece(net) for net in device.nets}:
            groups["ahead"].append(generator)
            if device.path[0] in termination:
                terminated.add(device.path[0])
        else:
            groups["after"].append(generator)
    missing = sorted(source - found)
    if missing:
        raise NetlistError(f"noise_groups: no generator of the source {', '.join(missing)}")
    if not groups["ahead"]:
        raise NetlistError("noise_groups: no generator touches the nets ahead of the switches")
    unterminated = sorted(termination - terminated)
    if unterminated:
        raise NetlistError(f"noise_groups: no generator of the termination {', '.join(unterminated)} ahead of the switches")
    return groups["source"], groups["ahead"], groups["after"]
