"""Waveform and frequency-response measurements of the benches."""

import cmath
import math
import re

import numpy as np


class MeasureError(Exception):
    pass


def _series(time, values, name):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 4:
        raise MeasureError(f"{name}: time and values must be equal 1-D series of 4 points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError(f"{name}: the series holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{name}: time does not rise strictly")
    return time, values


def tone(time, values, frequency, start, stop, points=8192):
    """Complex amplitude (peak, cosine phase) of one frequency over exactly [start, stop].

    The window must hold a whole number of periods; the series is resampled uniformly.
    """
    time, values = _series(time, values, "tone")
    if not stop > start or frequency <= 0:
        raise MeasureError("tone: empty window or frequency not positive")
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise MeasureError(f"tone: window {start:g} to {stop:g} s lies outside the run {time[0]:g} to {time[-1]:g} s")
    periods = frequency * (stop - start)
    if abs(periods - round(periods)) > 1e-6 * max(1.0, periods):
        raise MeasureError(f"tone: the window holds {periods:.6g} periods of {frequency:g} Hz, not a whole number")
    grid = start + (stop - start) * np.arange(points) / points
    sampled = np.interp(grid, time, values)
    phasor = np.exp(-2j * math.pi * frequency * (grid - start))
    return complex(2 * np.mean(sampled * phasor))


def db20(ratio):
    if ratio <= 0 or not math.isfinite(ratio):
        raise MeasureError(f"db20: {ratio!r} is not a positive ratio")
    return 20 * math.log10(ratio)


def mean_over(time, values, start, stop, points=8192):
    """The mean of a series over [start, stop], resampled uniformly."""
    time, values = _series(time, values, "mean_over")
    if not stop > start or start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise MeasureError(f"mean_over: window {start:g} to {stop:g} s lies outside the run")
    grid = start + (stop - start) * (np.arange(points) + 0.5) / points
    return float(np.mean(np.interp(grid, time, values)))


def _whole_periods(name, start, stop, frequency):
    if not frequency > 0 or not stop > start:
        raise MeasureError(f"{name}: empty window or frequency not positive")
    periods = frequency * (stop - start)
    if round(periods) < 1 or abs(periods - round(periods)) > 1e-6 * max(1.0, periods):
        raise MeasureError(f"{name}: the window holds {periods:.6g} periods of {frequency:g} Hz, not a whole number")
    return round(periods)


def drift(time, values, start, stop, frequency):
    """Change of a series across [start, stop], a window of exactly two periods of `frequency`.

    2 x (mean over the second half - mean over the first half). Each half is one whole period,
    so the tone and its harmonics average out, and a linear drift gives exactly its change.
    """
    time, values = _series(time, values, "drift")
    periods = _whole_periods("drift", start, stop, frequency)
    if periods != 2:
        raise MeasureError(f"drift: the window holds {periods} periods of {frequency:g} Hz, not 2")
    middle = (start + stop) / 2
    return 2 * (mean_over(time, values, middle, stop) - mean_over(time, values, start, middle))


def dc_offset(time, values, start, stop, frequency):
    """Mean of a series over [start, stop], a window of a whole number of periods of `frequency`."""
    time, values = _series(time, values, "dc_offset")
    _whole_periods("dc_offset", start, stop, frequency)
    return mean_over(time, values, start, stop)


def settle_time(time, values, after, final, share=0.01):
    """Time after `after` at which the series last leaves final*(1 +- share); 0 if it never does."""
    time, values = _series(time, values, "settle_time")
    if final == 0 or not math.isfinite(final):
        raise MeasureError("settle_time: the final value is zero or not finite")
    if after < time[0] or after > time[-1]:
        raise MeasureError(f"settle_time: {after:g} s lies outside the run")
    outside = np.abs(values - final) > abs(final) * share
    late = np.nonzero(outside & (time >= after))[0]
    if not len(late):
        return 0.0
    last = late[-1]
    if last == len(time) - 1:
        return math.inf
    return float(time[last + 1] - after)


def tian_loop_gain(v1, i1, v2, i2):
    """Return ratio from the two runs of Tian's probe.

    Run 1 drives the series source (1 V), run 2 the shunt source (1 A into the load side).
    v is the load-side node voltage and i the current that flows from the load side into the
    series source (ngspice's i(V) with the source written from the load side to the driver side).
    """
    try:
        v1, i1, v2, i2 = np.broadcast_arrays(*(np.asarray(value, dtype=complex) for value in (v1, i1, v2, i2)))
    except (TypeError, ValueError):
        raise MeasureError("tian_loop_gain: the probe readings are not equal complex series") from None
    if not all(np.all(np.isfinite(value)) for value in (v1, i1, v2, i2)):
        raise MeasureError("tian_loop_gain: a probe reading is not finite")
    denominator = 2 * (i1 * v2 - v1 * i2) + v1 + i2
    if np.any(denominator == 0) or np.any(denominator == 1):
        raise MeasureError("tian_loop_gain: degenerate probe readings")
    loop = -1 / (1 - 1 / denominator)
    return loop if loop.ndim else complex(loop)


def phase_margin(frequencies, loop):
    """(phase margin in degrees, unity-gain frequency) of a loop gain T that is positive at low frequency."""
    frequencies = np.asarray(frequencies, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if frequencies.ndim != 1 or frequencies.shape != loop.shape or len(frequencies) < 2:
        raise MeasureError("phase_margin: frequencies and loop gain must be equal series")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(loop))) or np.any(np.diff(frequencies) <= 0):
        raise MeasureError("phase_margin: a value is not finite, or the frequencies do not rise")
    if loop[0].real <= 0 or abs(loop[0]) <= 1:
        raise MeasureError(f"phase_margin: the loop gain at {frequencies[0]:g} Hz is {loop[0]:.3g}, not above 1 with positive sign")
    magnitude = np.abs(loop)
    phase = np.unwrap(np.angle(loop))
    below = np.nonzero(magnitude < 1)[0]
    if not len(below):
        raise MeasureError("phase_margin: the loop gain never falls below 1 in the sweep")
    high = below[0]
    low = high - 1
    share = (math.log(magnitude[low])) / (math.log(magnitude[low]) - math.log(magnitude[high]))
    unity = math.exp(math.log(frequencies[low]) + share * (math.log(frequencies[high]) - math.log(frequencies[low])))
    angle = phase[low] + share * (phase[high] - phase[low])
    return 180 + math.degrees(angle), unity


# Small-signal reference and the search's first two guesses, as available power of the 100 ohm source (dBm)
COMPRESSION_REFERENCE_DBM = -40.0
COMPRESSION_GUESSES_DBM = (-22.0, -14.0)


def compression_secant(gain_at, reference_dbm=COMPRESSION_REFERENCE_DBM, guesses=COMPRESSION_GUESSES_DBM, runs=4,
                       tolerance_db=0.05):
    """Input power (dBm) at which gain_at(p) is 1 dB below gain_at(reference_dbm).

    A secant search on the logarithm of the compression, at most `runs` calls of gain_at in all
    (the reference among them). Returns (p1db, [(power, gain), ...]).
    """
    if runs < 3:
        raise MeasureError("compression_secant: needs at least 3 runs")
    history = []

    def compression(power):
        gain = gain_at(power)
        if gain is None or not math.isfinite(gain):
            raise MeasureError(f"compression_secant: no gain at {power:g} dBm")
        history.append((power, gain))
        return reference - gain

    reference = gain_at(reference_dbm)
    if reference is None or not math.isfinite(reference):
        raise MeasureError(f"compression_secant: no gain at the reference {reference_dbm:g} dBm")
    history.append((reference_dbm, reference))
    points = [(power, compression(power)) for power in guesses]
    while True:
        (p0, c0), (p1, c1) = points[-2:]
        if c0 > 0 and c1 > 0 and c0 != c1:
            # compression in dB grows about as the square of the amplitude, so log c is near linear in dBm
            slope = (math.log(c1) - math.log(c0)) / (p1 - p0)
            estimate = p1 - math.log(c1) / slope if slope > 0 else None
        elif c1 != c0:
            estimate = p1 + (1 - c1) * (p1 - p0) / (c1 - c0)
        else:
            estimate = None
        if estimate is None:
            estimate = p1 + 6 * (1 if c1 < 1 else -1)
        estimate = min(max(estimate, reference_dbm + 5), 5.0)
        if abs(c1 - 1) <= tolerance_db or len(history) >= runs:
            nearest = min(points, key=lambda point: abs(point[1] - 1))
            if abs(nearest[1] - 1) <= tolerance_db:
                return nearest[0], history
            return estimate, history
        points.append((estimate, compression(estimate)))


def _noise_powers(contributions, at):
    if not contributions:
        raise MeasureError(f"noise_figure_ssb: no noise contributions at {at}")
    power = {}
    for name, density in contributions.items():
        try:
            value = float(density)
        except (TypeError, ValueError):
            raise MeasureError(f"noise_figure_ssb: {name} has density {density!r} at {at}, not a number") from None
        if not math.isfinite(value) or value < 0:
            raise MeasureError(f"noise_figure_ssb: {name} has density {density!r} at {at}")
        power[name] = value ** 2
    return power


def noise_figure_ssb(at_if, at_rf, source, ahead):
    """SSB noise figure estimate (dB) from the output noise densities (V/sqrt(Hz)) of a static-LO .noise run.

    at_if and at_rf map each noise generator to its output density with the run at the IF and
    at the RF. Names in `source` are the signal source; names in `ahead` enter ahead of the
    switches (termination, RF pair), so the mixer converts them from the signal band and the
    image band alike, as it does the source's own noise. Every other generator adds at the IF
    after the switches, without the signal's 2/pi conversion loss:

        F = 2 (S + W) / S + (pi/2)^2 D / S

    W/S is read at the RF, where the switches take that noise from, and D/S at the IF.
    """
    powers = {"the IF": _noise_powers(at_if, "the IF"), "the RF": _noise_powers(at_rf, "the RF")}
    for at, power in powers.items():
        missing = [name for name in list(source) + list(ahead) if name not in power]
        if missing:
            raise MeasureError(f"noise_figure_ssb: no contribution of {', '.join(missing)} at {at}")
        if sum(power[name] for name in source) <= 0:
            raise MeasureError(f"noise_figure_ssb: the source makes no output noise at {at}")
    at_if, at_rf = powers["the IF"], powers["the RF"]
    signal_if = sum(at_if[name] for name in source)
    signal_rf = sum(at_rf[name] for name in source)
    entering = sum(at_rf[name] for name in ahead if name not in source)
    after = sum(value for name, value in at_if.items() if name not in source and name not in ahead)
    factor = 2 * (signal_rf + entering) / signal_rf + (math.pi / 2) ** 2 * after / signal_if
    return 10 * math.log10(factor)


def noise_section(log, label):
    """The part of a noise log that follows the line 'noise at LABEL', up to the next such line."""
    marks = list(re.finditer(r"(?m)^noise at (.+?)\s*$", log))
    hits = [index for index, found in enumerate(marks) if found.group(1) == label]
    if len(hits) != 1:
        raise MeasureError(f"noise_section: the log holds {len(hits)} lines 'noise at {label}', not one")
    index = hits[0]
    end = marks[index + 1].start() if index + 1 < len(marks) else len(log)
    return log[marks[index].end():end]


NOISE_LINE = re.compile(r"^\s*onoise_(?P<name>.+?)\s*=\s*(?P<value>\S+)\s*$")


def noise_totals(log, share=0.01):
    """Each generator's total output density from 'print all' of an ngspice noise1 plot.

    ngspice prints a device's total as onoise_DEVICE and its parts as onoise_DEVICE_PART;
    the totals are the names that extend no other name. Their power must add up to
    onoise_spectrum within `share`, or the reading is refused.
    """
    values = {}
    for line in log.splitlines():
        found = NOISE_LINE.match(line)
        if not found:
            continue
        try:
            value = float(found["value"])
        except ValueError:
            raise MeasureError(f"noise_totals: unparsed line {line.strip()!r}") from None
        if not math.isfinite(value) or value < 0:
            raise MeasureError(f"noise_totals: unparsed line {line.strip()!r}")
        values[found["name"]] = value
    if "spectrum" not in values:
        raise MeasureError("noise_totals: no onoise_spectrum in the log")
    total = values.pop("spectrum")
    names = set(values)
    totals = {name: value for name, value in values.items()
              if not any(name.startswith(other + "_") or name.startswith(other + " ") for other in names if other != name)}
    if not totals:
        raise MeasureError("noise_totals: no device contributions in the log")
    power = sum(value ** 2 for value in totals.values())
    if abs(power / total ** 2 - 1) > share:
        raise MeasureError(f"noise_totals: the devices add up to {math.sqrt(power):.4g}, not onoise_spectrum {total:.4g}")
    return totals


# Two-tone intercept
IM3_SLOPE = 3.0
IM3_SLOPE_TOLERANCE = 0.3
IM3_LEAST_LEVELS = 3


def dbm(amplitude, ohms=100.0):
    """Power in dBm of a sine of this peak amplitude (V) across `ohms`."""
    return db20(amplitude) + 10 * math.log10(1e3 / (2 * ohms))


def _two_tone_record(rows):
    if rows is None or isinstance(rows, (str, bytes)):
        raise MeasureError("two_tone: no record")
    record = []
    for row in rows:
        if row is None or isinstance(row, (str, bytes)) or not hasattr(row, "__len__") or len(row) != 5:
            raise MeasureError(f"two_tone: row {row!r} is not (tone_dbm, if_low, if_high, im3_low, im3_high)")
        try:
            values = [float(value) for value in row]
        except (TypeError, ValueError):
            raise MeasureError(f"two_tone: row {row!r} holds a value that is not a number") from None
        if not all(math.isfinite(value) for value in values) or min(values[1:]) <= 0:
            raise MeasureError(f"two_tone: row {row!r} holds a value that is not finite or an amplitude that is not positive")
        record.append(values)
    levels = [row[0] for row in record]
    if len(set(levels)) != len(levels):
        raise MeasureError("two_tone: a tone level appears twice")
    if len(record) < IM3_LEAST_LEVELS:
        raise MeasureError(f"two_tone: {len(record)} levels, the fit needs {IM3_LEAST_LEVELS} or more")
    return np.array(sorted(record))


def two_tone_fit(rows):
    """IIP3 (dBm) and fitted IM3 slope of each product from a two-tone record, unjudged.

    Each row is (tone_dbm, if_low, if_high, im3_low, im3_high): the level of one tone and the
    output amplitudes of the lower and upper IF tones and of the IM3 products beside them.
    Each product is taken against its neighbouring IF tone. Returns (worse IIP3, slope farther
    from 3, {"low": (iip3, slope), "high": (iip3, slope)}).
    """
    record = _two_tone_record(rows)
    levels = record[:, 0]
    products = {}
    for name, fundamental, product in (("low", record[:, 1], record[:, 3]), ("high", record[:, 2], record[:, 4])):
        fundamental_db = 20 * np.log10(fundamental)
        product_db = 20 * np.log10(product)

        # Extrapolate with the slopes held at 1 and 3, and fit the product's own slope as the check
        intercept = float(np.mean(levels + (fundamental_db - product_db) / 2))
        slope = float(np.polyfit(levels, product_db, 1)[0])
        products[name] = (intercept, slope)
    worst = min(iip3 for iip3, _ in products.values())
    farthest = max((slope for _, slope in products.values()), key=lambda slope: abs(slope - IM3_SLOPE))
    return worst, farthest, products


def two_tone_iip3(rows, tolerance=IM3_SLOPE_TOLERANCE):
    """(IIP3 in dBm, IM3 slope) of a two-tone record: the worse product, refused when a slope is off 3 by more than tolerance."""
    worst, farthest, products = two_tone_fit(rows)
    for name, (_, slope) in products.items():
        if abs(slope - IM3_SLOPE) > tolerance:
            raise MeasureError(f"two_tone_iip3: the {name} IM3 product rises {slope:.3f} dB per dB, not {IM3_SLOPE:g} +- {tolerance:g}")
    return worst, farthest
