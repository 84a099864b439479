"""Command benches: the compression search and the whole-macro transient"""

import threading

import numpy as np
import pytest

from niara import bench, measure
from test_measure import cubic_gain, probe_runs


def run_bench(monkeypatch, capsys, gain):
    calls = []
    lock = threading.Lock()

    def mixing(code, power, tag, minutes=10):
        with lock:
            calls.append(power)
        return {"gain_db": gain(power)}, []

    monkeypatch.setattr(bench.macro, "trimmed", lambda log: (7, 20.0))
    monkeypatch.setattr(bench, "mixing", mixing)
    bench.compression_bench()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    return calls, {name: float(value) for name, value in printed.items()}


def test_fixed_points_once_each_and_same_answer(monkeypatch, capsys):
    calls, printed = run_bench(monkeypatch, capsys, cubic_gain(-6.0))
    expected, _ = measure.compression_secant(cubic_gain(-6.0))
    assert sorted(calls[:3]) == sorted([measure.COMPRESSION_REFERENCE_DBM, *measure.COMPRESSION_GUESSES_DBM])
    assert len(calls) == len(set(calls)) <= 4
    assert printed["p1db_dbm"] == pytest.approx(expected, abs=1e-4)
    assert printed["p1db_dbm"] == pytest.approx(-6.0 - 9.64, abs=0.3)
    assert printed["gain_small_db"] == pytest.approx(cubic_gain(-6.0)(measure.COMPRESSION_REFERENCE_DBM), abs=1e-4)


def test_weaker_circuit_compresses_earlier(monkeypatch, capsys):
    _, strong = run_bench(monkeypatch, capsys, cubic_gain(0.0))
    _, weak = run_bench(monkeypatch, capsys, cubic_gain(-12.0))
    assert strong["p1db_dbm"] - weak["p1db_dbm"] == pytest.approx(12.0, abs=0.5)


def test_failed_fixed_point_fails_the_bench(monkeypatch, capsys):
    def gain(power):
        if power == measure.COMPRESSION_GUESSES_DBM[0]:
            raise bench.spice.SimulationError("p-22_00: ngspice failed")
        return 10.0

    with pytest.raises(bench.spice.SimulationError):
        run_bench(monkeypatch, capsys, gain)


def fake_transient(tmp_path, monkeypatch, stop=400e-9, if_peak=0.1, rf_peak=0.01, input_ohm=150.0):
    """Replace ngspice by a writer of known waveforms; returns the bodies that it was given.

    The RF pins see input_ohm across them, fed from two 50 ohm halves.
    """
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    bodies = []

    def simulate(tag, title, body, temp=None, vdd=None, minutes=20):
        bodies.append(body)
        name, vectors = bench.written(body)
        time = np.linspace(0, stop, 20001)
        columns = [0.5 + if_peak / 2 * np.cos(2 * np.pi * 20e6 * time), 0.5 - if_peak / 2 * np.cos(2 * np.pi * 20e6 * time),
                   rf_peak / 2 * np.cos(2 * np.pi * 2.44e9 * time), -rf_peak / 2 * np.cos(2 * np.pi * 2.44e9 * time),
                   0.2 * np.cos(2 * np.pi * 2.42e9 * time), -0.2 * np.cos(2 * np.pi * 2.42e9 * time), np.full_like(time, -4e-3)]
        pin = 0.02 * np.cos(2 * np.pi * 2.44e9 * time + 0.3)
        columns += [0.6 + pin / 2, 0.6 - pin / 2, 0.6 + pin / 2 + 50 * pin / input_ohm, 0.6 - pin / 2 - 50 * pin / input_ohm]
        columns += [np.full_like(time, 1e-4 * (index + 1)) for index in range(len(vectors) - len(columns))]
        np.savetxt(tmp_path / name, np.column_stack([value for column in columns for value in (time, column)]))
        return ""

    monkeypatch.setattr(bench.spice, "simulate", simulate)
    return bodies


def test_mixing_reads_the_deck_it_ran(tmp_path, monkeypatch):
    bodies = fake_transient(tmp_path, monkeypatch)
    figures, means = bench.mixing(9, -24, "p-24_00")
    print(figures, means)
    assert figures["gain_db"] == pytest.approx(20.0, abs=0.1)
    assert figures["idd_ma"] == pytest.approx(4.0, rel=1e-6)
    assert figures["if_cm_v"] == pytest.approx(0.5, abs=1e-6)
    assert figures["rf_return_loss_db"] == pytest.approx(13.98, abs=0.01)
    assert means == []

    # Check the code, level and file name set in the deck
    body = bodies[0]
    assert ".param code=9\n" in body and ".param rf_dbm=-24\n" in body
    assert "wrdata p-24_00.txt v(if_p)" in body and "wrdata mixer.txt" not in body


def test_mixing_swapped_amplitudes_read_as_loss(tmp_path, monkeypatch):
    fake_transient(tmp_path, monkeypatch, if_peak=0.01, rf_peak=0.1)
    figures, _ = bench.mixing(7, -30, "mixer")
    assert figures["gain_db"] == pytest.approx(-20.0, abs=0.1)


def test_mixing_reads_a_lower_input_resistance_as_a_worse_match(tmp_path, monkeypatch):
    fake_transient(tmp_path, monkeypatch, input_ohm=50.0)
    assert bench.mixing(7, -30, "mixer")[0]["rf_return_loss_db"] == pytest.approx(9.54, abs=0.01)


def test_mixing_refuses_a_run_that_stops_early(tmp_path, monkeypatch):
    fake_transient(tmp_path, monkeypatch, stop=300e-9)
    with pytest.raises(bench.spice.SimulationError, match="stops at"):
        bench.mixing(7, -30, "mixer")


def test_load_currents_deck_writes_the_probes_in_order(tmp_path, monkeypatch):
    fake_transient(tmp_path, monkeypatch)
    _, vectors = bench.written(bench.spice.load("load_currents")[1])
    assert vectors == bench.PROBES + bench.CMFB_SHARE + bench.RF_PAIR
    _, means = bench.mixing(7, -30, "load_currents", deck="load_currents")
    assert means == [pytest.approx(1e-4 * index) for index in range(1, 7)]


def test_written_needs_one_wrdata_line():
    with pytest.raises(bench.spice.SimulationError, match="0 wrdata"):
        bench.written(".control\ntran 1n 10n\n.endc")
    with pytest.raises(bench.spice.SimulationError, match="2 wrdata"):
        bench.written("wrdata a.txt v(a)\nwrdata b.txt v(b)")



# The quadrature pair's benches

def fake_pair(tmp_path, monkeypatch, capsys, ratio_db=0.3, error_deg=1.0, exchange=False):
    """Run iq_bench on known waveforms: the Q path ratio_db above and error_deg behind its 90 degree lead."""
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_CORNER", "tt"), ("SIGNOFF_PROCESS", "tt"),
                        ("SIGNOFF_VDD", "1.2"), ("SIGNOFF_TEMP", "27")):
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(bench.macro, "trimmed", lambda log, deck: (7, 20.0) if deck == "iq_trim" else None)
    readings = {1.14: 20.2, 1.26: 19.9}
    monkeypatch.setattr(bench.macro, "itest_reader", lambda vdd, tag, deck: lambda code: readings[vdd])

    def simulate(tag, title, body, temp=None, vdd=None, minutes=20):
        name, vectors = bench.written(body)
        assert ".param code=7\n" in body and ".param rf_dbm=-30\n" in body
        time = np.linspace(0, 400e-9, 40001)
        phase = 2 * np.pi * 20e6 * time
        path_i = 0.1 * np.cos(phase)
        path_q = 0.1 * 10 ** (ratio_db / 20) * np.cos(phase + np.radians(90 + error_deg))
        if exchange:
            path_i, path_q = path_q, path_i
        rf = 0.01 * np.cos(2 * np.pi * 2.44e9 * time)
        pin = 0.02 * np.cos(2 * np.pi * 2.44e9 * time + 0.3)
        columns = [0.4 + path_i / 2, 0.4 - path_i / 2, 0.4 + path_q / 2, 0.4 - path_q / 2, 0.6 + rf / 2, 0.6 - rf / 2,
                   0.6 + pin / 2, 0.6 - pin / 2, 0.6 + pin / 2 + 50 * pin / 150, 0.6 - pin / 2 - 50 * pin / 150,
                   np.full_like(time, -9e-3)]
        assert len(columns) == len(vectors)
        np.savetxt(tmp_path / name, np.column_stack([value for column in columns for value in (time, column)]))
        return ""

    monkeypatch.setattr(bench.spice, "simulate", simulate)
    bench.iq_bench()
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines()
                                                   if " = " in line)}


def test_iq_bench_known_pair(tmp_path, monkeypatch, capsys):
    printed = fake_pair(tmp_path, monkeypatch, capsys)
    assert printed["gain_i_db"] == pytest.approx(20.0, abs=0.03)
    assert printed["gain_q_db"] == pytest.approx(20.3, abs=0.03)
    assert printed["imbalance_db"] == pytest.approx(0.3, abs=0.01)
    assert printed["phase_error_deg"] == pytest.approx(1.0, abs=0.02)
    assert printed["signed_phase_error_deg"] == pytest.approx(1.0, abs=0.02)
    assert printed["trim_error_pct"] == pytest.approx(1.0, abs=1e-6)
    assert printed["idd_ma"] == pytest.approx(9.0, rel=1e-6)
    assert printed["rf_return_loss_db"] == pytest.approx(13.98, abs=0.01)


def test_iq_bench_figures_in_both_orders(tmp_path, monkeypatch, capsys):
    printed = fake_pair(tmp_path, monkeypatch, capsys, ratio_db=-0.3, error_deg=-1.0)
    assert printed["imbalance_db"] == pytest.approx(0.3, abs=0.01)
    assert printed["phase_error_deg"] == pytest.approx(1.0, abs=0.02)
    assert printed["signed_phase_error_deg"] == pytest.approx(-1.0, abs=0.02)


def test_iq_bench_reads_exchanged_paths_as_a_half_turn(tmp_path, monkeypatch, capsys):
    printed = fake_pair(tmp_path, monkeypatch, capsys, ratio_db=0.1, error_deg=0.0, exchange=True)
    assert printed["phase_error_deg"] == pytest.approx(180.0, abs=0.02)
    assert printed["image_rejection_db"] < 0


def test_cmfb_loop_iq_reads_the_broken_core(tmp_path, monkeypatch, capsys):
    # The I core's loop has its second pole lower than the Q core's; each run must read its own core
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(bench.macro, "trimmed", lambda log, deck: (7, 20.0))
    frequencies = np.logspace(3, 10, 141)
    poles = {"i": 2e6, "q": 20e6}
    runs = []

    def run_deck(deck, tag, **values):
        assert deck == "cmfb_loop_iq"
        runs.append(values)
        readings = {}
        for core, pole in poles.items():
            gain = 1e3 / ((1 + 1j * frequencies / 1e3) * (1 + 1j * frequencies / pole))
            readings[core] = [probe_runs(value, 1e3, 1e4) for value in gain]
        for run, picks in (("v", (0, 1)), ("i", (2, 3))):
            columns = []
            for core in ("i", "q"):
                for pick in picks:
                    value = np.array([reading[pick] for reading in readings[core]])
                    columns += [frequencies, value.real, value.imag]
            np.savetxt(tmp_path / f"{tag}_{run}.txt", np.column_stack(columns))
        return ""

    monkeypatch.setattr(bench.spice, "run_deck", run_deck)
    bench.cmfb_loop_iq_bench()
    printed = {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines()
                                                      if " = " in line)}
    assert len(runs) == 3 * 2 * 2
    assert sorted((run["broken"], run["lo_offset_i"], run["lo_offset_q"]) for run in runs if run["code"] == 7) == \
        [(1, 0.0, bench.LO_PEAK_V), (1, bench.LO_PEAK_V, 0.0), (2, 0.0, bench.LO_PEAK_V), (2, bench.LO_PEAK_V, 0.0)]
    assert printed["pm_code7_i_peak_deg"] < printed["pm_code7_q_peak_deg"] - 20
    assert printed["phase_margin_deg"] == pytest.approx(printed["pm_code7_i_peak_deg"])
