"""ngspice runs for the command benches."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ["circuit/niara_mixer.spice"]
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


def cells():
    """The leaf cells that signoff supplies, then the levels above them."""
    lines = [f'.include "{environment("SIGNOFF_NETLIST")}"']
    lines += [f'.include "{ROOT / level}"' for level in LEVELS]
    return "\n".join(lines)


def folder():
    path = Path(environment("SIGNOFF_DIR"))
    path.mkdir(parents=True, exist_ok=True)
    return path


def run(name, title, body, temp=None, vdd=None, minutes=20):
    """Run one deck in the bench folder and return its log. Any ngspice error raises SimulationError."""
    where = folder()
    deck = where / f"{name}.sp"
    deck.write_text(f"{title}\n{header(temp, vdd)}\n{cells()}\n{body}\n.end\n")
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


def printed(log, name):
    """The value of 'name = number' that a print or meas line wrote."""
    found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", log)
    if not found:
        raise SimulationError(f"no value of {name} in the log")
    return float(found[-1])


def table(path, columns):
    """The columns of an ngspice wrdata file: one shared first column (the scale), then each vector."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path.name} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns:
        raise SimulationError(f"{path.name} has {data.shape[1]} columns, not {2 * columns}")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(columns)]


def complex_table(path, columns):
    """The columns of an ngspice wrdata file of an .ac run: the frequency, then each vector as a complex series."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path.name} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 3 * columns:
        raise SimulationError(f"{path.name} has {data.shape[1]} columns, not {3 * columns}")
    return data[:, 0], [data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2] for index in range(columns)]
