"""Merged netlist against Magic's"""

import csv
import importlib.util
import math
from pathlib import Path

import pytest

from niara import bench, measure, merge_check
from niara.merge_check import CheckError, compare, figures, worst
from test_bench import fake_transient
from test_measure import cubic_gain

ROOT = Path(__file__).resolve().parent.parent
MAGIC = {
    "gain": {"code": 7, "gain_db": 11.3700, "idd_ma": 4.870, "lo_if_dbc": -100.2, "if_offset_mv": -0.005,
             "if_cm_v": 0.378, "rf_return_loss_db": 12.54, "transient_s": 600},
    "p1db": {"code": 7, "gain_small_db": 11.40, "p1db_dbm": -13.02},
    "two_tone": {"code": 7, "if_dbm": -18.959, "im3_low_dbc": -68.05, "im3_high_dbc": -68.02, "transient_s": 900},
}


def load_tool():
    spec = importlib.util.spec_from_file_location("merge_check_tool", ROOT / "tools" / "merge_check.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def changed(base, **changes):
    result = {bench: dict(values) for bench, values in base.items()}
    for key, value in changes.items():
        bench, figure = key.split("__")
        result[bench][figure] = value
    return result


def by_figure(rows):
    return {(row[1], row[0]): row for row in rows}


def test_figures_reads_every_printed_line_and_keeps_the_last():
    log = "# picked code 7\ncode = 7\ngain_db = 11.47\n  gain_db = 11.5\nnote: gain_db = 3\n"
    assert figures(log, "mixer") == {"code": 7, "gain_db": 11.5}


@pytest.mark.parametrize("log", ["gain_db = 11.4x\n", "gain_db = nan\n", "gain_db = inf\n"])
def test_figures_refuses_a_garbled_value(log):
    with pytest.raises(CheckError):
        figures(log, "mixer")


def test_compare_gives_each_difference_against_its_allowance():
    merged = changed(MAGIC, two_tone__im3_low_dbc=-61.92, two_tone__im3_high_dbc=-67.70, gain__gain_db=11.47,
                     p1db__p1db_dbm=-12.94)
    rows = by_figure(compare(MAGIC, merged))
    print("\n".join(str(row) for row in rows.values()))
    low = rows[("two_tone", "im3_low_dbc")]
    assert low[2:] == (-68.05, -61.92, pytest.approx(6.13), 0.5, False)
    assert rows[("two_tone", "im3_high_dbc")][4:] == (pytest.approx(0.32), 0.5, True)
    assert rows[("gain", "gain_db")][4:] == (pytest.approx(0.10), 0.05, False)
    assert rows[("p1db", "p1db_dbm")][4:] == (pytest.approx(0.08), 0.1, True)
    assert rows[("two_tone", "transient_s")][5:] == (None, None)
    assert rows[("gain", "code")][4:] == (0, 0, True)


def test_a_product_lower_by_more_than_its_allowance_fails_too():
    rows = by_figure(compare(MAGIC, changed(MAGIC, two_tone__im3_high_dbc=-68.60)))
    assert rows[("two_tone", "im3_high_dbc")][4:] == (pytest.approx(-0.58), 0.5, False)


def test_another_trim_code_fails():
    rows = by_figure(compare(MAGIC, changed(MAGIC, two_tone__code=8)))
    assert rows[("two_tone", "code")][6] is False
    assert worst(list(rows.values()))[:2] == ("code", "two_tone")


@pytest.mark.parametrize("first, second, picked", [
    (-68.45, -68.30, "im3_low_dbc"),
    (-68.30, -68.45, "im3_high_dbc"),
])
def test_worst_picks_the_largest_share_of_its_allowance_in_either_order(first, second, picked):
    merged = changed(MAGIC, two_tone__im3_low_dbc=first, two_tone__im3_high_dbc=second, gain__gain_db=11.40)
    assert worst(compare(MAGIC, merged))[0] == picked


def test_worst_weighs_the_gain_by_its_own_allowance():
    merged = changed(MAGIC, two_tone__im3_low_dbc=-68.35, gain__gain_db=11.41)
    figure, bench, *_ = worst(compare(MAGIC, merged))
    assert (bench, figure) == ("gain", "gain_db")


@pytest.mark.parametrize("side, bench, figure", [
    ("magic", "two_tone", "im3_low_dbc"),
    ("merged", "p1db", "p1db_dbm"),
    ("merged", "two_tone", "transient_s"),
])
def test_a_missing_figure_fails(side, bench, figure):
    broken = changed(MAGIC)
    del broken[bench][figure]
    pair = (broken, MAGIC) if side == "magic" else (MAGIC, broken)
    with pytest.raises(CheckError, match=f"{bench}.{figure}"):
        compare(*pair)


def test_a_missing_bench_fails():
    broken = {bench: values for bench, values in MAGIC.items() if bench != "gain"}
    with pytest.raises(CheckError, match="gain.gain_db"):
        compare(MAGIC, broken)


def test_worst_needs_a_judged_row():
    with pytest.raises(CheckError):
        worst([("if_dbm", "two_tone", -18.9, -18.9, 0.0, None, None)])


# Recorded runs

def signoff_run(folder, found):
    for bench, values in found.items():
        corner = folder / "spec" / bench / "tt"
        corner.mkdir(parents=True)
        (corner / "command.log").write_text("# picked code 7\n" + "".join(f"{name} = {value:g}\n" for name, value in values.items()))
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\ngain_typical,tt,11.47,dB,schematic\n")
    return folder


def run_tool(tmp_path, merged, capsys):
    tool = load_tool()
    magic_out = signoff_run(tmp_path / "magic", MAGIC)
    merged_out = signoff_run(tmp_path / "merged", merged)
    status = tool.main([str(magic_out), str(merged_out), "--run", "merge_check_abc1234", "--tree", "abc1234",
                        "--magic-command", "signoff sim x -D merged=", "--merged-command", "signoff sim x",
                        "--records", str(tmp_path / "records")])
    output = capsys.readouterr()
    print(output.out, output.err)
    return status, tmp_path / "records" / "merge_check_abc1234", output


def test_the_tool_records_both_runs_and_the_table(tmp_path, capsys):
    merged = changed(MAGIC, two_tone__im3_low_dbc=-68.37, two_tone__im3_high_dbc=-68.41, gain__gain_db=11.372,
                     p1db__p1db_dbm=-13.00, two_tone__transient_s=250)
    status, run, output = run_tool(tmp_path, merged, capsys)
    assert status == 0
    assert "within every allowance" in output.out
    assert (run / "magic" / "run.txt").read_text().startswith("command: signoff sim x -D merged=\nview: extracted core\n")
    assert (run / "merged" / "two_tone" / "tt.log").read_text().endswith("transient_s = 250\n")

    # Check the table
    lines = (run / "comparison.csv").read_text().splitlines()
    assert lines[0].startswith("# written by tools/merge_check.py (make merge-check) at tt, tree abc1234, layout of niara_core at commit ")
    table = {(row["bench"], row["figure"]): row for row in csv.DictReader(lines[1:])}
    assert table[("two_tone", "im3_low_dbc")] == {"figure": "im3_low_dbc", "bench": "two_tone", "magic": "-68.0500",
                                                  "merged": "-68.3700", "difference": "-0.3200", "allowed": "0.5",
                                                  "met": "yes"}
    assert table[("gain", "code")]["difference"] == "0"
    assert table[("two_tone", "transient_s")]["met"] == ""
    assert not list((tmp_path / "records").glob(".*partial"))


def test_the_tool_records_a_miss_and_fails(tmp_path, capsys):
    status, run, output = run_tool(tmp_path, changed(MAGIC, gain__gain_db=11.47), capsys)
    assert status == 1
    assert "gain.gain_db" in output.err
    row = [line for line in (run / "comparison.csv").read_text().splitlines() if line.startswith("gain_db,")]
    assert row == ["gain_db,gain,11.3700,11.4700,0.1000,0.05,no"]


def test_the_tool_fails_on_a_missing_log_and_records_nothing(tmp_path, capsys):
    tool = load_tool()
    magic_out = signoff_run(tmp_path / "magic", MAGIC)
    merged_out = signoff_run(tmp_path / "merged", {bench: values for bench, values in MAGIC.items() if bench != "p1db"})
    status = tool.main([str(magic_out), str(merged_out), "--run", "merge_check_abc1234", "--tree", "abc1234",
                        "--magic-command", "a", "--merged-command", "b", "--records", str(tmp_path / "records")])
    assert status == 1
    assert "p1db/tt/command.log is missing" in capsys.readouterr().err
    assert not (tmp_path / "records").exists()


def test_the_limits_are_those_of_the_merge():
    limits = {(bench, figure): allowed for figure, bench, allowed in merge_check.LIMITS}
    assert limits == {("gain", "code"): 0, ("two_tone", "code"): 0, ("two_tone", "im3_low_dbc"): 0.5,
                      ("two_tone", "im3_high_dbc"): 0.5, ("gain", "gain_db"): 0.05, ("p1db", "p1db_dbm"): 0.1}
    assert merge_check.LEVEL_DBM == -30


def test_the_bench_prints_the_products_against_their_own_tones(monkeypatch, capsys):
    monkeypatch.setattr(merge_check.macro, "trimmed", lambda log: (7, 20.0))
    low, high = 0.1, 0.05
    rows = (-30.0, low, high, low * 10 ** (-68 / 20), high * 10 ** (-67 / 20))
    monkeypatch.setattr(merge_check.iip3, "two_tone", lambda code, level: rows if (code, level) == (7, -30.0) else None)
    merge_check.two_tone_bench()
    found = figures(capsys.readouterr().out, "two_tone")
    print(found)
    assert found["im3_low_dbc"] == pytest.approx(-68, abs=1e-4)
    assert found["im3_high_dbc"] == pytest.approx(-67, abs=1e-4)
    assert found["if_dbm"] == pytest.approx(-20 + 10 * math.log10(5), abs=1e-4)
    assert (found["code"], found["tone_dbm"]) == (7, -30)
    assert 0 <= found["transient_s"] < 5


def test_the_bench_fails_on_a_missing_product(monkeypatch):
    monkeypatch.setattr(merge_check.macro, "trimmed", lambda log: (7, 20.0))
    monkeypatch.setattr(merge_check.iip3, "two_tone", lambda code, level: (-30.0, 0.1, 0.1, 0.0, 1e-5))
    with pytest.raises(merge_check.measure.MeasureError):
        merge_check.two_tone_bench()


# Benches

def test_mixing_reads_every_figure_as_the_mixer_bench_does(tmp_path, monkeypatch):
    bodies = fake_transient(tmp_path, monkeypatch, if_peak=0.05, rf_peak=0.01, input_ohm=80.0)
    found = merge_check.mixing(7, -30, "mixer")
    expected, _ = bench.mixing(7, -30, "mixer")
    print(found)
    assert found["gain_db"] == pytest.approx(20 * math.log10(5), abs=0.1)
    change = expected.pop("if_cm_change_mv")
    assert found == {**expected, "if_cm_drift_mv": abs(change)}
    assert ".param code=7\n" in bodies[0] and ".param rf_dbm=-30\n" in bodies[0]


def test_mixing_reads_a_loss_with_the_amplitudes_swapped(tmp_path, monkeypatch):
    fake_transient(tmp_path, monkeypatch, if_peak=0.01, rf_peak=0.05)
    assert merge_check.mixing(7, -30, "mixer")["gain_db"] == pytest.approx(-20 * math.log10(5), abs=0.1)


def test_mixing_refuses_a_run_that_stops_early(tmp_path, monkeypatch):
    fake_transient(tmp_path, monkeypatch, stop=300e-9)
    with pytest.raises(bench.spice.SimulationError, match="stops at"):
        merge_check.mixing(7, -30, "mixer")


def test_mixing_allows_the_longer_guard(monkeypatch):
    guards = []

    def stopped(deck, tag, probes, minutes, **values):
        guards.append(minutes)
        raise bench.spice.SimulationError("stopped")

    monkeypatch.setattr(merge_check.benches, "transient", stopped)
    with pytest.raises(bench.spice.SimulationError):
        merge_check.mixing(7, -30, "mixer")
    assert guards == [merge_check.TRANSIENT_MINUTES] and merge_check.TRANSIENT_MINUTES > 10


@pytest.mark.parametrize("knee", [-6.0, -12.0])
def test_the_p1db_bench_finds_what_the_compression_bench_finds(monkeypatch, capsys, knee):
    gain = cubic_gain(knee)
    monkeypatch.setattr(merge_check.macro, "trimmed", lambda log: (7, 20.0))
    monkeypatch.setattr(merge_check, "mixing", lambda code, power, tag: {"gain_db": gain(power)})
    merge_check.p1db_bench()
    found = figures(capsys.readouterr().out, "p1db")
    expected, _ = measure.compression_secant(gain)
    print(found)
    assert found["p1db_dbm"] == pytest.approx(expected, abs=1e-4)
    assert found["p1db_dbm"] == pytest.approx(knee - 9.64, abs=0.3)
    assert found["gain_small_db"] == pytest.approx(gain(measure.COMPRESSION_REFERENCE_DBM), abs=1e-4)


def test_the_gain_bench_prints_every_figure_and_its_time(monkeypatch, capsys):
    readings = {"gain_db": 11.37, "idd_ma": 4.87, "lo_if_dbc": -100.2, "if_offset_mv": -0.005}
    monkeypatch.setattr(merge_check.macro, "trimmed", lambda log: (7, 20.0))
    monkeypatch.setattr(merge_check, "mixing", lambda code, power, tag: readings if (code, power) == (7, -30) else None)
    merge_check.gain_bench()
    found = figures(capsys.readouterr().out, "gain")
    assert found.pop("transient_s") < 5
    assert found == {"code": 7, **readings}
