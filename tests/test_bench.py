"""Compression bench: the side-by-side fixed points against the plain search"""

import threading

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
