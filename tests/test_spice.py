"""Decks from bench/ with their parameters set, run through ngspice"""

import shutil

import pytest

from niara import spice


@pytest.fixture
def bench(tmp_path, monkeypatch):
    """A bench folder, a corner header and an empty cell file, as signoff gives a command bench."""
    decks = tmp_path / "bench"
    decks.mkdir()
    (tmp_path / "circuit").mkdir()
    (tmp_path / "circuit" / "divider.spice").write_text(".subckt divider top out\nR1 top out 1k\n.ends divider\n")
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n.param vdd=1.2\n")
    cells = tmp_path / "cells.spice"
    cells.write_text("* no cells\n")
    monkeypatch.setattr(spice, "BENCHES", decks)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    return decks


DIVIDER = """* divider with a bottom resistor of ratio kilohms

.param ratio=1

.include ../circuit/divider.spice

VDD top 0 {vdd}
XTOP top out divider
RBOTTOM out 0 {1k*ratio}

.control
op
print v(out)
wrdata divider_out.txt v(out)
.endc
.end
"""


def test_load_sets_parameters_and_makes_includes_absolute(bench):
    (bench / "divider.sp").write_text(DIVIDER)
    title, body = spice.load("divider", ratio=3)
    print(body)
    assert title == "* divider with a bottom resistor of ratio kilohms"
    assert ".param ratio=3\n" in body and ".param ratio=1" not in body
    assert f'.include "{bench.parent / "circuit" / "divider.spice"}"' in body
    assert not body.rstrip().endswith(".end")


def test_load_refuses_a_parameter_that_is_missing_or_twice(bench):
    (bench / "divider.sp").write_text(DIVIDER)
    with pytest.raises(spice.SimulationError, match="0 .param lines"):
        spice.load("divider", gain=2)
    (bench / "twice.sp").write_text(DIVIDER.replace(".param ratio=1", ".param ratio=1\n.param ratio=2"))
    with pytest.raises(spice.SimulationError, match="2 .param lines"):
        spice.load("twice", ratio=3)


def test_load_refuses_a_missing_deck_include_or_end(bench):
    with pytest.raises(spice.SimulationError, match="missing"):
        spice.load("absent")
    (bench / "open.sp").write_text(DIVIDER.replace(".end\n", ""))
    with pytest.raises(spice.SimulationError, match="does not end"):
        spice.load("open")
    (bench / "lost.sp").write_text(DIVIDER.replace("divider.spice", "lost.spice"))
    with pytest.raises(spice.SimulationError, match="lost.spice"):
        spice.load("lost")


def test_files_take_the_tag_and_others_are_refused():
    body = "wrdata loop_v.txt v(a)\nwrdata loop_i.txt v(a)\n"
    assert spice.renamed(body, "loop", "loop_code7_peak") == "wrdata loop_code7_peak_v.txt v(a)\nwrdata loop_code7_peak_i.txt v(a)\n"
    with pytest.raises(spice.SimulationError, match="other.txt"):
        spice.renamed(body + "wrdata other.txt v(a)\n", "loop", "tag")


def test_run_deck_divides_the_corner_supply(bench):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    (bench / "divider.sp").write_text(DIVIDER)

    # Run the deck as is, then with a ratio of 3 and the supply changed
    assert spice.printed(spice.run_deck("divider"), "v(out)") == pytest.approx(0.6, rel=1e-9)
    log = spice.run_deck("divider", "ratio3", vdd=1.0, ratio=3)
    print(log)
    assert spice.printed(log, "v(out)") == pytest.approx(0.75, rel=1e-9)
    _, (written,) = spice.table(bench.parent / "run" / "ratio3_out.txt", 1)
    assert written[0] == pytest.approx(0.75, rel=1e-9)
    assert ".param vdd=1\n" in (bench.parent / "run" / "ratio3.sp").read_text()


def test_run_deck_fails_on_an_ngspice_error(bench):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    (bench / "broken.sp").write_text(DIVIDER.replace("{1k*ratio}", "{1k*nothing}").replace("divider_out", "broken_out"))
    with pytest.raises(spice.SimulationError, match="ngspice failed"):
        spice.run_deck("broken")


def test_figures_reads_every_printed_line_and_keeps_the_last():
    log = "# picked code 7\ncode = 7\ngain_db = 11.47\n  gain_db = 11.5\nnote: gain_db = 3\n"
    assert spice.figures(log, "mixer") == {"code": 7, "gain_db": 11.5}


@pytest.mark.parametrize("log", ["gain_db = 11.4x\n", "gain_db = nan\n", "gain_db = inf\n"])
def test_figures_refuses_a_garbled_value(log):
    with pytest.raises(spice.SimulationError):
        spice.figures(log, "mixer")
