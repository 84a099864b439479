"""Two-tone records from the iip3 runs"""

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RUNS = Path(__file__).parent / "cases" / "iip3_runs"


def tool():
    spec = importlib.util.spec_from_file_location("iip3_records", ROOT / "tools" / "iip3_records.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_one_corner_alone_writes_its_levels_and_names_what_was_run(tmp_path, monkeypatch):
    module = tool()
    monkeypatch.setattr(module, "tree_of", lambda root: "abc1234")
    target = tmp_path / "iip3.csv"
    print("iip3_records: tt alone from the case runs")
    module.main([str(RUNS), str(target), "--corners", "tt"])
    lines = target.read_text().splitlines()
    assert lines[0].startswith("# made by the steps of make iip3 at tt alone (signoff sim linearity/niara_mixer.toml iip3), "
                               "extracted core, tree abc1234, ")
    assert lines[1] == module.HEADER
    assert lines[2:] == ["tt,-34.0,-22.98,-76.80,-76.54,3.94,3.187,7", "tt,-30.0,-19.00,-68.42,-68.09,3.94,3.187,7"]


def test_the_tree_of_the_runs_may_be_given(tmp_path):
    target = tmp_path / "iip3.csv"
    tool().main([str(RUNS), str(target), "--corners", "tt", "--tree", "def5678"])
    assert ", tree def5678, " in target.read_text().splitlines()[0]


def test_the_corners_not_run_fail_the_whole_record(tmp_path, monkeypatch):
    module = tool()
    monkeypatch.setattr(module, "tree_of", lambda root: "abc1234")
    target = tmp_path / "iip3.csv"
    with pytest.raises(SystemExit) as stopped:
        module.main([str(RUNS), str(target)])
    assert stopped.value.code == 1
    assert target.read_text().startswith("# made by make iip3 ")


@pytest.mark.parametrize("corners", ["nokit", "tt,tt", ""])
def test_unknown_or_repeated_corners_are_refused(tmp_path, corners):
    with pytest.raises(SystemExit, match="must name some of"):
        tool().main([str(RUNS), str(tmp_path / "iip3.csv"), "--corners", corners])


def test_a_garbled_figure_is_refused(tmp_path):
    runs = tmp_path / "runs"
    shutil.copytree(RUNS, runs)
    log = runs / "tt" / "spec" / "iip3" / "tt" / "command.log"
    log.write_text(log.read_text().replace("iip3_dbm = 3.93545", "iip3_dbm = 3.9x"))
    with pytest.raises(SystemExit, match="unparsed line"):
        tool().main([str(runs), str(tmp_path / "iip3.csv"), "--corners", "tt"])
