"""Start-up figures from the ramps that bench/startup.sp writes"""

import numpy as np
import pytest

from niara import measure, startup

RUNNING = {0: 13.12, 15: 28.09}


def ramp(running, rises_at_us, final=None):
    """(time, ITEST in uA): nothing until rises_at_us, then the final current."""
    time = np.arange(0, 30.0001, 0.02) * 1e-6
    return time, np.where(time < rises_at_us * 1e-6, 0.0, running if final is None else final)


def write_run(folder, settles, running=RUNNING):
    """A run folder as the deck leaves it: run.log with the running states, and one ramp file a code."""
    folder.mkdir(exist_ok=True)
    (folder / "run.log").write_text("".join(f"running_code{code}_ua = {running[code]:.10e}\n" for code in startup.CODES))
    for code in startup.CODES:
        time, current = ramp(running[code], settles[code])
        np.savetxt(folder / f"startup_code{code}.txt", np.column_stack([time, -current * 1e-6]))


def figures(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)}


def test_settle_time_after_the_ramp():
    time, current = ramp(RUNNING[0], 12.5)
    settle, off = startup.settling(0, RUNNING[0], time, current)
    assert settle == pytest.approx(2.5, abs=0.021)
    assert off == pytest.approx(0, abs=1e-9)


def test_settled_during_the_ramp_reads_zero():
    time, current = ramp(RUNNING[15], 4.0)
    assert startup.settling(15, RUNNING[15], time, current)[0] == 0


def test_running_state_outside_the_range_never_settles():
    low, high = startup.running_range(0)
    assert (low, high) == pytest.approx((0.5 * 19.5 * 26 / 37, 1.7 * 19.5 * 26 / 37))
    time, current = ramp(0.5, 4.0)
    settle, _ = startup.settling(0, 0.5, time, current)
    assert settle == pytest.approx((startup.STOP_S - startup.RAMP_S) * 1e6)


def test_off_the_running_state_at_30_us_never_settles():
    time, current = ramp(RUNNING[0], 4.0, final=RUNNING[0] * 1.02)
    settle, off = startup.settling(0, RUNNING[0], time, current)
    assert off == pytest.approx(2.0, rel=1e-6)
    assert settle == pytest.approx(20.0)


def test_short_run_is_refused():
    time, current = ramp(RUNNING[0], 4.0)
    with pytest.raises(measure.MeasureError, match="stops"):
        startup.settling(0, RUNNING[0], time[time < 25e-6], current[time < 25e-6])


@pytest.mark.parametrize("settles, slowest", [({0: 13.0, 15: 11.0}, 3.0), ({0: 11.0, 15: 13.0}, 3.0), ({0: 11.0, 15: 4.0}, 1.0)])
def test_worst_code_in_either_order(tmp_path, monkeypatch, capsys, settles, slowest):
    write_run(tmp_path, settles)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    startup.main([])
    printed = figures(capsys)
    print(printed)
    assert printed["settle_us"] == pytest.approx(slowest, abs=0.021)
    assert printed["settle_code0_us"] == pytest.approx(max(settles[0] - 10, 0), abs=0.021)
    assert printed["settle_code15_us"] == pytest.approx(max(settles[15] - 10, 0), abs=0.021)
    assert "running_code0_ua" not in printed


def test_missing_or_garbled_run_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="run.log"):
        startup.main([])

    write_run(tmp_path, {0: 11.0, 15: 11.0})
    (tmp_path / "startup_code15.txt").unlink()
    with pytest.raises(SystemExit, match="startup_code15.txt was not written"):
        startup.main([])

    write_run(tmp_path, {0: 11.0, 15: 11.0})
    (tmp_path / "run.log").write_text("running_code0_ua = 1.312e+01\n")
    with pytest.raises(SystemExit, match="running_code15_ua"):
        startup.main([])

    write_run(tmp_path, {0: 11.0, 15: 11.0})
    (tmp_path / "startup_code0.txt").write_text("0 1 2\nnot numbers\n")
    with pytest.raises(SystemExit, match="startup_code0.txt"):
        startup.main([])
