"""ngspice runs for the command benches."""

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "bench"
ERRORS = re.compile(r"(?im)^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|"
                    r"unable to open|no such vector|too (few|many) parameters for subcircuit|could not find")


class SimulationError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"${name} is not set: run this bench through signoff")
    return value


def corner():
    """The corner that signoff asks for, as (name, process, vdd, temp, seed)."""
    seed = os.environ.get("SIGNOFF_SEED", "")
    return (environment("SIGNOFF_CORNER"), environment("SIGNOFF_PROCESS"), float(environment("SIGNOFF_VDD")),
            float(environment("SIGNOFF_TEMP")), int(seed) if seed else None)


def header(temp=None, vdd=None):
    """The corner's model header; temp and vdd replace the corner's where given."""
    text = Path(environment("SIGNOFF_HEADER")).read_text()
    if not re.search(r"(?m)^\.temp ", text) or not re.search(r"(?m)^\.param vdd=", text):
        raise SimulationError("the signoff header holds no .temp or .param vdd line")
    if temp is not None:
        text = re.sub(r"(?m)^\.temp .*$", f".temp {temp:g}", text)
    if vdd is not None:
        text = re.sub(r"(?m)^\.param vdd=.*$", f".param vdd={vdd:g}", text)
    return text


def folder():
    path = Path(environment("SIGNOFF_DIR"))
    path.mkdir(parents=True, exist_ok=True)
    return path


def ngspice(name, text, minutes=20):
    """Write the deck text as NAME.sp in the bench folder, run it and return its log.

    Any ngspice error raises SimulationError.
    """
    where = folder()
    deck = where / f"{name}.sp"
    deck.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=where, capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past {minutes} minutes") from None
    log = done.stdout + done.stderr
    (where / f"{name}.log").write_text(log)
    if done.returncode or (found := ERRORS.search(log)):
        line = found.group(0) if done.returncode == 0 else f"exit code {done.returncode}"
        raise SimulationError(f"{name}: ngspice failed ({line}); see {where / name}.log")

    # At ss_cold the whole macro often fails gmin and source stepping and converges only by
    # ngspice's transient operating point. That is still a DC solution, and every bench judges
    # the state it reached, so it is used and said.
    if "Transient op finished" in log:
        print(f"# {name}: the operating point needed ngspice's transient fallback", flush=True)
    return log


def simulate(name, title, body, temp=None, vdd=None, minutes=20):
    """Run the body of a deck from bench/, which includes the levels above the cells itself, and return its log."""
    netlist = f'.include "{environment("SIGNOFF_NETLIST")}"'

    # Remove what an earlier run of the same tag wrote, so that a stale file is never read
    for output in re.findall(r"(?im)^\s*wrdata\s+(\S+)", body):
        (folder() / output).unlink(missing_ok=True)
    return ngspice(name, f"{title}\n{header(temp, vdd)}\n{netlist}\n{body}\n.end\n", minutes)


def load(deck, **values):
    """Title and body of bench/DECK.sp with the given .param values and its includes made absolute.

    The body holds no .end. Each value must replace exactly one .param line.
    """
    path = BENCHES / f"{deck}.sp"
    if not path.is_file():
        raise SimulationError(f"{path} is missing")
    title, *lines = path.read_text().splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines or lines[-1].strip().lower() != ".end":
        raise SimulationError(f"{path.name} does not end in .end")
    body = "\n".join(lines[:-1])

    # Set the parameters
    for name, value in values.items():
        text = f"{value:.12g}" if isinstance(value, (int, float)) else str(value)
        body, count = re.subn(rf"(?im)^\.param\s+{re.escape(name)}\s*=.*$", f".param {name}={text}", body)
        if count != 1:
            raise SimulationError(f"{path.name} holds {count} .param lines for {name}, not one")

    # Resolve includes against the deck's folder, since the run deck lies in the bench folder
    def absolute(found):
        target = Path(found.group(2))
        if not target.is_absolute():
            target = (path.parent / target).resolve()
        if not target.is_file():
            raise SimulationError(f"{path.name} includes {found.group(2)}, which is missing")
        return f'{found.group(1)}"{target}"'

    body = re.sub(r'(?im)^(\.include\s+)"?([^"\s]+)"?', absolute, body)
    return title, body


def renamed(body, deck, tag):
    """The body with each file that it writes named after the tag in place of the deck."""
    files = re.findall(r"(?im)^\s*wrdata\s+(\S+)", body)
    if stray := [name for name in files if not name.startswith(deck)]:
        raise SimulationError(f"{deck}.sp writes {', '.join(stray)}, whose name does not begin with {deck}")
    return re.sub(rf"(?im)^(\s*wrdata\s+){re.escape(deck)}", lambda found: found.group(1) + tag, body)


def run_deck(deck, tag=None, temp=None, vdd=None, minutes=20, **values):
    """Run bench/DECK.sp with the given .param values as TAG in the bench folder, and return its log.

    The files that the deck writes take the tag in place of its name, so that runs can share a folder.
    """
    tag = tag or deck
    title, body = load(deck, **values)
    return simulate(tag, title, renamed(body, deck, tag), temp, vdd, minutes)


FIGURE = re.compile(r"^(?P<name>[a-z0-9_]+) = (?P<value>\S+)$")


def figures(text, source):
    """Every 'name = number' line that a bench printed; a later line replaces an earlier one."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match["value"])
        except ValueError:
            raise SimulationError(f"{source}: unparsed line {line.strip()!r}") from None
        if not math.isfinite(value):
            raise SimulationError(f"{source}: {match['name']} is {match['value']}")
        found[match["name"]] = value
    return found


def printed(log, name):
    """The value of 'name = number' that a print or meas line wrote."""
    found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", log)
    if not found:
        raise SimulationError(f"no value of {name} in the log")
    return float(found[-1])


def numbers(path):
    """The rows of numbers in an ngspice wrdata file."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path.name} was not written")
    try:
        return np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path.name} is not a table of numbers ({error})") from None


def table(path, columns):
    """The columns of an ngspice wrdata file: one shared first column (the scale), then each vector."""
    path = Path(path)
    data = numbers(path)
    if data.shape[1] != 2 * columns:
        raise SimulationError(f"{path.name} has {data.shape[1]} columns, not {2 * columns}")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(columns)]


def complex_table(path, columns):
    """The columns of an ngspice wrdata file of an .ac run: the frequency, then each vector as a complex series."""
    path = Path(path)
    data = numbers(path)
    if data.shape[1] != 3 * columns:
        raise SimulationError(f"{path.name} has {data.shape[1]} columns, not {3 * columns}")
    return data[:, 0], [data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2] for index in range(columns)]
