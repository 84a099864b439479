"""Supply-step figures from the runs that bench/supply_step.sp writes"""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from niara import measure, supply_step

CASES = Path(__file__).parent / "cases"
VDD = 1.2
# The operating points of the tt run in tests/cases/supply_step_run.log
LEVELS = {0: {"nominal": 13.120582785, "high": 13.144276231, "low": 13.094743353},
          15: {"nominal": 28.086693298, "high": 28.144658089, "low": 28.021351677}}


def grid():
    """Time points every 10 ns, with each edge's start and end."""
    edges = [start for _, start, _ in supply_step.STEPS]
    stop = supply_step.STEPS[-1][1] + supply_step.HOLD_S
    points = np.concatenate([np.arange(0, stop, 10e-9), edges, np.add(edges, supply_step.EDGE_S), [stop]])
    return np.unique(np.round(points, 15))


def supply(time, steps=supply_step.STEPS, vdd=VDD):
    corners, levels, level = [0.0], [vdd], vdd
    for _, start, offset in steps:
        corners += [start, start + supply_step.EDGE_S]
        levels += [level, vdd + offset]
        level = vdd + offset
    return np.interp(time, corners, levels)


def response(time, levels, kicks, taus_us, shift=None):
    """ITEST in uA: each hold's operating point, plus a kick (share of it, signed against the supply's
    direction) at its edge that decays with its own time constant. shift moves a hold's end level."""
    current = np.full_like(time, levels["nominal"])
    previous = 0.0
    for index, (name, start, offset) in enumerate(supply_step.STEPS):
        direction = 1 if offset > previous else -1
        final = levels[supply_step.LEVELS[offset]] * (1 + (shift or {}).get(name, 0.0))
        inside = (time > start) & (time <= start + supply_step.HOLD_S)
        after = time[inside] - start
        current[inside] = final * (1 + direction * kicks[index] * np.exp(-after / (taus_us[index] * 1e-6)))
        current[time > start + supply_step.HOLD_S] = final
        previous = offset
    return current


def write_run(folder, kicks, taus_us, shift=None):
    folder.mkdir(exist_ok=True)
    shutil.copy(CASES / "supply_step_run.log", folder / "run.log")
    time = grid()
    for code in supply_step.CODES:
        current = response(time, LEVELS[code], kicks[code], taus_us[code], shift)
        np.savetxt(folder / f"supply_step_code{code}.txt", np.column_stack([time, -current * 1e-6, time, supply(time)]))


def figures(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)}


def test_settling_and_overshoot_of_a_known_decay():
    # A 3 % kick that decays with 0.5 us is inside 1 % after 0.5 ln 3 us
    time = grid()
    current = response(time, LEVELS[0], [0.03, 0.02, 0.04, 0.03], [0.5, 0.3, 0.2, 0.4])
    found = supply_step.stepping(0, LEVELS[0], time, current, supply(time))
    for (name, _, _), kick, tau in zip(supply_step.STEPS, [0.03, 0.02, 0.04, 0.03], [0.5, 0.3, 0.2, 0.4]):
        settle, overshoot = found[name]
        assert settle == pytest.approx(tau * math.log(kick / 0.01), rel=0.03, abs=0.011)
        assert overshoot == pytest.approx(kick * 100, rel=0.01)


def test_kick_against_the_supply_is_no_overshoot():
    # ITEST that dips when the supply rises settles the same but does not overshoot
    time = grid()
    current = response(time, LEVELS[15], [-0.03] * 4, [0.5] * 4)
    found = supply_step.stepping(15, LEVELS[15], time, current, supply(time))
    for name, _, _ in supply_step.STEPS:
        assert found[name][0] == pytest.approx(0.5 * math.log(3), rel=0.03)
        assert found[name][1] == 0


def test_swapped_supply_step_is_refused():
    time = grid()
    swapped = [(name, start, -offset) for name, start, offset in supply_step.STEPS]
    current = response(time, LEVELS[0], [0.03] * 4, [0.5] * 4)
    with pytest.raises(measure.MeasureError, match="rise step"):
        supply_step.stepping(0, LEVELS[0], time, current, supply(time, swapped))

    # An edge 10 ns late is refused as well
    late = [(name, start + 10e-9, offset) for name, start, offset in supply_step.STEPS]
    with pytest.raises(measure.MeasureError, match="rise step"):
        supply_step.stepping(0, LEVELS[0], time, current, supply(time, late))


def test_unsettled_hold_reads_the_hold_as_a_lower_bound():
    # 3 us decays are still 0.8 % away after 4 us, and an end 0.5 % off the operating point is not settled
    time = grid()
    slow = response(time, LEVELS[0], [0.03, 0.03, 0.03, 0.03], [3.0, 0.5, 0.5, 0.5])
    found = supply_step.stepping(0, LEVELS[0], time, slow, supply(time))
    assert found["rise"][0] == supply_step.HOLD_S * 1e6
    assert found["return_down"][0] == pytest.approx(0.5 * math.log(3), rel=0.03)

    shifted = response(time, LEVELS[0], [0.03] * 4, [0.5] * 4, shift={"fall": 0.005})
    found = supply_step.stepping(0, LEVELS[0], time, shifted, supply(time))
    assert found["fall"][0] == supply_step.HOLD_S * 1e6
    assert found["return_up"][0] == pytest.approx(0.5 * math.log(3), rel=0.03)


def test_unsteady_start_or_dead_reference_is_refused():
    time = grid()
    current = response(time, LEVELS[0], [0.03] * 4, [0.5] * 4)
    drifting = np.where(time < 0.5e-6, current * (1 + 0.01 * time / 0.5e-6), current)
    with pytest.raises(measure.MeasureError, match="steady state"):
        supply_step.stepping(0, LEVELS[0], time, drifting, supply(time))

    dead = {level: 0.01 for level in LEVELS[0]}
    with pytest.raises(measure.MeasureError, match="running range"):
        supply_step.stepping(0, dead, time, np.full_like(time, 0.01), supply(time))

    short = time < 12e-6
    with pytest.raises(measure.MeasureError, match="stops"):
        supply_step.stepping(0, LEVELS[0], time[short], current[short], supply(time)[short])


@pytest.mark.parametrize("slow_code", [0, 15])
def test_worst_step_and_code_in_either_order(tmp_path, monkeypatch, capsys, slow_code):
    fast = ([0.03] * 4, [0.2] * 4)
    slow = ([0.03, 0.03, 0.06, 0.03], [0.2, 0.2, 0.6, 0.2])
    kicks = {code: (slow if code == slow_code else fast)[0] for code in supply_step.CODES}
    taus = {code: (slow if code == slow_code else fast)[1] for code in supply_step.CODES}
    write_run(tmp_path, kicks, taus)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    supply_step.main([])
    printed = figures(capsys)
    assert printed["settle_us"] == pytest.approx(0.6 * math.log(6), rel=0.03)
    assert printed[f"settle_fall_code{slow_code}_us"] == pytest.approx(0.6 * math.log(6), rel=0.03)
    assert printed[f"settle_fall_code{15 - slow_code}_us"] == pytest.approx(0.2 * math.log(3), rel=0.05)
    assert printed["overshoot_pct"] == pytest.approx(6.0, rel=0.01)
    assert printed[f"overshoot_rise_code{slow_code}_pct"] == pytest.approx(3.0, rel=0.01)
    assert "dc_code0_nominal_ua" not in printed


def test_missing_or_garbled_run_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="run.log"):
        supply_step.main([])

    write_run(tmp_path, {code: [0.03] * 4 for code in supply_step.CODES}, {code: [0.2] * 4 for code in supply_step.CODES})
    (tmp_path / "supply_step_code15.txt").unlink()
    with pytest.raises(SystemExit, match="supply_step_code15.txt was not written"):
        supply_step.main([])

    write_run(tmp_path, {code: [0.03] * 4 for code in supply_step.CODES}, {code: [0.2] * 4 for code in supply_step.CODES})
    log = (CASES / "supply_step_run.log").read_text()
    (tmp_path / "run.log").write_text(log.replace("dc_code15_low_ua", "dc_code15_lo_ua"))
    with pytest.raises(SystemExit, match="dc_code15_low_ua"):
        supply_step.main([])

    write_run(tmp_path, {code: [0.03] * 4 for code in supply_step.CODES}, {code: [0.2] * 4 for code in supply_step.CODES})
    (tmp_path / "supply_step_code0.txt").write_text("0 1 2 3\n1e-9 garbled 1 2\n")
    with pytest.raises(SystemExit, match="supply_step_code0.txt"):
        supply_step.main([])

    write_run(tmp_path, {code: [0.03] * 4 for code in supply_step.CODES}, {code: [0.2] * 4 for code in supply_step.CODES})
    time = grid()
    np.savetxt(tmp_path / "supply_step_code0.txt", np.column_stack([time, -np.full_like(time, 13e-6)]))
    with pytest.raises(SystemExit, match="2 columns, not 4"):
        supply_step.main([])
