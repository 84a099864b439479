"""Command benches: the compression search and the whole-macro transient"""

import threading

import numpy as np
import pytest

from niara import bench, measure
from test_measure import cubic_gain


def run_bench(monkeypatch, capsys, gain):
    calls = []
    lock = threading.Lock()

    def mixing(code, power, tag):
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


def fake_transient(tmp_path, monkeypatch, stop=400e-9, if_peak=0.1, rf_peak=0.01):
    """Replace ngspice by a writer of known waveforms; returns the bodies that it was given."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    bodies = []

    def simulate(tag, title, body, temp=None, vdd=None, minutes=20):
        bodies.append(body)
        name, vectors = bench.written(body)
        time = np.linspace(0, stop, 20001)
        columns = [0.5 + if_peak / 2 * np.cos(2 * np.pi * 20e6 * time), 0.5 - if_peak / 2 * np.cos(2 * np.pi * 20e6 * time),
                   rf_peak / 2 * np.cos(2 * np.pi * 2.44e9 * time), -rf_peak / 2 * np.cos(2 * np.pi * 2.44e9 * time),
                   0.2 * np.cos(2 * np.pi * 2.42e9 * time), -0.2 * np.cos(2 * np.pi * 2.42e9 * time), np.full_like(time, -4e-3)]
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
    assert means == []

    # Check the code, level and file name set in the deck
    body = bodies[0]
    assert ".param code=9\n" in body and ".param rf_dbm=-24\n" in body
    assert "wrdata p-24_00.txt v(if_p)" in body and "wrdata mixer.txt" not in body


def test_mixing_swapped_amplitudes_read_as_loss(tmp_path, monkeypatch):
    fake_transient(tmp_path, monkeypatch, if_peak=0.01, rf_peak=0.1)
    figures, _ = bench.mixing(7, -30, "mixer")
    assert figures["gain_db"] == pytest.approx(-20.0, abs=0.1)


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

