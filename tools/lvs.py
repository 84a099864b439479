#!/usr/bin/env python3
"""Kit LVS of the drawn cells"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCHEMATICS = {"niara_core": ["circuit/niara_core.spice", "circuit/niara_gilbert.spice", "circuit/niara_cmfb.spice"],
              "niara_rfterm": ["circuit/niara_rfterm.spice"]}
LETTERS = {"sg13_lv_nmos": "M", "sg13_lv_pmos": "M", "rppd": "R", "cap_cmim": "C"}
OUTCOME = re.compile(r"\|\s*Outcome\s*\|\s*(.*?)\s*\|")


class LvsError(Exception):
    pass


def cdl(texts, cell="niara_core"):
    """The schematic as the kit's LVS reader takes it: kit devices under their element letters.

    ngspice reaches the kit's devices through subcircuits (X lines); the deck's reader builds
    devices only from M, R and C lines, and reads an X line of a kit model as an empty call.
    """
    lines = [f"* {cell} for the kit's LVS deck, written by tools/lvs.py from the circuit files"]
    for text in texts:
        for line in text.splitlines():
            line = line.split(";", 1)[0].rstrip()
            words = line.split()
            if words and words[0][0] in "xX":
                models = [word for word in words[1:] if word.lower() in LETTERS]
                if len(models) > 1:
                    raise LvsError(f"two kit models in one line: {line!r}")
                if models:
                    line = LETTERS[models[0].lower()] + line
            lines.append(line)
    return "\n".join(lines) + "\n"


def outcome(log):
    """True on a match, False on a mismatch; a log without the deck's outcome line is an error."""
    found = OUTCOME.findall(log)
    if not found:
        raise LvsError("the LVS log has no outcome line")
    text = found[-1]
    if "PASS" in text and "netlists match" in text:
        return True
    if "FAIL" in text:
        return False
    raise LvsError(f"unread LVS outcome: {text!r}")


def run(gds, folder):
    gds, folder = Path(gds).resolve(), Path(folder).resolve()
    if not gds.is_file():
        raise LvsError(f"no layout at {gds}")
    cell = gds.stem
    if cell not in SCHEMATICS:
        raise LvsError(f"no schematic is known for the cell {cell}")
    deck = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py"
    if not deck.is_file():
        raise LvsError(f"no kit LVS deck at {deck}")

    # Write the schematic for the deck
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{cell}.cdl"
    netlist.write_text(cdl(((ROOT / name).read_text() for name in SCHEMATICS[cell]), cell))
    print(f"lvs: schematic {netlist}", flush=True)

    # Run the kit's deck in deep mode
    report = folder / f"{cell}.lvsdb"
    report.unlink(missing_ok=True)
    command = [sys.executable, str(deck), f"--layout={gds}", f"--netlist={netlist}", f"--topcell={cell}",
               f"--run_dir={folder}", "--run_mode=deep"]
    print("lvs: " + " ".join(command), flush=True)
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if not report.is_file():
        raise LvsError(f"the deck wrote no report (exit {result.returncode}); see {folder / 'run.log'}")
    matched = outcome(log)
    if matched and result.returncode != 0:
        raise LvsError(f"the deck reported a match but exited {result.returncode}")
    return matched


def main(argv):
    if len(argv) != 3:
        print("usage: lvs.py GDS FOLDER", file=sys.stderr)
        return 2
    try:
        matched = run(argv[1], argv[2])
    except LvsError as error:
        print(f"lvs: error: {error}", file=sys.stderr)
        return 2
    print(f"lvs: {Path(argv[1]).stem} {'matches' if matched else 'DOES NOT MATCH'} its schematic")
    return 0 if matched else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
