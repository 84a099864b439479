"""Two netlists of the core compared"""

import csv
import importlib.util
import math
from pathlib import Path

import pytest

from niara import bench, netlist_check
from niara.netlist_check import MERGE, WIRING, CheckError, compare, worst
from niara.spice import figures

ROOT = Path(__file__).resolve().parent.parent
MAGIC = {
    "gain": {"code": 7, "gain_db": 11.3700, "idd_ma": 4.870, "lo_if_dbc": -100.2, "if_offset_mv": -0.005,
             "if_cm_v": 0.378, "rf_return_loss_db": 12.54, "transient_s": 600},
    "p1db": {"code": 7, "gain_small_db": 11.40, "p1db_dbm": -13.02},
    "two_tone": {"code": 7, "if_dbm": -18.959, "im3_low_dbc": -68.05, "im3_high_dbc": -68.02, "transient_s": 900},
}


def load_tool():
    spec = importlib.util.spec_from_file_location("netlist_check_tool", ROOT / "tools" / "netlist_check.py")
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
    status = tool.main(["merge", str(magic_out), str(merged_out), "--run", "merge_check_abc1234", "--tree", "abc1234",
                        "--first-command", "signoff sim x -D merged=", "--second-command", "signoff sim x",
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
    assert lines[0].startswith("# written by tools/netlist_check.py (make merge-check) at tt, tree abc1234, layout of niara_core at commit ")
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
    status = tool.main(["merge", str(magic_out), str(merged_out), "--run", "merge_check_abc1234", "--tree", "abc1234",
                        "--first-command", "a", "--second-command", "b", "--records", str(tmp_path / "records")])
    assert status == 1
    assert "p1db/tt/command.log is missing" in capsys.readouterr().err
    assert not (tmp_path / "records").exists()


def test_the_tool_fails_on_a_garbled_log_and_records_nothing(tmp_path, capsys):
    tool = load_tool()
    magic_out = signoff_run(tmp_path / "magic", MAGIC)
    merged_out = signoff_run(tmp_path / "merged", MAGIC)
    log = merged_out / "spec" / "gain" / "tt" / "command.log"
    log.write_text(log.read_text() + "gain_db = 11.4x\n")
    status = tool.main(["merge", str(magic_out), str(merged_out), "--run", "merge_check_abc1234", "--tree", "abc1234",
                        "--first-command", "a", "--second-command", "b", "--records", str(tmp_path / "records")])
    assert status == 1
    assert "unparsed line 'gain_db = 11.4x'" in capsys.readouterr().err
    assert not (tmp_path / "records").exists()


def test_the_limits_are_those_of_the_merge():
    limits = {(bench, figure): allowed for figure, bench, allowed in MERGE.limits}
    assert limits == {("gain", "code"): 0, ("two_tone", "code"): 0, ("two_tone", "im3_low_dbc"): 0.5,
                      ("two_tone", "im3_high_dbc"): 0.5, ("gain", "gain_db"): 0.05, ("p1db", "p1db_dbm"): 0.1}
    assert netlist_check.LEVEL_DBM == -30


def test_the_bench_prints_the_products_against_their_own_tones(monkeypatch, capsys):
    monkeypatch.setattr(netlist_check.macro, "trimmed", lambda log: (7, 20.0))
    low, high = 0.1, 0.05
    rows = (-30.0, low, high, low * 10 ** (-68 / 20), high * 10 ** (-67 / 20))
    monkeypatch.setattr(netlist_check.iip3, "two_tone", lambda code, level: rows if (code, level) == (7, -30.0) else None)
    netlist_check.two_tone_bench()
    found = figures(capsys.readouterr().out, "two_tone")
    print(found)
    assert found["im3_low_dbc"] == pytest.approx(-68, abs=1e-4)
    assert found["im3_high_dbc"] == pytest.approx(-67, abs=1e-4)
    assert found["if_dbm"] == pytest.approx(-20 + 10 * math.log10(5), abs=1e-4)
    assert (found["code"], found["tone_dbm"]) == (7, -30)
    assert 0 <= found["transient_s"] < 5


def test_the_bench_fails_on_a_missing_product(monkeypatch):
    monkeypatch.setattr(netlist_check.macro, "trimmed", lambda log: (7, 20.0))
    monkeypatch.setattr(netlist_check.iip3, "two_tone", lambda code, level: (-30.0, 0.1, 0.1, 0.0, 1e-5))
    with pytest.raises(netlist_check.measure.MeasureError):
        netlist_check.two_tone_bench()


# Benches

@pytest.mark.parametrize("name, function", [("gain_bench", "mixer_bench"), ("p1db_bench", "compression_bench")])
def test_the_benches_run_the_mixer_and_compression_benches_with_the_longer_guard(monkeypatch, name, function):
    calls = []
    monkeypatch.setattr(netlist_check.benches, function, lambda minutes=10: calls.append(minutes))
    getattr(netlist_check, name)()
    assert calls == [netlist_check.TRANSIENT_MINUTES] and netlist_check.TRANSIENT_MINUTES > 10


def test_the_guard_reaches_the_transient(monkeypatch):
    guards = []

    def stopped(deck, tag, probes, minutes, **values):
        guards.append(minutes)
        raise bench.spice.SimulationError("stopped")

    monkeypatch.setattr(bench, "transient", stopped)
    monkeypatch.setattr(bench.macro, "trimmed", lambda log: (7, 20.0))
    with pytest.raises(bench.spice.SimulationError):
        netlist_check.gain_bench()
    with pytest.raises(bench.spice.SimulationError):
        netlist_check.p1db_bench()
    assert guards and set(guards) == {netlist_check.TRANSIENT_MINUTES}


# The wiring comparison

C_ONLY = {"gain": {"code": 7, "gain_db": 11.3322, "idd_ma": 4.870, "lo_if_dbc": -98.59, "if_offset_mv": -0.018,
                   "if_cm_v": 0.378, "rf_return_loss_db": 12.39, "transient_s": 615}}


@pytest.mark.parametrize("rc_gain, met", [(11.25, True), (11.1625, False), (11.44, False), (11.4322, True)])
def test_the_wiring_comparison_holds_the_gain_to_a_tenth_of_a_db(rc_gain, met):
    rows = by_figure(compare(C_ONLY, changed(C_ONLY, gain__gain_db=rc_gain), WIRING))
    print(rows[("gain", "gain_db")])
    assert rows[("gain", "gain_db")][4:] == (pytest.approx(rc_gain - 11.3322), 0.1, met)
    assert rows[("gain", "if_offset_mv")][5:] == (None, None)


def test_the_wiring_comparison_names_its_sides_and_fails_on_a_missing_figure():
    broken = changed(C_ONLY)
    del broken["gain"]["transient_s"]
    with pytest.raises(CheckError, match="gain.transient_s on the rc netlist"):
        compare(C_ONLY, broken, WIRING)


def test_the_wiring_tool_records_both_runs_under_their_names(tmp_path, capsys):
    tool = load_tool()
    first = signoff_run(tmp_path / "c", C_ONLY)
    second = signoff_run(tmp_path / "rc", changed(C_ONLY, gain__gain_db=11.30, gain__transient_s=2300))
    status = tool.main(["wiring", str(first), str(second), "--run", "wiring_check_abc1234", "--tree", "abc1234",
                        "--first-command", "signoff sim y -D merged=", "--second-command", "signoff sim y -D merged=rc",
                        "--records", str(tmp_path / "records")])
    print(capsys.readouterr().out)
    run = tmp_path / "records" / "wiring_check_abc1234"
    assert status == 0
    assert (run / "rc" / "run.txt").read_text().startswith("command: signoff sim y -D merged=rc\n")
    lines = (run / "comparison.csv").read_text().splitlines()
    assert lines[0].startswith("# written by tools/netlist_check.py (make wiring-check) at tt")
    assert lines[1] == "figure,bench,c,rc,difference,allowed,met"
    assert "gain_db,gain,11.3322,11.3000,-0.0322,0.1,yes" in lines
