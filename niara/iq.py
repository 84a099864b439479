"""Quadrature-pair measurements."""

import cmath
import math

import numpy as np

from .measure import MeasureError, db20, dc_offset, tone

# Readings beyond this take waveforms that agree to better than one part in a million, finer
# than the decks' reltol: a pair without mismatch reads it as its image rejection, and a return
# loss beyond it is refused
CEILING_DB = 120.0


def _waveforms(time, **waves):
    """The time and each named waveform as finite float series of one length."""
    arrays = []
    for name, values in {"time": time, **waves}.items():
        try:
            array = np.asarray(values, dtype=float)
        except (TypeError, ValueError):
            raise MeasureError(f"{name} is not a numeric series") from None
        if array.ndim != 1 or len(array) < 4:
            raise MeasureError(f"{name} is missing or is not a series of 4 points or more")
        if not np.all(np.isfinite(array)):
            raise MeasureError(f"{name} holds a value that is not finite")
        if arrays and len(array) != len(arrays[0]):
            raise MeasureError(f"{name} holds {len(array)} points against {len(arrays[0])} of time")
        arrays.append(array)
    return arrays


def wrap_degrees(angle):
    """An angle in degrees wrapped into (-180, 180]."""
    return 180.0 - (180.0 - angle) % 360.0


def image_rejection_db(ratio, phase_error_deg):
    """Image rejection (dB) of an ideal combination of two paths.

    ratio is the amplitude ratio of the paths and phase_error_deg their phase error. The value is
    10 log((1 + 2 g cos phi + g^2) / (1 - 2 g cos phi + g^2)), negative when the combination
    passes the image ahead of the wanted band (I and Q exchanged). A pair whose errors lie below
    the resolution (a pair without mismatch) reads CEILING_DB.
    """
    if not (math.isfinite(ratio) and ratio > 0 and math.isfinite(phase_error_deg)):
        raise MeasureError(f"image_rejection_db: ratio {ratio!r} and phase error {phase_error_deg!r} are not a pair's figures")

    # Use 1 - cos phi = 2 sin^2(phi/2) to keep the precision of small errors
    share = 4 * ratio * math.sin(math.radians(phase_error_deg) / 2) ** 2
    wanted = (1 + ratio) ** 2 - share
    image = (1 - ratio) ** 2 + share
    if wanted <= 0:
        raise MeasureError("image_rejection_db: the combination cancels the wanted band entirely")
    if image <= 0 or 10 * math.log10(wanted / image) > CEILING_DB:
        return CEILING_DB
    return 10 * math.log10(wanted / image)


def path_figures(time, if_i, if_q, rf, start, stop, if_hz, rf_hz, points=65536):
    """Figures of a quadrature pair over the window [start, stop] of one transient.

    if_i and if_q are the differential IF outputs of the I and Q cores and rf the differential
    voltage at their RF gates. The RF must lie above the LO, and the Q core's LO must lag the
    I core's LO by 90 degrees. IF_Q then leads IF_I by 90 degrees, and phase_error_deg is the
    lead less 90 degrees, wrapped into (-180, 180]. It is positive when the Q LO lags by more
    than 90 degrees, and near 180 with I and Q exchanged.

    The gains (dB) are 20 log of each IF tone over the RF tone. imbalance_db is gain_q_db less
    gain_i_db and keeps its sign, so a limit on the imbalance must be judged on its absolute
    value. image_rejection_db follows from the two. The offsets (V) are the means of the IF
    outputs over the window.
    """
    time, if_i, if_q, rf = _waveforms(time, if_i=if_i, if_q=if_q, rf=rf)

    # Take the tones
    drive = tone(time, rf, rf_hz, start, stop, points)
    path_i = tone(time, if_i, if_hz, start, stop, points)
    path_q = tone(time, if_q, if_hz, start, stop, points)
    for name, found in (("rf", drive), ("if_i", path_i), ("if_q", path_q)):
        if not abs(found) > 0:
            raise MeasureError(f"path_figures: {name} holds no tone")

    # Compare the paths
    ratio = abs(path_q) / abs(path_i)
    phase_error = wrap_degrees(math.degrees(cmath.phase(path_q / path_i)) - 90.0)
    return {
        "gain_i_db": db20(abs(path_i) / abs(drive)),
        "gain_q_db": db20(abs(path_q) / abs(drive)),
        "imbalance_db": db20(ratio),
        "phase_error_deg": phase_error,
        "image_rejection_db": image_rejection_db(ratio, phase_error),
        "offset_i_v": dc_offset(time, if_i, start, stop, if_hz),
        "offset_q_v": dc_offset(time, if_q, start, stop, if_hz),
    }


def input_impedance(time, v_p, v_n, i_p, i_n, start, stop, frequency, points=65536):
    """Differential input impedance (ohm, complex) at one frequency over [start, stop].

    v_p and v_n are the pin voltages and i_p and i_n the currents into each pin.
    """
    time, v_p, v_n, i_p, i_n = _waveforms(time, v_p=v_p, v_n=v_n, i_p=i_p, i_n=i_n)
    voltage = tone(time, v_p - v_n, frequency, start, stop, points)
    current = tone(time, (i_p - i_n) / 2, frequency, start, stop, points)
    if not abs(current) > 0:
        raise MeasureError("input_impedance: no current flows into the port")
    return voltage / current


def return_loss_db(time, v_p, v_n, i_p, i_n, start, stop, frequency, z0=100.0, points=65536):
    """Input return loss (dB, positive for a good match) of a differential port against z0.

    An impedance with a negative real part is refused, because at a passive port it means that
    the currents were taken out of the pins. A reading above CEILING_DB is refused as well.
    """
    if not (math.isfinite(z0) and z0 > 0):
        raise MeasureError(f"return_loss_db: reference impedance {z0!r} is not positive")
    impedance = input_impedance(time, v_p, v_n, i_p, i_n, start, stop, frequency, points)
    if impedance.real < 0:
        raise MeasureError(f"return_loss_db: Zin = {impedance:.4g} ohm has a negative real part, check the current sign")

    reflection = abs((impedance - z0) / (impedance + z0))
    if not reflection > 10 ** (-CEILING_DB / 20):
        raise MeasureError(f"return_loss_db: Zin = {impedance:.4g} ohm matches {z0:g} ohm beyond the resolution")
    return -db20(reflection)
