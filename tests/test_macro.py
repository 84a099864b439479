"""Stimulus levels of the macro fixture."""

import pytest

from niara.macro import macro, side_amplitude, trim_pins


def test_zero_dbm_lo_is_0_447_v_a_side_open_circuit():
    assert side_amplitude(0) == pytest.approx(0.4472, rel=1e-3)


def test_rf_level_scales_with_power():
    assert side_amplitude(-30) == pytest.approx(0.014142, rel=1e-3)
    assert side_amplitude(-24) / side_amplitude(-30) == pytest.approx(10 ** (6 / 20), rel=1e-9)


def test_trim_pins_follow_the_code():
    lines = trim_pins(0b1010).split("\n")
    assert lines == ["VTRIM0 trim0 0 0", "VTRIM1 trim1 0 {vdd}", "VTRIM2 trim2 0 0", "VTRIM3 trim3 0 {vdd}"]


def test_sources_in_antiphase():
    text = macro(6, rf_dbm=-30, lo_dbm=0)
    assert "sin(0 0.0141421 2.44e+09 0 0 0)" in text and "sin(0 0.0141421 2.44e+09 0 0 180)" in text
    assert "sin(0 0.447214 2.42e+09 0 0 180)" in text
