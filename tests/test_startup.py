"""Start-up figures from the ramps that bench/startup.sp writes"""

import numpy as np
import pytest

from niara import measure, startup

RUNNING = {0: 13.12, 15: 28.09}
RUNNING_IF_CM = {0: 0.8985, 15: 0.8977}


def ramp(running, rises_at_us, final=None):
    """(time, ITEST in uA): nothing until rises_at_us, then the final current."""
    time = np.arange(0, 30.0001, 0.02) * 1e-6
    return time, np.where(time < rises_at_us * 1e-6, 0.0, running if final is None else final)


def common_mode(time, final, step_v=0.0, tau_us=1.0):
    """IF common mode: 0.75 of the ramped supply until 10 us, then final plus step_v decaying with tau_us."""
    after = np.clip(time - startup.RAMP_S, 0, None)
    during = 0.75 * 1.2 * np.clip(time / startup.RAMP_S, 0, 1) * final / 0.9
    return np.where(time < startup.RAMP_S, during, final + step_v * np.exp(-after / (tau_us * 1e-6)))


def write_run(folder, settles, running=RUNNING, if_cm_steps=None, tau_us=1.0):
    """A run folder as the deck leaves it: run.log with the running states, and one ramp file a code."""
    folder.mkdir(exist_ok=True)
    (folder / "run.log").write_text("".join(f"running_code{code}_ua = {running[code]:.10e}\n"
                                            f"running_if_cm_code{code}_v = {RUNNING_IF_CM[code]:.10e}\n" for code in startup.CODES))
    for code in startup.CODES:
        time, current = ramp(running[code], settles[code])
        common = common_mode(time, RUNNING_IF_CM[code], (if_cm_steps or {}).get(code, 0.0), tau_us)
        cmfb = 0.7 * np.ones_like(time)
        columns = [time, -current * 1e-6, time, common + 0.002, time, common - 0.002, time, cmfb]
        np.savetxt(folder / f"startup_code{code}.txt", np.column_stack(columns))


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
    with pytest.raises(measure.MeasureError, match="stops"):
        startup.entry(0, time[time < 25e-6], current[time < 25e-6])


def test_entry_before_the_end_of_the_ramp():
    time, current = ramp(RUNNING[0], 7.5)
    assert startup.entry(0, time, current) == pytest.approx(2.5, abs=0.021)


def test_entry_of_an_exponential_rise():
    # 1 % of the final value is reached ln(100) time constants after the start
    time = np.arange(0, 30.0001, 0.01) * 1e-6
    current = RUNNING[15] * (1 - np.exp(-np.clip(time - 5e-6, 0, None) / 0.5e-6))
    assert startup.entry(15, time, current) == pytest.approx(5 - 0.5 * np.log(100), rel=0.02)


def test_entry_after_the_end_of_the_ramp_reads_zero():
    time, current = ramp(RUNNING[0], 12.5)
    assert startup.entry(0, time, current) == 0


@pytest.mark.parametrize("step_v", [0.05, -0.05])
def test_if_common_mode_settles_from_either_side(step_v):
    # 50 mV decaying with 1 us leaves 10 mV ln(5) us after the ramp
    time = np.arange(0, 30.0001, 0.01) * 1e-6
    common = common_mode(time, RUNNING_IF_CM[0], step_v)
    settle = startup.if_cm_settling(0, RUNNING_IF_CM[0], time, common)
    assert settle == pytest.approx(np.log(5), rel=0.02)


def test_if_common_mode_that_follows_the_ramp_reads_zero():
    time = np.arange(0, 30.0001, 0.01) * 1e-6
    assert startup.if_cm_settling(0, RUNNING_IF_CM[0], time, common_mode(time, RUNNING_IF_CM[0])) == 0


def test_if_common_mode_away_from_the_operating_point_never_settles():
    time = np.arange(0, 30.0001, 0.01) * 1e-6
    common = common_mode(time, RUNNING_IF_CM[0] + 0.02)
    assert startup.if_cm_settling(0, RUNNING_IF_CM[0], time, common) == pytest.approx(20.0)

    # A common mode still moving at 30 us is not taken as settled
    slow = common_mode(time, RUNNING_IF_CM[0], 0.3, tau_us=20)
    assert startup.if_cm_settling(0, RUNNING_IF_CM[0], time, slow) == pytest.approx(20.0)


def test_dead_if_common_mode_is_refused():
    time = np.arange(0, 30.0001, 0.01) * 1e-6
    with pytest.raises(measure.MeasureError, match="not a running level"):
        startup.if_cm_settling(0, RUNNING_IF_CM[0], time, np.zeros_like(time))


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


@pytest.mark.parametrize("rises, least", [({0: 7.0, 15: 8.5}, 1.5), ({0: 8.5, 15: 7.0}, 1.5), ({0: 8.5, 15: 11.0}, 0.0)])
def test_least_entry_in_either_order(tmp_path, monkeypatch, capsys, rises, least):
    write_run(tmp_path, rises)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    startup.main([])
    printed = figures(capsys)
    assert printed["entry_us"] == pytest.approx(least, abs=0.021)
    assert printed["entry_code0_us"] == pytest.approx(max(10 - rises[0], 0), abs=0.021)
    assert printed["entry_code15_us"] == pytest.approx(max(10 - rises[15], 0), abs=0.021)


@pytest.mark.parametrize("steps", [{0: 0.05, 15: 0.0}, {0: 0.0, 15: -0.05}])
def test_worst_if_common_mode_in_either_order(tmp_path, monkeypatch, capsys, steps):
    write_run(tmp_path, {0: 8.0, 15: 8.0}, if_cm_steps=steps)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    startup.main([])
    printed = figures(capsys)
    assert printed["if_cm_settle_us"] == pytest.approx(np.log(5), rel=0.02)
    for code in startup.CODES:
        expected = np.log(5) if steps[code] else 0.0
        assert printed[f"if_cm_settle_code{code}_us"] == pytest.approx(expected, rel=0.02, abs=1e-9)
    assert printed["settle_us"] == 0


def test_missing_or_garbled_run_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="run.log"):
        startup.main([])

    write_run(tmp_path, {0: 11.0, 15: 11.0})
    (tmp_path / "startup_code15.txt").unlink()
    with pytest.raises(SystemExit, match="startup_code15.txt was not written"):
        startup.main([])

    write_run(tmp_path, {0: 11.0, 15: 11.0})
    (tmp_path / "run.log").write_text("running_code0_ua = 1.312e+01\nrunning_if_cm_code0_v = 8.985e-01\n")
    with pytest.raises(SystemExit, match="running_code15_ua"):
        startup.main([])

    write_run(tmp_path, {0: 11.0, 15: 11.0})
    (tmp_path / "run.log").write_text("running_code0_ua = 1.312e+01\nrunning_code15_ua = 2.809e+01\n")
    with pytest.raises(SystemExit, match="running_if_cm_code0_v"):
        startup.main([])

    write_run(tmp_path, {0: 11.0, 15: 11.0})
    (tmp_path / "startup_code0.txt").write_text("0 1 2\nnot numbers\n")
    with pytest.raises(SystemExit, match="startup_code0.txt"):
        startup.main([])

    # A ramp file of the old deck, ITEST alone
    write_run(tmp_path, {0: 11.0, 15: 11.0})
    time, current = ramp(RUNNING[0], 11.0)
    np.savetxt(tmp_path / "startup_code0.txt", np.column_stack([time, -current * 1e-6]))
    with pytest.raises(SystemExit, match="2 columns, not 8"):
        startup.main([])
