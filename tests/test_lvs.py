"""Kit LVS wrapper: schematic conversion and outcome reading."""

import pytest

from tools.lvs import LvsError, cdl, outcome, run

SCHEMATIC = """* part
.subckt part VDD VSS A B
xM1 B A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 ; gm/ID 12
xR1 A B VSS rppd w=4u l=11.5u b=0
xC1 A VSS cap_cmim w=22u l=22u
xSUB VDD VSS A other_block
.ends part
"""

PASSED = "25-Dec-2026 | INFO | | Outcome          | Comparison mode: PASS (netlists match).    |\n"
FAILED = "25-Dec-2026 | INFO | | Outcome          | Comparison mode: FAIL (netlists do not match).    |\n"


def test_cdl_puts_kit_devices_under_their_letters():
    lines = cdl([SCHEMATIC]).splitlines()
    assert "MxM1 B A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2" in lines
    assert "RxR1 A B VSS rppd w=4u l=11.5u b=0" in lines
    assert "CxC1 A VSS cap_cmim w=22u l=22u" in lines
    assert "xSUB VDD VSS A other_block" in lines
    assert not any(";" in line for line in lines)


def test_cdl_refuses_a_line_with_two_models():
    with pytest.raises(LvsError):
        cdl(["xM1 B A sg13_lv_nmos sg13_lv_pmos w=1u\n"])


@pytest.mark.parametrize("log, matched", [(PASSED, True), (FAILED, False), (FAILED + PASSED, True), (PASSED + FAILED, False)])
def test_outcome_reads_the_last_outcome_line(log, matched):
    assert outcome("start\n" + log + "end\n") is matched


@pytest.mark.parametrize("log", ["", "LVS done\n", "| Outcome | Comparison mode: UNKNOWN |\n"])
def test_outcome_refuses_a_log_without_a_verdict(log):
    with pytest.raises(LvsError):
        outcome(log)


def test_run_refuses_a_missing_layout(tmp_path):
    with pytest.raises(LvsError):
        run(tmp_path / "missing.gds", tmp_path / "lvs")


def test_run_refuses_a_cell_without_a_known_schematic(tmp_path):
    layout = tmp_path / "unknown_cell.gds"
    layout.write_bytes(b"")
    with pytest.raises(LvsError, match="no schematic"):
        run(layout, tmp_path / "lvs")


def test_cdl_names_the_cell_in_its_header():
    assert cdl([SCHEMATIC], "niara_rfterm").splitlines()[0].startswith("* niara_rfterm ")
