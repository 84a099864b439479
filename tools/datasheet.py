#!/usr/bin/env python3
"""NIARA-MIXER datasheet."""

import argparse
import csv
import json
import math
import re
import statistics
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from niara import macro, measure, reference, trim, untrimmed  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
VIEWS = ("schematic", "extracted core", "model")
TRANSISTOR_PREFIXES = {"schematic": "schematic_", "extracted core": "ci_"}
REFERENCE_PREFIX = "reference_"
UNTRIMMED_PREFIX = "untrimmed_"
MODEL_PREFIX = "model_"
SWEEPS_PREFIX = "sweeps_"
TEMPERATURE_PREFIX = "temperature_"
MODEL_FIGURES = {"gain_typical": "gain_db", "gain": "gain_db", "p1db": "p1db_dbm"}
MODEL_BENCHES = ("model", "model_edges")
MODEL_TABLE = (
    ("Gain at -30 dBm, model", "model", "gain_db", "dB"),
    ("Gain at -30 dBm, extracted core", "model", "transistor_gain_db", "dB"),
    ("Gain at -14 dBm, model", "model_edges", "compressed_gain_db", "dB"),
    ("Gain at -14 dBm, extracted core", "model_edges", "compressed_transistor_gain_db", "dB"),
    ("Gain at an LO of -6 dBm, model", "model_edges", "weak_lo_gain_db", "dB", ("tt",)),
    ("Gain at an LO of -6 dBm, extracted core", "model_edges", "weak_lo_transistor_gain_db", "dB", ("tt",)),
    ("Input P1dB, model", "model", "p1db_dbm", "dBm"),
    ("Supply current, model", "model", "idd_ma", "mA"),
    ("Supply current, extracted core", "model", "transistor_idd_ma", "mA"),
    ("IF output resistance, model", "model", "rout_ohm", "ohm"),
    ("IF pole, model", "model", "fp_if_mhz", "MHz"),
)
MODEL_SWEEPS = ("rf_power_dbm", "lo_power_dbm", "temp_c")
SWEEPS_HEADER = ["sweep", "corner", "x", "gain_db"]
SWEEP_LOG_DB = 1e-3
IIP3_HEADER = ["corner", "tone_dbm", "if_dbm", "im3_low_dbc", "im3_high_dbc", "iip3_dbm", "im3_slope", "code"]
IIP3_VIEW = "extracted core"
LO_DBM = 0
PARTS = ("model", "model_sweeps", "temperature", "iip3")
LOOP_MARGIN_DEG = 0.5
DECIMALS = {"dB": 2, "dBm": 1, "dBc": 1, "deg": 1, "us": 2, "mA": 2, "mV": 3, "%": 2, "V": 3, "MHz": 2, "uA": 2, "ohm": 1}

FIGURE_LINE = re.compile(r"^(?P<name>[A-Za-z_][A-Za-z0-9_]*) = (?P<value>\S+)$")
GAIN_POINT = re.compile(r"^# gain (?P<gain>\S+) dB at (?P<power>\S+) dBm$")
SAMPLE = re.compile(r"^tt_sample_(\d+)$")
TEMPERATURE_FOLDER = re.compile(r"^tt_temp_(-?\d+(?:\.\d+)?)$")


class DatasheetError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not a finite number")
    return value


def shown(value, unit):
    if value is None:
        return "-"
    text = f"{value:.{DECIMALS.get(unit, 3)}f}"
    return text[1:] if re.fullmatch(r"-0\.0*", text) else text


def relative(path):
    try:
        return Path(path).resolve().relative_to(ROOT)
    except ValueError:
        return Path(path)


# Records

@dataclass
class Log:
    path: Path
    figures: dict
    progress: list

    def figure(self, name):
        if name not in self.figures:
            raise DatasheetError(f"{relative(self.path)} prints no {name}")
        return self.figures[name]


def read_log(path):
    """A command log: 'name = number' figures and '# ...' progress lines, nothing else."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{relative(path)} is missing")
    figures, progress = {}, []
    for count, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("#"):
            progress.append(line[1:].strip())
            continue
        found = FIGURE_LINE.match(line.strip())
        if not found:
            raise DatasheetError(f"{relative(path)}:{count}: unparsed line {line.strip()[:80]!r}")
        figures[found["name"]] = number(found["value"], f"{relative(path)}:{count}")
    if not figures:
        raise DatasheetError(f"{relative(path)} prints no figure")
    return Log(path, figures, progress)


def commented_csv(path, header, named=True):
    """Rows of a small CSV record; named asks for a first comment line that names its writer."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{relative(path)} is missing")
    lines = path.read_text().splitlines()
    comments = []
    while lines and lines[0].startswith("#"):
        comments.append(lines.pop(0)[1:].strip())
    if named and not comments:
        raise DatasheetError(f"{relative(path)}: the first line does not name what wrote it")
    if not lines or next(csv.reader([lines[0]])) != header:
        raise DatasheetError(f"{relative(path)}: the header is not {','.join(header)}")
    rows = []
    for count, row in enumerate(csv.reader(lines[1:]), len(comments) + 2):
        if len(row) != len(header):
            raise DatasheetError(f"{relative(path)}:{count}: unparsed line {','.join(row)[:80]!r}")
        rows.append(dict(zip(header, row)))
    if not rows:
        raise DatasheetError(f"{relative(path)} holds no rows")
    return comments, rows


class Run:
    def __init__(self, records, name):
        self.name = name
        self.folder = Path(records) / name
        if not self.folder.is_dir():
            raise DatasheetError(f"run {name} is not recorded: {relative(self.folder)} is missing")
        info = {}
        for count, line in enumerate((self.folder / "run.txt").read_text().splitlines()
                                     if (self.folder / "run.txt").is_file() else [], 1):
            key, colon, value = line.partition(": ")
            if not colon or key not in ("command", "view", "tree", "made") or key in info or not value.strip():
                raise DatasheetError(f"{relative(self.folder)}/run.txt:{count}: unparsed line {line[:80]!r}")
            info[key] = value.strip()
        if set(info) != {"command", "view", "tree", "made"}:
            raise DatasheetError(f"{relative(self.folder)}/run.txt must give command, view, tree and made")
        if info["view"] not in VIEWS:
            raise DatasheetError(f"{relative(self.folder)}/run.txt: view {info['view']!r} is not one of {', '.join(VIEWS)}")
        self.command, self.view, self.tree, self.made = info["command"], info["view"], info["tree"], info["made"]
        self._logs = {}

    def log(self, bench, corner):
        if (bench, corner) not in self._logs:
            self._logs[bench, corner] = read_log(self.folder / bench / f"{corner}.log")
        return self._logs[bench, corner]

    def figure(self, bench, corner, name):
        return self.log(bench, corner).figure(name)

    def corners(self, bench):
        found = sorted(path.stem for path in (self.folder / bench).glob("*.log"))
        if not found:
            raise DatasheetError(f"run {self.name} has no {bench} logs")
        return found

    def samples(self, bench):
        return sorted((corner for corner in self.corners(bench) if SAMPLE.match(corner)),
                      key=lambda corner: int(SAMPLE.match(corner)[1]))

    def values(self):
        path = self.folder / "values.csv"
        if not path.is_file():
            raise DatasheetError(f"{relative(path)} is missing")
        with open(path, newline="") as stream:
            rows = list(csv.reader(stream))
        if not rows or rows[0][:4] != ["row", "where", "value", "unit"]:
            raise DatasheetError(f"{relative(path)}: the header is not row,where,value,unit,...")
        values = []
        for count, row in enumerate(rows[1:], 2):
            if len(row) != len(rows[0]):
                raise DatasheetError(f"{relative(path)}:{count}: unparsed line {','.join(row)[:80]!r}")
            values.append((row[0], row[1], number(row[2], f"{relative(path)}:{count}"), row[3]))
        return values

    def curve(self, bench, corner, header):
        return commented_csv(self.folder / bench / f"{corner}.csv", header)


def recorded_run(records, prefix, view, what, rule):
    """The one run whose name begins with prefix, recorded with this view."""
    found = sorted(path.name for path in Path(records).glob(f"{prefix}*") if path.is_dir())
    if not found:
        raise DatasheetError(f"{what} is not recorded: no {prefix}* run in {relative(records)} ({rule})")
    if len(found) > 1:
        raise DatasheetError(f"more than one {prefix}* run in {relative(records)}: {', '.join(found)}")
    run = Run(records, found[0])
    if run.view != view:
        raise DatasheetError(f"run {run.name} is recorded with view {run.view!r}, not {view}")
    return run


def model_run(records):
    return recorded_run(records, MODEL_PREFIX, "model", "the model", "record the model bench with make record")


def sweeps_run(records):
    return recorded_run(records, SWEEPS_PREFIX, "model", "the model sweeps bench", "make model-sweeps")


def temperature_run(records):
    return recorded_run(records, TEMPERATURE_PREFIX, "extracted core", "the tt gain against temperature",
                        "make gain-temperature")


def model_sweeps(run):
    """Each corner's model curves, checked against the small-signal gain that the corner's log printed."""
    sweeps = {}
    for corner in CORNERS:
        where = f"run {run.name}, sweeps at {corner}"
        _, rows = run.curve("sweeps", corner, SWEEPS_HEADER)
        for row in rows:
            if row["sweep"] not in MODEL_SWEEPS or row["corner"] != corner:
                raise DatasheetError(f"{where}: unknown sweep or corner in {row}")
            sweeps.setdefault((row["sweep"], corner), []).append((number(row["x"], where), number(row["gain_db"], where)))
        for sweep in MODEL_SWEEPS:
            if len(sweeps.get((sweep, corner), [])) < 2:
                raise DatasheetError(f"{where}: the curve holds no {sweep} sweep")
        lowest = min(sweeps[("rf_power_dbm", corner)])
        logged = run.figure("sweeps", corner, "gain_small_db")
        if abs(lowest[1] - logged) > SWEEP_LOG_DB:
            raise DatasheetError(f"{where}: the curve gives {lowest[1]:g} dB at {lowest[0]:g} dBm, the log {logged:g} dB")
    return {key: sorted(points) for key, points in sweeps.items()}


def model_at(curve, x):
    """The model's gain at x, interpolated along its curve, or None outside the curve."""
    xs, gains = zip(*curve)
    if not xs[0] <= x <= xs[-1]:
        return None
    return float(numpy.interp(x, xs, gains))


def temperature_points(run, extracted, temperatures):
    """(temperature, code, gain) of each tt mixer run at a set temperature, all at the code that tt trims."""
    code = extracted.figure("mixer", "tt", "code")
    points = []
    for folder in run.corners("mixer"):
        found = TEMPERATURE_FOLDER.match(folder)
        if not found:
            raise DatasheetError(f"run {run.name}: mixer/{folder}.log is not a tt run at a set temperature")
        used = run.figure("mixer", folder, "code")
        if used != code:
            raise DatasheetError(f"run {run.name} at {folder} used code {used:g}, not the code {code:g} "
                                 f"that tt trims in run {extracted.name}")
        points.append((float(found[1]), int(used), run.figure("mixer", folder, "gain_db")))
    held = [temperature for temperature, _, _ in points]
    missing = [f"{end:g} C" for end in (min(temperatures), max(temperatures)) if end not in held]
    if missing:
        raise DatasheetError(f"run {run.name} holds no tt mixer run at {' or '.join(missing)}")
    return sorted(points)


def compression_table(extracted, sweeps):
    """Each corner's transistor points up to compression, with the model's gain at the same power beside them."""
    rows = []
    for corner in CORNERS:
        for power, gain in compression_points(extracted, corner):
            modelled = None if sweeps is None else model_at(sweeps[("rf_power_dbm", corner)], power)
            rows.append((corner, power, gain, modelled))
    return rows


def last_checked(rows, corner):
    """The highest RF power of a corner at which the model is checked against a transient."""
    return max(power for found, power, _, _ in rows if found == corner)


def worst_model_error(rows):
    """The point where the model lies farthest from the transistors, as (error in dB, corner, power)."""
    errors = [(modelled - gain, corner, power) for corner, power, gain, modelled in rows if modelled is not None]
    if not errors:
        raise DatasheetError("the model's RF power sweep reaches no transistor point")
    return max(errors, key=lambda error: abs(error[0]))


def iip3_table(records):
    """The IIP3 record: the comment lines, each tone level, and each corner's (code, IIP3, IM3 slope)."""
    path = Path(records) / "iip3.csv"
    if not path.is_file():
        raise DatasheetError(f"{relative(path)} is missing (written by make iip3)")
    comments, rows = commented_csv(path, IIP3_HEADER, named=False)
    corners = {}
    for row in rows:
        if row["corner"] not in CORNERS:
            raise DatasheetError(f"iip3.csv: unknown corner {row['corner']!r}")
        for key in IIP3_HEADER[1:]:
            row[key] = number(row[key], f"iip3.csv, {row['corner']}, {key}")
        summary = (int(row["code"]), row["iip3_dbm"], row["im3_slope"])
        if corners.setdefault(row["corner"], summary) != summary:
            raise DatasheetError(f"iip3.csv: the rows of {row['corner']} give different codes, intercepts or slopes")
    return comments, rows, corners


def fit_accepted(slope):
    return abs(slope - measure.IM3_SLOPE) <= measure.IM3_SLOPE_TOLERANCE


# Specification rows

def spec_rows():
    rows = []
    for name in ("signoff/niara_mixer.limits.toml", "signoff/niara_mixer.toml"):
        with open(ROOT / name, "rb") as stream:
            rows += tomllib.load(stream).get("spec", [])
    if not rows:
        raise DatasheetError("the specification holds no rows")
    return rows


def folder_of(where):
    """The bench folder of a values.csv place: 'tt temp=27 vdd=1.14 sample 3' is tt_temp_27_vdd_1.14_sample_3."""
    folder = re.sub(r" (\w+)=", r"_\1_", where.strip())
    return folder.replace(" sample ", "_sample_")


@dataclass
class Spread:
    low: float
    typical: float
    high: float
    count: int
    median: bool = False


def spread(values, typical, median=False):
    if not values:
        raise DatasheetError("no values to spread")
    return Spread(min(values), typical, max(values), len(values), median)


def judged(row, where):
    """Whether the row is judged at this place: its own corners, and mismatch samples at tt unless it names corners."""
    corner = where.split()[0]
    if corner not in row.get("corners", CORNERS):
        return False
    return "sample" not in where.split() or "corners" in row or corner == "tt"


def transistor_row(run, row):
    """min, typ and max of a row in a transistor run, each value checked against its bench log."""
    bench, name = row["figure"].split(".", 1)
    if bench in MODEL_BENCHES:
        return None
    entries = [(where, value) for found, where, value, _ in run.values() if found == row["name"] and judged(row, where)]
    if not entries:
        raise DatasheetError(f"run {run.name}: values.csv holds no value of row {row['name']}")
    for where, value in entries:
        logged = run.figure(bench, folder_of(where), name)
        if not math.isclose(logged, value, rel_tol=1e-5, abs_tol=1e-9):
            raise DatasheetError(f"run {run.name}: row {row['name']} at {where} is {value:g} in values.csv "
                                 f"but {logged:g} in the {bench} log")
    values = [value for _, value in entries]
    nominal = [value for where, value in entries if where == "tt"]
    if nominal:
        return spread(values, nominal[0])
    typical = [value for where, value in entries if where.startswith("tt ") and "sample" in where]
    return spread(values, statistics.median(typical) if typical else None, median=bool(typical))


def model_row(run, row):
    """The model's own figure of a row: a model row's figure, or the model's gain or P1dB for the transistor rows."""
    bench, name = row["figure"].split(".", 1)
    if bench not in MODEL_BENCHES:
        bench, name = "model", MODEL_FIGURES.get(row["name"])
    if name is None:
        return None
    corners = row.get("corners", list(CORNERS))
    values = {corner: run.figure(bench, corner, name) for corner in corners}
    return spread(list(values.values()), values.get("tt"))


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    else:
        text = f"at most {high:g}"
    return text + (" (stretch)" if row.get("stretch") else "")


# Figures of the transistor runs

EXTRA_FIGURES = [
    ("Trim code picked", "mixer", "code", ""),
    ("Conversion gain at -30 dBm", "mixer", "gain_db", "dB"),
    ("Supply current while mixing", "mixer", "idd_ma", "mA"),
    ("IF offset, IF_P less IF_N", "mixer", "if_offset_mv", "mV"),
    ("IF common mode", "mixer", "if_cm_v", "V"),
    ("LO-to-IF feedthrough", "mixer", "lo_if_dbc", "dBc"),
    ("SSB noise figure, static-LO estimate", "noise", "nf_ssb_db", "dB"),
    ("CMFB phase margin, worst", "cmfb_loop", "phase_margin_deg", "deg"),
    ("Start-up settling after the ramp", "startup", "settle_us", "us"),
]


def unity_range(run, corner):
    log = run.log("cmfb_loop", corner)
    values = [value for name, value in log.figures.items() if re.fullmatch(r"ugf_code\d+_(crossing|peak)_mhz", name)]
    if not values:
        raise DatasheetError(f"{relative(log.path)} prints no ugf_code*_mhz")
    return min(values), max(values)


def compression_points(run, corner):
    points = []
    for line in run.log("compression", corner).progress:
        if line.startswith("gain "):
            found = GAIN_POINT.match("# " + line)
            if not found:
                raise DatasheetError(f"run {run.name}, compression at {corner}: unparsed line {line!r}")
            points.append((number(found["power"], line), number(found["gain"], line)))
    if len(points) < 2:
        raise DatasheetError(f"run {run.name}, compression at {corner}: fewer than two '# gain G dB at P dBm' lines")
    return sorted(points)


# Gain spreads, reference drift and area

def trimmed_gains(run):
    corners = [*CORNERS, *run.samples("mixer")]
    if not run.samples("mixer"):
        raise DatasheetError(f"run {run.name} has no tt mismatch samples of the mixer bench")
    return {corner: (int(run.figure("mixer", corner, "code")), run.figure("mixer", corner, "gain_db")) for corner in corners}


def untrimmed_gains(run, samples):
    if run.samples("untrimmed") != samples:
        raise DatasheetError(f"run {run.name} holds samples {run.samples('untrimmed')}, not those of the trimmed run {samples}")
    gains = {}
    for corner in [*CORNERS, *samples]:
        code = run.figure("untrimmed", corner, "code")
        if code != untrimmed.UNTRIMMED_CODE:
            raise DatasheetError(f"run {run.name} at {corner} used code {code:g}, not {untrimmed.UNTRIMMED_CODE}")
        gains[corner] = run.figure("untrimmed", corner, "gain_db")
    return gains


def reference_curves(run, corner):
    comments, rows = run.curve("reference", corner, ["sweep", "x", "itest_ua"])
    codes, temperatures = {}, {}
    for row in rows:
        where = f"run {run.name}, reference at {corner}"
        if row["sweep"] == "code":
            codes[int(number(row["x"], where))] = number(row["itest_ua"], where)
        elif row["sweep"] == "temp_c":
            temperatures[number(row["x"], where)] = number(row["itest_ua"], where)
        else:
            raise DatasheetError(f"{where}: unknown sweep {row['sweep']!r}")
    if sorted(codes) != list(reference.CODES) or sorted(temperatures) != sorted(reference.TEMPERATURES_C):
        raise DatasheetError(f"run {run.name}, reference at {corner}: the curve lacks a code or a temperature")
    return comments, codes, temperatures


def reference_drift(run, corner):
    """Code, ITEST at 27 C and the drift of one corner, recomputed from its curve and checked against its log."""
    _, codes, temperatures = reference_curves(run, corner)
    code = int(run.figure("reference", corner, "code"))
    figures = {"drift_pct": reference.drift_pct(list(temperatures), list(temperatures.values())),
               "drift_ppm_per_c": reference.drift_ppm_per_c(list(temperatures), list(temperatures.values()))}
    for name, value in figures.items():
        logged = run.figure("reference", corner, name)
        if not math.isclose(logged, value, rel_tol=1e-4):
            raise DatasheetError(f"run {run.name}, reference at {corner}: {name} is {logged:g} in the log, "
                                 f"{value:g} from the curve")
    return code, temperatures[macro.TRIM_TEMP], figures["drift_pct"], figures["drift_ppm_per_c"]


def device_areas(path, cell):
    """Plate areas (um2) of a subcircuit: transistors and rppd together, cap_cmim apart."""
    text = (ROOT / path).read_text()
    found = re.search(rf"(?ims)^\.subckt\s+{cell}\b.*?^\.ends", text)
    if not found:
        raise DatasheetError(f"{path} holds no subcircuit {cell}")
    devices = capacitors = 0.0
    for line in found[0].splitlines():
        line = line.split(";")[0].strip()
        kind = re.match(r"(?i)^x\S+\s.*\s(sg13_lv_nmos|sg13_lv_pmos|rppd|cap_cmim)\s+(.*)$", line)
        if not kind:
            continue
        sizes = dict(re.findall(r"\b([wl])=([0-9.]+)u\b", kind[2]))
        if set(sizes) != {"w", "l"}:
            raise DatasheetError(f"{path}: unparsed device line {line!r}")
        area = float(sizes["w"]) * float(sizes["l"])
        if kind[1] == "cap_cmim":
            capacitors += area
        else:
            devices += area
    return devices, capacitors


def macro_area(core_um2, rfterm_um2):
    """Estimate: the drawn core and termination, the coupler plates, and each other block's device area scaled as in the core."""
    core = [device_areas(path, cell) for path, cell in (("circuit/niara_gilbert.spice", "niara_gilbert"),
                                                        ("circuit/niara_cmfb.spice", "niara_cmfb"))]
    core_devices = sum(devices for devices, _ in core)
    core_capacitors = sum(capacitors for _, capacitors in core)
    ratio = (core_um2 - core_capacitors) / core_devices
    blocks = {cell: device_areas(f"circuit/{cell}.spice", cell)[0] * ratio for cell in ("niara_ref", "niara_bias", "niara_ifbuf")}
    couplers = device_areas("circuit/niara_mixer.spice", "niara_mixer")[1]
    return ratio, blocks, couplers, core_um2 + rfterm_um2 + couplers + sum(blocks.values())


def core_size(run):
    path = run.folder / "niara_core.size.txt"
    log = read_log(path)
    width, height, area = log.figure("width_um"), log.figure("height_um"), log.figure("area_um2")
    report = run.folder / "niara_core.report.json"
    if not report.is_file():
        raise DatasheetError(f"{relative(report)} is missing")
    figures = json.loads(report.read_text()).get("figures", {})
    for cell in ("niara_core", "niara_rfterm"):
        if f"{cell}.area_um2" not in figures:
            raise DatasheetError(f"{relative(report)} holds no figure {cell}.area_um2")
    reported = number(figures["niara_core.area_um2"], relative(report))
    if not math.isclose(reported, area, abs_tol=0.5) or not math.isclose(width * height, area, abs_tol=0.5):
        raise DatasheetError(f"niara_core measures {width:g} x {height:g} um, but the report gives {reported:g} um2")
    return width, height, reported, number(figures["niara_rfterm.area_um2"], relative(report))


# Quadrature pair

PAIR_FIGURES = [
    ("Trim code picked on the pair", "code", ""),
    ("Conversion gain, I path", "gain_i_db", "dB"),
    ("Conversion gain, Q path", "gain_q_db", "dB"),
    ("Gain imbalance, Q against I, absolute", "imbalance_db", "dB"),
    ("Phase error, IFQ against IFI less 90 degrees", "signed_phase_error_deg", "deg"),
    ("Image rejection after an ideal combination", "image_rejection_db", "dB"),
    ("Supply current of the pair", "idd_ma", "mA"),
    ("Trimmed ITEST error at 1.14 and 1.26 V", "trim_error_pct", "%"),
    ("IF offset, I path", "if_offset_i_mv", "mV"),
    ("IF offset, Q path", "if_offset_q_mv", "mV"),
    ("RF return loss at RF_P, RF_N", "rf_return_loss_db", "dB"),
]


def pair_figures(run):
    """The pair's figures at each corner and tt sample, and its worst CMFB margin at each corner."""
    names = [name for _, name, _ in PAIR_FIGURES]
    return {"corners": {corner: {name: run.figure("iq", corner, name) for name in names} for corner in CORNERS},
            "samples": {sample: {name: run.figure("iq", sample, name) for name in names} for sample in run.samples("iq")},
            "margins": {corner: run.figure("cmfb_loop_iq", corner, "phase_margin_deg") for corner in CORNERS}}


# Plots

def plots(folder, transistor, reference_run, gain):
    """The plots; gain holds the model sweeps and the tt temperature points, each None where not recorded."""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    folder.mkdir(parents=True, exist_ok=True)
    colours = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:red"}
    written = []

    def save(figure, name, source):
        figure.text(0.01, 0.01, source, fontsize=6, color="0.35", verticalalignment="bottom")
        figure.tight_layout(rect=(0, 0.03 + 0.025 * source.count("\n"), 1, 1))
        figure.savefig(folder / name, dpi=100, metadata={"Software": None})
        pyplot.close(figure)
        written.append(name)
        print(f"datasheet: plot {folder.name}/{name}", flush=True)

    extracted, schematic = transistor["extracted core"], transistor["schematic"]
    sweeps, sweeps_record = gain["sweeps"], gain["sweeps_run"]
    temperatures = {corner["name"]: corner["temp"] for corner in limits_corners()}
    points = f"points: {extracted.name} (extracted core, filled) and {schematic.name} (schematic, open)"
    model_source = "" if sweeps is None else f"curves: model, sweeps bench of {sweeps_record.name}"

    # Gain against RF power, the model dashed above the last transistor point
    figure, axes = pyplot.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        if sweeps is not None:
            curve = sweeps[("rf_power_dbm", corner)]
            limit = last_checked(gain["compression"], corner)
            end = (limit, model_at(curve, limit))
            checked = [point for point in curve if point[0] < limit] + [end]
            beyond = [end] + [point for point in curve if point[0] > limit]
            axes.plot(*zip(*checked), color=colours[corner], label=f"{corner}, model")
            axes.plot(*zip(*beyond), "--", color=colours[corner], linewidth=1)
        for run, marker in ((extracted, "o"), (schematic, "s")):
            px, py = zip(*compression_points(run, corner))
            axes.plot(px, py, marker, color=colours[corner], fillstyle="full" if marker == "o" else "none",
                      label=f"{corner}, {run.view}")
    axes.set_xlabel("RF power (dBm)")
    axes.set_ylabel("conversion gain (dB)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=6, ncol=3)
    save(figure, "gain_vs_rf_power.png",
         (f"{model_source}, dashed above the last transistor point\n" if sweeps is not None else "") +
         f"{points}, compression bench")

    # Gain against temperature
    figure, axes = pyplot.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        if sweeps is not None:
            axes.plot(*zip(*sweeps[("temp_c", corner)]), color=colours[corner], label=f"{corner}, model")
        for run, marker in ((extracted, "o"), (schematic, "s")):
            axes.plot([temperatures[corner]], [run.figure("mixer", corner, "gain_db")], marker,
                      color=colours[corner], fillstyle="full" if marker == "o" else "none",
                      label=f"{corner}, {run.view}")
    if gain["temperature"] is not None:
        held, _, gains = zip(*gain["temperature"])
        axes.plot(held, gains, "D", color=colours["tt"], label=f"tt trim, extracted core, {gain['temperature_run'].name}")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("conversion gain (dB)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=6, ncol=3)
    save(figure, "gain_vs_temperature.png",
         (f"{model_source}\n" if sweeps is not None else "") + f"{points}, mixer bench" +
         ("" if gain["temperature"] is None else
          f"\ndiamonds: {gain['temperature_run'].name} (extracted core), mixer bench at tt with the tt code"))

    # Gain against LO power
    if sweeps is not None:
        figure, axes = pyplot.subplots(figsize=(6, 3.6))
        for corner in CORNERS:
            axes.plot(*zip(*sweeps[("lo_power_dbm", corner)]), color=colours[corner], label=f"{corner}, model")
        axes.set_xlabel("LO power (dBm)")
        axes.set_ylabel("conversion gain (dB)")
        axes.grid(alpha=0.3)
        axes.legend(fontsize=7)
        save(figure, "gain_vs_lo_power.png", f"model: sweeps bench of {sweeps_record.name}")

    # ITEST against code and temperature
    figure, (by_code, by_temperature) = pyplot.subplots(1, 2, figsize=(7, 3.2))
    for corner in CORNERS:
        _, codes, temperature_curve = reference_curves(reference_run, corner)
        code = int(reference_run.figure("reference", corner, "code"))
        by_code.plot(list(codes), list(codes.values()), ".-", color=colours[corner], label=corner)
        by_code.plot([code], [codes[code]], "o", color=colours[corner], fillstyle="none", markersize=9)
        by_temperature.plot(list(temperature_curve), list(temperature_curve.values()), ".-", color=colours[corner],
                            label=f"{corner}, code {code}")
    by_code.axhline(trim.NOMINAL_UA, color="0.5", linewidth=0.8)
    by_code.set_xlabel("trim code (27 C, 1.2 V)")
    by_code.set_ylabel("ITEST (uA)")
    by_temperature.set_xlabel("temperature (C), trimmed code, 1.2 V")
    for axes in (by_code, by_temperature):
        axes.grid(alpha=0.3)
        axes.legend(fontsize=7)
    save(figure, "itest.png", f"extracted core: reference bench of {reference_run.name}")

    # CMFB loop gain
    comments, rows = schematic.curve("cmfb_loop", "tt", ["code", "state", "frequency_hz", "v1_re", "v1_im", "i1_re",
                                                          "i1_im", "v2_re", "v2_im", "i2_re", "i2_im"])
    figure, (magnitude, phase) = pyplot.subplots(2, 1, figsize=(6, 4.4), sharex=True)
    for state in ("crossing", "peak"):
        chosen = [row for row in rows if row["state"] == state]
        if len(chosen) < 10:
            raise DatasheetError(f"run {schematic.name}: the loop-gain record holds no LO {state} curve")
        where = f"run {schematic.name}, cmfb_loop at tt"
        frequencies = [number(row["frequency_hz"], where) for row in chosen]
        parts = {key: [complex(number(row[f"{key}_re"], where), number(row[f"{key}_im"], where)) for row in chosen]
                 for key in ("v1", "i1", "v2", "i2")}
        loop = measure.tian_loop_gain(parts["v1"], parts["i1"], parts["v2"], parts["i2"])
        margin, unity = measure.phase_margin(frequencies, loop)

        # Refuse a kept curve that no longer gives the margin its bench printed
        logged = schematic.figure("cmfb_loop", "tt", f"pm_code{chosen[0]['code']}_{state}_deg")
        if abs(margin - logged) > LOOP_MARGIN_DEG:
            raise DatasheetError(f"{where}: the kept loop-gain curve gives {margin:.2f} deg, the log {logged:.2f} deg")
        label = f"code {chosen[0]['code']}, LO at its {state}: {margin:.1f} deg at {unity / 1e6:.2f} MHz"
        magnitude.semilogx(frequencies, 20 * numpy.log10(numpy.abs(loop)), label=label)
        phase.semilogx(frequencies, numpy.degrees(numpy.unwrap(numpy.angle(loop))), label=label)
    magnitude.axhline(0, color="0.5", linewidth=0.8)
    magnitude.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axes in (magnitude, phase):
        axes.grid(alpha=0.3, which="both")
    magnitude.legend(fontsize=7)
    save(figure, "cmfb_loop_gain.png", f"schematic: cmfb_loop bench of {schematic.name} at tt")
    return written


def limits_corners():
    return tomllib.loads((ROOT / "signoff/niara_mixer.limits.toml").read_text())["corner"]


# The document

def pins_table():
    text = (ROOT / "README.md").read_text()
    found = re.search(r"(?ms)^## Pins\n(.*?)(?=^## )", text)
    rows = [line for line in found[1].splitlines() if line.startswith("|")] if found else []
    if len(rows) < 3:
        raise DatasheetError("README.md holds no pin table under '## Pins'")
    return rows


def generate(records, plots_folder, pending=()):
    """The datasheet as Markdown, and the plots; pending names the parts left out on purpose."""
    records = Path(records)
    lines = []
    say = lines.append

    # Read every record first
    print("datasheet: reading the records", flush=True)
    transistor = {view: recorded_run(records, prefix, view, f"the {view} run", "make record")
                  for view, prefix in TRANSISTOR_PREFIXES.items()}
    extracted, schematic = transistor["extracted core"], transistor["schematic"]
    reference_run = recorded_run(records, REFERENCE_PREFIX, "extracted core", "the reference bench",
                                 "make reference, then make record")
    untrimmed_run = recorded_run(records, UNTRIMMED_PREFIX, "extracted core", "the untrimmed bench",
                                 "make untrimmed, then make record")
    model = None if "model" in pending else model_run(records)
    sweeps_record = None if "model_sweeps" in pending else sweeps_run(records)
    temperature_record = None if "temperature" in pending else temperature_run(records)
    iip3 = None if "iip3" in pending else iip3_table(records)
    rows = spec_rows()
    corners = {corner["name"]: corner for corner in limits_corners()}
    if list(corners) != list(CORNERS):
        raise DatasheetError(f"the specification's corners are {', '.join(corners)}, not {', '.join(CORNERS)}")

    # Compute the tables
    print("datasheet: rows of the specification", flush=True)
    table = []
    for row in rows:
        cells = {view: transistor_row(run, row) for view, run in transistor.items()}
        cells["model"] = None if model is None else model_row(model, row)
        table.append((row, cells))
    trimmed = trimmed_gains(extracted)
    samples = extracted.samples("mixer")
    untrimmed_gain = untrimmed_gains(untrimmed_run, samples)
    drifts = {corner: reference_drift(reference_run, corner) for corner in CORNERS}
    width, height, core_um2, rfterm_um2 = core_size(extracted)
    ratio, blocks, couplers, macro_um2 = macro_area(core_um2, rfterm_um2)
    pair = pair_figures(extracted)
    sweeps = None if sweeps_record is None else model_sweeps(sweeps_record)
    compression = compression_table(extracted, sweeps)
    temperature = (None if temperature_record is None else
                   temperature_points(temperature_record, extracted, [corner["temp"] for corner in corners.values()]))
    gain = {"sweeps": sweeps, "sweeps_run": sweeps_record, "compression": compression,
            "temperature": temperature, "temperature_run": temperature_record}
    written = plots(Path(plots_folder), transistor, reference_run, gain)
    plot_link = {name: f"plots/{name}" for name in written}

    # Title and design
    say("<!-- Generated by tools/datasheet.py (make datasheet) from doc/records. Do not edit by hand. -->")
    say("")
    say("# NIARA-MIXER datasheet")
    say("")
    say("This file is generated by `make datasheet` (tools/datasheet.py) from the runs recorded in doc/records. "
        "After you record a new run with `make record`, `make model-sweeps` or `make gain-temperature`, run "
        "`make datasheet` again.")
    if pending:
        say(f"This copy was generated with the {' and '.join(pending)} records left out on purpose "
            f"(`python3 tools/datasheet.py --pending {','.join(pending)}`), so the parts that need them say that "
            "they are not recorded yet.")
    say("")
    say(f"NIARA-MIXER converts RF at {macro.RF_HZ / 1e9:g} GHz with a {macro.LO_HZ / 1e9:g} GHz LO into a "
        f"{macro.IF_HZ / 1e6:g} MHz IF. It is a double-balanced active-load Gilbert cell, delivered as a hard macro "
        "in IHP SG13G2 (sg13_lv devices). A constant-gm reference with a 4-bit trim sets every current, and a "
        "common-mode feedback (CMFB) loop holds the IF level of the core. You trim each part once at "
        f"{macro.TRIM_TEMP:g} C and {macro.TRIM_VDD:g} V by reading the copy of the reference that ITEST sinks.")
    say("")
    say("Each figure names its view and its run. In the schematic view every block is simulated from its SPICE "
        "netlist. In the extracted-core view niara_core is simulated as extracted from its drawn layout, with its "
        "wiring capacitance, beside the schematics of the other blocks. The model view is the Verilog-A model of "
        "the macro. The runs are listed at the end.")
    say("")

    # Pins and operating range
    say("## Pins")
    say("")
    lines.extend(pins_table())
    say("")
    say("## Operating range")
    say("")
    vdd = [corner["vdd"] for corner in corners.values()]
    temps = [corner["temp"] for corner in corners.values()]
    say("| Quantity | Range |")
    say("|---|---|")
    say(f"| Supply VDD | {min(vdd):g} to {max(vdd):g} V |")
    say(f"| Temperature | {min(temps):g} to {max(temps):g} C |")
    say(f"| RF input | {macro.RF_HZ / 1e9:g} GHz |")
    say(f"| LO input | {macro.LO_HZ / 1e9:g} GHz sine at {LO_DBM:g} dBm |")
    if not re.fullmatch(r"[0-9.]+p", macro.IF_LOAD):
        raise DatasheetError(f"the IF load {macro.IF_LOAD!r} is not given in pF")
    say(f"| IF output | {macro.IF_HZ / 1e6:g} MHz into {macro.IF_LOAD[:-1]} pF on each pin |")
    say("")
    say("The specification is checked at three corners:")
    say("")
    say("| Corner | Process | VDD | Temperature | rppd, cap_cmim, HBT |")
    say("|---|---|---|---|---|")
    for corner in corners.values():
        say(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} V | {corner['temp']:g} C | "
            f"{corner.get('res', 'typical')} |")
    say("")

    # Specification rows
    say("## Results against the specification")
    say("")
    say(f"Each row gives the minimum, the typical value (tt) and the maximum over the corners and mismatch samples "
        f"at which the row is judged. The schematic figures come from run {schematic.name}, the extracted-core "
        f"figures from run {extracted.name}, and the model figures "
        + (f"from run {model.name}." if model else "are not recorded yet.") + " A dash marks a view that has no such figure.")
    say("")
    say("| Row | Limit | Unit | Schematic min | typ | max | Extracted core min | typ | max | Model min | typ | max |")
    say("|---|---|---|---|---|---|---|---|---|---|---|---|")
    medians = False
    for row, cells in table:
        unit = row.get("unit", "")
        parts = []
        for view in VIEWS:
            cell = cells[view]
            if view == "model" and model is None and (row["name"] in MODEL_FIGURES or row["figure"].split(".")[0] in MODEL_BENCHES):
                parts += ["not recorded"] * 3
            elif cell is None:
                parts += ["-"] * 3
            else:
                typical = shown(cell.typical, unit) + (" *" if cell.median else "")
                medians |= cell.median
                parts += [shown(cell.low, unit), typical, shown(cell.high, unit)]
        say(f"| {row['name']} | {limit_text(row)} | {unit} | " + " | ".join(parts) + " |")
    say("")
    say("| Row | What is measured |")
    say("|---|---|")
    for row, _ in table:
        say(f"| {row['name']} | {row.get('about', '')} |")
    say("")
    if medians:
        say("A typical value marked * is the median of the tt mismatch samples, because the row is judged on "
            "the samples alone.")
        say("")

    # Gain spreads
    say("## Conversion gain after trim and untrimmed")
    say("")
    say(f"After trim, each corner runs at the code that its own trim picks, and so does each tt mismatch sample "
        f"(mixer bench of run {extracted.name}). Untrimmed, every corner and sample runs at code "
        f"{untrimmed.UNTRIMMED_CODE}, the code that the trim picks at tt (untrimmed bench of run "
        f"{untrimmed_run.name}). Both use the same fixed mismatch seeds, the extracted core and -30 dBm of RF.")
    say("")
    say("| Corner or sample | Code after trim | Gain after trim (dB) | Untrimmed gain (dB) |")
    say("|---|---|---|---|")
    for corner, (code, gain) in trimmed.items():
        say(f"| {corner} | {code} | {gain:.2f} | {untrimmed_gain[corner]:.2f} |")
    trimmed_values = [gain for _, gain in trimmed.values()]
    untrimmed_values = list(untrimmed_gain.values())
    say("")
    say("| Case | Lowest (dB) | Highest (dB) | Spread (dB) |")
    say("|---|---|---|---|")
    for label, values in (("After trim", trimmed_values), ("Untrimmed", untrimmed_values)):
        say(f"| {label} | {min(values):.2f} | {max(values):.2f} | {max(values) - min(values):.2f} |")
    say("")

    # Gain against RF power, temperature and LO power
    say("## Gain against RF power, temperature and LO power")
    say("")
    if sweeps is None:
        say("The model sweeps are not recorded yet, so the plots show the transistor points alone and the gain "
            "against LO power is left out.")
    else:
        say(f"The curves are the model, its parameters taken from block runs on the extracted core at each corner "
            f"(sweeps bench of run {sweeps_record.name}, view model).")
    say("")
    if "gain_vs_rf_power.png" in plot_link:
        say(f"![Conversion gain against the RF power]({plot_link['gain_vs_rf_power.png']})")
        say("")
    paragraph = (f"The points are the transients of the compression bench up to P1dB, filled for the extracted core "
                 f"(run {extracted.name}) and open for the schematic (run {schematic.name}).")
    if sweeps is not None:
        ends = ", ".join(f"{last_checked(compression, corner):.1f} dBm at {corner}" for corner in CORNERS)
        error, corner, power = worst_model_error(compression)
        paragraph += (
            " The model is checked against the transistors only up to the last transient of each corner "
            f"({ends}), and its curve is dashed above it. Its compression comes from static sweeps of the core's "
            "IF load and CMFB answer, fitted over a bounded range of IF swing, so above that power the curve is "
            "an extrapolation that no transient confirms. Do not read the gain from the dashed part, least of all a few dB past P1dB. Up to "
            f"the last transient the model lies within {abs(error):.2f} dB of the extracted core, farthest at "
            f"{corner} and {power:.1f} dBm, where it reads {abs(error):.2f} dB {'more' if error > 0 else 'less'}.")
    say(paragraph)
    say("")
    say("| Corner | RF power (dBm) | Gain, extracted core (dB) | Gain, model (dB) | Model less extracted core (dB) |")
    say("|---|---|---|---|---|")
    for corner, power, measured, modelled in compression:
        if modelled is None:
            beside = ["not recorded"] * 2 if sweeps is None else ["-"] * 2
        else:
            beside = [f"{modelled:.2f}", f"{modelled - measured:+.2f}"]
        say(f"| {corner} | {power:.2f} | {measured:.2f} | " + " | ".join(beside) + " |")
    say("")
    if "gain_vs_temperature.png" in plot_link:
        say(f"![Conversion gain against temperature]({plot_link['gain_vs_temperature.png']})")
        say("")
    paragraph = (f"The circles and squares are the mixer bench at each corner's own temperature, the extracted core "
                 f"from run {extracted.name} and the schematic from run {schematic.name}. Each corner there runs at "
                 "the code that its own trim picks.")
    if temperature is None:
        paragraph += " The tt points at the ends of the temperature range are not recorded yet (`make gain-temperature`)."
    else:
        paragraph += (
            f" The diamonds are the tt process at the ends of the temperature range with the code that tt trims at "
            f"{macro.TRIM_TEMP:g} C and {macro.TRIM_VDD:g} V, as a part trimmed in production runs when it is colder "
            f"or hotter (mixer bench of run {temperature_record.name}, extracted core). The table gives them beside "
            f"the tt point of run {extracted.name}"
            + ("." if sweeps is None else f" and the model of run {sweeps_record.name} at the same temperature."))
    say(paragraph)
    say("")
    if temperature is not None:
        say("| Temperature (C) | Code | Gain, extracted core (dB) | Run | Gain, model (dB) |")
        say("|---|---|---|---|---|")
        tt_point = (corners["tt"]["temp"], int(extracted.figure("mixer", "tt", "code")),
                    extracted.figure("mixer", "tt", "gain_db"), extracted.name)
        for held, code, measured, name in sorted([*(point + (temperature_record.name,) for point in temperature),
                                                  tt_point]):
            modelled = None if sweeps is None else model_at(sweeps[("temp_c", "tt")], held)
            shown_model = "not recorded" if sweeps is None else shown(modelled, "dB")
            say(f"| {held:g} | {code} | {measured:.2f} | {name} | {shown_model} |")
        say("")
    if "gain_vs_lo_power.png" in plot_link:
        say(f"![Conversion gain against the LO power]({plot_link['gain_vs_lo_power.png']})")
        say("")
        say(f"The gain against LO power is the model alone (run {sweeps_record.name}), at -30 dBm of RF.")
        say("")

    # Linearity
    say("## Linearity")
    say("")
    say("| Corner | Input P1dB, schematic (dBm) | Input P1dB, extracted core (dBm) | Input P1dB, model (dBm) |")
    say("|---|---|---|---|")
    for corner in CORNERS:
        modelled = shown(model.figure("model", corner, "p1db_dbm"), "dBm") if model else "not recorded"
        say(f"| {corner} | {schematic.figure('compression', corner, 'p1db_dbm'):.1f} | "
            f"{extracted.figure('compression', corner, 'p1db_dbm'):.1f} | {modelled} |")
    say("")
    say(f"P1dB is the available power of the 100 ohm source at which the gain has fallen 1 dB below its value at "
        f"{measure.COMPRESSION_REFERENCE_DBM:g} dBm (compression bench of runs {schematic.name} and {extracted.name}"
        + (f", model bench of run {model.name})." if model else ")."))
    say("")
    if iip3 is None:
        say("IIP3 is not recorded yet (`make iip3` writes doc/records/iip3.csv).")
    else:
        comments, iip3_rows, iip3_corners = iip3
        source = "; ".join(comments) if comments else "`make iip3`"
        say(f"IIP3 comes from two-tone transients on the {IIP3_VIEW}, read from doc/records/iip3.csv ({source}). "
            "Each tone level is the available power of one tone from the 100 ohm source. The intercept is given only "
            f"where both IM3 products rise {measure.IM3_SLOPE:g} +- {measure.IM3_SLOPE_TOLERANCE:g} dB per dB, "
            "because elsewhere the levels are not in the third-order region and the extrapolation does not hold.")
        say("")
        say("| Corner | Code | IM3 slope, farther from 3 | IIP3 (dBm) |")
        say("|---|---|---|---|")
        for corner, (code, intercept, slope) in iip3_corners.items():
            shown_iip3 = f"{intercept:.1f}" if fit_accepted(slope) else "fit refused"
            say(f"| {corner} | {code} | {slope:.2f} | {shown_iip3} |")
        say("")
        say("| Corner | Tone (dBm) | IF (dBm) | IM3 low (dBc) | IM3 high (dBc) |")
        say("|---|---|---|---|---|")
        for row in iip3_rows:
            say(f"| {row['corner']} | {row['tone_dbm']:.1f} | {row['if_dbm']:.1f} | {row['im3_low_dbc']:.1f} | "
                f"{row['im3_high_dbc']:.1f} |")
    say("")

    # Model
    say("## Verilog-A model")
    say("")
    say("model/niara_mixer.va models the signal path, the supply current and the IF output. Every parameter comes "
        "from static and small-signal runs of the blocks at the corner (bench/model_blocks.sp), never from the "
        "transient that the model is compared with. It holds the RF and LO terminations and their capacitance, one "
        "RF pole with the RF pair's third-order term, the commutated transconductance and the IF load as functions "
        "of the instantaneous LO level (fitted from -7 to +7 dBm, so the gain follows the LO level and the IF pole "
        "the load averaged over the LO cycle), the IF capacitor, the load's own third- and fifth-order terms, the "
        "compression that the CMFB loop adds to IF swings slower than its bandwidth, the IF buffer's gain and "
        "output resistance, the IF common mode and the supply current against the LO level.")
    say("")
    say("The model leaves out noise, offset and LO feedthrough from mismatch, any dependence on the supply voltage "
        "or the trim code within a corner, the rise of the supply current with the RF level, the common-mode node "
        "of the IF (so its two IM3 products differ by 1 to 2 dB where the transistors' are equal), start-up and "
        "bias settling, and any frequency dependence beyond one RF pole and one IF pole.")
    say("")
    if model is None:
        say("The model bench is not recorded yet.")
    else:
        say("| Figure | Unit | tt | ss_cold | ff_hot |")
        say("|---|---|---|---|---|")
        for label, bench, name, unit, *only in MODEL_TABLE:
            values = [shown(model.figure(bench, corner, name), unit) if corner in (only[0] if only else CORNERS) else "-"
                      for corner in CORNERS]
            say(f"| {label} | {unit} | " + " | ".join(values) + " |")
        say("")
        say(f"The figures come from the model and model_edges benches of run {model.name}, which compare the model "
            "with the extracted core in the same fixture. The LO at -6 dBm is compared at tt only.")
        if iip3 is not None:
            say("")
            _, _, iip3_corners = iip3
            pairs = ", ".join(f"{model.figure('model_edges', corner, 'iip3_dbm'):.1f} against {iip3_corners[corner][1]:.1f} dBm "
                              f"at {corner}" for corner in CORNERS if corner in iip3_corners)
            say(f"The model's two-tone IIP3 over the same levels as `make iip3` is {pairs} on the extracted core.")
    say("")

    # Figures by corner
    say("## Figures at each corner")
    say("")
    say(f"These figures are printed by the benches of runs {schematic.name} (schematic) and {extracted.name} "
        "(extracted core). The samples column gives the range over the tt mismatch samples of the mixer bench. "
        "The noise figure is a static-LO estimate from .noise with the LO held at its peak, so switching noise "
        "is not modelled.")
    say("")
    say("| Figure | Unit | View | tt | ss_cold | ff_hot | tt samples |")
    say("|---|---|---|---|---|---|---|")
    for label, bench, name, unit in EXTRA_FIGURES:
        for view in ("schematic", "extracted core"):
            run = transistor[view]
            values = [shown(run.figure(bench, corner, name), unit) if unit else f"{run.figure(bench, corner, name):g}"
                      for corner in CORNERS]
            sampled = run.samples(bench) if bench == "mixer" else []
            if sampled:
                figures = [run.figure(bench, sample, name) for sample in sampled]
                text = (f"{shown(min(figures), unit)} to {shown(max(figures), unit)}" if unit
                        else ", ".join(f"{value:g}" for value in figures))
            else:
                text = "-"
            say(f"| {label} | {unit} | {view} | " + " | ".join(values) + f" | {text} |")
    for view in ("schematic", "extracted core"):
        ranges = [unity_range(transistor[view], corner) for corner in CORNERS]
        say(f"| CMFB unity-gain frequency | MHz | {view} | " +
            " | ".join(f"{low:.2f} to {high:.2f}" for low, high in ranges) + " | - |")
    say("")
    say("The supply current is bound at tt only. The CMFB figures are the worst and the range over trim codes "
        "0, 15 and the picked code with the LO at its crossing and at its peak. Start-up is judged after a 10 us "
        "supply ramp at codes 0 and 15.")
    say("")
    if "cmfb_loop_gain.png" in plot_link:
        say(f"![CMFB loop gain at tt]({plot_link['cmfb_loop_gain.png']})")
        say("")
        say(f"The CMFB loop gain is taken with Tian's probe at the CMFB load gates on the schematic (cmfb_loop "
            f"bench of run {schematic.name} at tt, at the picked code).")
        say("")

    # Reference
    say("## Reference current and trim")
    say("")
    say(f"The trim reads ITEST at {macro.TRIM_TEMP:g} C and {macro.TRIM_VDD:g} V and picks the code nearest "
        f"{trim.NOMINAL_UA:.1f} uA. The table gives the temperature drift of the trimmed reference at each process corner with its "
        f"passives, from {min(reference.TEMPERATURES_C):g} to {max(reference.TEMPERATURES_C):g} C at {macro.TRIM_VDD:g} V and the code picked at {macro.TRIM_TEMP:g} C "
        f"(reference bench of run {reference_run.name}, extracted core). The drift in % is the largest less the "
        f"smallest reading over the value at {macro.TRIM_TEMP:g} C, and the ppm/C figure divides it by the "
        f"{max(reference.TEMPERATURES_C) - min(reference.TEMPERATURES_C):g} C span (box method).")
    say("")
    say("| Process and passives | Code | ITEST at 27 C (uA) | Drift (%) | Drift (ppm/C) |")
    say("|---|---|---|---|---|")
    for corner, (code, current, percent, ppm) in drifts.items():
        process = corners[corner]["process"] + ("" if corner == "tt" else f", {corners[corner]['res']} passives")
        say(f"| {process} ({corner} run) | {code} | {current:.3f} | {percent:.2f} | {ppm:.0f} |")
    say("")
    if "itest.png" in plot_link:
        say(f"![ITEST against trim code and temperature]({plot_link['itest.png']})")
        say("")

    # Quadrature pair
    say("## Quadrature pair")
    say("")
    say("niara_mixer_iq is a second top level for a receiver that takes I and Q from one RF input. One reference, "
        "one bias block and one RF termination serve two cores, each with its own LO couplers and IF buffer, and "
        f"the trim is made once on the pair's one ITEST pin. The figures come from the iq and cmfb_loop_iq benches "
        f"of run {extracted.name} (extracted core). The bench drives the RF at -30 dBm and the two LOs at "
        f"{LO_DBM:g} dBm each in exact quadrature, the Q LO 90 degrees behind the I LO. The phase error is the "
        "phase of IFQ against IFI less 90 degrees. The image rejection is that of an ideal combination of the two "
        "IF outputs, which is not part of the IP.")
    say("")
    say("| Figure | Unit | tt | ss_cold | ff_hot | tt samples |")
    say("|---|---|---|---|---|---|")
    for label, name, unit in PAIR_FIGURES:
        values = [shown(pair["corners"][corner][name], unit) if unit else f"{pair['corners'][corner][name]:g}"
                  for corner in CORNERS]
        sampled = [figures[name] for figures in pair["samples"].values()]
        if not sampled:
            text = "-"
        elif unit:
            text = f"{shown(min(sampled), unit)} to {shown(max(sampled), unit)}"
        else:
            text = f"{min(sampled):g} to {max(sampled):g}"
        say(f"| {label} | {unit} | " + " | ".join(values) + f" | {text} |")
    say("| CMFB phase margin of each core, the other closed, worst | deg | " +
        " | ".join(shown(pair["margins"][corner], "deg") for corner in CORNERS) + " | - |")
    say("")
    say("The gain of each path is referred to the differential voltage at the shared RF gates, as the single "
        "mixer's is. The RF return loss is read at the RF_P and RF_N pins from the transient, where the two RF "
        "pairs and the couplers load the termination. The CMFB margin is the worst over both cores, trim codes 0, "
        "15 and the picked code, with one core's LO at its crossing while the other's is at its peak and the "
        "reverse.")
    say("")

    # Area
    say("## Area")
    say("")
    say(f"The drawn niara_core measures {width:.1f} x {height:.1f} um, {core_um2:.1f} um2 (figure "
        f"niara_core.area_um2 of `signoff run signoff/niara_core.toml` in run {extracted.name}), and the drawn "
        f"RF termination niara_rfterm {rfterm_um2:.1f} um2 (niara_rfterm.area_um2 of the same run). The other blocks "
        "are not drawn yet, so the macro area is an estimate. It adds the plates of the four cap_cmim couplers "
        f"({couplers:.0f} um2) to the core and the termination, and gives the reference, bias and IF buffer blocks the drawn area that "
        f"their devices would take at the core's own density ({ratio:.1f} um2 of layout for each um2 of transistor "
        "and rppd area, once the core's MIM plates are taken out). Pads, guard rings and the routing between the "
        "blocks are not included.")
    say("")
    say("| Part | Area (um2) | Source |")
    say("|---|---|---|")
    say(f"| niara_core | {core_um2:.0f} | drawn |")
    say(f"| niara_rfterm | {rfterm_um2:.0f} | drawn |")
    say(f"| Four 50 x 50 um couplers | {couplers:.0f} | plate area |")
    for cell, area in blocks.items():
        say(f"| {cell} | {area:.0f} | estimate |")
    say(f"| Macro | about {round(macro_um2, -3):.0f} | estimate |")
    say("")
    say("![niara_core as drawn](niara_core.png)")
    say("")

    # Runs
    say("## Runs")
    say("")
    say("| Run | View | Command | Tree | Made |")
    say("|---|---|---|---|---|")
    for run in (schematic, extracted, reference_run, untrimmed_run,
                *(run for run in (model, sweeps_record, temperature_record) if run is not None)):
        say(f"| {run.name} | {run.view} | `{run.command}` | {run.tree} | {run.made} |")
    say("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write doc/datasheet.md and its plots from doc/records.")
    parser.add_argument("--records", default=str(ROOT / "doc" / "records"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet.md"), help="the datasheet to write")
    parser.add_argument("--plots", default=str(ROOT / "doc" / "plots"),
                        help="the folder of its plots, plots/ beside --out for the links to hold")
    parser.add_argument("--pending", default="", help=f"parts to leave out on purpose, of {', '.join(PARTS)}")
    options = parser.parse_args(argv)
    pending = tuple(part for part in options.pending.split(",") if part)
    unknown = [part for part in pending if part not in PARTS]
    if unknown:
        raise SystemExit(f"datasheet: unknown part {', '.join(unknown)}; the parts are {', '.join(PARTS)}")
    try:
        text = generate(options.records, options.plots, pending)
    except (DatasheetError, measure.MeasureError, reference.ReferenceError, OSError) as error:
        raise SystemExit(f"datasheet: {error}") from None
    Path(options.out).parent.mkdir(parents=True, exist_ok=True)
    Path(options.out).write_text(text)
    print(f"datasheet: wrote {relative(options.out)}" + (f" without {', '.join(pending)}" if pending else ""), flush=True)


if __name__ == "__main__":
    main()
