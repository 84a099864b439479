"""Tests of the model's parameter extraction."""

import math

import numpy as np
import pytest

from niara import model

LEVELS = np.linspace(-1.0, 1.0, 257)
COMMUTATION = {"gsw": -8e-3, "vk": 0.26, "sharpness": 6.0, "gsw_slope": 0.15}
LOAD = {"yload": 0.84e-3, "yload_slope": 0.1e-3, "ycross": 0.69e-3, "cross_power": 1.2}
SUPPLY = {"idd0": 4.7e-3, "idd1": 0.66e-3, "idd2": 0.13e-3}


def parameters(**changes):
    return {**COMMUTATION, **LOAD, **SUPPLY, **changes}


def series(**changes):
    return model.fitted_series(parameters(**changes), LEVELS)


def test_shape_is_odd_and_saturates():
    print("shape at the steepness, its sign, and its limits")
    assert model.shape(0.3, 0.3, 4.0) == pytest.approx(2 ** -0.25)
    assert model.shape(-0.3, 0.3, 4.0) == pytest.approx(-(2 ** -0.25))
    assert model.shape(30.0, 0.3, 4.0) == pytest.approx(1, rel=1e-6)
    assert model.shape(1e-3, 0.2, 6.0) == pytest.approx(5e-3, rel=1e-6)


def sweeps(steps=129, test_current=10e-6):
    levels = np.repeat(np.linspace(-1.0, 1.0, steps), 2)
    centres = levels[0::2]
    transconductance, conductance, supply = model.fitted_series(parameters(), centres)
    inputs = np.tile([-2e-3, 2e-3], steps)
    outputs = 0.3 + np.repeat(transconductance / conductance, 2) * inputs
    supplies = np.repeat(supply, 2) + np.tile([-1e-7, 1e-7], steps)
    responses = 0.1 + np.repeat(1 / conductance, 2) * np.tile([-test_current / 2, test_current / 2], steps)
    return (inputs, outputs, levels, supplies), (responses, levels)


def test_lo_levels_reads_each_level():
    print("transconductance, conductance and supply current at each LO level")
    levels, transconductances, conductances, supplies = model.lo_levels(*sweeps())
    expected = model.fitted_series(parameters(), levels)
    assert levels[0] == pytest.approx(-1.0) and levels[-1] == pytest.approx(1.0)
    assert transconductances == pytest.approx(expected[0], rel=1e-9)
    assert conductances == pytest.approx(expected[1], rel=1e-9)
    assert supplies == pytest.approx(expected[2], rel=1e-9)

    # A current step of twice the size doubles the conductance read
    _, _, doubled, _ = model.lo_levels(*sweeps(), test_current=20e-6)
    assert doubled == pytest.approx(2 * conductances)


def test_lo_levels_refuses_bad_sweeps():
    print("lo_levels refuses short, garbled, unequal, falling and one-sided sweeps")
    (inputs, outputs, levels, supplies), (responses, same) = sweeps()
    with pytest.raises(model.ModelError):
        model.lo_levels((inputs[:-1], outputs[:-1], levels[:-1], supplies[:-1]), (responses[:-1], same[:-1]))
    with pytest.raises(model.ModelError):
        model.lo_levels((inputs[::-1], outputs, levels, supplies), (responses, same))
    with pytest.raises(model.ModelError):
        model.lo_levels((inputs, outputs, levels, supplies), (responses, same + 0.01))
    with pytest.raises(model.ModelError):
        model.lo_levels((inputs, np.where(levels > 0.2, np.nan, outputs), levels, supplies), (responses, same))
    with pytest.raises(model.ModelError):
        model.lo_levels((inputs, outputs, np.abs(levels), supplies), (responses, np.abs(levels)))
    with pytest.raises(model.ModelError):
        model.lo_levels((inputs, outputs, levels, supplies), (responses[::-1], same))


def test_cycle_conversion_of_hard_switching():
    print("hard switching into a fixed load converts with 2 / pi of the peak gain")
    levels = np.linspace(-1, 1, 20001)
    conversion = model.cycle_conversion(levels, 8e-3 * np.sign(levels), np.full(len(levels), 1e-3), 0.5)
    assert conversion == pytest.approx(2 / math.pi * 8, rel=2e-3)
    doubled = model.cycle_conversion(levels, 16e-3 * np.sign(levels), np.full(len(levels), 1e-3), 0.5)
    assert doubled == pytest.approx(2 * conversion)


def test_cycle_conversion_averages_the_load():
    print("the load is averaged over the cycle, the transconductance by its fundamental")
    levels = np.linspace(-1, 1, 20001)
    transconductances = 1e-2 * levels
    conductances = 1e-3 * (1 + levels ** 2)

    # Over a cycle of amplitude A the fundamental of 10 mS x level is 10 mS x A, and the mean
    # load 1 mS x (1 + A^2 / 2)
    for amplitude in (0.25, 0.8):
        expected = 1e-2 * amplitude / 2 / (1e-3 * (1 + amplitude ** 2 / 2))
        assert model.cycle_conversion(levels, transconductances, conductances, amplitude) == pytest.approx(expected, rel=1e-4)


def test_cycle_conversion_refuses_bad_input():
    print("cycle_conversion refuses an amplitude past the sweep, a bad load and a garbled point")
    levels = np.linspace(-1, 1, 101)
    with pytest.raises(model.ModelError):
        model.cycle_conversion(levels, levels, np.ones(101), 1.5)
    with pytest.raises(model.ModelError):
        model.cycle_conversion(levels, levels, np.where(levels > 0.5, -1.0, 1.0), 0.9)
    with pytest.raises(model.ModelError):
        model.cycle_conversion(levels, np.where(levels > 0.5, np.nan, levels), np.ones(101), 0.9)


def test_cycle_mean_of_a_square():
    print("the cycle mean of level^2 is A^2 / 2")
    levels = np.linspace(-1, 1, 20001)
    assert model.cycle_mean(levels, levels ** 2, 0.6) == pytest.approx(0.18, rel=1e-4)
    with pytest.raises(model.ModelError):
        model.cycle_mean(levels, levels ** 2, 1.2)


def test_commutation_recovers_its_parameters():
    print("the commutation fit recovers gsw, vk, sharpness and gsw_slope")
    transconductances, _, _ = series()
    found = model.commutation(LEVELS, transconductances)
    assert found["gsw"] == pytest.approx(-8e-3, rel=0.02)
    assert found["vk"] == pytest.approx(0.26, rel=0.03)
    assert found["sharpness"] == pytest.approx(6.0, rel=0.05)
    assert found["gsw_slope"] == pytest.approx(0.15, rel=0.05)

    # A gentler knee is told apart from a sharp one
    gentle, _, _ = series(sharpness=2.0, vk=0.15)
    found = model.commutation(LEVELS, gentle)
    assert found["sharpness"] == pytest.approx(2.0, rel=0.05)
    assert found["vk"] == pytest.approx(0.15, rel=0.03)


def test_commutation_refuses_bad_input():
    print("the commutation fit refuses no signal, a garbled point and a fit at its grid's edge")
    transconductances, _, _ = series()
    with pytest.raises(model.ModelError):
        model.commutation(LEVELS, np.zeros(len(LEVELS)))
    with pytest.raises(model.ModelError):
        model.commutation(LEVELS, np.where(LEVELS > 0.3, np.nan, transconductances))
    with pytest.raises(model.ModelError):
        model.commutation(LEVELS[:5], transconductances[:5])

    # A pair that never saturates drives the steepness to the end of the grid
    with pytest.raises(model.ModelError):
        model.commutation(LEVELS, -8e-3 * LEVELS)


def test_load_over_lo_recovers_its_parameters():
    print("the load fit recovers the peak load, its slope and the crossing share")
    _, conductances, _ = series()
    found = model.load_over_lo(LEVELS, conductances, 0.26, 6.0)
    for name, value in LOAD.items():
        assert found[name] == pytest.approx(value, rel=0.03), name
    with pytest.raises(model.ModelError):
        model.load_over_lo(LEVELS, -conductances, 0.26, 6.0)
    with pytest.raises(model.ModelError):
        model.load_over_lo(LEVELS, np.where(LEVELS < 0, np.nan, conductances), 0.26, 6.0)


def test_supply_over_lo_recovers_its_parameters():
    print("the supply fit recovers idd0, idd1 and idd2")
    _, _, supplies = series()
    found = model.supply_over_lo(LEVELS, supplies, 0.26, 6.0)
    for name, value in SUPPLY.items():
        assert found[name] == pytest.approx(value, rel=1e-6), name
    with pytest.raises(model.ModelError):
        model.supply_over_lo(LEVELS, -supplies, 0.26, 6.0)


def test_check_lo_fit_passes_a_true_fit_and_refuses_a_miss_at_either_end():
    print("check_lo_fit passes the true parameters and refuses a fit off at the weakest or the strongest LO")
    transconductances, conductances, supplies = series()
    rows = model.check_lo_fit(parameters(), LEVELS, transconductances, conductances, supplies)
    assert [row[0] for row in rows] == list(model.CHECK_LO_DBM)
    for _, found, fitted, supply, fitted_supply in rows:
        assert fitted == pytest.approx(found, abs=1e-9)
        assert fitted_supply == pytest.approx(supply, rel=1e-9)

    # The conversion differs most at the weak LO when the steepness moves, at the strong LO when the slope does
    with pytest.raises(model.ModelError, match="-6 dBm"):
        model.check_lo_fit(parameters(vk=0.4), LEVELS, transconductances, conductances, supplies)
    with pytest.raises(model.ModelError, match="6 dBm"):
        model.check_lo_fit(parameters(gsw_slope=0.6), LEVELS, transconductances, conductances, supplies)
    with pytest.raises(model.ModelError):
        model.check_lo_fit(parameters(idd0=5e-3), LEVELS, transconductances, conductances, supplies)


def load_curves(free_terms=(0.88e-3, -3e-5, 6e-4), held_terms=(8e-4, 4e-3, 0.4, 2.0)):
    """Test currents and the IFC voltages of a free and a held load with these terms."""
    conductance, free_cubic, free_fifth = free_terms
    cubic, extra, knee, power = held_terms
    voltage = np.linspace(-1.2, 1.2, 24001)
    free = conductance * voltage + free_cubic * voltage ** 3 + free_fifth * voltage ** 5
    ratio = (voltage ** 2 / knee ** 2) ** power
    held = free + voltage ** 3 * (cubic + extra * ratio / (1 + ratio))
    currents = np.linspace(-1.5e-3, 1.5e-3, 301)
    return currents, np.interp(currents, held, voltage), np.interp(currents, free, voltage)


def test_load_swing_recovers_the_held_and_free_terms():
    print("the swing fit recovers the free load's terms and the held common mode's extra current")
    currents, held, free = load_curves()
    found, conductance = model.load_swing(currents, held, free)
    assert conductance == pytest.approx(0.88e-3, rel=1e-3)
    assert found["cmfb_cubic"] == pytest.approx(8e-4, rel=0.05)
    assert found["load_cubic"] == pytest.approx(-3e-5, abs=1e-5)
    assert found["load_fifth"] == pytest.approx(6e-4, rel=0.1)
    assert found["cmfb_knee"] == pytest.approx(0.4, rel=0.1)
    assert found["cmfb_power"] == pytest.approx(2.0, rel=0.1)
    assert found["cmfb_extra"] == pytest.approx(4e-3, rel=0.15)

    # A cubic twice the size is read as twice the size
    currents, held, free = load_curves(held_terms=(1.6e-3, 4e-3, 0.4, 2.0))
    assert model.load_swing(currents, held, free)[0]["cmfb_cubic"] == pytest.approx(1.6e-3, rel=0.05)


def test_load_swing_refuses_swapped_and_bad_curves():
    print("the swing fit refuses the curves swapped, a falling curve, a garbled point and a short swing")
    currents, held, free = load_curves()
    with pytest.raises(model.ModelError, match="less compressive"):
        model.load_swing(currents, free, held)
    with pytest.raises(model.ModelError):
        model.load_swing(currents, held[::-1], free)
    with pytest.raises(model.ModelError):
        model.load_swing(currents, np.where(currents > 1e-3, np.nan, held), free)
    with pytest.raises(model.ModelError):
        model.load_swing(currents / 20, held / 20, free / 20)


def test_buffer_gain_of_a_follower():
    print("the buffer gain is the small-signal slope from IFC to the pins")
    outputs = np.linspace(-0.6, 0.6, 301)
    assert model.buffer_gain(outputs, 0.84 * outputs - 0.01 * outputs ** 3) == pytest.approx(0.84, rel=1e-3)
    assert model.buffer_gain(outputs, 0.42 * outputs) == pytest.approx(0.42, rel=1e-6)
    with pytest.raises(model.ModelError):
        model.buffer_gain(outputs, -0.84 * outputs)
    with pytest.raises(model.ModelError):
        model.buffer_gain(outputs[::-1], 0.84 * outputs)
    with pytest.raises(model.ModelError):
        model.buffer_gain(outputs, np.where(outputs > 0.3, np.nan, outputs))


def test_rf_shape_reads_the_cubic_of_either_sign():
    print("rf_shape reads a compressing and an expanding RF pair")
    inputs = np.linspace(-0.4, 0.4, 161)
    assert model.rf_shape(inputs, -8e-3 * inputs * (1 - 0.1 * inputs ** 2)) == pytest.approx(0.1, rel=1e-6)
    assert model.rf_shape(inputs, 8e-3 * inputs * (1 + 0.2 * inputs ** 2)) == pytest.approx(-0.2, rel=1e-6)
    with pytest.raises(model.ModelError):
        model.rf_shape(inputs, np.zeros(161))
    with pytest.raises(model.ModelError):
        model.rf_shape(inputs[::-1], inputs)
    with pytest.raises(model.ModelError):
        model.rf_shape(inputs, np.where(inputs > 0.1, np.nan, inputs))


def test_output_resistance_beside_the_load_capacitors():
    print("the pins' resistance is read past their 1 pF loads")
    omega = 2 * math.pi * 20e6
    side = 1 / (1 / 188 + 1j * omega * 1e-12)
    assert model.output_resistance(2 * side) == pytest.approx(188, rel=1e-9)
    assert model.output_resistance(2 * 1 / (1 / 376 + 1j * omega * 1e-12)) == pytest.approx(376, rel=1e-9)
    with pytest.raises(model.ModelError):
        model.output_resistance(-2 * side)
    with pytest.raises(model.ModelError):
        model.output_resistance(0j)
    with pytest.raises(model.ModelError):
        model.output_resistance(complex(float("nan"), 0))


def test_pole_from_two_points():
    print("a single pole from the ratio of two points")

    def ratio(pole):
        return math.sqrt((1 + (100e6 / pole) ** 2) / (1 + (2.44e9 / pole) ** 2))

    assert model.pole(100e6, 2.44e9, ratio(5e9)) == pytest.approx(5e9, rel=1e-6)
    assert model.pole(100e6, 2.44e9, ratio(1.2e9)) == pytest.approx(1.2e9, rel=1e-6)
    for bad in (1.0, 1.2, 0.0, float("nan")):
        with pytest.raises(model.ModelError):
            model.pole(100e6, 2.44e9, bad)


def test_corner_frequency_of_one_pole():
    print("the 3 dB corner of one pole")
    frequencies = np.logspace(6, 10, 81)
    magnitudes = 8 / np.sqrt(1 + (frequencies / 300e6) ** 2)
    assert model.corner_frequency(frequencies, magnitudes) == pytest.approx(300e6, rel=0.01)
    with pytest.raises(model.ModelError):
        model.corner_frequency(frequencies, np.full(81, 8.0))
    with pytest.raises(model.ModelError):
        model.corner_frequency(frequencies, -magnitudes)


def test_port_recovers_resistor_and_capacitor():
    print("a port's resistor and capacitor from its voltage")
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


def test_decks_set_every_parameter():
    print("both model decks hold one .param line and one instance value for each parameter")
    for deck in ("model_mixing", "model_two_tone"):
        text = (model.spice.BENCHES / f"{deck}.sp").read_text()
        for name in model.PARAMETERS:
            assert text.count(f"\n.param {name}=") == 1, (deck, name)
            assert f" {name}={{{name}}}" in text, (deck, name)
