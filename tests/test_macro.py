"""Stimulus levels of the macro fixture and the decks that apply them."""

import math
import re

import pytest

from niara import bench, macro, spice
from niara.macro import side_amplitude

MACRO_DECKS = ["trim", "mixer", "load_currents", "startup", "supply_step"]
STATIC_DECKS = ["cmfb_loop", "noise"]


def parameter(body, name):
    found = re.findall(rf"(?im)^\.param\s+{name}\s*=\s*(.+)$", body)
    assert len(found) == 1, f"{name}: {found}"
    return found[0].strip()


def evaluate(expression, **values):
    """An ngspice brace expression of the decks, evaluated in Python."""
    text = expression.strip("{}").replace("pow(", "math.pow(").replace("sqrt(", "math.sqrt(").replace("floor(", "math.floor(")
    return eval(text, {"math": math}, values)


def pin_levels(body, code, vdd=1.2):
    levels = {}
    for bit, expression in re.findall(r"(?im)^VTRIM(\d)\s+trim\d\s+0\s+(\{.*\})$", body):
        levels[int(bit)] = evaluate(expression, vdd=vdd, code=code)

    # Read pins that ramp with the supply: the dc level, the same level at the end of VDD's ramp,
    # and a start at 0 V with ramp=1 or at the dc level with ramp=0
    for bit, expression, start, ramped in re.findall(
            r"(?im)^VTRIM(\d)\s+trim\d\s+0\s+dc\s+(\{.*?\})\s+pwl\(0 (\{.*?\}) 1e-5 (\{.*\})\)$", body):
        assert expression == ramped, f"trim{bit} ramps to {ramped}, not to its dc level {expression}"
        level = evaluate(expression, vdd=vdd, code=code)
        assert evaluate(start, vdd=vdd, code=code, ramp=1) == 0, f"trim{bit} does not start its ramp at 0 V"
        assert evaluate(start, vdd=vdd, code=code, ramp=0) == pytest.approx(level), f"trim{bit} is not flat with ramp=0"
        levels[int(bit)] = level

    # Read pins strapped to the supply, a controlled source of gain 0 or 1 from vdd
    for bit, expression in re.findall(r"(?im)^ETRIM(\d)\s+trim\d\s+0\s+vdd\s+0\s+(\{.*\})$", body):
        levels[int(bit)] = vdd * evaluate(expression, code=code)
    return levels


def test_startup_sources_ramp_only_for_the_transients():
    _, body = spice.load("startup")
    start, end = re.search(r"(?im)^VDD vdd 0 dc \{vdd\} pwl\(0 (\{.*?\}) 1e-5 (\{.*?\})\)$", body).groups()
    assert evaluate(end, vdd=1.2) == 1.2
    assert evaluate(start, vdd=1.2, ramp=0) == 1.2
    assert evaluate(start, vdd=1.2, ramp=1) == 0

    # Each operating point sees ramp=0, each ramp transient ramp=1
    ramp = 0 if re.search(r"(?im)^\.param code=0 ramp=0$", body) else None
    seen = []
    for line in re.search(r"(?ims)^\.control$(.*?)^\.endc$", body).group(1).splitlines():
        words = line.split()
        if words[:1] == ["alterparam"] and words[1].startswith("ramp="):
            ramp = int(words[1].split("=")[1])
        elif words[:1] in (["op"], ["tran"]):
            seen.append((words[0], ramp))
    assert seen == [("op", 0), ("tran", 1), ("op", 0), ("tran", 1)]


def test_zero_dbm_lo_is_0_447_v_a_side_open_circuit():
    assert side_amplitude(0) == pytest.approx(0.4472, rel=1e-3)


def test_rf_level_scales_with_power():
    assert side_amplitude(-30) == pytest.approx(0.014142, rel=1e-3)
    assert side_amplitude(-24) / side_amplitude(-30) == pytest.approx(10 ** (6 / 20), rel=1e-9)


@pytest.mark.parametrize("deck", MACRO_DECKS + STATIC_DECKS)
def test_trim_pins_follow_the_code(deck):
    _, body = spice.load(deck)
    assert pin_levels(body, 0b1010) == {0: 0, 1: 1.2, 2: 0, 3: 1.2}
    assert pin_levels(body, 0b0101) == {0: 1.2, 1: 0, 2: 1.2, 3: 0}
    assert pin_levels(body, 15) == {bit: 1.2 for bit in range(4)}


def test_mixer_sources_match_the_measurement():
    _, body = spice.load("mixer", rf_dbm=-24)
    rf = evaluate(parameter(body, "rf_side"), rf_dbm=-24)
    lo = evaluate(parameter(body, "lo_side"), lo_dbm=0)
    print(f"rf side {rf:.6g} V, lo side {lo:.6g} V")
    assert rf == pytest.approx(side_amplitude(-24), rel=1e-12)
    assert lo == pytest.approx(side_amplitude(0), rel=1e-12)

    # Check the frequencies, phases, the stop time and the loads against the measurement's constants
    assert re.search(r"(?m)^VRFP rf_sp 0 dc 0 sin\(0 \{rf_side\} 2\.44g 0 0 0\)$", body)
    assert re.search(r"(?m)^VRFN rf_sn 0 dc 0 sin\(0 \{rf_side\} 2\.44g 0 0 180\)$", body)
    assert re.search(r"(?m)^VLOP lo_sp 0 dc 0 sin\(0 \{lo_side\} 2\.42g 0 0 0\)$", body)
    assert re.search(r"(?m)^VLON lo_sn 0 dc 0 sin\(0 \{lo_side\} 2\.42g 0 0 180\)$", body)
    assert (macro.RF_HZ, macro.LO_HZ, macro.STOP_S) == (2.44e9, 2.42e9, 400e-9)
    assert re.search(r"(?m)^tran 2p 400n 0 8p$", body)


@pytest.mark.parametrize("deck", MACRO_DECKS + STATIC_DECKS)
def test_decks_load_the_pins_as_the_tester_does(deck):
    _, body = spice.load(deck)
    assert re.search(rf"(?m)^VTEST itest 0 {macro.ITEST_V:g}$", body)
    assert re.search(rf"(?m)^CIFP if_p 0 {macro.IF_LOAD}$", body)
    assert re.search(rf"(?m)^CIFN if_n 0 {macro.IF_LOAD}$", body)
    if deck in MACRO_DECKS:
        assert re.search(r'(?m)^\.include ".*/circuit/niara_mixer\.spice"$', body)
        assert re.search(r"(?m)^RRFP rf_sp rf_p 50$", body) and re.search(r"(?m)^RLON lo_sn lo_n 50$", body)


def test_static_decks_hold_the_peak_that_the_benches_pass():
    assert bench.LO_PEAK_V == pytest.approx(side_amplitude(0), abs=5e-7)
    assert parameter(spice.load("noise")[1], "lo_offset") == f"{bench.LO_PEAK_V:g}"
    assert parameter(spice.load("cmfb_loop")[1], "lo_offset") == "0"
