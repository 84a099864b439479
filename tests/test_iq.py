"""Quadrature-pair figures and return loss."""

import cmath
import math

import numpy as np
import pytest

from niara.iq import CEILING_DB, image_rejection_db, input_impedance, path_figures, return_loss_db, wrap_degrees
from niara.measure import MeasureError

RF_HZ = 2.44e9
LO_HZ = 2.42e9
IF_HZ = 20e6
START, STOP = 300e-9, 400e-9


def uneven_time(stop, count=400000, seed=5):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, count)
    return np.concatenate([[0.0], np.cumsum(steps) / np.sum(steps) * stop])


TIME = uneven_time(400e-9)


def pair(gain=4.0, imbalance_db=0.0, phase_error_deg=0.0, offsets=(0.0, 0.0), amplitude=0.01, phase=0.4):
    """(if_i, if_q, rf) of a pair whose Q output leads by 90 degrees plus the phase error."""
    rf = amplitude * np.cos(2 * math.pi * RF_HZ * TIME + phase)
    feedthrough = 0.005 * np.cos(2 * math.pi * LO_HZ * TIME)
    if_i = gain * amplitude * np.cos(2 * math.pi * IF_HZ * TIME + phase) + offsets[0] + feedthrough
    lead = phase + math.radians(90 + phase_error_deg)
    if_q = gain * 10 ** (imbalance_db / 20) * amplitude * np.cos(2 * math.pi * IF_HZ * TIME + lead) + offsets[1] + feedthrough
    return if_i, if_q, rf


def irr_formula(imbalance_db, phase_error_deg):
    g = 10 ** (imbalance_db / 20)
    c = math.cos(math.radians(phase_error_deg))
    return 10 * math.log10((1 + 2 * g * c + g ** 2) / (1 - 2 * g * c + g ** 2))


def test_image_rejection_known_answers():
    # the small-angle form 4 / (eps^2 + phi^2) would give 29.8 dB for the first pair
    for imbalance, phase_error, rounded in ((0.5, 1.5, 30.00), (0.5, 0.0, 30.82), (0.0, 1.5, 37.66)):
        for sign_a, sign_b in ((1, 1), (-1, 1), (1, -1)):
            found = image_rejection_db(10 ** (sign_a * imbalance / 20), sign_b * phase_error)
            assert found == pytest.approx(irr_formula(imbalance, phase_error), abs=1e-9)
            assert found == pytest.approx(rounded, abs=0.005)
    print("image rejection: 30.00, 30.82 and 37.66 dB")


@pytest.mark.parametrize("ratio, phase_error", [(0.0, 1.5), (-1.0, 1.5), (math.nan, 1.5), (1.0, math.inf), (1.0, 180.0)])
def test_image_rejection_refuses_an_unbounded_or_garbled_pair(ratio, phase_error):
    with pytest.raises(MeasureError):
        image_rejection_db(ratio, phase_error)


def test_wrap_degrees():
    assert [wrap_degrees(angle) for angle in (0.0, 90.0, 190.0, -180.0, 180.0, -190.0, 540.0)] == \
        pytest.approx([0.0, 90.0, -170.0, 180.0, 180.0, 170.0, 180.0])


def test_gains_and_offsets_known_answer():
    if_i, if_q, rf = pair(gain=4.0, imbalance_db=0.5, phase_error_deg=1.5, offsets=(0.003, -0.002))
    figures = path_figures(TIME, if_i, if_q, rf, START, STOP, IF_HZ, RF_HZ)
    print(", ".join(f"{name} {value:.4f}" for name, value in figures.items()))
    assert figures["gain_i_db"] == pytest.approx(20 * math.log10(4), abs=2e-3)
    assert figures["gain_q_db"] == pytest.approx(20 * math.log10(4) + 0.5, abs=2e-3)
    assert figures["offset_i_v"] == pytest.approx(0.003, abs=2e-6)
    assert figures["offset_q_v"] == pytest.approx(-0.002, abs=2e-6)


@pytest.mark.parametrize("imbalance", [0.5, -0.5])
@pytest.mark.parametrize("phase_error", [1.5, -1.5])
def test_imbalance_and_phase_error_keep_their_signs(imbalance, phase_error):
    if_i, if_q, rf = pair(imbalance_db=imbalance, phase_error_deg=phase_error)
    figures = path_figures(TIME, if_i, if_q, rf, START, STOP, IF_HZ, RF_HZ)
    assert figures["imbalance_db"] == pytest.approx(imbalance, abs=1e-4)
    assert figures["imbalance_db"] == pytest.approx(figures["gain_q_db"] - figures["gain_i_db"], abs=1e-9)
    assert figures["phase_error_deg"] == pytest.approx(phase_error, abs=1e-3)
    assert figures["image_rejection_db"] == pytest.approx(irr_formula(imbalance, phase_error), abs=0.01)

    # Exchange I and Q
    exchanged = path_figures(TIME, if_q, if_i, rf, START, STOP, IF_HZ, RF_HZ)
    assert exchanged["imbalance_db"] == pytest.approx(-imbalance, abs=1e-4)
    assert exchanged["phase_error_deg"] == pytest.approx(wrap_degrees(-180 - phase_error), abs=1e-3)
    assert exchanged["image_rejection_db"] == pytest.approx(-figures["image_rejection_db"], abs=0.01)


def test_exchanged_pair_without_phase_error_reads_180_degrees():
    if_i, if_q, rf = pair(imbalance_db=0.5)
    exchanged = path_figures(TIME, if_q, if_i, rf, START, STOP, IF_HZ, RF_HZ)
    assert abs(exchanged["phase_error_deg"]) == pytest.approx(180, abs=1e-3)
    assert exchanged["image_rejection_db"] == pytest.approx(-30.82, abs=0.01)


@pytest.mark.parametrize("lag_deg", [1.5, -1.5])
def test_phase_error_of_mixer_products(lag_deg):
    # the Q LO lags by 90 degrees plus lag_deg, and the sum products fall on whole periods of the window
    rf = 0.01 * np.cos(2 * math.pi * RF_HZ * TIME + 0.4)
    lo_i = np.cos(2 * math.pi * LO_HZ * TIME)
    lo_q = np.cos(2 * math.pi * LO_HZ * TIME - math.radians(90 + lag_deg))
    figures = path_figures(TIME, 8 * rf * lo_i, 8 * 1.02 * rf * lo_q, rf, START, STOP, IF_HZ, RF_HZ)
    print(f"Q LO lag 90 {lag_deg:+} deg: phase error {figures['phase_error_deg']:.4f} deg")
    assert figures["phase_error_deg"] == pytest.approx(lag_deg, abs=1e-3)
    assert figures["gain_i_db"] == pytest.approx(20 * math.log10(4), abs=2e-3)
    assert figures["imbalance_db"] == pytest.approx(20 * math.log10(1.02), abs=1e-4)


def test_a_pair_without_error_reads_the_ceiling():
    assert image_rejection_db(1.0, 0.0) == CEILING_DB
    assert image_rejection_db(1.0 + 1e-9, 1e-7) == CEILING_DB
    assert path_figures(TIME, *pair(), START, STOP, IF_HZ, RF_HZ)["image_rejection_db"] == CEILING_DB


@pytest.mark.parametrize("wave", ["if_i", "if_q", "rf"])
@pytest.mark.parametrize("garble", ["none", "empty", "short", "nan", "text", "part_period"])
def test_path_figures_refuse_garbled_input(wave, garble):
    waves = dict(zip(("if_i", "if_q", "rf"), pair(imbalance_db=0.5, phase_error_deg=1.5)))
    start = START
    if garble == "none":
        waves[wave] = None
    elif garble == "empty":
        waves[wave] = []
    elif garble == "short":
        waves[wave] = waves[wave][:-1]
    elif garble == "nan":
        waves[wave] = waves[wave].copy()
        waves[wave][-100] = math.nan
    elif garble == "text":
        waves[wave] = "garbled"
    else:
        start = 325e-9
    with pytest.raises(MeasureError):
        path_figures(TIME, waves["if_i"], waves["if_q"], waves["rf"], start, STOP, IF_HZ, RF_HZ)


def port(load, capacitance=0.0, swapped=False, amplitude=0.02):
    """(v_p, v_n, i_p, i_n) of a differential load with a capacitance from each pin to ground."""
    omega = 2 * math.pi * RF_HZ
    differential = amplitude * np.cos(omega * TIME + 0.7)
    common = 0.55 + 0.004 * np.cos(omega * TIME - 0.2)
    slope_differential = -amplitude * omega * np.sin(omega * TIME + 0.7)
    slope_common = -0.004 * omega * np.sin(omega * TIME - 0.2)
    v_p, v_n = common + differential / 2, common - differential / 2
    i_p = differential / load + capacitance * (slope_common + slope_differential / 2)
    i_n = -differential / load + capacitance * (slope_common - slope_differential / 2)
    return (v_p, v_n, i_n, i_p) if swapped else (v_p, v_n, i_p, i_n)


@pytest.mark.parametrize("load, expected, rounded", [(50.0, 20 * math.log10(3), 9.54), (150.0, 20 * math.log10(5), 13.98)])
def test_return_loss_of_resistive_loads(load, expected, rounded):
    found = return_loss_db(TIME, *port(load), START, STOP, RF_HZ)
    assert found == pytest.approx(expected, abs=1e-3)
    assert found == pytest.approx(rounded, abs=0.005)
    assert input_impedance(TIME, *port(load), START, STOP, RF_HZ) == pytest.approx(load, rel=1e-4)


def test_return_loss_with_the_gate_capacitance():
    # 340 fF per side is 170 fF across the port
    impedance = 1 / (1 / 100 + 2j * math.pi * RF_HZ * 170e-15)
    expected = -20 * math.log10(abs((impedance - 100) / (impedance + 100)))
    found = input_impedance(TIME, *port(100.0, 340e-15), START, STOP, RF_HZ)
    loss = return_loss_db(TIME, *port(100.0, 340e-15), START, STOP, RF_HZ)
    print(f"100 ohm and 340 fF per side: Zin {found:.4f} ohm, return loss {loss:.3f} dB")
    assert abs(found - impedance) < 1e-3 * abs(impedance)
    assert cmath.phase(found) < 0
    assert loss == pytest.approx(expected, abs=2e-3)
    assert loss == pytest.approx(17.77, abs=0.01)


def test_return_loss_refuses_a_perfect_match():
    with pytest.raises(MeasureError):
        return_loss_db(TIME, *port(100.0), START, STOP, RF_HZ)


@pytest.mark.parametrize("load", [50.0, 100.0, 150.0])
def test_return_loss_refuses_currents_out_of_the_pins(load):
    assert input_impedance(TIME, *port(load, swapped=True), START, STOP, RF_HZ) == pytest.approx(-load, rel=1e-4)
    with pytest.raises(MeasureError):
        return_loss_db(TIME, *port(load, swapped=True), START, STOP, RF_HZ)


@pytest.mark.parametrize("garble", ["none", "short", "nan", "part_period", "z0"])
def test_return_loss_refuses_garbled_input(garble):
    v_p, v_n, i_p, i_n = port(50.0)
    stop, z0 = STOP, 100.0
    if garble == "none":
        i_n = None
    elif garble == "short":
        v_n = v_n[1:]
    elif garble == "nan":
        i_p = i_p.copy()
        i_p[-10] = math.nan
    elif garble == "part_period":
        stop = 399.9e-9
    else:
        z0 = 0.0
    with pytest.raises(MeasureError):
        return_loss_db(TIME, v_p, v_n, i_p, i_n, START, stop, RF_HZ, z0)
