"""Bench measurements: tone, drift and offset, settling, Tian's probe, phase margin, compression search."""

import cmath
import math

import numpy as np
import pytest

from niara.measure import (MeasureError, compression_secant, dc_offset, drift, mean_over, noise_figure_ssb, noise_section,
                           noise_totals, phase_margin, settle_time, tian_loop_gain, tone)


def uneven_time(stop, count=20000, seed=3):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, count)
    return np.concatenate([[0.0], np.cumsum(steps) / np.sum(steps) * stop])


def test_tone_known_amplitude_and_phase():
    time = uneven_time(400e-9)
    wave = 0.3 * np.cos(2 * math.pi * 20e6 * time - 0.5) + 0.01 * np.cos(2 * math.pi * 2.42e9 * time) + 0.2
    found = tone(time, wave, 20e6, 300e-9, 400e-9)
    assert abs(found) == pytest.approx(0.3, rel=2e-3)
    expected = cmath.exp(1j * (2 * math.pi * 20e6 * 300e-9 - 0.5))
    assert abs(found / abs(found) - expected) < 1e-2


def test_tone_tells_signs_apart():
    time = uneven_time(100e-9)
    plus = tone(time, np.sin(2 * math.pi * 20e6 * time), 20e6, 0, 100e-9)
    minus = tone(time, -np.sin(2 * math.pi * 20e6 * time), 20e6, 0, 100e-9)
    assert plus.imag == pytest.approx(-1, abs=1e-3)
    assert minus.imag == pytest.approx(1, abs=1e-3)


def test_tone_separates_rf_and_lo():
    time = np.linspace(0, 400e-9, 400001)
    wave = 0.01 * np.cos(2 * math.pi * 2.44e9 * time) + 0.5 * np.cos(2 * math.pi * 2.42e9 * time)
    assert abs(tone(time, wave, 2.44e9, 300e-9, 400e-9, points=65536)) == pytest.approx(0.01, rel=2e-2)
    assert abs(tone(time, wave, 2.42e9, 300e-9, 400e-9, points=65536)) == pytest.approx(0.5, rel=2e-3)


@pytest.mark.parametrize("start, stop", [(300e-9, 410e-9), (-1e-9, 50e-9), (300e-9, 375e-9)])
def test_tone_refuses_a_bad_window(start, stop):
    time = uneven_time(400e-9)
    with pytest.raises(MeasureError):
        tone(time, np.cos(2 * math.pi * 20e6 * time), 20e6, start, stop)


@pytest.mark.parametrize("garble", ["short", "nan", "backwards", "ragged"])
def test_tone_refuses_garbled_input(garble):
    time = uneven_time(100e-9, count=200)
    wave = np.cos(2 * math.pi * 20e6 * time)
    if garble == "short":
        time, wave = time[:3], wave[:3]
    elif garble == "nan":
        wave[50] = math.nan
    elif garble == "backwards":
        time[60], time[61] = time[61], time[60]
    else:
        wave = wave[:-1]
    with pytest.raises(MeasureError):
        tone(time, wave, 20e6, 0, 100e-9)


def test_mean_over_window():
    time = np.linspace(0, 10, 1001)
    assert mean_over(time, np.where(time < 5, 1.0, 3.0), 5, 10) == pytest.approx(3.0, rel=1e-3)
    with pytest.raises(MeasureError):
        mean_over(time, time, 5, 11)


def if_tones(time):
    return 0.2 * np.cos(2 * math.pi * 20e6 * time + 0.3) + 0.05 * np.cos(2 * math.pi * 40e6 * time - 1.0)


@pytest.mark.parametrize("change", [0.011, -0.011, 0.004])
def test_drift_gives_the_ramp_change_across_the_window(change):
    time = uneven_time(400e-9)
    wave = 0.75 + change * time / 100e-9 + if_tones(time)
    assert drift(time, wave, 300e-9, 400e-9, 20e6) == pytest.approx(change, abs=2e-6)


def test_drift_of_tones_alone_is_zero():
    time = uneven_time(400e-9)
    assert drift(time, 0.75 + if_tones(time), 300e-9, 400e-9, 20e6) == pytest.approx(0, abs=2e-6)


@pytest.mark.parametrize("level", [0.0123, -0.0123])
def test_dc_offset_keeps_its_sign(level):
    time = uneven_time(400e-9)
    wave = level + if_tones(time) + 0.01 * np.cos(2 * math.pi * 2.42e9 * time)
    assert dc_offset(time, wave, 300e-9, 400e-9, 20e6) == pytest.approx(level, abs=2e-5)


@pytest.mark.parametrize("measure", [drift, dc_offset])
@pytest.mark.parametrize("garble", ["short", "nan", "outside", "part_period"])
def test_drift_and_offset_refuse_garbled_input(measure, garble):
    time = uneven_time(400e-9, count=2000)
    wave = 0.75 + if_tones(time)
    start, stop = 300e-9, 400e-9
    if garble == "short":
        time, wave = time[:3], wave[:3]
    elif garble == "nan":
        wave[1900] = math.nan
    elif garble == "outside":
        start, stop = 350e-9, 450e-9
    else:
        start = 325e-9
    with pytest.raises(MeasureError):
        measure(time, wave, start, stop, 20e6)


def test_drift_refuses_a_window_of_other_than_two_periods():
    time = uneven_time(400e-9)
    wave = 0.75 + if_tones(time)
    for start in (200e-9, 350e-9):
        with pytest.raises(MeasureError):
            drift(time, wave, start, 400e-9, 20e6)


def test_settle_time_known_answer():
    time = np.linspace(0, 30e-6, 30001)
    current = 20e-6 * (1 - np.exp(-np.clip(time - 10e-6, 0, None) / 0.5e-6))
    # 1 % is reached ln(100) time constants after the ramp
    assert settle_time(time, current, 10e-6, 20e-6) == pytest.approx(0.5e-6 * math.log(100), rel=1e-2)


def test_settle_time_counts_a_late_excursion():
    time = np.linspace(0, 30e-6, 3001)
    current = np.full_like(time, 20e-6)
    current[(time > 13e-6) & (time < 14e-6)] = 25e-6
    assert settle_time(time, current, 10e-6, 20e-6) == pytest.approx(4e-6, abs=2e-8)


def test_settle_time_never_settled():
    time = np.linspace(0, 30e-6, 301)
    assert settle_time(time, np.full_like(time, 1e-6), 10e-6, 20e-6) == math.inf
    with pytest.raises(MeasureError):
        settle_time(time, time, 10e-6, 0.0)


def probe_runs(gain, driver, load):
    """Probe readings of a loop: driver -gain*v behind impedance `driver`, load impedance `load`."""
    def solve(series, shunt):
        # unknowns: node a, node b, current a->b through the series source
        matrix = np.array([[-1, 1, 0], [0, 1 / load, -1], [-1 / driver, -gain / driver, -1]], dtype=complex)
        right = np.array([series, shunt, 0], dtype=complex)
        node_a, node_b, current = np.linalg.solve(matrix, right)
        return node_b, -current

    (v1, i1), (v2, i2) = solve(1, 0), solve(0, 1)
    return v1, i1, v2, i2


@pytest.mark.parametrize("gain, driver, load", [(100, 1e3, 1e4), (30, 5e4, 2e3), (-4, 100, 1e5)])
def test_tian_returns_the_return_ratio(gain, driver, load):
    expected = gain * load / (load + driver)
    assert tian_loop_gain(*probe_runs(gain, driver, load)) == pytest.approx(expected, rel=1e-9)


def test_tian_takes_the_series_of_a_sweep():
    # the bench passes whole .ac columns: each point gets its own return ratio, in order
    runs = [probe_runs(gain, 1e3, 1e4) for gain in (100, -4, 30)]
    series = [np.array([run[index] for run in runs]) for index in range(4)]
    found = tian_loop_gain(*series)
    assert found == pytest.approx(np.array([100, -4, 30]) * 1e4 / 1.1e4, rel=1e-9)


def test_tian_refuses_garbled_readings():
    v1, i1, v2, i2 = probe_runs(100, 1e3, 1e4)
    with pytest.raises(MeasureError):
        tian_loop_gain(np.array([v1, np.nan]), np.array([i1, i1]), np.array([v2, v2]), np.array([i2, i2]))
    with pytest.raises(MeasureError):
        tian_loop_gain(np.array([v1, v1]), np.array([i1, i1, i1]), v2, i2)
    with pytest.raises(MeasureError):
        tian_loop_gain("garbled", i1, v2, i2)


def two_pole(frequencies, dc, first, second):
    s = 1j * np.asarray(frequencies)
    return dc / ((1 + s / first) * (1 + s / second))


def test_phase_margin_of_two_poles():
    frequencies = np.logspace(2, 10, 801)
    # dc 1000, poles at 1 kHz and 1 MHz: unity near 786 kHz where the margin is about 51.8 degrees
    margin, unity = phase_margin(frequencies, two_pole(frequencies, 1000, 1e3, 1e6))
    loop = two_pole([unity], 1000, 1e3, 1e6)[0]
    assert abs(loop) == pytest.approx(1, rel=1e-2)
    assert margin == pytest.approx(180 + math.degrees(np.angle(loop)), abs=0.2)
    assert 45 < margin < 60


def test_phase_margin_orders_loops():
    frequencies = np.logspace(2, 10, 801)
    wide, _ = phase_margin(frequencies, two_pole(frequencies, 1000, 1e3, 1e8))
    narrow, _ = phase_margin(frequencies, two_pole(frequencies, 1000, 1e3, 3e5))
    assert wide > 80 > 40 > narrow


def test_phase_margin_refuses_positive_feedback_and_no_crossing():
    frequencies = np.logspace(2, 10, 101)
    with pytest.raises(MeasureError):
        phase_margin(frequencies, -two_pole(frequencies, 1000, 1e3, 1e6))
    with pytest.raises(MeasureError):
        phase_margin(frequencies[:10], two_pole(frequencies[:10], 1000, 1e3, 1e6))
    with pytest.raises(MeasureError):
        phase_margin(frequencies, np.full(101, math.nan))


def cubic_gain(iip3_dbm, small_db=10.0):
    def gain(power):
        # memoryless cubic: amplitude ratio 1 - (3/4) a3 A^2 with A^2 scaled to the IIP3
        share = 10 ** ((power - iip3_dbm) / 10) * (4 / 3) * (3 / 4)
        return small_db + 20 * math.log10(1 - share) if share < 1 else -math.inf
    return gain


def test_compression_secant_known_answer():
    calls = []

    def gain(power):
        calls.append(power)
        return cubic_gain(-6.0)(power)

    p1db, history = compression_secant(gain)
    # for a cubic 1 dB compression is 9.6 dB below the IIP3
    assert p1db == pytest.approx(-6.0 - 9.64, abs=0.3)
    assert len(calls) <= 4 and len(history) == len(calls)


def test_compression_secant_orders_circuits():
    linear, _ = compression_secant(cubic_gain(0.0))
    weak, _ = compression_secant(cubic_gain(-12.0))
    assert linear - weak == pytest.approx(12.0, abs=0.5)


def test_compression_secant_refuses_a_missing_gain():
    with pytest.raises(MeasureError):
        compression_secant(lambda power: None if power > -30 else 10.0)
    with pytest.raises(MeasureError):
        compression_secant(lambda power: math.nan)


def _densities(**powers):
    return {name: math.sqrt(power) for name, power in powers.items()}


def test_noise_figure_known_answer():
    # S = 27.5, W/S = 7.5, D/S = 7.8: 2 (1 + 7.5) + (pi/2)^2 7.8 = 36.25, 15.59 dB
    both = _densities(rs=27.5, pair=7.5 * 27.5, load=7.8 * 27.5)
    found = noise_figure_ssb(both, both, ["rs"], ["pair"])
    assert found == pytest.approx(10 * math.log10(2 * 8.5 + math.pi ** 2 / 4 * 7.8), abs=1e-6)
    assert found == pytest.approx(15.59, abs=0.01)


def test_noise_figure_doubles_only_the_noise_ahead_of_the_switches():
    # one unit each of source, ahead and after: 2 (1 + 1) + pi^2/4
    both = _densities(rs=1.0, rf=1.0, load=1.0)
    assert noise_figure_ssb(both, both, ["rs"], ["rf"]) == pytest.approx(10 * math.log10(4 + math.pi ** 2 / 4), abs=1e-9)
    ahead = noise_figure_ssb(_densities(rs=1.0, a=4.0, b=0.25), _densities(rs=1.0, a=4.0, b=0.25), ["rs"], ["a"])
    after = noise_figure_ssb(_densities(rs=1.0, a=4.0, b=0.25), _densities(rs=1.0, a=4.0, b=0.25), ["rs"], ["b"])
    assert ahead == pytest.approx(10 * math.log10(2 * 5 + 0.25 * math.pi ** 2 / 4), abs=1e-9)
    assert after == pytest.approx(10 * math.log10(2 * 1.25 + 4 * math.pi ** 2 / 4), abs=1e-9)


def test_noise_figure_reads_each_group_at_its_own_frequency():
    # ahead: W/S 10 at the IF (flicker) and 1 at the RF; after: D/S 2 at the IF and 50 at the RF
    at_if = _densities(rs=4.0, pair=40.0, load=8.0)
    at_rf = _densities(rs=0.01, pair=0.01, load=0.5)
    expected = 10 * math.log10(2 * (1 + 1) + math.pi ** 2 / 4 * 2)
    assert noise_figure_ssb(at_if, at_rf, ["rs"], ["pair"]) == pytest.approx(expected, abs=1e-9)
    assert noise_figure_ssb(at_rf, at_if, ["rs"], ["pair"]) != pytest.approx(expected, abs=0.5)


@pytest.mark.parametrize("at_if, at_rf", [
    ({}, {"rs": 1.0, "rf": 1.0}),
    ({"rs": 1.0, "rf": 1.0}, {}),
    ({"rs": 1.0, "rf": "nan"}, {"rs": 1.0, "rf": 1.0}),
    ({"rs": 1.0, "rf": 1.0}, {"rs": 1.0, "rf": "garbled"}),
    ({"rs": 1.0, "rf": -1.0}, {"rs": 1.0, "rf": 1.0}),
    ({"rf": 1.0}, {"rs": 1.0, "rf": 1.0}),
    ({"rs": 1.0, "rf": 1.0}, {"rs": 1.0}),
    ({"rs": 0.0, "rf": 1.0}, {"rs": 1.0, "rf": 1.0}),
    ({"rs": 1.0, "rf": 1.0}, {"rs": 0.0, "rf": 1.0}),
])
def test_noise_figure_refuses_bad_input(at_if, at_rf):
    with pytest.raises(MeasureError):
        noise_figure_ssb(at_if, at_rf, ["rs"], ["rf"])


TWO_RUNS = """\
rf_centre_error_mv = 1e-06
noise at 20 MHz
onoise_rrfp = 2.0e-09
onoise_spectrum = 2.0e-09
noise at 2.44 GHz
onoise_rrfp = 3.0e-11
onoise_spectrum = 3.0e-11
"""


def test_noise_section_splits_the_two_runs():
    assert noise_totals(noise_section(TWO_RUNS, "20 MHz")) == {"rrfp": 2e-9}
    assert noise_totals(noise_section(TWO_RUNS, "2.44 GHz")) == {"rrfp": 3e-11}


@pytest.mark.parametrize("log", ["", TWO_RUNS.replace("noise at 20 MHz\n", ""),
                                 TWO_RUNS + "noise at 20 MHz\nonoise_spectrum = 1e-9\n"])
def test_noise_section_refuses_a_missing_or_repeated_run(log):
    with pytest.raises(MeasureError):
        noise_section(log, "20 MHz")


NOISE_LOG = """\
onoise_n.xgil.xmrfp.nsg13_lv_nmos = 3.0000000000e-09
onoise_n.xgil.xmrfp.nsg13_lv_nmos_idid = 2.9000000000e-09
onoise_n.xgil.xmrfp.nsg13_lv_nmos_flicker = 1.0000000000e-10
onoise_n.xgil.xrrfp.nr1 = 4.0000000000e-09
onoise_n.xgil.xrrfp.nr1_body thermal noise = 4.0000000000e-09
onoise_rrfp = 1.2000000000e-08
onoise_spectrum = 1.3000000000e-08
inoise_spectrum = 9.0000000000e-09
"""


def test_noise_totals_keeps_device_totals_only():
    # 3^2 + 4^2 + 12^2 = 13^2: the parts of each device are dropped, the totals add up
    totals = noise_totals(NOISE_LOG)
    assert totals == {"n.xgil.xmrfp.nsg13_lv_nmos": 3e-9, "n.xgil.xrrfp.nr1": 4e-9, "rrfp": 12e-9}


def test_noise_totals_refuses_a_sum_that_does_not_match():
    # dropping a device leaves 5 against a spectrum of 13
    with pytest.raises(MeasureError):
        noise_totals(NOISE_LOG.replace("onoise_rrfp = 1.2000000000e-08\n", ""))


def test_noise_totals_refuses_missing_or_garbled_input():
    with pytest.raises(MeasureError):
        noise_totals("")
    with pytest.raises(MeasureError):
        noise_totals(NOISE_LOG.replace("onoise_spectrum = 1.3000000000e-08\n", ""))
    with pytest.raises(MeasureError):
        noise_totals(NOISE_LOG.replace("4.0000000000e-09\nonoise_n.xgil.xrrfp.nr1_body", "4.0e-0x\nonoise_n.xgil.xrrfp.nr1_body"))
    with pytest.raises(MeasureError):
        noise_totals(NOISE_LOG.replace("onoise_rrfp = 1.2000000000e-08", "onoise_rrfp = nan"))


from niara.measure import dbm, two_tone_fit, two_tone_iip3  # noqa: E402


def test_dbm_of_one_volt_peak_in_100_ohm():
    # 1 V peak across 100 ohm is 5 mW
    assert dbm(1.0) == pytest.approx(10 * math.log10(5), abs=1e-9)
    with pytest.raises(MeasureError):
        dbm(0.0)


def cubic_record(iip3_dbm, levels=(-40.0, -35.0, -30.0), a1=4.0, sign=-1):
    """Two-tone rows measured by tone() on y = a1 x + a3 x^3, with a3 set for this IIP3."""
    # Each tone's amplitude A and its available power P obey A^2 = 0.2 x 10^(P/10), so the
    # intercept amplitude A^2 = (4/3) a1/|a3| fixes a3
    a3 = sign * (4 / 3) * a1 / (0.2 * 10 ** (iip3_dbm / 10))
    time = np.linspace(0, 100e-9, 20001)
    rows = []
    for level in levels:
        amplitude = math.sqrt(0.2 * 10 ** (level / 10))
        x = amplitude * (np.cos(2 * math.pi * 20e6 * time) + np.cos(2 * math.pi * 30e6 * time))
        y = a1 * x + a3 * x ** 3
        found = [abs(tone(time, y, frequency, 0, 100e-9)) for frequency in (20e6, 30e6, 10e6, 40e6)]
        rows.append((level, *found))
    return rows


@pytest.mark.parametrize("sign", [-1, 1])
def test_two_tone_iip3_of_a_cubic(sign):
    iip3, slope = two_tone_iip3(cubic_record(-3.0, sign=sign))
    assert iip3 == pytest.approx(-3.0, abs=0.05)
    assert slope == pytest.approx(3.0, abs=0.01)


def test_two_tone_iip3_scales_with_the_cubic_term():
    # twice the cubic term lowers the intercept by 3 dB
    strong, _ = two_tone_iip3(cubic_record(-3.0))
    weak, _ = two_tone_iip3(cubic_record(-3.0 - 10 * math.log10(2)))
    assert strong - weak == pytest.approx(10 * math.log10(2), abs=0.02)


def unequal_record(low_dbc, high_dbc):
    """Rows with the IF tones at 0.1 V and the products low_dbc and high_dbc below them at -30 dBm."""
    rows = []
    for level in (-30.0, -26.0, -22.0):
        fundamental = 0.1 * 10 ** ((level + 30) / 20)
        rise = 10 ** (2 * (level + 30) / 20)
        rows.append((level, fundamental, fundamental, fundamental * 10 ** (low_dbc / 20) * rise,
                     fundamental * 10 ** (high_dbc / 20) * rise))
    return rows


@pytest.mark.parametrize("low_dbc, high_dbc", [(-50.0, -56.0), (-56.0, -50.0)])
def test_two_tone_iip3_takes_the_worse_product(low_dbc, high_dbc):
    # the -50 dBc product gives -30 + 25 = -5 dBm, the -56 dBc one -2 dBm
    iip3, slope = two_tone_iip3(unequal_record(low_dbc, high_dbc))
    assert iip3 == pytest.approx(-5.0, abs=1e-9)
    assert slope == pytest.approx(3.0, abs=1e-9)
    _, _, products = two_tone_fit(unequal_record(low_dbc, high_dbc))
    assert products["low"][0] == pytest.approx(-30 - low_dbc / 2, abs=1e-9)
    assert products["high"][0] == pytest.approx(-30 - high_dbc / 2, abs=1e-9)


def test_two_tone_fit_reports_a_bad_slope_that_iip3_refuses():
    # the lower product rises 0.5 dB per dB slower than a third-order one
    rows = [(level, low_if, high_if, low * 10 ** (-0.5 * (level + 30) / 20), high)
            for (level, low_if, high_if, low, high) in unequal_record(-50.0, -56.0)]
    _, slope, products = two_tone_fit(rows)
    assert slope == pytest.approx(2.5, abs=1e-9)
    assert products["high"][1] == pytest.approx(3.0, abs=1e-9)
    with pytest.raises(MeasureError):
        two_tone_iip3(rows)


@pytest.mark.parametrize("garble", ["empty", "none", "nan", "level_missing", "amplitude_missing", "short_row",
                                    "too_few", "twice", "zero", "slope_2", "slope_3_4"])
def test_two_tone_iip3_refuses_a_garbled_record(garble):
    rows = unequal_record(-50.0, -56.0)
    if garble == "empty":
        rows = []
    elif garble == "none":
        rows = None
    elif garble == "nan":
        rows[1] = (rows[1][0], math.nan, *rows[1][2:])
    elif garble == "level_missing":
        rows[2] = (None, *rows[2][1:])
    elif garble == "amplitude_missing":
        rows[0] = (*rows[0][:4], None)
    elif garble == "short_row":
        rows[0] = rows[0][:4]
    elif garble == "too_few":
        rows = rows[:2]
    elif garble == "twice":
        rows[2] = (rows[1][0], *rows[2][1:])
    elif garble == "zero":
        rows[1] = (*rows[1][:3], 0.0, rows[1][4])
    else:
        # the products rise 2 or 3.4 dB per dB instead of 3
        slope = 2.0 if garble == "slope_2" else 3.4
        rows = [(level, 0.1, 0.1, 1e-4 * 10 ** (slope * (level + 30) / 20), 1e-4 * 10 ** (slope * (level + 30) / 20))
                for level, *_ in rows]
    with pytest.raises(MeasureError):
        two_tone_iip3(rows)
