"""Latch-up and wide-metal spacing script."""

import importlib.util
import math
import random
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cases import rule_layouts as layouts
from cases.rule_layouts import ACTIV, IND, METAL1, METAL2, METAL3, NSD_BLOCK, NWELL, PWELL_BLOCK, TOPMETAL2, box, tie

SCRIPT = Path(__file__).parent.parent / "tools" / "rules.py"
spec = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)

WORST = re.compile(r"^(?P<rule>\S+): worst (?:distance|spacing) (?P<value>\d+\.\d+) um at "
                   r"\((?P<x>-?\d+\.\d+), (?P<y>-?\d+\.\d+)\), limit [\d.]+ um: (?P<verdict>pass|FAIL)")


def run(tmp_path, shapes, capsys, reverse=False, name="case"):
    """Write the shapes to a GDS and run the script's main on it; return the exit code and the printed lines."""
    path = layouts.write(tmp_path / f"{name}{'_reversed' if reverse else ''}.gds", shapes, reverse=reverse)
    code = rules.main(["rules.py", str(path)])
    captured = capsys.readouterr()
    print(f"rules test: {path.name} exits {code}")
    return code, captured.out.splitlines(), captured.err


def reported(lines, rule):
    """The worst figure, place and verdict printed for a rule."""
    for line in lines:
        match = WORST.match(line)
        if match and match["rule"] == rule:
            return float(match["value"]), (float(match["x"]), float(match["y"])), match["verdict"]
    raise AssertionError(f"no worst line for {rule} in:\n" + "\n".join(lines))


def verdict_line(lines, rule):
    found = [line for line in lines if line.startswith(f"{rule}: ")]
    assert len(found) == 1, lines
    return found[0]


def check_layout(tmp_path, shapes, name="case"):
    return rules.load(layouts.write(tmp_path / f"{name}.gds", shapes))


# LU.b, tie distance

@pytest.mark.parametrize("reverse", [False, True])
def test_tie_25_um_away_fails_at_the_far_edge(tmp_path, capsys, reverse):
    code, lines, _ = run(tmp_path, layouts.strip_from_tie(25), capsys, reverse)
    worst, place, verdict = reported(lines, "LU.b")
    assert code == 1 and verdict == "FAIL"
    assert worst == pytest.approx(25.0, abs=0.05)
    assert place[0] == pytest.approx(27.0, abs=0.01) and -0.01 <= place[1] <= 2.01
    assert lines[-1] == "rules: FAIL"


@pytest.mark.parametrize("reverse", [False, True])
def test_tie_15_um_away_passes(tmp_path, capsys, reverse):
    code, lines, _ = run(tmp_path, layouts.strip_from_tie(15), capsys, reverse)
    worst, place, verdict = reported(lines, "LU.b")
    assert code == 0 and verdict == "pass"
    assert worst == pytest.approx(15.0, abs=0.05)
    assert place[0] == pytest.approx(17.0, abs=0.01)
    assert lines[-1] == "rules: pass"


@pytest.mark.parametrize("far, verdict", [(20.0, "pass"), (20.001, "FAIL"), (20.01, "FAIL")])
def test_tie_distance_at_and_just_past_the_limit(tmp_path, far, verdict):
    layout, top = check_layout(tmp_path, layouts.strip_from_tie(far))
    result = rules.latchup(layout, top, log=print)
    assert result.worst == pytest.approx(far, abs=0.003)
    assert result.passed == (verdict == "pass")


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("length, passed", [(44, False), (36, True)])
def test_worst_is_midway_between_two_ties(tmp_path, capsys, reverse, length, passed):
    code, lines, _ = run(tmp_path, layouts.butted_strip(length), capsys, reverse)
    worst, place, verdict = reported(lines, "LU.b")
    assert worst == pytest.approx(length / 2, abs=0.05)
    assert place[0] == pytest.approx(2 + length / 2, abs=0.05)
    assert (code, verdict) == ((0, "pass") if passed else (1, "FAIL"))


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("near, far, worst_y", [(22, 25, 100), (25, 22, 0)])
def test_worst_of_two_strips_whichever_comes_first(tmp_path, capsys, reverse, near, far, worst_y):
    code, lines, _ = run(tmp_path, layouts.two_strips(near, far), capsys, reverse)
    worst, place, verdict = reported(lines, "LU.b")
    assert code == 1 and verdict == "FAIL"
    assert worst == pytest.approx(25.0, abs=0.05)
    assert place[0] == pytest.approx(27.0, abs=0.01)
    assert worst_y - 0.01 <= place[1] <= worst_y + 2.01
    assert sum("N+ beyond 20 um" in line for line in lines) == 2


@pytest.mark.parametrize("corner, passed", [((17, 18), False), ((14, 15), True)])
def test_distance_past_a_tie_corner_is_euclidean(tmp_path, corner, passed):
    layout, top = check_layout(tmp_path, layouts.corner_square(10, 10, *corner))
    result = rules.latchup(layout, top, log=print)
    expected = math.hypot(corner[0] - 2, corner[1] - 2)
    assert result.worst == pytest.approx(expected, abs=0.01)
    assert result.place == pytest.approx(corner, abs=0.01)
    assert result.passed == passed


def test_worst_off_every_corner_is_found(tmp_path, capsys):
    code, lines, _ = run(tmp_path, layouts.strip_between_unlike_ties(), capsys)
    worst, place, verdict = reported(lines, "LU.b")
    crossing = (44 ** 2 + 9 - 4) / (2 * 44 - 4)
    assert code == 1 and verdict == "FAIL"
    assert worst == pytest.approx(crossing - 2, abs=0.005)
    assert place == pytest.approx((crossing, 0.0), abs=0.01)


def test_worst_inside_a_guard_ring_is_its_centre(tmp_path):
    ring = tie(0, 0, 60, 2) + tie(0, 58, 60, 60) + tie(0, 2, 2, 58) + tie(58, 2, 60, 58)
    layout, top = check_layout(tmp_path, ring + [box(ACTIV, 5, 5, 55, 55)])
    result = rules.latchup(layout, top, log=print)
    assert result.worst == pytest.approx(28.0, abs=0.01)
    assert result.place == pytest.approx((30.0, 30.0), abs=0.05)
    assert not result.passed


def sampled_worst(nplus, ties, step=0.05):
    """The farthest of a grid of points over the N+ boxes, edges included, from the tie boxes."""
    worst = 0.0
    for x0, y0, x1, y1 in nplus:
        xs = np.linspace(x0, x1, int((x1 - x0) / step) + 2)
        ys = np.linspace(y0, y1, int((y1 - y0) / step) + 2)
        points = np.array(np.meshgrid(xs, ys)).reshape(2, -1).T
        reach = np.full(len(points), np.inf)
        for left, bottom, right, top in ties:
            dx = np.maximum.reduce([left - points[:, 0], np.zeros(len(points)), points[:, 0] - right])
            dy = np.maximum.reduce([bottom - points[:, 1], np.zeros(len(points)), points[:, 1] - top])
            reach = np.minimum(reach, np.hypot(dx, dy))
        if (reach > 0).any():
            worst = max(worst, reach[reach > 0].max())
    return worst


@pytest.mark.parametrize("seed", range(6))
def test_worst_agrees_with_a_dense_sample(tmp_path, seed):
    shapes, nplus, ties = layouts.scattered(seed)
    layout, top = check_layout(tmp_path, shapes)
    result = rules.latchup(layout, top, log=print)
    sample = sampled_worst(nplus, ties)
    print(f"rules test: seed {seed}: script {result.worst:.4f} um, sample {sample:.4f} um")
    assert sample - 0.002 <= result.worst <= sample + 0.05 / 2 ** 0.5 + 0.002
    assert result.passed == (result.worst <= 20.0)


@pytest.mark.parametrize("layer", [NWELL, PWELL_BLOCK, NSD_BLOCK])
def test_nplus_under_a_well_or_block_is_not_counted(tmp_path, capsys, layer):
    code, lines, _ = run(tmp_path, layouts.covered_strip(25, layer), capsys)
    worst, place, verdict = reported(lines, "LU.b")
    assert code == 0 and verdict == "pass"
    assert worst == pytest.approx(8.0, abs=0.05)
    assert place[0] == pytest.approx(10.0, abs=0.01)


def test_nplus_inside_nwell_only_passes_with_nothing_to_measure(tmp_path, capsys):
    shapes = layouts.strip_from_tie(25) + [box(NWELL, 4, -1, 30, 3)]
    code, lines, _ = run(tmp_path, shapes, capsys)
    assert code == 0
    assert verdict_line(lines, "LU.b") == "LU.b: no N+ active outside NWell, nothing to measure: pass"


def test_tie_inside_nwell_does_not_serve(tmp_path, capsys):
    shapes = layouts.strip_from_tie(15) + [box(NWELL, -1, -1, 3, 3)]
    code, lines, _ = run(tmp_path, shapes, capsys)
    assert code == 1
    assert verdict_line(lines, "LU.b").startswith("LU.b: no substrate tie at all")


def test_nsd_drawing_alone_does_not_hide_nplus(tmp_path, capsys):
    code, lines, _ = run(tmp_path, layouts.lone_nplus(), capsys)
    assert code == 1
    assert verdict_line(lines, "LU.b") == ("LU.b: no substrate tie at all, N+ active outside NWell around "
                                           "(12.000, 11.000): FAIL")


# Wide-metal spacing, Metal1

@pytest.mark.parametrize("reverse", [False, True])
def test_metal1_pair_0_20_apart_fails(tmp_path, capsys, reverse):
    code, lines, _ = run(tmp_path, layouts.line_pair(METAL1, 0.5, 0.2, 5), capsys, reverse)
    worst, place, verdict = reported(lines, "M1.e")
    assert code == 1 and verdict == "FAIL"
    assert worst == pytest.approx(0.2, abs=0.0005)
    assert place == pytest.approx(layouts.pair_middle(0.5, 0.2, 5), abs=0.001)
    assert verdict_line(lines, "M1.e").endswith("limit 0.22 um: FAIL")


@pytest.mark.parametrize("gap", [0.22, 0.25])
def test_metal1_pair_at_or_above_the_limit_passes(tmp_path, capsys, gap):
    code, lines, _ = run(tmp_path, layouts.line_pair(METAL1, 0.5, gap, 5), capsys)
    worst, place, verdict = reported(lines, "M1.e")
    assert code == 0 and verdict == "pass"
    assert worst == pytest.approx(gap, abs=0.0005)
    assert place == pytest.approx(layouts.pair_middle(0.5, gap, 5), abs=0.001)


@pytest.mark.parametrize("width, passed", [(0.3, True), (0.31, False)])
def test_metal1_width_at_and_just_over_0_3(tmp_path, width, passed):
    layout, top = check_layout(tmp_path, layouts.line_pair(METAL1, width, 0.2, 5))
    result = rules.wide_spacing(layout, top, rules.SPACING_RULES[0], log=print)
    assert result.passed == passed
    if not passed:
        assert result.worst == pytest.approx(0.2, abs=0.0005)


@pytest.mark.parametrize("run_length, passed", [(0.99, True), (1.01, False)])
def test_metal1_run_just_under_and_over_1_um(tmp_path, capsys, run_length, passed):
    code, lines, _ = run(tmp_path, layouts.line_pair(METAL1, 0.5, 0.2, run_length), capsys)
    if passed:
        assert code == 0
        assert verdict_line(lines, "M1.e").startswith("M1.e: no Metal1 within 0.88 um of a line wider than 0.3 um")
    else:
        worst, place, verdict = reported(lines, "M1.e")
        assert code == 1 and verdict == "FAIL"
        assert worst == pytest.approx(0.2, abs=0.0005)
        assert place == pytest.approx(layouts.pair_middle(0.5, 0.2, run_length), abs=0.001)


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("lower, upper", [(0.2, 0.15), (0.15, 0.2)])
def test_worst_of_two_metal1_violations_whichever_comes_first(tmp_path, capsys, reverse, lower, upper):
    shapes = layouts.line_pair(METAL1, 0.5, lower, 5) + layouts.shifted(layouts.line_pair(METAL1, 0.5, upper, 5), 0, 20)
    code, lines, _ = run(tmp_path, shapes, capsys, reverse)
    worst, place, verdict = reported(lines, "M1.e")
    assert code == 1 and verdict == "FAIL"
    assert worst == pytest.approx(0.15, abs=0.0005)
    x, y = layouts.pair_middle(0.5, 0.15, 5)
    assert place == pytest.approx((x, y + (20 if upper == 0.15 else 0)), abs=0.001)
    assert verdict_line(lines, "M1.e").endswith("FAIL (2 places)")
    assert any(line.startswith("rules: M1.e: also 0.200 um at") for line in lines)


@pytest.mark.parametrize("reverse", [False, True])
def test_narrow_line_beside_a_wide_one_counts(tmp_path, capsys, reverse):
    code, lines, _ = run(tmp_path, layouts.wide_and_narrow(METAL1, 0.5, 0.2, 0.21, 4), capsys, reverse)
    worst, place, verdict = reported(lines, "M1.e")
    assert code == 1 and verdict == "FAIL"
    assert worst == pytest.approx(0.21, abs=0.0005)
    assert place == pytest.approx((2.0, 0.605), abs=0.001)


def test_notch_of_a_bent_line_counts(tmp_path, capsys):
    code, lines, _ = run(tmp_path, layouts.u_shape(METAL1, 0.5, 0.2, 5), capsys)
    worst, place, verdict = reported(lines, "M1.e")
    assert code == 1 and verdict == "FAIL"
    assert worst == pytest.approx(0.2, abs=0.0005)
    assert place == pytest.approx((2.25, 0.6), abs=0.001)


def test_diagonal_lines_are_measured_square_to_their_sides(tmp_path, capsys):
    code, lines, _ = run(tmp_path, layouts.diagonal_pair(0.5, 0.25, 5), capsys)
    worst, place, verdict = reported(lines, "M1.e")
    assert code == 1 and verdict == "FAIL"
    assert worst == pytest.approx(0.25 / 2 ** 0.5, abs=0.002)

    # Find the place on the line halfway between the facing sides
    assert place[1] == pytest.approx(place[0] - 0.5 * 2 ** 0.5 - 0.125, abs=0.002) and 0 < place[1] < 5


def test_contact_squares_beside_a_rail_have_no_run(tmp_path, capsys):
    code, lines, _ = run(tmp_path, layouts.contacts_beside_rail(0.2), capsys)
    assert code == 0
    assert verdict_line(lines, "M1.e").startswith("M1.e: no Metal1 within")
    assert "rules: M1.e: 41 Metal1 shapes, 1 wider than 0.3 um, 0 facing edges within 0.88 um" in lines


def test_short_shield_leaves_the_wide_pair_facing(tmp_path, capsys):
    code, lines, _ = run(tmp_path, layouts.shielded_pair(0.5, 0.8, 10, 0.2, 0.5), capsys)
    worst, place, verdict = reported(lines, "M1.e")
    assert code == 0 and verdict == "pass"
    assert worst == pytest.approx(0.8, abs=0.0005)
    assert place == pytest.approx((2.375, 0.9), abs=0.001)


def test_long_shield_blocks_the_wide_pair(tmp_path):
    layout, top = check_layout(tmp_path, layouts.shielded_pair(0.5, 0.8, 10, 0.2, 9.5))
    metal = rules.region(layout, top, rules.METALS["Metal1"])
    wide = rules.wide_part(metal, rules.db.Region(), 150)
    rows = rules.rows_of((wide.edges() & metal.edges()).each())
    pairs = rules.facing(rows, rules.rows_of(metal.edges().each()), rules.SPACING_RULES[0], layout.dbu)
    polygons = list(metal.each())
    boxes = rules.np.array([(p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top) for p in polygons])
    across = [pair for pair in pairs if round(pair[0]) == 800]
    assert len(across) == 2
    for pair in across:
        assert sorted(round(high - low) for low, high in rules.free_runs(pair, polygons, boxes)) == [250, 250]
    result = rules.wide_spacing(layout, top, rules.SPACING_RULES[0], log=print)
    assert result.worst == pytest.approx(0.3, abs=0.0005) and result.passed


# Wide-metal spacing, Metal2 to Metal5 and the 10 um rule

@pytest.mark.parametrize("layer", ["Metal2", "Metal3", "Metal4", "Metal5"])
@pytest.mark.parametrize("gap, passed", [(0.23, False), (0.24, True)])
def test_upper_metal_limit_is_0_24(tmp_path, capsys, layer, gap, passed):
    name = f"M{layer[-1]}.e"
    code, lines, _ = run(tmp_path, layouts.line_pair(layouts.METALS[layer], 0.45, gap, 5), capsys)
    worst, place, verdict = reported(lines, name)
    assert verdict == ("pass" if passed else "FAIL") and code == (0 if passed else 1)
    assert worst == pytest.approx(gap, abs=0.0005)
    assert place == pytest.approx(layouts.pair_middle(0.45, gap, 5), abs=0.001)
    others = [rule.name for rule in rules.SPACING_RULES if rule.name.endswith(".e") and rule.name != name]
    assert all(verdict_line(lines, other).endswith("nothing to measure: pass") for other in others)


@pytest.mark.parametrize("width, passed", [(0.35, True), (0.4, False)])
def test_metal2_width_threshold_is_0_39(tmp_path, capsys, width, passed):
    code, lines, _ = run(tmp_path, layouts.line_pair(METAL2, width, 0.2, 5), capsys)
    if passed:
        assert code == 0
        assert verdict_line(lines, "M2.e") == "M2.e: no Metal2 wider than 0.39 um, nothing to measure: pass"
    else:
        worst, _, verdict = reported(lines, "M2.e")
        assert code == 1 and verdict == "FAIL" and worst == pytest.approx(0.2, abs=0.0005)


@pytest.mark.parametrize("layer, rule", [(METAL1, "M1"), (METAL3, "M3")])
@pytest.mark.parametrize("run_length, passed", [(12, False), (9.9, True)])
def test_ten_um_lines_need_0_6(tmp_path, capsys, layer, rule, run_length, passed):
    code, lines, _ = run(tmp_path, layouts.line_pair(layer, 12, 0.5, run_length), capsys)
    worst, place, verdict = reported(lines, f"{rule}.e")
    assert verdict == "pass" and worst == pytest.approx(0.5, abs=0.0005)
    if passed:
        assert code == 0
        assert verdict_line(lines, f"{rule}.f").startswith(f"{rule}.f: no Metal{rule[-1]} within 2.4 um")
    else:
        worst, place, verdict = reported(lines, f"{rule}.f")
        assert code == 1 and verdict == "FAIL"
        assert worst == pytest.approx(0.5, abs=0.0005)
        assert place == pytest.approx(layouts.pair_middle(12, 0.5, run_length), abs=0.001)


def test_just_wider_than_ten_um(tmp_path):
    layout, top = check_layout(tmp_path, layouts.line_pair(METAL1, 10.0, 0.5, 12) + layouts.shifted(
        layouts.line_pair(METAL1, 10.01, 0.55, 12), 0, 40))
    rule = next(rule for rule in rules.SPACING_RULES if rule.name == "M1.f")
    result = rules.wide_spacing(layout, top, rule, log=print)
    assert result.worst == pytest.approx(0.55, abs=0.0005) and not result.passed
    assert result.place[1] == pytest.approx(40 + 10.01 + 0.275, abs=0.001)


# TopMetal2

@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("gap, passed", [(4.0, False), (5.0, True)])
def test_topmetal2_limit_is_5_um(tmp_path, capsys, reverse, gap, passed):
    code, lines, _ = run(tmp_path, layouts.line_pair(TOPMETAL2, 6, gap, 60), capsys, reverse)
    worst, place, verdict = reported(lines, "TM2.bR")
    assert verdict == ("pass" if passed else "FAIL") and code == (0 if passed else 1)
    assert worst == pytest.approx(gap, abs=0.0005)
    assert place == pytest.approx(layouts.pair_middle(6, gap, 60), abs=0.001)


@pytest.mark.parametrize("run_length, passed", [(49.9, True), (50.1, False)])
def test_topmetal2_run_just_under_and_over_50_um(tmp_path, capsys, run_length, passed):
    code, lines, _ = run(tmp_path, layouts.line_pair(TOPMETAL2, 6, 4, run_length), capsys)
    assert code == (0 if passed else 1)
    if passed:
        assert verdict_line(lines, "TM2.bR").startswith("TM2.bR: no TopMetal2 within 20 um")
    else:
        assert reported(lines, "TM2.bR")[0] == pytest.approx(4.0, abs=0.0005)


@pytest.mark.parametrize("width, passed", [(5.0, True), (5.1, False)])
def test_topmetal2_width_threshold_is_5_um(tmp_path, width, passed):
    layout, top = check_layout(tmp_path, layouts.line_pair(TOPMETAL2, width, 4, 60))
    result = rules.wide_spacing(layout, top, rules.SPACING_RULES[-1], log=print)
    assert result.passed == passed


@pytest.mark.parametrize("covered, passed", [("both", True), ("one", False)])
def test_topmetal2_inside_an_inductor_is_not_wide(tmp_path, capsys, covered, passed):
    lines_only = layouts.line_pair(TOPMETAL2, 6, 4, 60)
    marks = [box(IND, -1, -1, 63, 7)] + ([box(IND, -1, 9, 124, 17)] if covered == "both" else [])
    code, lines, _ = run(tmp_path, lines_only + marks, capsys)
    assert code == (0 if passed else 1)
    if passed:
        assert verdict_line(lines, "TM2.bR") == "TM2.bR: no TopMetal2 wider than 5 um, nothing to measure: pass"
    else:
        assert reported(lines, "TM2.bR")[0] == pytest.approx(4.0, abs=0.0005)


# Whole blocks

def test_clean_block_passes_every_rule(tmp_path, capsys):
    code, lines, _ = run(tmp_path, layouts.clean_block(), capsys)
    assert code == 0
    assert reported(lines, "LU.b")[0] == pytest.approx(15.0, abs=0.05)
    assert reported(lines, "M1.e")[:2] == (pytest.approx(0.22, abs=0.0005), pytest.approx((4.5, 0.61), abs=0.001))
    assert reported(lines, "TM2.bR")[:2] == (pytest.approx(5.0, abs=0.0005), pytest.approx((35.0, 48.5), abs=0.001))
    assert len([line for line in lines if not line.startswith("rules:")]) == 1 + len(rules.SPACING_RULES)


def test_core_sized_block_with_faults(tmp_path, capsys):
    shapes = layouts.crowded_block(faults=True)
    print(f"rules test: core-sized block of {len(shapes)} shapes")
    code, lines, _ = run(tmp_path, shapes, capsys, name="crowded")
    assert code == 1
    worst, place, verdict = reported(lines, "LU.b")
    assert verdict == "FAIL" and worst == pytest.approx(math.hypot(27, 5), abs=0.01)
    assert place == pytest.approx((523.5, 1.0), abs=0.01)
    worst, place, verdict = reported(lines, "M1.e")
    assert verdict == "FAIL" and worst == pytest.approx(0.2, abs=0.0005)
    assert place == pytest.approx((540 + 4.5, 50.6), abs=0.001)
    assert reported(lines, "M2.e")[0::2] == (pytest.approx(0.4, abs=0.0005), "pass")
    for rule in ("M3.e", "M4.e", "M5.e"):
        assert reported(lines, rule)[0::2] == (pytest.approx(0.5, abs=0.0005), "pass")
    assert reported(lines, "TM2.bR")[0::2] == (pytest.approx(6.0, abs=0.0005), "pass")


# Inputs that cannot be checked

def test_command_line_exit_status(tmp_path):
    failing = layouts.write(tmp_path / "far.gds", layouts.strip_from_tie(25))
    finished = {}
    for path, status in ((failing, 1), (tmp_path / "absent.gds", 2)):
        done = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
        print(f"rules test: {path.name} from the command line exits {done.returncode}")
        assert done.returncode == status
        finished[status] = done
    assert "LU.b: worst distance 25.000 um at (27.000," in finished[1].stdout
    assert "rules: error: no GDS at" in finished[2].stderr


def test_missing_gds_fails(tmp_path, capsys):
    code = rules.main(["rules.py", str(tmp_path / "absent.gds")])
    assert code == 2
    assert "rules: error: no GDS at" in capsys.readouterr().err
    with pytest.raises(rules.RuleError):
        rules.load(tmp_path / "absent.gds")


@pytest.mark.parametrize("header, message", [(b"", "is not a GDSII stream"), (b"\x00\x06\x00\x02", "cannot read")])
def test_random_bytes_fail(tmp_path, capsys, header, message):
    path = tmp_path / "noise.gds"
    path.write_bytes(header + random.Random(7).randbytes(4000))
    code = rules.main(["rules.py", str(path)])
    assert code == 2
    assert message in capsys.readouterr().err
    with pytest.raises(rules.RuleError):
        rules.load(path)


@pytest.mark.parametrize("keep", [0.5, 0.9])
def test_truncated_gds_fails(tmp_path, capsys, keep):
    whole = layouts.write(tmp_path / "whole.gds", layouts.clean_block()).read_bytes()
    path = tmp_path / "cut.gds"
    path.write_bytes(whole[:int(len(whole) * keep)])
    code = rules.main(["rules.py", str(path)])
    assert code == 2
    assert "rules: error: cannot read" in capsys.readouterr().err


def test_two_top_cells_need_a_name(tmp_path, capsys):
    path = layouts.write_two_tops(tmp_path / "two.gds", layouts.strip_from_tie(25))
    assert rules.main(["rules.py", str(path)]) == 2
    assert "has 2 top cells (niara_core, niara_core_copy); name the one to check" in capsys.readouterr().err
    with pytest.raises(rules.RuleError):
        rules.load(path)

    assert rules.main(["rules.py", str(path), "niara_core_copy"]) == 1
    out = capsys.readouterr().out.splitlines()
    assert "rules: cell niara_core_copy, database unit 0.001 um" in out
    assert reported(out, "LU.b")[0] == pytest.approx(25.0, abs=0.05)


def test_unknown_cell_and_empty_cell_fail(tmp_path, capsys):
    path = layouts.write(tmp_path / "case.gds", layouts.strip_from_tie(15))
    assert rules.main(["rules.py", str(path), "niara_nowhere"]) == 2
    assert "no cell niara_nowhere" in capsys.readouterr().err

    empty = layouts.write(tmp_path / "empty.gds", [])
    assert rules.main(["rules.py", str(empty)]) == 2
    assert "holds no shapes" in capsys.readouterr().err


def test_wrong_arguments_and_a_crash_fail(tmp_path, capsys, monkeypatch):
    assert rules.main(["rules.py"]) == 2
    assert "usage: rules.py GDS [CELL]" in capsys.readouterr().err

    def broken(*arguments, **options):
        raise ValueError("broken geometry")

    path = layouts.write(tmp_path / "case.gds", layouts.strip_from_tie(15))
    monkeypatch.setattr(rules, "latchup", broken)
    assert rules.main(["rules.py", str(path)]) == 2
    err = capsys.readouterr().err
    assert "ValueError: broken geometry" in err and "rules: error: the check crashed" in err
