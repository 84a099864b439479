"""Run records."""

import csv
import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import signoff_outputs  # noqa: E402


def _load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "tools" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


record = _load("record")
measure = _load("datasheet").measure


def _recorded(out, records, view="schematic", run="trial"):
    record.record(run, out, view, "signoff sim x", "abc1234", records)
    return records / run


# Logs and curves

def test_record_copies_logs_and_keeps_a_small_loop_curve(tmp_path):
    run = _recorded(signoff_outputs.signoff_folder(tmp_path / "out"), tmp_path / "records")
    lines = (run / "run.txt").read_text().splitlines()
    assert lines[:3] == ["command: signoff sim x", "view: schematic", "tree: abc1234"]
    assert lines[3].startswith("made: ")
    assert (run / "mixer" / "tt.log").read_text() == "# picked code 7\ncode = 7\ngain_db = 11.5\n"
    assert not (run / "mixer" / "tt.csv").exists()
    curve = (run / "cmfb_loop" / "tt.csv").read_text().splitlines()
    assert curve[0].startswith("# written by tools/record.py")
    assert 100 < len(curve) - 2 <= 200
    with open(run / "cmfb_loop" / "tt.csv", newline="") as stream:
        rows = [row for row in csv.DictReader(line for line in stream if not line.startswith("#"))]
    first = rows[0]
    loop = measure.tian_loop_gain(complex(float(first["v1_re"]), float(first["v1_im"])),
                                  complex(float(first["i1_re"]), float(first["i1_im"])),
                                  complex(float(first["v2_re"]), float(first["v2_im"])),
                                  complex(float(first["i2_re"]), float(first["i2_im"])))
    assert abs(loop) == pytest.approx(abs(300 / (1 + 1j * 1e3 / 2e4)), rel=1e-5)


def test_record_keeps_each_corner_of_the_model_sweeps(tmp_path):
    out = signoff_outputs.sweeps_folder(tmp_path / "out")
    run = _recorded(out, tmp_path / "records", view="model", run="sweeps_trial")
    source = out / "spec" / "sweeps" / "tt"
    assert (run / "sweeps" / "tt.csv").read_text() == (source / "model_sweeps.csv").read_text()
    assert (run / "sweeps" / "tt.log").read_text() == (source / "command.log").read_text()
    assert (run / "values.csv").read_text() == "row,where,value,unit,netlist\n"
    assert sorted(path.name for path in (run / "sweeps").iterdir()) == ["tt.csv", "tt.log"]


def test_record_refuses_model_sweeps_that_do_not_name_their_writer(tmp_path):
    out = signoff_outputs.sweeps_folder(tmp_path / "out", first_line="# model sweeps at tt (27 C), code 7")
    with pytest.raises(record.RecordError, match="does not name what wrote it"):
        _recorded(out, tmp_path / "records", view="model")
    assert not (tmp_path / "records" / "trial").exists()


def test_record_refuses_two_curves_in_one_corner(tmp_path):
    out = signoff_outputs.sweeps_folder(tmp_path / "out")
    folder = out / "spec" / "sweeps" / "tt"
    (folder / "reference.csv").write_text("# written by python3 -m niara.reference\nsweep,x,itest_ua\ncode,0,13\n")
    with pytest.raises(record.RecordError, match="reference.csv and model_sweeps.csv"):
        _recorded(out, tmp_path / "records", view="model")


def test_record_takes_the_post_log_of_a_deck_bench(tmp_path):
    out = signoff_outputs.signoff_folder(tmp_path / "out")
    folder = out / "spec" / "startup" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("Circuit: * run at tt\nrunning_code0_ua = 1.3e+01\n")
    (folder / "post.log").write_text("# code 0: settles 0 us\nsettle_us = 0\n")
    run = _recorded(out, tmp_path / "records")
    assert (run / "startup" / "tt.log").read_text() == "# code 0: settles 0 us\nsettle_us = 0\n"


def test_record_keeps_each_report_under_its_configuration_name(tmp_path):
    out = signoff_outputs.signoff_folder(tmp_path / "out")
    for name, figure in (("niara_core", 19548.6), ("niara_mixer", 11.5)):
        (tmp_path / "signoff" / name).mkdir(parents=True)
        (tmp_path / "signoff" / name / "report.json").write_text(f'{{"figures": {{"{name}.x": {figure}}}}}\n')
    record.record("trial", out, "extracted core", "x", "abc", tmp_path / "records",
                  reports=[tmp_path / "signoff" / "niara_mixer" / "report.json",
                           tmp_path / "signoff" / "niara_core" / "report.json"])
    run = tmp_path / "records" / "trial"
    assert (run / "niara_core.report.json").read_text() == '{"figures": {"niara_core.x": 19548.6}}\n'
    assert (run / "niara_mixer.report.json").read_text() == '{"figures": {"niara_mixer.x": 11.5}}\n'
    with pytest.raises(record.RecordError, match="two reports would be kept as niara_core.report.json"):
        record.record("again", out, "extracted core", "x", "abc", tmp_path / "records",
                      reports=[tmp_path / "signoff" / "niara_core" / "report.json"] * 2)
    with pytest.raises(record.RecordError, match="nowhere/report.json is missing"):
        record.record("again", out, "extracted core", "x", "abc", tmp_path / "records",
                      reports=[tmp_path / "nowhere" / "report.json"])
    assert not (tmp_path / "records" / "again").exists()


# The view in values.csv

@pytest.mark.parametrize("view", ["extracted core", "model", "schematic"])
def test_values_name_the_view_that_was_simulated(tmp_path, view):
    run = _recorded(signoff_outputs.signoff_folder(tmp_path / "out"), tmp_path / "records", view=view)
    assert (run / "values.csv").read_text() == f"row,where,value,unit,netlist\ngain,tt,11.5,dB,{view}\n"
    assert (run / "run.txt").read_text().splitlines()[1] == f"view: {view}"


def test_values_keep_every_other_column(tmp_path):
    out = signoff_outputs.signoff_folder(tmp_path / "out")
    (out / "spec" / "values.csv").write_text(
        'row,netlist,where,value,unit\n'
        'ref_trimmed,schematic,"tt temp=27, vdd=1.14 sample 1",1.06228,%\n'
        'gain,layout,ff_hot,10.1143,dB\n')
    run = _recorded(out, tmp_path / "records", view="extracted core")
    assert (run / "values.csv").read_text() == (
        'row,netlist,where,value,unit\n'
        'ref_trimmed,extracted core,"tt temp=27, vdd=1.14 sample 1",1.06228,%\n'
        'gain,extracted core,ff_hot,10.1143,dB\n')


def test_model_rows_keep_the_model_view(tmp_path):
    out = signoff_outputs.signoff_folder(tmp_path / "out")
    (out / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "gain,tt,11.47,dB,schematic\n"
        "model_gain,tt,0.12,dB,schematic\n"
        "model_compressed,ff_hot,0.14,dB,schematic\n")
    run = _recorded(out, tmp_path / "records", view="extracted core")
    assert (run / "values.csv").read_text() == (
        "row,where,value,unit,netlist\n"
        "gain,tt,11.47,dB,extracted core\n"
        "model_gain,tt,0.12,dB,model\n"
        "model_compressed,ff_hot,0.14,dB,model\n")


def test_model_rows_come_from_the_configuration_and_its_limits(tmp_path):
    found = record.model_rows()
    assert {"model_gain", "model_gain_range", "model_weak_lo", "model_compressed"} <= found
    assert not found & {"gain", "gain_typical", "p1db", "nf_ssb", "ref_startup"}
    (tmp_path / "config.toml").write_text('[[spec]]\nname = "gain"\nfigure = "mixer.gain_db"\n'
                                          '[[spec]]\nname = "mine"\nfigure = "model.gain_db"\n')
    assert record.model_rows(tmp_path / "config.toml") == {"mine"}


@pytest.mark.parametrize("text", ["", "[[spec]]\nname = \"gain\"\n", "[[spec\nname = 1\n"])
def test_model_rows_refuse_a_configuration_without_rows(tmp_path, text):
    (tmp_path / "config.toml").write_text(text)
    with pytest.raises(record.RecordError):
        record.model_rows(tmp_path / "config.toml")
    with pytest.raises(record.RecordError):
        record.model_rows(tmp_path / "missing.toml")


def test_record_joins_two_runs_and_refuses_a_corner_in_both(tmp_path):
    first = signoff_outputs.signoff_folder(tmp_path / "first")
    second = tmp_path / "second"
    (second / "spec" / "mixer" / "tt_sample_1").mkdir(parents=True)
    (second / "spec" / "mixer" / "tt_sample_1" / "command.log").write_text("code = 7\ngain_db = 11.4\n")
    (second / "spec" / "values.csv").write_text("row,where,value,unit,netlist\ngain,tt sample 1,11.4,dB,schematic\n")
    run = _recorded([first, second], tmp_path / "records", view="extracted core")
    assert sorted(path.name for path in (run / "mixer").iterdir()) == ["tt.log", "tt_sample_1.log"]
    assert (run / "values.csv").read_text() == ("row,where,value,unit,netlist\ngain,tt,11.5,dB,extracted core\n"
                                                "gain,tt sample 1,11.4,dB,extracted core\n")
    (second / "spec" / "mixer" / "tt").mkdir()
    (second / "spec" / "mixer" / "tt" / "command.log").write_text("code = 7\n")
    with pytest.raises(record.RecordError, match="mixer/tt is in both"):
        _recorded([first, second], tmp_path / "records", view="extracted core")


def test_values_given_apart_replace_those_of_the_run(tmp_path):
    out = signoff_outputs.signoff_folder(tmp_path / "out")
    (out / "spec" / "values.csv").unlink()
    given = tmp_path / "values.csv"
    given.write_text("row,where,value,unit,netlist\ngain,ss_cold,12.4,dB,schematic\n")
    record.record("trial", out, "extracted core", "x", "abc", tmp_path / "records", values=given)
    assert (tmp_path / "records" / "trial" / "values.csv").read_text() == \
        "row,where,value,unit,netlist\ngain,ss_cold,12.4,dB,extracted core\n"


# Refusals

@pytest.mark.parametrize("values, match", [
    (None, "values.csv is missing: give the run's values.csv with --values"),
    ("", "has no header"),
    ("row,where,value,unit\ngain,tt,11.5,dB\n", "has no netlist column"),
    ("row,where,value,unit,netlist\ngain,tt,11.5,schematic\n", r"values.csv:2: unparsed line"),
    ("row,where,value,unit,netlist\ngain,tt,11.5,dB,schematic,extra\n", r"values.csv:2: unparsed line"),
])
def test_record_refuses_missing_or_garbled_values(tmp_path, values, match):
    out = signoff_outputs.signoff_folder(tmp_path / "out")
    path = out / "spec" / "values.csv"
    if values is None:
        path.unlink()
    else:
        path.write_text(values)
    with pytest.raises(record.RecordError, match=match):
        _recorded(out, tmp_path / "records", view="extracted core")
    assert not (tmp_path / "records" / "trial").exists()


def test_record_refuses_joined_values_under_two_headers(tmp_path):
    first = signoff_outputs.signoff_folder(tmp_path / "first")
    second = tmp_path / "second"
    (second / "spec" / "mixer" / "tt_sample_1").mkdir(parents=True)
    (second / "spec" / "mixer" / "tt_sample_1" / "command.log").write_text("gain_db = 11.4\n")
    (second / "spec" / "values.csv").write_text("row,where,value,netlist\ngain,tt sample 1,11.4,schematic\n")
    with pytest.raises(record.RecordError, match="not the header of the other"):
        _recorded([first, second], tmp_path / "records", view="extracted core")


def test_record_refuses_a_missing_given_values_file(tmp_path):
    out = signoff_outputs.signoff_folder(tmp_path / "out")
    with pytest.raises(record.RecordError, match="nowhere.csv is missing$"):
        record.record("trial", out, "schematic", "x", "abc", tmp_path / "records", values=tmp_path / "nowhere.csv")


def test_record_refuses_a_missing_folder_or_an_empty_log(tmp_path):
    with pytest.raises(record.RecordError, match="is missing"):
        _recorded(tmp_path / "nowhere", tmp_path / "records")
    out = signoff_outputs.signoff_folder(tmp_path / "out")
    (out / "spec" / "mixer" / "tt" / "command.log").write_text("\n")
    with pytest.raises(record.RecordError, match="is empty"):
        _recorded(out, tmp_path / "records")
    assert not (tmp_path / "records" / "trial").exists()


def test_record_refuses_an_unknown_view_and_a_half_set_of_probe_files(tmp_path):
    out = signoff_outputs.signoff_folder(tmp_path / "out")
    with pytest.raises(record.RecordError, match="view 'layout' is not one of"):
        _recorded(out, tmp_path / "records", view="layout")
    (out / "spec" / "cmfb_loop" / "tt" / "loop_code7_peak_i.txt").unlink()
    with pytest.raises(record.RecordError, match="loop_code7_peak_i.txt"):
        _recorded(out, tmp_path / "records")
    assert not list((tmp_path / "records").iterdir())


def test_the_command_line_refuses_an_unknown_view(tmp_path, capsys):
    out = signoff_outputs.signoff_folder(tmp_path / "out")
    with pytest.raises(SystemExit):
        record.main(["--run", "trial", "--out", str(out), "--view", "extracted", "--command", "x",
                     "--tree", "abc", "--records", str(tmp_path / "records")])
    assert "invalid choice: 'extracted'" in capsys.readouterr().err
    assert not (tmp_path / "records").exists()


def test_the_command_line_fails_on_missing_values(tmp_path):
    out = signoff_outputs.signoff_folder(tmp_path / "out")
    (out / "spec" / "values.csv").unlink()
    with pytest.raises(SystemExit, match="record: .*values.csv is missing"):
        record.main(["--run", "trial", "--out", str(out), "--view", "model", "--command", "x",
                     "--tree", "abc", "--records", str(tmp_path / "records")])


def test_record_refuses_a_bench_folder_without_its_log(tmp_path):
    out = signoff_outputs.signoff_folder(tmp_path / "out")
    (out / "spec" / "mixer" / "ss_cold").mkdir()
    (out / "spec" / "mixer" / "ss_cold" / "mixer.sp").write_text("* deck\n")
    with pytest.raises(record.RecordError, match="ss_cold holds no command.log or post.log"):
        _recorded(out, tmp_path / "records")
