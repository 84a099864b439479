"""Stand-in datasheet records."""

import csv
import json

import numpy as np

from niara import measure, reference

CORNERS = ("tt", "ss_cold", "ff_hot")
SAMPLES = ("tt_sample_1", "tt_sample_2")
MODEL_RUN = "model_standin"
SWEEPS_RUN = "sweeps_standin"
TEMPERATURE_RUN = "temperature_standin"

# Mixer figures of each transistor view; the lowest gain is at ff_hot in one and at tt in the other
MIXER = {
    "schematic": {
        "tt": dict(code=7, gain_db=11.70, idd_ma=4.90, lo_if_dbc=-94.0, if_cm_v=0.380, if_cm_drift_mv=0.004, if_offset_mv=0.05),
        "ss_cold": dict(code=9, gain_db=12.50, idd_ma=3.50, lo_if_dbc=-93.0, if_cm_v=0.270, if_cm_drift_mv=0.030, if_offset_mv=0.12),
        "ff_hot": dict(code=4, gain_db=10.30, idd_ma=5.90, lo_if_dbc=-92.0, if_cm_v=0.490, if_cm_drift_mv=0.020, if_offset_mv=0.04),
        "tt_sample_1": dict(code=6, gain_db=11.60, idd_ma=4.80, lo_if_dbc=-66.0, if_cm_v=0.384, if_cm_drift_mv=0.003, if_offset_mv=0.41),
        "tt_sample_2": dict(code=7, gain_db=11.80, idd_ma=4.85, lo_if_dbc=-71.0, if_cm_v=0.380, if_cm_drift_mv=0.001, if_offset_mv=1.50),
    },
    "extracted core": {
        "tt": dict(code=7, gain_db=10.00, idd_ma=4.87, lo_if_dbc=-94.2, if_cm_v=0.378, if_cm_drift_mv=0.004, if_offset_mv=0.06),
        "ss_cold": dict(code=9, gain_db=12.40, idd_ma=3.51, lo_if_dbc=-93.8, if_cm_v=0.274, if_cm_drift_mv=0.025, if_offset_mv=0.12),
        "ff_hot": dict(code=4, gain_db=11.50, idd_ma=5.94, lo_if_dbc=-94.0, if_cm_v=0.485, if_cm_drift_mv=0.019, if_offset_mv=0.04),
        "tt_sample_1": dict(code=6, gain_db=9.90, idd_ma=4.80, lo_if_dbc=-67.5, if_cm_v=0.384, if_cm_drift_mv=0.003, if_offset_mv=0.42),
        "tt_sample_2": dict(code=7, gain_db=10.20, idd_ma=4.85, lo_if_dbc=-62.1, if_cm_v=0.380, if_cm_drift_mv=0.001, if_offset_mv=6.85),
    },
}
P1DB = {"schematic": {"tt": -13.0, "ss_cold": -13.2, "ff_hot": -11.9},
        "extracted core": {"tt": -13.1, "ss_cold": -13.3, "ff_hot": -12.0}}
MARGIN = {"schematic": {"tt": 66.0, "ss_cold": 62.0, "ff_hot": 70.0},
          "extracted core": {"tt": 65.1, "ss_cold": 61.6, "ff_hot": 69.2}}
NOISE = {"schematic": {"tt": 17.2, "ss_cold": 16.4, "ff_hot": 18.2},
         "extracted core": {"tt": 17.4, "ss_cold": 16.6, "ff_hot": 18.4}}
TRIM_ERROR = {"tt": (1.0, 2.0, 0.5, 3.0), "ss_cold": (0.2, 1.1, 2.2, 0.7), "ff_hot": (2.9, 0.1, 1.5, 1.6)}
UNTRIMMED = {"tt": 10.00, "ss_cold": 13.10, "ff_hot": 9.20, "tt_sample_1": 9.95, "tt_sample_2": 10.20}
REFERENCE = {
    "tt": (7, {-40.0: 19.6, -20.0: 19.8, 0.0: 19.9, 27.0: 20.0, 50.0: 20.1, 85.0: 20.3}),
    "ss_cold": (9, {-40.0: 19.2, -20.0: 19.4, 0.0: 19.5, 27.0: 19.6, 50.0: 19.8, 85.0: 20.0}),
    "ff_hot": (4, {-40.0: 19.1, -20.0: 19.3, 0.0: 19.5, 27.0: 19.6, 50.0: 19.7, 85.0: 20.1}),
}
MODEL = {"tt": dict(gain_db=11.3, transistor_gain_db=11.5, gain_error_db=-0.2, p1db_dbm=-13.5, code=7,
                    idd_ma=4.87, transistor_idd_ma=4.86, rout_ohm=188.5, fp_if_mhz=105.0),
         "ss_cold": dict(gain_db=12.1, transistor_gain_db=12.4, gain_error_db=-0.3, p1db_dbm=-13.9, code=9,
                         idd_ma=3.51, transistor_idd_ma=3.52, rout_ohm=233.4, fp_if_mhz=98.0),
         "ff_hot": dict(gain_db=10.4, transistor_gain_db=10.1, gain_error_db=0.3, p1db_dbm=-12.2, code=4,
                        idd_ma=5.95, transistor_idd_ma=5.94, rout_ohm=166.1, fp_if_mhz=112.0)}
# The model's edges: near compression at every corner, a weak LO at tt alone
EDGES = {"tt": dict(compressed_gain_db=10.8, compressed_transistor_gain_db=10.7, compressed_gain_error_db=0.1,
                    weak_lo_gain_db=6.5, weak_lo_transistor_gain_db=6.4, weak_lo_gain_error_db=0.1,
                    iip3_dbm=0.2, im3_slope=3.08, code=7),
         "ss_cold": dict(compressed_gain_db=11.8, compressed_transistor_gain_db=11.5, compressed_gain_error_db=0.3,
                         iip3_dbm=0.8, im3_slope=3.09, code=9),
         "ff_hot": dict(compressed_gain_db=9.6, compressed_transistor_gain_db=9.5, compressed_gain_error_db=0.1,
                        iip3_dbm=1.2, im3_slope=3.02, code=4)}
RUNS = {"schematic": "schematic_10b9b0a", "extracted core": "ci_10b9b0a"}

# Quadrature pair of the extracted run: corners, then two tt samples
PAIR = {corner: dict(code=code, trim_error_pct=error, gain_i_db=gain, gain_q_db=gain - 0.01, imbalance_db=0.01,
                     phase_error_deg=0.02, signed_phase_error_deg=-0.02, image_rejection_db=70.0, idd_ma=current,
                     if_offset_i_mv=0.01, if_offset_q_mv=-0.01, rf_return_loss_db=10.8)
        for corner, code, error, gain, current in (("tt", 7, 0.8, 11.4, 9.3), ("ss_cold", 9, 2.4, 12.3, 6.7),
                                                   ("ff_hot", 4, 2.1, 10.1, 11.3))}
PAIR["tt_sample_1"] = dict(PAIR["tt"], imbalance_db=0.12, signed_phase_error_deg=0.31, image_rejection_db=42.7,
                           if_offset_i_mv=-10.8)
PAIR["tt_sample_2"] = dict(PAIR["tt"], imbalance_db=0.05, signed_phase_error_deg=-0.12, image_rejection_db=55.1,
                           if_offset_q_mv=16.7)
PAIR_MARGIN = {"tt": 68.1, "ss_cold": 65.5, "ff_hot": 70.9}

# Rows of the specification that these records carry, every locked row among them
ROWS = ("ref_trimmed", "gain_typical", "gain", "p1db", "cmfb_pm", "ref_startup", "supply_current", "model_gain",
        "nf_ssb", "lo_if_feedthrough", "if_cm_drift", "model_gain_range")
TEMPERATURES = {"ss_cold": -40, "tt": 27, "ff_hot": 85}

# Extracted-core gain at tt, trimmed at 27 C, at the ends of the temperature range
TEMPERATURE_GAIN = {-40.0: 10.60, 85.0: 9.20}


def _log(path, lines):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(f"{line}\n" for line in lines))


def _figures(values):
    return [f"{name} = {value:g}" for name, value in values.items()]


def _run_file(folder, command, view):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.txt").write_text(f"command: {command}\nview: {view}\ntree: 10b9b0a\nmade: 2026-12-25\n")


def loop_readings(frequencies, dc_gain=300.0, first_pole=2e4, second_pole=1.5e7):
    """Tian probe readings of a two-pole loop: v1 = T/(1+T) with the other three at zero gives T back."""
    frequencies = np.asarray(frequencies, dtype=float)
    loop = dc_gain / ((1 + 1j * frequencies / first_pole) * (1 + 1j * frequencies / second_pole))
    zero = np.zeros_like(loop)
    return loop / (1 + loop), zero, zero, zero


def loop_margin():
    frequencies = np.logspace(3, 10, 141)
    v1, i1, v2, i2 = loop_readings(frequencies)
    return measure.phase_margin(frequencies, measure.tian_loop_gain(v1, i1, v2, i2))[0]


def transistor_run(folder, view):
    name = RUNS[view]
    run = folder / name
    _run_file(run, "signoff run signoff/niara_mixer.toml" if view == "extracted core"
              else "signoff sim signoff/niara_mixer.toml --schematic", view)
    values = []

    # Write the mixer logs
    for corner, figures in MIXER[view].items():
        _log(run / "mixer" / f"{corner}.log", [f"# picked code {figures['code']}", *_figures(figures)])
        where = corner.replace("_sample_", " sample ")
        if corner in CORNERS:
            values += [("gain", where, figures["gain_db"], "dB"), ("if_cm_drift", where, figures["if_cm_drift_mv"], "mV")]
        else:
            values.append(("lo_if_feedthrough", where, figures["lo_if_dbc"], "dBc"))
    values += [("gain_typical", "tt", MIXER[view]["tt"]["gain_db"], "dB"),
               ("supply_current", "tt", MIXER[view]["tt"]["idd_ma"], "mA")]

    # Write the other benches at each corner
    for corner in CORNERS:
        code = MIXER[view][corner]["code"]
        p1db = P1DB[view][corner]
        gain = MIXER[view][corner]["gain_db"]
        _log(run / "compression" / f"{corner}.log", [
            "# transients at -40.00, -22.00, -14.00 dBm side by side",
            f"# gain {gain:.3f} dB at -40.00 dBm", f"# gain {gain - 0.1:.3f} dB at -22.00 dBm",
            f"# gain {gain - 0.8:.3f} dB at -14.00 dBm", f"# transient at {p1db:.2f} dBm",
            f"# gain {gain - 1.0:.3f} dB at {p1db:.2f} dBm",
            f"code = {code}", f"gain_small_db = {gain:g}", f"p1db_dbm = {p1db:g}"])
        margin = MARGIN[view][corner]
        _log(run / "cmfb_loop" / f"{corner}.log", [
            f"pm_code0_peak_deg = {margin:g}", "ugf_code0_peak_mhz = 3.8",
            *(f"pm_code{code}_{state}_deg = {loop_margin():.6g}" for state in ("crossing", "peak")),
            f"ugf_code{code}_crossing_mhz = 4.5", f"code = {code}", f"phase_margin_deg = {margin:g}"])
        _log(run / "startup" / f"{corner}.log", ["# code 0: running", "settle_code0_us = 0", "settle_us = 0"])
        _log(run / "noise" / f"{corner}.log", ["# estimate: LO held static", f"code = {code}",
                                                f"nf_ssb_db = {NOISE[view][corner]:g}"])
        values += [("p1db", corner, p1db, "dBm"), ("cmfb_pm", corner, margin, "deg"),
                   ("ref_startup", corner, 0.0, "us"), ("nf_ssb", corner, NOISE[view][corner], "dB")]

        # Write the trim samples of the reference row
        for index, error in enumerate(TRIM_ERROR[corner]):
            level, sample = ("1.14", "1.26")[index % 2], index // 2 + 1
            _log(run / "trim" / f"{corner}_temp_27_vdd_{level}_sample_{sample}.log",
                 [f"# trim at {corner}", f"code = {code}", f"error_pct = {error:g}"])
            values.append(("ref_trimmed", f"{corner} temp=27 vdd={level} sample {sample}", error, "%"))

    with open(run / "values.csv", "w", newline="") as stream:
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        writer.writerows([*row, "schematic"] for row in values)

    # Keep the loop gain of the schematic and the size of the drawn core
    if view == "schematic":
        frequencies = np.logspace(3, 10, 141)
        v1, i1, v2, i2 = loop_readings(frequencies)
        with open(run / "cmfb_loop" / "tt.csv", "w", newline="") as stream:
            stream.write("# written by tests/cases/datasheet_records.py, a two-pole stand-in\n")
            writer = csv.writer(stream, lineterminator="\n")
            writer.writerow(["code", "state", "frequency_hz", "v1_re", "v1_im", "i1_re", "i1_im",
                             "v2_re", "v2_im", "i2_re", "i2_im"])
            for state in ("crossing", "peak"):
                for index, frequency in enumerate(frequencies):
                    parts = [value[index] for value in (v1, i1, v2, i2)]
                    writer.writerow([7, state, f"{frequency:.6g}"] + [f"{part:.10g}" for value in parts
                                                                      for part in (value.real, value.imag)])
    else:
        _log(run / "niara_core.size.txt", ["# written by tests/cases/datasheet_records.py",
                                           "width_um = 124", "height_um = 157.65", "area_um2 = 19548.6"])
        (run / "niara_core.report.json").write_text(json.dumps({"figures": {"niara_core.area_um2": 19548.6,
                                                                            "niara_rfterm.area_um2": 1976.4}}))
        for corner, figures in PAIR.items():
            _log(run / "iq" / f"{corner}.log", ["# trim of the pair", *_figures(figures)])
        for corner, margin in PAIR_MARGIN.items():
            _log(run / "cmfb_loop_iq" / f"{corner}.log", [f"pm_code0_i_crossing_deg = {margin:g}", "code = 7",
                                                          f"phase_margin_deg = {margin:g}"])
    return run


def reference_run(folder):
    run = folder / "reference_10b9b0a"
    _run_file(run, "signoff sim datasheet/niara_mixer.toml reference", "extracted core")
    (run / "reference").mkdir(parents=True)
    for corner, (code, temperatures) in REFERENCE.items():
        codes = {trial: 13.0 + 1.0 * trial for trial in reference.CODES}
        reference.write_curves(run / "reference" / f"{corner}.csv", corner, code, codes, temperatures)
        _log(run / "reference" / f"{corner}.log", [
            f"# trim at {corner}", f"code = {code}",
            f"drift_pct = {reference.drift_pct(list(temperatures), list(temperatures.values())):.6g}",
            f"drift_ppm_per_c = {reference.drift_ppm_per_c(list(temperatures), list(temperatures.values())):.6g}"])
    return run


def untrimmed_run(folder):
    run = folder / "untrimmed_10b9b0a"
    _run_file(run, "signoff sim datasheet/niara_mixer.toml untrimmed --samples 2", "extracted core")
    for corner, gain in UNTRIMMED.items():
        _log(run / "untrimmed" / f"{corner}.log", [f"# whole-macro transient at {corner}", "code = 7", f"gain_db = {gain:g}"])
    return run


def _values_header(run):
    (run / "values.csv").write_text("row,where,value,unit,netlist\n")


def model_run(folder):
    run = folder / MODEL_RUN
    _run_file(run, "signoff sim model/niara_mixer.toml model", "model")
    for corner, figures in MODEL.items():
        _log(run / "model" / f"{corner}.log", _figures(figures))
    for corner, figures in EDGES.items():
        _log(run / "model_edges" / f"{corner}.log", _figures(figures))
    return run


def sweep_gain(sweep, corner, x):
    """The stand-in model curves: a square-law fall with RF power, a V in LO power and a slope in temperature."""
    gain = MODEL[corner]["gain_db"]
    return {"rf_power_dbm": gain - 0.01 * (x + 40) ** 2 / 10, "lo_power_dbm": gain - 0.05 * abs(x),
            "temp_c": gain - 0.01 * (x - 27)}[sweep]


def sweeps_run(folder):
    run = folder / SWEEPS_RUN
    _run_file(run, "signoff sim model/niara_mixer.toml sweeps --corner tt,ss_cold,ff_hot --samples 0", "model")
    _values_header(run)
    for corner, figures in MODEL.items():
        points = [("rf_power_dbm", power) for power in range(-40, 6, 5)]
        points += [("lo_power_dbm", power) for power in range(-6, 7, 2)]
        points += [("temp_c", temperature) for temperature in (-40, 27, 85)]
        lines = [f"# written by python3 -m niara.model sweeps: model sweeps at {corner} "
                 f"({TEMPERATURES[corner]} C), code {figures['code']}", "sweep,corner,x,gain_db"]
        lines += [f"{sweep},{corner},{x},{sweep_gain(sweep, corner, x):.4f}" for sweep, x in points]
        _log(run / "sweeps" / f"{corner}.csv", lines)
        _log(run / "sweeps" / f"{corner}.log", [
            f"# picked code {figures['code']}", f"code = {figures['code']}",
            f"gain_small_db = {sweep_gain('rf_power_dbm', corner, -40):g}",
            f"gain_at_5dbm_db = {sweep_gain('rf_power_dbm', corner, 5):g}"])
    return run


def temperature_run(folder):
    run = folder / TEMPERATURE_RUN
    _run_file(run, "signoff sim signoff/niara_mixer.toml mixer --corner tt --at temp=-40,85 --samples 0 -j 2",
              "extracted core")
    _values_header(run)
    code = MIXER["extracted core"]["tt"]["code"]
    for temperature, gain in TEMPERATURE_GAIN.items():
        _log(run / "mixer" / f"tt_temp_{temperature}.log", [
            f"# picked code {code}", f"code = {code}", f"gain_db = {gain:g}", "idd_ma = 4.8"])
    return run


def iip3(folder):
    (folder / "iip3.csv").write_text(
        "# written by tests/cases/datasheet_records.py, a stand-in of make iip3\n"
        "corner,tone_dbm,if_dbm,im3_low_dbc,im3_high_dbc,iip3_dbm,im3_slope,code\n"
        "tt,-30,-18.5,-62.0,-61.6,1.0,2.98,7\n"
        "ss_cold,-30,-17.6,-63.0,-62.4,1.5,3.01,9\n"
        "ff_hot,-30,-19.9,-60.2,-60.0,0.1,2.95,4\n")


def build(folder):
    """Write a whole set of records into folder."""
    for view in RUNS:
        transistor_run(folder, view)
    reference_run(folder)
    untrimmed_run(folder)
    model_run(folder)
    sweeps_run(folder)
    temperature_run(folder)
    iip3(folder)
    return folder
