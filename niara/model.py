"""Verilog-A model parameters and benches."""

import math
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import bench, iip3, macro, measure, spice
from .bench import progress, say

TEST_CURRENT_A = 10e-6
RF_LOW_HZ = 100e6
# The static LO sweep reaches a little past the +6 dBm peak, so that the fit covers it
LO_REACH_DBM = 7.0
ANGLES = 256

# LO levels at which the fitted commutation and load must give the tabulated conversion
CHECK_LO_DBM = (-6.0, 0.0, 6.0)
FIT_TOLERANCE_DB = 0.25
SUPPLY_TOLERANCE = 0.01

# Fit grids
STEEPNESS_GRID_V = np.geomspace(0.02, 1.0, 120)
SHARPNESS_GRID = np.linspace(1.0, 16.0, 61)
CROSS_POWER_GRID = np.linspace(0.25, 6.0, 116)
KNEE_GRID_V = np.linspace(0.1, 1.0, 91)
KNEE_POWER_GRID = np.linspace(1.0, 8.0, 141)

# IFC swings of the load fits: the small-signal range, and the reach of the whole curve
SMALL_SWING_V = 0.15
LOAD_SWING_V = 0.6
SMALLEST_SWING_V = 0.05
RF_REACH_V = 0.4

# Model parameters in the order of the decks' .param lines
PARAMETERS = ("rterm_rf", "cin_rf", "rterm_lo", "cin_lo", "fp_rf", "rf_cubic",
              "gsw", "vk", "sharpness", "gsw_slope",
              "yload", "yload_slope", "ycross", "cross_power", "cif",
              "load_cubic", "load_fifth", "cmfb_cubic", "cmfb_extra", "cmfb_knee", "cmfb_power", "fp_cmfb",
              "gbuf", "rout", "voff", "vcm", "idd0", "idd1", "idd2")


class ModelError(Exception):
    pass


def _series(name, *series):
    """The series as equal 1-D float arrays of finite values."""
    arrays = [np.asarray(values, dtype=float) for values in series]
    if any(values.ndim != 1 for values in arrays) or len({len(values) for values in arrays}) != 1:
        raise ModelError(f"{name}: the series must be 1-D and of equal length")
    if not all(np.all(np.isfinite(values)) for values in arrays):
        raise ModelError(f"{name}: a point is not a number")
    return arrays


def shape(levels, vk, sharpness):
    """The model's commutation at these LO levels: x / (1 + |x|^n)^(1/n) of x = level / vk."""
    scaled = np.asarray(levels, dtype=float) / vk
    return scaled / (1 + np.abs(scaled) ** sharpness) ** (1 / sharpness)


def lo_levels(gain_sweep, transimpedance_sweep, test_current=TEST_CURRENT_A):
    """(levels, transconductances, conductances, supplies) at each LO level of the two static sweeps.

    gain_sweep holds (input, output, level, supply) and transimpedance_sweep (output, level) of DC
    sweeps that take two steps, of the RF and of the test current, at each LO level in turn.
    The transconductance is the static gain over the transimpedance, the current that the
    commutated RF pair drives into the IF load.
    """
    inputs, outputs, levels, supplies = _series("lo_levels", *gain_sweep)
    responses, response_levels = _series("lo_levels", *transimpedance_sweep)
    if len(responses) != len(levels) or len(levels) < 8 or len(levels) % 2:
        raise ModelError("lo_levels: the two sweeps must hold the same even number of steps, 8 or more")
    if not np.allclose(levels, response_levels, rtol=1e-6, atol=1e-6):
        raise ModelError("lo_levels: the two sweeps do not step the same LO levels")
    steps = inputs[1::2] - inputs[0::2]
    if np.any(steps <= 0) or not test_current > 0:
        raise ModelError("lo_levels: each RF and current step must rise")
    transimpedances = (responses[1::2] - responses[0::2]) / test_current
    if np.any(transimpedances <= 0):
        raise ModelError("lo_levels: a transimpedance is not positive")
    centres = (levels[1::2] + levels[0::2]) / 2
    if np.any(np.diff(centres) <= 0):
        raise ModelError("lo_levels: the LO levels must rise through the sweep")
    if not min(centres[-1], -centres[0]) > 0:
        raise ModelError("lo_levels: the LO sweep must span both signs")
    gains = (outputs[1::2] - outputs[0::2]) / steps
    return centres, gains / transimpedances, 1 / transimpedances, (supplies[1::2] + supplies[0::2]) / 2


def _over_cycle(levels, values, amplitude):
    """The series at ANGLES points of one LO cycle of this amplitude, and the cosines there."""
    levels = np.asarray(levels, dtype=float)
    if not 0 < amplitude <= min(levels[-1], -levels[0]) * (1 + 1e-9):
        raise ModelError(f"an LO amplitude of {amplitude:g} V lies outside the sweep")
    angle = 2 * math.pi * (np.arange(ANGLES) + 0.5) / ANGLES
    return np.interp(amplitude * np.cos(angle), levels, values), np.cos(angle)


def cycle_conversion(levels, transconductances, conductances, amplitude):
    """Conversion gain for a sine LO of this amplitude, from the static series over the LO level.

    The IF capacitor holds the IF voltage over an LO cycle, so the conversion gain is half the
    fundamental of the transconductance over the mean conductance of the IF load.
    """
    levels, transconductances, conductances = _series("cycle_conversion", levels, transconductances, conductances)
    if np.any(conductances <= 0):
        raise ModelError("cycle_conversion: a conductance is not positive")
    transconductance, cosine = _over_cycle(levels, transconductances, amplitude)
    conductance, _ = _over_cycle(levels, conductances, amplitude)
    return abs(float(np.mean(transconductance * cosine))) / float(np.mean(conductance))


def cycle_mean(levels, values, amplitude):
    """Mean of a static series over the LO cycle of a sine LO of this amplitude."""
    levels, values = _series("cycle_mean", levels, values)
    sampled, _ = _over_cycle(levels, values, amplitude)
    return float(np.mean(sampled))


def _edge(name, value, grid):
    if value in (grid[0], grid[-1]):
        raise ModelError(f"{name}: the fit ends at the edge of its range, {value:g}")


def commutation(levels, transconductances):
    """gsw, vk, sharpness and gsw_slope of gsw x c (1 + gsw_slope x level x c), c = shape(level).

    The last factor is the RF pair's gain with the drain headroom that a rising LO gives it.
    """
    levels, transconductances = _series("commutation", levels, transconductances)
    if len(levels) < 8 or not np.any(transconductances):
        raise ModelError("commutation: 8 levels or more with a transconductance are needed")
    best = None
    for vk in STEEPNESS_GRID_V:
        for sharpness in SHARPNESS_GRID:
            commutated = shape(levels, vk, sharpness)
            basis = np.stack([commutated, commutated * levels * commutated], axis=1)
            coefficients, *_ = np.linalg.lstsq(basis, transconductances, rcond=None)
            error = float(np.sum((basis @ coefficients - transconductances) ** 2))
            if best is None or error < best[0]:
                best = (error, vk, sharpness, coefficients)
    _, vk, sharpness, (gsw, slope) = best
    _edge("commutation", vk, STEEPNESS_GRID_V)
    _edge("commutation", sharpness, SHARPNESS_GRID)
    return {"gsw": float(gsw), "vk": float(vk), "sharpness": float(sharpness), "gsw_slope": float(slope / gsw)}


def _excess(levels, vk, sharpness):
    levels = np.asarray(levels, dtype=float)
    return levels * shape(levels, vk, sharpness)


def load_over_lo(levels, conductances, vk, sharpness):
    """yload, yload_slope, ycross and cross_power of the IF load over the LO level.

    The load is yload + yload_slope x level x c + ycross (1 - c^2)^cross_power: the loads and the
    conducting switches at the peak, and the path through both switches of a pair near the crossing.
    """
    levels, conductances = _series("load_over_lo", levels, conductances)
    if len(levels) < 8 or np.any(conductances <= 0):
        raise ModelError("load_over_lo: 8 levels or more of positive conductance are needed")
    commutated = shape(levels, vk, sharpness)
    excess = _excess(levels, vk, sharpness)
    best = None
    for power in CROSS_POWER_GRID:
        basis = np.stack([np.ones_like(levels), excess, (1 - commutated ** 2) ** power], axis=1)
        coefficients, *_ = np.linalg.lstsq(basis, conductances, rcond=None)
        error = float(np.sum((basis @ coefficients - conductances) ** 2))
        if best is None or error < best[0]:
            best = (error, power, coefficients)
    _, power, (load, slope, cross) = best
    _edge("load_over_lo", power, CROSS_POWER_GRID)
    if not load > 0 or cross < 0:
        raise ModelError(f"load_over_lo: the fit gives a load of {load:g} S and a crossing share of {cross:g} S")
    return {"yload": float(load), "yload_slope": float(slope), "ycross": float(cross), "cross_power": float(power)}


def supply_over_lo(levels, supplies, vk, sharpness):
    """idd0, idd1 and idd2 of the supply current idd0 + idd1 e + idd2 e^2, e = level x c."""
    levels, supplies = _series("supply_over_lo", levels, supplies)
    if len(levels) < 8 or np.any(supplies <= 0):
        raise ModelError("supply_over_lo: 8 levels or more of positive supply current are needed")
    excess = _excess(levels, vk, sharpness)
    basis = np.stack([np.ones_like(levels), excess, excess ** 2], axis=1)
    (constant, linear, square), *_ = np.linalg.lstsq(basis, supplies, rcond=None)
    return {"idd0": float(constant), "idd1": float(linear), "idd2": float(square)}


def fitted_series(parameters, levels):
    """(transconductances, conductances, supplies) of the model's own functions at these LO levels."""
    vk, sharpness = parameters["vk"], parameters["sharpness"]
    commutated = shape(levels, vk, sharpness)
    excess = _excess(levels, vk, sharpness)
    transconductances = parameters["gsw"] * commutated * (1 + parameters["gsw_slope"] * excess)
    conductances = (parameters["yload"] + parameters["yload_slope"] * excess
                    + parameters["ycross"] * np.maximum(1 - commutated ** 2, 0) ** parameters["cross_power"])
    supplies = parameters["idd0"] + parameters["idd1"] * excess + parameters["idd2"] * excess ** 2
    return transconductances, conductances, supplies


def _odd_fit(inputs, outputs, reach, powers):
    chosen = np.abs(inputs) <= reach
    if np.count_nonzero(chosen) < 2 * len(powers) + 1:
        raise ModelError(f"too few points within {reach:g} of zero for a fit")
    basis = np.stack([inputs[chosen] ** power for power in powers], axis=1)
    coefficients, *_ = np.linalg.lstsq(basis, outputs[chosen], rcond=None)
    return coefficients


def _load_curve(name, currents, outputs):
    """A load curve as (IFC voltage, current) with the voltage rising, refused unless it spans both signs."""
    currents, outputs = _series(name, currents, outputs)
    if len(currents) < 16 or np.any(np.diff(currents) <= 0):
        raise ModelError(f"{name}: a rising test current of 16 steps or more is needed")
    if np.any(np.diff(outputs) <= 0):
        raise ModelError(f"{name}: the IFC voltage does not rise with the test current")
    if not min(outputs[-1], -outputs[0]) > SMALL_SWING_V:
        raise ModelError(f"{name}: the IFC voltage must reach {SMALL_SWING_V:g} V on both sides")
    return outputs, currents


def load_swing(currents, held, free):
    """IF-swing terms of the IF load from two static load curves at the LO peak.

    held is the IFC voltage against the differential test current with the CMFB loop closed,
    which holds the IFC common mode; free is the same with the load gates held, so that the
    common mode moves. The free curve gives the load's own terms, load_cubic V^3 + load_fifth V^5.
    The difference of their nonlinear parts, the current that a held common mode adds, is
    V m (cmfb_cubic + cmfb_extra h) with m = V^2 and h = (m / knee^2)^power / (1 + (m / knee^2)^power).
    In the model m is the square of the IF swing low-passed at the CMFB loop's bandwidth, since
    the loop holds only slow swings. Returns the terms and the small-signal conductance of the held curve.
    """
    held_voltage, held_current = _load_curve("load_swing", currents, held)
    free_voltage, free_current = _load_curve("load_swing", currents, free)

    # Take the small-signal conductance and cubic of each curve from its small swings
    held_terms = _odd_fit(held_voltage, held_current, SMALL_SWING_V, (1, 3, 5))
    free_terms = _odd_fit(free_voltage, free_current, SMALL_SWING_V, (1, 3, 5))
    if not held_terms[0] > 0 or not free_terms[0] > 0:
        raise ModelError("load_swing: a curve has no positive small-signal conductance")

    # Fit the free curve's fifth-order term over the whole swing, its cubic held
    reach = min(LOAD_SWING_V, held_voltage[-1], -held_voltage[0], free_voltage[-1], -free_voltage[0])
    chosen = np.abs(free_voltage) <= reach
    remainder = free_current[chosen] - free_terms[0] * free_voltage[chosen] - free_terms[1] * free_voltage[chosen] ** 3
    fifth = float(np.sum(remainder * free_voltage[chosen] ** 5) / np.sum(free_voltage[chosen] ** 10))
    if fifth < 0:
        raise ModelError(f"load_swing: the free load's fifth-order term is negative ({fifth:g} A/V^5)")

    # Fit the held common mode's extra current over V^3 to its relative error, so that the
    # small swings, which set the intermodulation, weigh as much as the large ones
    swing = np.linspace(SMALLEST_SWING_V, reach, 120)
    extra = ((np.interp(swing, held_voltage, held_current) - held_terms[0] * swing)
             - (np.interp(swing, free_voltage, free_current) - free_terms[0] * swing)) / swing ** 3
    if np.any(extra <= 0):
        raise ModelError(f"load_swing: a held common mode makes the load less compressive "
                         f"at {swing[np.argmax(extra <= 0)]:g} V")
    square = swing ** 2
    best = None
    for knee in KNEE_GRID_V:
        for power in KNEE_POWER_GRID:
            ratio = (square / knee ** 2) ** power
            basis = np.stack([np.ones_like(swing), ratio / (1 + ratio)], axis=1) / extra[:, None]
            coefficients, *_ = np.linalg.lstsq(basis, np.ones_like(swing), rcond=None)
            error = float(np.sum((basis @ coefficients - 1) ** 2))
            if np.all(coefficients >= 0) and (best is None or error < best[0]):
                best = (error, knee, power, coefficients)
    if best is None:
        raise ModelError("load_swing: no knee gives the held common mode's extra current")
    _, knee, power, (cubic, scale) = best
    _edge("load_swing", knee, KNEE_GRID_V)
    _edge("load_swing", power, KNEE_POWER_GRID)
    return {"load_cubic": float(free_terms[1]), "load_fifth": fifth, "cmfb_cubic": float(cubic),
            "cmfb_extra": float(scale), "cmfb_knee": float(knee), "cmfb_power": float(power)}, float(held_terms[0])


def buffer_gain(outputs, buffered):
    """Small-signal gain of the IF buffer from IFC to the pins, from the load curve."""
    outputs, buffered = _series("buffer_gain", outputs, buffered)
    if len(outputs) < 8 or np.any(np.diff(outputs) <= 0):
        raise ModelError("buffer_gain: a rising IFC voltage of 8 steps or more is needed")
    gain = float(_odd_fit(outputs, buffered, SMALL_SWING_V, (1, 3))[0])
    if not 0 < gain < 2:
        raise ModelError(f"buffer_gain: a gain of {gain:g} is no follower's")
    return gain


def rf_shape(inputs, currents):
    """rf_cubic of the RF pair, i ~ x (1 - rf_cubic x^2), from its current with IFC held."""
    inputs, currents = _series("rf_shape", inputs, currents)
    if len(inputs) < 16 or np.any(np.diff(inputs) <= 0):
        raise ModelError("rf_shape: a rising RF offset of 16 steps or more is needed")
    reach = min(RF_REACH_V, inputs[-1], -inputs[0])
    linear, cubic, _ = _odd_fit(inputs, currents, reach, (1, 3, 5))
    if linear == 0:
        raise ModelError("rf_shape: the RF pair passes no current")
    return float(-cubic / linear)


def output_resistance(impedance):
    """Resistance of each IF pin from the differential impedance of the pins with their load capacitors."""
    impedance = complex(impedance)
    if not (math.isfinite(impedance.real) and math.isfinite(impedance.imag)) or impedance == 0:
        raise ModelError(f"output_resistance: no resistance from an impedance of {impedance!r}")
    conductance = (1 / impedance).real
    if not conductance > 0:
        raise ModelError(f"output_resistance: the pins' conductance is {conductance:g} S")
    return 1 / (2 * conductance)


def pole(low_hz, high_hz, ratio):
    """Single pole (Hz) that gives |H(high)| / |H(low)| = ratio."""
    if not 0 < low_hz < high_hz or not math.isfinite(ratio):
        raise ModelError("pole: frequencies must rise and the ratio must be a number")
    if not 0 < ratio < 1:
        raise ModelError(f"pole: a ratio of {ratio:g} is no single pole")
    square = (ratio ** 2 * high_hz ** 2 - low_hz ** 2) / (1 - ratio ** 2)
    if square <= 0:
        raise ModelError(f"pole: a ratio of {ratio:g} falls faster than one pole")
    return math.sqrt(square)


def corner_frequency(frequencies, magnitudes):
    """First frequency at which a response falls 3 dB below its first point, interpolated in log scale."""
    frequencies = np.asarray(frequencies, dtype=float)
    magnitudes = np.asarray(magnitudes, dtype=float)
    if frequencies.ndim != 1 or frequencies.shape != magnitudes.shape or len(frequencies) < 2:
        raise ModelError("corner_frequency: equal series of 2 points or more are needed")
    if not (np.all(np.isfinite(magnitudes)) and np.all(magnitudes > 0)) or np.any(np.diff(frequencies) <= 0):
        raise ModelError("corner_frequency: magnitudes must be positive numbers over rising frequencies")
    target = magnitudes[0] / math.sqrt(2)
    below = np.nonzero(magnitudes < target)[0]
    if len(below) == 0:
        raise ModelError(f"corner_frequency: no 3 dB point below {frequencies[-1]:g} Hz")
    index = below[0]
    step = math.log(magnitudes[index - 1] / target) / math.log(magnitudes[index - 1] / magnitudes[index])
    return float(frequencies[index - 1] * (frequencies[index] / frequencies[index - 1]) ** step)


def port(voltage, frequency, source_ohm=macro.SOURCE_OHM):
    """(R, C) of each side of a port, from its differential voltage for a 1 V EMF behind two source halves."""
    if not frequency > 0 or voltage == 0 or voltage == 1 or not math.isfinite(abs(voltage)):
        raise ModelError(f"port: no impedance from a voltage of {voltage!r}")
    admittance = (1 - voltage) / (source_ohm * voltage)
    if not admittance.real > 0 or admittance.imag < 0:
        raise ModelError(f"port: the port is not a resistor with a capacitor ({admittance:g} S)")
    return 1 / admittance.real, admittance.imag / (2 * math.pi * frequency)


def check_lo_fit(parameters, levels, transconductances, conductances, supplies):
    """Each checked LO level's conversion (dB) and supply current (A), from the static series and from the fit.

    The fit is refused where it misses the conversion by FIT_TOLERANCE_DB or the supply current
    by SUPPLY_TOLERANCE.
    """
    fitted = fitted_series(parameters, levels)
    rows = []
    for dbm in CHECK_LO_DBM:
        amplitude = macro.side_amplitude(dbm)
        found = measure.db20(cycle_conversion(levels, transconductances, conductances, amplitude))
        model = measure.db20(cycle_conversion(levels, fitted[0], fitted[1], amplitude))
        supply = cycle_mean(levels, supplies, amplitude)
        model_supply = cycle_mean(levels, fitted[2], amplitude)
        rows.append((dbm, found, model, supply, model_supply))
        if abs(model - found) > FIT_TOLERANCE_DB or abs(model_supply / supply - 1) > SUPPLY_TOLERANCE:
            raise ModelError(f"check_lo_fit: at an LO of {dbm:g} dBm the fit gives {model:.3f} dB and "
                             f"{model_supply * 1e3:.4f} mA, the static runs {found:.3f} dB and {supply * 1e3:.4f} mA")
    return rows


def extract(code, tag="blocks", temp=None):
    """(parameters, figures) of the model from the static runs of bench/model_blocks.sp at this corner."""
    log = spice.run_deck("model_blocks", tag, temp=temp, minutes=15, code=code,
                         lo_peak=macro.side_amplitude(0), lo_reach=macro.side_amplitude(LO_REACH_DBM),
                         test_current=TEST_CURRENT_A)
    folder = spice.folder()

    # Fit the commutation, IF load and supply current over the LO level
    _, gain_sweep = spice.table(folder / f"{tag}_gain.txt", 4)
    _, transimpedance_sweep = spice.table(folder / f"{tag}_transimpedance.txt", 2)
    levels, transconductances, conductances, supplies = lo_levels(gain_sweep, transimpedance_sweep)
    parameters = commutation(levels, transconductances)
    parameters.update(load_over_lo(levels, conductances, parameters["vk"], parameters["sharpness"]))
    parameters.update(supply_over_lo(levels, supplies, parameters["vk"], parameters["sharpness"]))
    checks = check_lo_fit(parameters, levels, transconductances, conductances, supplies)

    # Fit the IF swing, buffer and RF pair at the LO peak
    currents, (held, buffered) = spice.table(folder / f"{tag}_load.txt", 2)
    free_currents, (free,) = spice.table(folder / f"{tag}_load_open.txt", 1)
    if len(free_currents) != len(currents) or not np.allclose(free_currents, currents, rtol=0, atol=1e-12):
        raise ModelError("extract: the two load curves do not step the same test currents")
    swing, peak_conductance = load_swing(currents, held, free)
    parameters.update(swing)
    parameters["gbuf"] = buffer_gain(held, buffered)
    _, (inputs, drain) = spice.table(folder / f"{tag}_rf.txt", 2)
    parameters["rf_cubic"] = rf_shape(inputs, drain)

    # Read the poles of the RF pair, of the IF capacitor against the peak load, and of the CMFB loop
    ratio = spice.printed(log, "rf_gm_high") / spice.printed(log, "rf_gm_low")
    parameters["fp_rf"] = pole(RF_LOW_HZ, macro.RF_HZ, ratio)
    frequencies, (magnitude,) = spice.table(folder / f"{tag}_if_response.txt", 1)
    parameters["cif"] = peak_conductance / (2 * math.pi * corner_frequency(frequencies, magnitude))
    frequencies, (gate,) = spice.table(folder / f"{tag}_cmfb.txt", 1)
    parameters["fp_cmfb"] = corner_frequency(frequencies, gate)

    # Read the ports, offset and common mode
    parameters["rterm_rf"], parameters["cin_rf"] = port(
        complex(spice.printed(log, "rf_port_re"), spice.printed(log, "rf_port_im")), macro.RF_HZ)
    parameters["rterm_lo"], parameters["cin_lo"] = port(
        complex(spice.printed(log, "lo_port_re"), spice.printed(log, "lo_port_im")), macro.LO_HZ)
    parameters["rout"] = output_resistance(complex(spice.printed(log, "if_port_re"), spice.printed(log, "if_port_im")))
    parameters["voff"] = spice.printed(log, "voff_mv") / 1e3
    parameters["vcm"] = spice.printed(log, "vcm_v")

    # Average the IF load over a 0 dBm LO cycle for the IF pole, as the gain averages it
    mean_conductance = cycle_mean(levels, conductances, macro.side_amplitude(0))
    figures = {"static_conversion_db": checks[CHECK_LO_DBM.index(0.0)][1] + measure.db20(parameters["gbuf"]),
               "fp_if": mean_conductance / (2 * math.pi * parameters["cif"])}
    for dbm, found, fitted, supply, fitted_supply in checks:
        progress(f"static conversion to IFC at an LO of {dbm:g} dBm: {found:.3f} dB, fitted {fitted:.3f} dB; "
                 f"supply {supply * 1e3:.4f} mA, fitted {fitted_supply * 1e3:.4f} mA")
    return {name: parameters[name] for name in PARAMETERS}, figures


def mixing(parameters, rf_dbm, tag, lo_dbm=0):
    """(gain in dB, supply current in mA) of the model in the whole-macro fixture, measured as the mixer bench measures them."""
    spice.run_deck("model_mixing", tag, minutes=10, rf_dbm=rf_dbm, lo_dbm=lo_dbm, **parameters)
    time, (if_p, if_n, rfg_p, rfg_n, supply) = spice.table(spice.folder() / f"{tag}.txt", 5)
    start, stop = macro.STOP_S - macro.WINDOW_S, macro.STOP_S
    rf = measure.tone(time, rfg_p - rfg_n, macro.RF_HZ, start, stop, points=65536)
    output = measure.tone(time, if_p - if_n, macro.IF_HZ, start, stop, points=65536)
    return measure.db20(abs(output) / abs(rf)), -measure.mean_over(time, supply, start, stop) * 1e3


def two_tone(parameters, level, tag):
    """(level, IF tones, IM3 products) of the model, as differential peak amplitudes over the DFT window."""
    spice.run_deck("model_two_tone", tag, minutes=10, tone_dbm=level, **parameters)
    time, (if_p, if_n) = spice.table(spice.folder() / f"{tag}.txt", 2)
    start, stop = macro.STOP_S - macro.WINDOW_S, macro.STOP_S
    output = if_p - if_n
    found = [abs(measure.tone(time, output, frequency, start, stop, points=65536))
             for frequency in iip3.IF_HZ + iip3.IM3_HZ]
    return (level, *found)


def transistors(code, rf_dbm, lo_dbm, tag):
    """(gain in dB, supply current in mA) of the whole macro on transistors at these source levels."""
    figures, _ = bench.mixing(code, rf_dbm, tag, lo_dbm=lo_dbm)
    return figures["gain_db"], figures["idd_ma"]


def say_parameters(parameters, figures):
    for name, value in parameters.items():
        progress(f"{name} {value:.6g}")
    say("static_conversion_db", figures["static_conversion_db"])
    say("gsw_ms", parameters["gsw"] * 1e3)
    say("vk_mv", parameters["vk"] * 1e3)
    say("fp_rf_ghz", parameters["fp_rf"] / 1e9)
    say("fp_if_mhz", figures["fp_if"] / 1e6)
    say("fp_cmfb_mhz", parameters["fp_cmfb"] / 1e6)
    say("rout_ohm", parameters["rout"])


def model_bench():
    code, _ = macro.trimmed(log=progress)

    # Run the transistors' transient beside the block runs, which it does not depend on
    progress(f"block runs, and the whole macro at -30 dBm side by side, code {code}")
    with ThreadPoolExecutor(1) as pool:
        transistor_run = pool.submit(bench.mixing, code, -30, "transistors")
        parameters, figures = extract(code)
        model_gain, model_supply = mixing(parameters, -30, "model")
        progress(f"model gain {model_gain:.3f} dB at -30 dBm")

        def gain_at(power):
            gain, _ = mixing(parameters, power, "model")
            progress(f"model gain {gain:.3f} dB at {power:.2f} dBm")
            return gain

        p1db, _ = measure.compression_secant(gain_at)
        transistor = transistor_run.result()[0]

    say("code", code)
    say("gain_db", model_gain)
    say("transistor_gain_db", transistor["gain_db"])
    say("gain_error_db", abs(model_gain - transistor["gain_db"]))
    say("p1db_dbm", p1db)
    say("idd_ma", model_supply)
    say("transistor_idd_ma", transistor["idd_ma"])
    say_parameters(parameters, figures)


WEAK_LO_DBM = -6.0
COMPRESSED_DBM = -14.0


def edges_bench():
    """The model against the transistors at an LO of -6 dBm (tt only) and near compression, and the model's IIP3."""
    name, _, _, _, _ = spice.corner()
    code, _ = macro.trimmed(log=progress)
    weak_lo = name == "tt"

    # Run the transistors' transients two at a time, the block runs after the first
    runs = [("compressed", COMPRESSED_DBM, 0.0)] + ([("weak_lo", -30.0, WEAK_LO_DBM)] if weak_lo else [])
    progress(f"whole macro at {', '.join(f'RF {rf:g} dBm and LO {lo:g} dBm' for _, rf, lo in runs)}, "
             f"and the block runs, two at a time, code {code}")
    with ThreadPoolExecutor(2) as pool:
        started = {key: pool.submit(transistors, code, rf, lo, f"transistors_{key}") for key, rf, lo in runs}
        extraction = pool.submit(extract, code)
        parameters, figures = extraction.result()
        models = {key: mixing(parameters, rf, f"model_{key}", lo_dbm=lo) for key, rf, lo in runs}
        results = {key: future.result() for key, future in started.items()}

    # Run the model's two-tone levels
    rows = []
    for level in iip3.LEVELS_DBM:
        rows.append(two_tone(parameters, level, f"model_tone{level:+.0f}"))
        _, if_low, if_high, im3_low, im3_high = rows[-1]
        progress(f"model at {level:g} dBm a tone: IM3 {measure.db20(im3_low / if_low):.2f} dBc at "
                 f"{iip3.IM3_HZ[0] / 1e6:g} MHz and {measure.db20(im3_high / if_high):.2f} dBc at {iip3.IM3_HZ[1] / 1e6:g} MHz")
    intercept, slope = measure.two_tone_iip3(rows)

    say("code", code)
    for key, rf, lo in runs:
        (model_gain, model_supply), (transistor_gain, transistor_supply) = models[key], results[key]
        progress(f"RF {rf:g} dBm, LO {lo:g} dBm: model {model_gain:.3f} dB and {model_supply:.4f} mA, "
                 f"transistors {transistor_gain:.3f} dB and {transistor_supply:.4f} mA")
        say(f"{key}_gain_db", model_gain)
        say(f"{key}_transistor_gain_db", transistor_gain)
        say(f"{key}_gain_error_db", abs(model_gain - transistor_gain))
        say(f"{key}_idd_ma", model_supply)
        say(f"{key}_transistor_idd_ma", transistor_supply)
    say("iip3_dbm", intercept)
    say("im3_slope", slope)
    say_parameters(parameters, figures)


RF_SWEEP_DBM = np.arange(-40, 5.01, 2.5)
LO_SWEEP_DBM = np.arange(-10, 6.01, 2)
TEMPERATURES_C = (-40, -10, 27, 55, 85)


def sweeps_bench():
    """The datasheet's long sweeps from the model: gain against RF power, LO power and temperature."""
    name, _, _, temp, _ = spice.corner()
    code, _ = macro.trimmed(log=progress)
    rows = []

    # Sweep the sources with the corner's own parameters
    parameters, _ = extract(code)
    for power in RF_SWEEP_DBM:
        rows.append(("rf_power_dbm", power, mixing(parameters, power, "model")[0]))
        progress(f"model gain {rows[-1][2]:.3f} dB at RF {power:g} dBm")
    for power in LO_SWEEP_DBM:
        rows.append(("lo_power_dbm", power, mixing(parameters, -30, "model", lo_dbm=power)[0]))
        progress(f"model gain {rows[-1][2]:.3f} dB at LO {power:g} dBm")

    # Extract again at each temperature, the code held as trimmed at 27 C
    def at(level):
        return level, extract(code, tag=f"blocks_{level:g}c", temp=level)[0]

    with ThreadPoolExecutor(2) as pool:
        for level, values in pool.map(at, TEMPERATURES_C):
            rows.append(("temp_c", level, mixing(values, -30, "model")[0]))
            progress(f"model gain {rows[-1][2]:.3f} dB at {level:g} C")

    lines = [f"# written by python3 -m niara.model sweeps: model sweeps at {name} ({temp:g} C), code {code}",
             "sweep,corner,x,gain_db"] + [f"{sweep},{name},{x:g},{gain:.4f}" for sweep, x, gain in rows]
    (spice.folder() / "model_sweeps.csv").write_text("\n".join(lines) + "\n")
    gains = [gain for sweep, _, gain in rows if sweep == "rf_power_dbm"]
    say("code", code)
    say("gain_small_db", gains[0])
    say("gain_at_5dbm_db", gains[-1])


BENCHES = {"model": model_bench, "edges": edges_bench, "sweeps": sweeps_bench}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        raise SystemExit(f"usage: python3 -m niara.model {{{','.join(BENCHES)}}}")
    try:
        BENCHES[argv[0]]()
    except (spice.SimulationError, measure.MeasureError, ModelError) as error:
        raise SystemExit(f"{argv[0]}: {error}") from None


if __name__ == "__main__":
    main(sys.argv[1:])
