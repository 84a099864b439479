"""Tests of the model's parameter extraction."""

import math

import numpy as np
import pytest

from niara import model

HALF = model.LO_POINTS // 2 + 1
ANGLES = 2 * math.pi * np.arange(HALF) / model.LO_POINTS


def tanh_points(peak, steepness, amplitude=0.447):
    levels = amplitude * np.cos(ANGLES)
    return levels, peak * np.tanh(levels / steepness)


def test_lo_cycle_recovers_a_tanh_commutation():
    levels, gains = tanh_points(-8.0, 0.05)
    peak, steepness, conversion = model.lo_cycle(levels, gains, np.full(HALF, 500.0))
    assert peak == pytest.approx(-8.0, rel=0.01)
    assert steepness == pytest.approx(0.05, rel=0.02)

    # Hard switching gives 2 / pi of the peak gain, less the sampling of 32 points
    assert conversion == pytest.approx(2 / math.pi * 8.0, rel=0.03)


def test_lo_cycle_conversion_is_half_the_fundamental_at_a_fixed_load():
    levels, gains = tanh_points(4.0, 0.2)
    cycle = np.concatenate([gains, gains[-2:0:-1]])
    cosine = np.cos(2 * math.pi * np.arange(model.LO_POINTS) / model.LO_POINTS)
    _, _, conversion = model.lo_cycle(levels, gains, np.full(HALF, 300.0))
    assert conversion == pytest.approx(np.mean(cycle * cosine), rel=1e-9)


def test_lo_cycle_averages_the_load_over_the_cycle():
    # A transconductance of 20 mS x sign(LO) into 500 ohm at the peak half and 250 ohm at the
    # crossing half: the mean conductance is 3 mS, so the gain is (2 / pi) 20 mS / 3 mS
    levels = 0.447 * np.cos(ANGLES)
    near_peak = np.abs(np.cos(ANGLES)) > math.cos(math.pi / 4) + 1e-9
    transimpedances = np.where(near_peak, 500.0, 250.0)
    gains = 0.02 * np.sign(levels) * transimpedances
    gains[np.abs(levels) < 1e-12] = 0.0
    _, _, conversion = model.lo_cycle(levels, gains, transimpedances)
    cosine = np.cos(2 * math.pi * np.arange(model.LO_POINTS) / model.LO_POINTS)
    cycle = 0.02 * np.sign(np.concatenate([levels, levels[-2:0:-1]]))
    resistance = np.concatenate([transimpedances, transimpedances[-2:0:-1]])
    expected = np.mean(cycle * cosine) / np.mean(1 / resistance)
    assert conversion == pytest.approx(expected, rel=1e-9)
    assert conversion < np.mean(np.concatenate([gains, gains[-2:0:-1]]) * cosine)


def test_lo_cycle_refuses_bad_points():
    levels, gains = tanh_points(-8.0, 0.05)
    load = np.full(HALF, 500.0)
    with pytest.raises(model.ModelError):
        model.lo_cycle(levels[:-1], gains[:-1], load[:-1])
    with pytest.raises(model.ModelError):
        model.lo_cycle(levels, np.where(np.arange(HALF) == 3, np.nan, gains), load)
    with pytest.raises(model.ModelError):
        model.lo_cycle(levels[::-1], gains[::-1], load)
    with pytest.raises(model.ModelError):
        model.lo_cycle(levels, np.zeros(HALF), load)
    with pytest.raises(model.ModelError):
        model.lo_cycle(levels, gains, -load)


def test_compression_point_of_a_cubic():
    # y = x - x^3 compresses by 1 dB at an amplitude of sqrt(0.145 x 4 / 3) = 0.44
    inputs = np.linspace(-1, 1, 801)
    expected = math.sqrt(4 / 3 * (1 - 10 ** (-1 / 20)))
    assert model.compression_point(inputs, inputs - inputs ** 3) == pytest.approx(expected, rel=0.01)
    assert model.compression_point(inputs, -3 * (inputs - inputs ** 3)) == pytest.approx(expected, rel=0.01)


def test_saturation_voltage_is_referred_to_the_output():
    inputs = np.linspace(-0.4, 0.4, 161)
    assert model.saturation_voltage(inputs, 0.3 * np.tanh(8 * inputs / 0.3)) == pytest.approx(0.3, rel=0.01)
    assert model.saturation_voltage(inputs, -0.3 * np.tanh(4 * inputs / 0.3)) == pytest.approx(0.3, rel=0.01)
    assert model.saturation_voltage(inputs, 0.6 * np.tanh(8 * inputs / 0.6)) == pytest.approx(0.6, rel=0.01)


def test_compression_point_refuses_bad_curves():
    inputs = np.linspace(-0.4, 0.4, 161)
    with pytest.raises(model.ModelError):
        model.compression_point(inputs, 3 * inputs)
    with pytest.raises(model.ModelError):
        model.compression_point(inputs[::-1], np.tanh(inputs))
    with pytest.raises(model.ModelError):
        model.compression_point(np.linspace(0, 0.4, 81), np.tanh(np.linspace(0, 0.4, 81)))
    with pytest.raises(model.ModelError):
        model.compression_point(inputs, np.where(inputs > 0.1, np.nan, inputs))


def test_pole_from_two_points():
    def ratio(pole):
        return math.sqrt((1 + (100e6 / pole) ** 2) / (1 + (2.44e9 / pole) ** 2))

    assert model.pole(100e6, 2.44e9, ratio(5e9)) == pytest.approx(5e9, rel=1e-6)
    assert model.pole(100e6, 2.44e9, ratio(1.2e9)) == pytest.approx(1.2e9, rel=1e-6)
    for bad in (1.0, 1.2, 0.0, float("nan")):
        with pytest.raises(model.ModelError):
            model.pole(100e6, 2.44e9, bad)


def test_corner_frequency_of_one_pole():
    frequencies = np.logspace(6, 10, 81)
    magnitudes = 8 / np.sqrt(1 + (frequencies / 300e6) ** 2)
    assert model.corner_frequency(frequencies, magnitudes) == pytest.approx(300e6, rel=0.01)
    with pytest.raises(model.ModelError):
        model.corner_frequency(frequencies, np.full(81, 8.0))
    with pytest.raises(model.ModelError):
        model.corner_frequency(frequencies, -magnitudes)


def test_port_recovers_resistor_and_capacitor():
    omega = 2 * math.pi * 2.44e9
    impedance = 1 / (1 / 50 + 1j * omega * 150e-15)
    voltage = impedance / (impedance + 50)
    resistance, capacitance = model.port(voltage, 2.44e9)
    assert resistance == pytest.approx(50, rel=1e-9)
    assert capacitance == pytest.approx(150e-15, rel=1e-9)
    with pytest.raises(model.ModelError):
        model.port(voltage.conjugate(), 2.44e9)
    with pytest.raises(model.ModelError):
        model.port(0j, 2.44e9)


def sweeps(peak=0.447, steps=33, gain=lambda level: -8 * np.tanh(level / 0.25), load=lambda level: 950 - 400 * np.exp(-(level / 0.15) ** 2)):
    levels = np.repeat(np.linspace(-peak, peak, steps), 2)
    inputs = np.tile([-2e-3, 2e-3], steps)
    outputs = 0.3 + gain(levels) * inputs
    responses = 0.1 + load(levels) * np.tile([-5e-6, 5e-6], steps)
    return (inputs, outputs, levels), (responses, levels)


def test_lo_points_reads_gain_and_load_at_each_level():
    levels, gains, loads = model.lo_points(*sweeps(steps=401))
    assert levels[0] == pytest.approx(0.447) and levels[-1] == pytest.approx(-0.447)
    assert levels[HALF // 2] == pytest.approx(0, abs=1e-12)
    assert gains == pytest.approx(-8 * np.tanh(levels / 0.25), abs=2e-3)
    assert loads == pytest.approx(950 - 400 * np.exp(-(levels / 0.15) ** 2), rel=1e-3)

    # A current step of twice the size halves the transimpedance
    _, _, halved = model.lo_points(*sweeps(steps=401), test_current=20e-6)
    assert halved == pytest.approx(loads / 2)


def test_lo_points_refuses_bad_sweeps():
    gain_sweep, load_sweep = sweeps()
    inputs, outputs, levels = gain_sweep
    with pytest.raises(model.ModelError):
        model.lo_points((inputs[:-1], outputs[:-1], levels[:-1]), (load_sweep[0][:-1], load_sweep[1][:-1]))
    with pytest.raises(model.ModelError):
        model.lo_points((inputs[::-1], outputs, levels), load_sweep)
    with pytest.raises(model.ModelError):
        model.lo_points(gain_sweep, (load_sweep[0], load_sweep[1] + 0.01))
    with pytest.raises(model.ModelError):
        model.lo_points((inputs, np.where(levels > 0.2, np.nan, outputs), levels), load_sweep)
    with pytest.raises(model.ModelError):
        model.lo_points((inputs, outputs, np.abs(levels)), (load_sweep[0], np.abs(levels)))
