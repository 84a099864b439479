"""Verilog-A model parameters and bench."""

import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import bench, macro, measure, spice
from .bench import progress, say

LO_POINTS = 32
TEST_CURRENT_A = 10e-6
RF_LOW_HZ = 100e6
STEEPNESS_GRID_V = np.geomspace(1e-3, 1.0, 400)
COMPRESSION_DB = 1.0
ANGLES = 256


class ModelError(Exception):
    pass


def _even_cycle(values):
    """A series over half an LO cycle (angles 0 to pi), unfolded over the whole cycle."""
    values = np.asarray(values, dtype=float)
    return np.concatenate([values, values[-2:0:-1]])


def lo_points(gain_sweep, transimpedance_sweep, test_current=TEST_CURRENT_A):
    """(levels, gains, transimpedances) at the LO_POINTS / 2 + 1 points of half an LO cycle.

    gain_sweep holds (input, output, level) and transimpedance_sweep (output, level) of DC
    sweeps that take two steps, of the RF and of the test current, at each LO level in turn.
    The points lie at the peak level times cos(2 pi k / LO_POINTS), interpolated between levels.
    """
    inputs, outputs, levels = (np.asarray(values, dtype=float) for values in gain_sweep)
    responses, response_levels = (np.asarray(values, dtype=float) for values in transimpedance_sweep)
    series = (inputs, outputs, levels, responses, response_levels)
    if any(values.ndim != 1 for values in series) or len(set(map(len, series))) != 1 or len(levels) < 8 or len(levels) % 2:
        raise ModelError("lo_points: the two sweeps must hold the same even number of steps, 8 or more")
    if not all(np.all(np.isfinite(values)) for values in series):
        raise ModelError("lo_points: a step is not a number")
    if not np.allclose(levels, response_levels, rtol=1e-6, atol=1e-6):
        raise ModelError("lo_points: the two sweeps do not step the same LO levels")
    steps = inputs[1::2] - inputs[0::2]
    if np.any(steps <= 0) or not test_current > 0:
        raise ModelError("lo_points: each RF and current step must rise")
    gains = (outputs[1::2] - outputs[0::2]) / steps
    transimpedances = (responses[1::2] - responses[0::2]) / test_current
    centres = (levels[1::2] + levels[0::2]) / 2
    if np.any(np.diff(centres) <= 0):
        raise ModelError("lo_points: the LO levels must rise through the sweep")
    peak = min(centres[-1], -centres[0])
    if not peak > 0:
        raise ModelError("lo_points: the LO sweep must span both signs")
    wanted = peak * np.cos(2 * math.pi * np.arange(LO_POINTS // 2 + 1) / LO_POINTS)
    return wanted, np.interp(wanted, centres, gains), np.interp(wanted, centres, transimpedances)


def lo_cycle(levels, gains, transimpedances):
    """(peak gain, steepness in V, conversion gain) from static runs at LO_POINTS points of one cycle.

    The points lie at angles 2 pi k / LO_POINTS for k = 0 to LO_POINTS / 2, the LO at its peak
    first. At each, gains holds the static RF-to-IF gain and transimpedances the IF voltage for a
    differential current into IFC, so their ratio is the commutated transconductance. The IF
    capacitors hold the IF voltage over an LO cycle, so the conversion gain is half the
    fundamental of the transconductance over the mean IF conductance; with a transimpedance that
    does not change over the cycle, that is half the fundamental of the static gain. The model's
    commutation, peak gain x tanh(level / steepness), is fitted to the transconductance with its
    fundamental held to the conversion gain.
    """
    series = [np.asarray(values, dtype=float) for values in (levels, gains, transimpedances)]
    levels, gains, transimpedances = series
    half = LO_POINTS // 2 + 1
    if any(values.shape != (half,) for values in series):
        raise ModelError(f"lo_cycle: {half} points of level, gain and transimpedance are needed")
    if not all(np.all(np.isfinite(values)) for values in series):
        raise ModelError("lo_cycle: a point is not a number")
    if not levels[0] > 0 or np.any(np.diff(levels) >= 0):
        raise ModelError("lo_cycle: the LO levels must fall from a positive peak")
    if np.any(transimpedances <= 0):
        raise ModelError("lo_cycle: a transimpedance is not positive")
    cosine = np.cos(2 * math.pi * np.arange(LO_POINTS) / LO_POINTS)
    transconductance = gains / transimpedances
    fundamental = 2 * np.mean(_even_cycle(transconductance) * cosine)
    conductance = np.mean(1 / _even_cycle(transimpedances))
    if fundamental == 0:
        raise ModelError("lo_cycle: the transconductance has no fundamental over the LO cycle")

    best = None
    for steepness in STEEPNESS_GRID_V:
        shape = np.tanh(levels / steepness)
        peak = fundamental / (2 * np.mean(_even_cycle(shape) * cosine))
        error = float(np.sum((peak * shape - transconductance) ** 2))
        if best is None or error < best[0]:
            best = (error, peak, steepness)
    _, peak, steepness = best
    if steepness in (STEEPNESS_GRID_V[0], STEEPNESS_GRID_V[-1]):
        raise ModelError(f"lo_cycle: the steepness fit ends at the edge of its range, {steepness:g} V")
    return float(peak / conductance), float(steepness), abs(fundamental) / 2 / conductance


def describing_gain(inputs, outputs, amplitude):
    """Fundamental gain of the odd part of a static transfer curve for a sine of this amplitude."""
    angle = 2 * math.pi * (np.arange(ANGLES) + 0.5) / ANGLES
    drive = amplitude * np.sin(angle)
    odd = (np.interp(drive, inputs, outputs) - np.interp(-drive, inputs, outputs)) / 2
    return 2 * float(np.mean(odd * np.sin(angle))) / amplitude


def compression_point(inputs, outputs):
    """Sine amplitude at which the describing gain of a static curve falls COMPRESSION_DB below its small-signal value."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.ndim != 1 or inputs.shape != outputs.shape or len(inputs) < 8:
        raise ModelError("compression_point: inputs and outputs must be equal series of 8 points or more")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(outputs))):
        raise ModelError("compression_point: a point is not a number")
    if np.any(np.diff(inputs) <= 0):
        raise ModelError("compression_point: the swept input must rise")
    reach = min(-inputs[0], inputs[-1])
    if not reach > 0:
        raise ModelError("compression_point: the sweep must span both signs")
    amplitudes = np.linspace(reach / 200, reach, 200)
    gains = np.array([describing_gain(inputs, outputs, amplitude) for amplitude in amplitudes])
    target = abs(gains[0]) * 10 ** (-COMPRESSION_DB / 20)
    below = np.nonzero(np.abs(gains) < target)[0]
    if len(below) == 0:
        raise ModelError(f"compression_point: the gain stays within {COMPRESSION_DB:g} dB up to {reach:g} V")
    index = below[0]
    low, high = abs(gains[index - 1]), abs(gains[index])
    return float(amplitudes[index - 1] + (amplitudes[index] - amplitudes[index - 1]) * (low - target) / (low - high))


def saturation_voltage(inputs, outputs):
    """Output swing vsat of vsat x tanh(g v / vsat) that compresses at the same input amplitude as the curve.

    g is the curve's small-signal gain, so the swing is referred to the output.
    """
    unit = np.linspace(-8, 8, 1601)
    inputs = np.asarray(inputs, dtype=float)
    reach = min(-inputs[0], inputs[-1]) if inputs.ndim == 1 and len(inputs) else 0
    point = compression_point(inputs, outputs)
    slope = abs(describing_gain(inputs, np.asarray(outputs, dtype=float), reach / 200))
    return slope * point / compression_point(unit, np.tanh(unit))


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


def extract(code, lo_dbm=0, tag="blocks", temp=None):
    """Model parameters from the static runs of bench/model_blocks.sp at this corner."""
    log = spice.run_deck("model_blocks", tag, temp=temp, minutes=15, code=code,
                         lo_peak=macro.side_amplitude(lo_dbm), test_current=TEST_CURRENT_A)
    folder = spice.folder()

    _, gain_sweep = spice.table(folder / f"{tag}_gain.txt", 3)
    _, transimpedance_sweep = spice.table(folder / f"{tag}_transimpedance.txt", 2)
    gpeak, vk, conversion = lo_cycle(*lo_points(gain_sweep, transimpedance_sweep))

    _, (inputs, outputs) = spice.table(folder / f"{tag}_compression.txt", 2)
    frequencies, (magnitude,) = spice.table(folder / f"{tag}_if_response.txt", 1)
    rterm_rf, cin_rf = port(complex(spice.printed(log, "rf_port_re"), spice.printed(log, "rf_port_im")), macro.RF_HZ)
    rterm_lo, cin_lo = port(complex(spice.printed(log, "lo_port_re"), spice.printed(log, "lo_port_im")), macro.LO_HZ)
    ratio = spice.printed(log, "rf_gm_high") / spice.printed(log, "rf_gm_low")
    return {
        "gpeak": gpeak, "vk": vk, "vsat": saturation_voltage(inputs, outputs),
        "fp_rf": pole(RF_LOW_HZ, macro.RF_HZ, ratio), "fp_if": corner_frequency(frequencies, magnitude),
        "voff": spice.printed(log, "voff_mv") / 1e3, "vcm": spice.printed(log, "vcm_v"),
        "rterm_rf": rterm_rf, "cin_rf": cin_rf, "rterm_lo": rterm_lo, "cin_lo": cin_lo,
        "static_conversion_db": measure.db20(conversion),
    }


def mixing(parameters, rf_dbm, tag, lo_dbm=0):
    """Gain in dB of the model in the whole-macro fixture, measured as the mixer bench measures it."""
    values = {name: value for name, value in parameters.items() if name != "static_conversion_db"}
    spice.run_deck("model_mixing", tag, minutes=10, rf_dbm=rf_dbm, lo_dbm=lo_dbm, **values)
    time, (if_p, if_n, rfg_p, rfg_n) = spice.table(spice.folder() / f"{tag}.txt", 4)
    start, stop = macro.STOP_S - macro.WINDOW_S, macro.STOP_S
    rf = measure.tone(time, rfg_p - rfg_n, macro.RF_HZ, start, stop, points=65536)
    output = measure.tone(time, if_p - if_n, macro.IF_HZ, start, stop, points=65536)
    return measure.db20(abs(output) / abs(rf))


def model_bench():
    code, _ = macro.trimmed(log=progress)

    # Run the transistors' transient beside the block runs, which it does not depend on
    progress(f"block runs, and the whole macro at -30 dBm side by side, code {code}")
    with ThreadPoolExecutor(1) as pool:
        transistors = pool.submit(bench.mixing, code, -30, "transistors")
        parameters = extract(code)
        for name, value in parameters.items():
            progress(f"{name} {value:.6g}")
        model_gain = mixing(parameters, -30, "model")
        progress(f"model gain {model_gain:.3f} dB at -30 dBm")

        def gain_at(power):
            gain = mixing(parameters, power, "model")
            progress(f"model gain {gain:.3f} dB at {power:.2f} dBm")
            return gain

        p1db, _ = measure.compression_secant(gain_at)
        transistor_gain = transistors.result()[0]["gain_db"]

    say("code", code)
    say("gain_db", model_gain)
    say("transistor_gain_db", transistor_gain)
    say("gain_error_db", abs(model_gain - transistor_gain))
    say("p1db_dbm", p1db)
    say("static_conversion_db", parameters["static_conversion_db"])
    say("gpeak", parameters["gpeak"])
    say("vk_mv", parameters["vk"] * 1e3)
    say("vsat_mv", parameters["vsat"] * 1e3)
    say("fp_rf_ghz", parameters["fp_rf"] / 1e9)
    say("fp_if_mhz", parameters["fp_if"] / 1e6)


RF_SWEEP_DBM = np.arange(-40, 5.01, 2.5)
LO_SWEEP_DBM = np.arange(-10, 6.01, 2)
TEMPERATURES_C = (-40, -10, 27, 55, 85)


def sweeps_bench():
    """The datasheet's long sweeps from the model: gain against RF power, LO power and temperature."""
    name, _, _, temp, _ = spice.corner()
    code, _ = macro.trimmed(log=progress)
    rows = []

    # Sweep the sources with the corner's own parameters
    parameters = extract(code)
    for power in RF_SWEEP_DBM:
        rows.append(("rf_power_dbm", power, mixing(parameters, power, "model")))
        progress(f"model gain {rows[-1][2]:.3f} dB at RF {power:g} dBm")
    for power in LO_SWEEP_DBM:
        rows.append(("lo_power_dbm", power, mixing(parameters, -30, "model", lo_dbm=power)))
        progress(f"model gain {rows[-1][2]:.3f} dB at LO {power:g} dBm")

    # Extract again at each temperature, the code held as trimmed at 27 C
    def at(level):
        return level, extract(code, tag=f"blocks_{level:g}c", temp=level)

    with ThreadPoolExecutor(2) as pool:
        for level, values in pool.map(at, TEMPERATURES_C):
            rows.append(("temp_c", level, mixing(values, -30, "model")))
            progress(f"model gain {rows[-1][2]:.3f} dB at {level:g} C")

    lines = [f"# model sweeps at {name} ({temp:g} C), code {code}, written by python3 -m niara.model sweeps",
             "sweep,corner,x,gain_db"] + [f"{sweep},{name},{x:g},{gain:.4f}" for sweep, x, gain in rows]
    (spice.folder() / "model_sweeps.csv").write_text("\n".join(lines) + "\n")
    gains = [gain for sweep, _, gain in rows if sweep == "rf_power_dbm"]
    say("code", code)
    say("gain_small_db", gains[0])
    say("gain_at_5dbm_db", gains[-1])


BENCHES = {"model": model_bench, "sweeps": sweeps_bench}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        raise SystemExit(f"usage: python3 -m niara.model {{{','.join(BENCHES)}}}")
    try:
        BENCHES[argv[0]]()
    except (spice.SimulationError, measure.MeasureError, ModelError) as error:
        raise SystemExit(f"{argv[0]}: {error}") from None


if __name__ == "__main__":
    main(sys.argv[1:])
