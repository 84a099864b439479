"""Finger merge of an extracted netlist"""

import math
import os
import re
import shutil
import subprocess
from decimal import Decimal
from pathlib import Path

import pytest

from niara.netlist import value
from tools.merge_fingers import MergeError, format_value, main, merge, merge_counted

CASE = Path(__file__).parent / "cases" / "merge_fingers.spice"
FIRST = "X1 A G B VSS sg13_lv_nmos ad=0.57p pd=3.38u as=1.02p ps=6.68u w=3u l=0.13u pre_layout=0"


def netlist(*lines):
    return "* part\n.subckt part A B G VDD VSS\n" + "".join(line + "\n" for line in lines) + ".ends part\n"


def devices(text):
    return [line.split() for line in text.splitlines() if "sg13_lv_" in line]


def parameters(words):
    return {key: value(text) for key, _, text in (word.partition("=") for word in words[6:])}


@pytest.mark.parametrize("value, text", [("66e-6", "66u"), ("12.54e-12", "12.54p"), ("0.97e-12", "970f"),
                                         ("1.12008e-3", "1.12008m"), ("1.234567e-6", "1.234567u"), ("0", "0")])
def test_format_value_writes_engineering_form(value, text):
    assert format_value(Decimal(value)) == text


def test_copies_of_a_finger_merge_under_m_with_their_mean_areas():
    text = merge(netlist(FIRST,
                         "X2 B G A VSS sg13_lv_nmos ad=2p pd=7u as=0.1p ps=0.5u w=3u l=0.13u pre_layout=0",
                         "X3 A G B VSS sg13_lv_nmos ad=0.3p pd=2u as=0.4p ps=2.5u w=3u l=0.13u pre_layout=0 m=2"))
    [words] = devices(text)
    print("merged:", " ".join(words))
    assert words[:6] == ["X1", "A", "G", "B", "VSS", "sg13_lv_nmos"]
    assert parameters(words) == {"ad": Decimal("0.3175e-12"), "pd": Decimal("1.97e-6"), "as": Decimal("0.955e-12"),
                                 "ps": Decimal("4.67e-6"), "w": Decimal("3e-6"), "l": Decimal("0.13e-6"),
                                 "pre_layout": 0, "m": 4}


def test_mean_areas_are_rounded_to_nine_digits():
    third = FIRST.replace("X1", "X3").replace("ad=0.57p", "ad=0.58p")
    [words] = devices(merge(netlist(FIRST, FIRST.replace("X1", "X2"), third)))
    assert parameters(words)["ad"] == Decimal("0.573333333e-12")
    assert parameters(words)["m"] == 3


def test_a_finger_without_area_merges_into_its_group():
    dummy = "X2 B G A VSS sg13_lv_nmos ad=0 pd=0 as=0 ps=0 w=3u l=0.13u pre_layout=0"
    [words] = devices(merge(netlist(FIRST, dummy)))
    found = parameters(words)
    assert (found["ad"], found["as"], found["m"]) == (Decimal("0.285e-12"), Decimal("0.51e-12"), 2)


def test_a_lone_device_is_written_as_it_was():
    line = FIRST.replace("w=3u", "w=6u ng=2")
    assert devices(merge(netlist(line))) == [line.split()]


def test_a_shorted_dummy_shares_its_drain_area_with_its_source():
    print("merge_fingers: dummies with every terminal on VSS, all area on the drain")
    text = merge(netlist("X1 VSS VSS VSS VSS sg13_lv_nmos ad=1.02p pd=6.68u as=0 ps=0 w=3u l=0.13u pre_layout=0",
                         "X2 VSS VSS VSS VSS sg13_lv_nmos ad=0.57p pd=3.38u as=0 ps=0 w=3u l=0.13u pre_layout=0"))
    [words] = devices(text)
    found = parameters(words)
    assert (found["ad"], found["as"]) == (Decimal("0.3975e-12"), Decimal("0.3975e-12"))
    assert (found["pd"], found["ps"], found["m"]) == (Decimal("2.515e-6"), Decimal("2.515e-6"), 2)


def test_a_lone_shorted_dummy_is_written_with_its_area_split():
    line = "X1 VSS VSS VSS VSS sg13_lv_nmos ad=1.02p pd=6.68u as=0 ps=0 w=3u l=0.13u pre_layout=0"
    [words] = devices(merge(netlist(line)))
    found = parameters(words)
    assert (found["ad"], found["as"], found["pd"], found["ps"]) == (Decimal("0.51e-12"), Decimal("0.51e-12"),
                                                                    Decimal("3.34e-6"), Decimal("3.34e-6"))


def test_a_group_without_area_is_refused():
    with pytest.raises(MergeError):
        merge(netlist(FIRST.replace("as=1.02p", "as=0")))
    with pytest.raises(MergeError):
        merge(netlist(FIRST.replace("as=1.02p", "as=0"), FIRST.replace("X1", "X2").replace("as=1.02p", "as=0")))


@pytest.mark.parametrize("second", [
    FIRST.replace("X1", "X2").replace("l=0.13u", "l=0.26u"),
    FIRST.replace("X1", "X2").replace(" G ", " VDD "),
    FIRST.replace("X1", "X2").replace("VSS sg13_lv_nmos", "VDD sg13_lv_nmos"),
    FIRST.replace("X1", "X2").replace("nmos", "pmos"),
    FIRST.replace("X1", "X2").replace("w=3u", "w=4u"),
    FIRST.replace("X1", "X2").replace("w=3u", "w=6u ng=2"),
    FIRST.replace("X1", "X2").replace("pre_layout=0", "pre_layout=1"),
])
def test_fingers_that_differ_stay_apart(second):
    found = devices(merge(netlist(FIRST, second)))
    assert [words[0] for words in found] == ["X1", "X2"]
    assert found == [FIRST.split(), second.split()]


def test_case_file_merges_by_nets_and_keeps_the_rest_in_order():
    source = CASE.read_text()
    text, fingers, merged, elements = merge_counted(source, "tests/cases/merge_fingers.spice")
    lines = text.splitlines()
    print(f"merge_fingers case: {fingers} fingers into {merged} devices, {elements} elements kept")
    assert (fingers, merged, elements) == (8, 4, 7)
    assert lines[0] == "* part, fingers merged by tools/merge_fingers.py from tests/cases/merge_fingers.spice"

    # Check the merged devices
    assert [line for line in lines if "sg13_lv_" in line] == [
        "X0 OUT_P IN_P TAIL VSS sg13_lv_nmos ad=335f pd=1.94u as=1.51p ps=6.84u w=3u l=0.13u pre_layout=0 m=2",
        "X3 TAIL IN_N OUT_N VSS sg13_lv_nmos ad=570f pd=3.38u as=435f ps=2.69u w=3u l=0.13u pre_layout=0 m=2",
        "X5 OUT_P IN_P TAIL VSS sg13_lv_nmos ad=0.3p pd=2u as=0.4p ps=2.5u w=6u ng=2 l=0.13u pre_layout=0",
        "X6 OUT_P BIAS VDD VDD sg13_lv_pmos ad=1.9p pd=10.38u as=2.65p ps=15.53u w=10u l=1u pre_layout=0 m=2",
    ]

    # Check the kept lines and the placement
    kept = [line for line in source.splitlines() if "sg13_lv_" not in line and not line.startswith("+")]
    assert [line for line in lines[1:] if "sg13_lv_" not in line] == kept
    assert [line.split()[0] for line in lines[3:-1]] == ["X0", "X1", "X3", "X4", "X5", "X6", "X8", "Cw0", "Cw1", "C2", "Rfloat0"]
    assert merge(source, "tests/cases/merge_fingers.spice") == text


@pytest.mark.parametrize("line", [
    FIRST.replace("as=1.02p", "as=0"),
    FIRST.replace("ad=0.57p", "ad=0"),
    FIRST.replace(" as=1.02p", ""),
    FIRST.replace(" w=3u", ""),
    FIRST.replace(" l=0.13u", ""),
    FIRST.replace("w=3u", "w=3x"),
    FIRST.replace("w=3u", "w=3u ng=1.5"),
    FIRST.replace("w=3u", "w=3u m=0"),
    FIRST.replace("w=3u", "w=3u m=2.5"),
    FIRST.replace("w=3u", "w=3u W=3u"),
    FIRST.replace("A G B VSS", "A G B"),
])
def test_bad_mos_lines_are_refused(line):
    with pytest.raises(MergeError):
        merge(netlist(line))


@pytest.mark.parametrize("text", ["", "* part\n" + FIRST + "\n", "garbled\n",
                                  ".subckt part A B G VSS\n" + FIRST + "\n",
                                  netlist("* note", "+ w=3u")])
def test_garbled_netlists_are_refused(text):
    with pytest.raises(MergeError):
        merge(text)


def test_main_writes_the_merged_netlist(tmp_path, capsys):
    output = tmp_path / "merged.spice"
    assert main(["merge_fingers.py", str(CASE), str(output)]) == 0
    assert "8 MOS fingers into 4 devices, 7 other elements kept" in capsys.readouterr().out
    assert output.read_text() == merge(CASE.read_text(), str(CASE))


def test_main_fails_on_a_missing_file(tmp_path, capsys):
    assert main(["merge_fingers.py", str(tmp_path / "missing.spice"), str(tmp_path / "merged.spice")]) == 1
    assert "no netlist" in capsys.readouterr().err
    assert not (tmp_path / "merged.spice").exists()


def kit_currents(tmp_path, cells):
    """Gate and drain currents at 2.44 GHz of each named subcircuit, from the kit's models at tt."""
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    assert (models / "osdi" / "psp103.osdi").is_file(), f"the kit's PSP model is missing under {models}"
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi '{models / 'osdi' / 'psp103.osdi'}'\n")

    # Drive each cell once at its gate and once at its drain
    lines = ["* fingers against their merge", f".lib {models / 'models' / 'cornerMOSlv.lib'} mos_tt",
             *(text for text in cells.values())]
    prints = []
    for name in cells:
        for driven in ("g", "d"):
            tag = f"{name}_{driven}"
            gate_ac, drain_ac = ("ac 1", "") if driven == "g" else ("", "ac 1")
            lines += [f"Vg_{tag} g_{tag} 0 dc 0.6 {gate_ac}", f"Vd_{tag} d_{tag} 0 dc 0.8 {drain_ac}",
                      f"X{tag} d_{tag} g_{tag} vdd {name}"]
            prints.append(f"i(Vg_{tag})" if driven == "g" else f"i(Vd_{tag})")
    lines += ["Vdd vdd 0 1.2", ".control", "ac lin 1 2.44g 2.44g", *(f"print {name}" for name in prints),
              "op", *(f"print i(Vd_{name}_g)" for name in cells), ".endc", ".end"]
    (tmp_path / "fingers.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "fingers.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    found = {}
    for name, real, imaginary in re.findall(r"(?m)^i\((v\w+)\) = ([-+0-9.e]+),([-+0-9.e]+)$", done.stdout.lower()):
        found[name] = complex(float(real), float(imaginary))
    for name, value in re.findall(r"(?m)^i\((v\w+)\) = ([-+0-9.e]+)$", done.stdout.lower()):
        found[f"{name}_dc"] = float(value)
    assert len(found) == 3 * len(cells), done.stdout
    return found


def test_the_merged_device_carries_the_kit_fringe_of_every_finger(tmp_path):
    fingers = [
        "X1 OUT BIAS VDD VDD sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=1u pre_layout=0",
        "X2 VDD BIAS OUT VDD sg13_lv_pmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=1u pre_layout=0",
        "X3 OUT BIAS VDD VDD sg13_lv_pmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=1u pre_layout=0",
        "X4 OUT BIAS VDD VDD sg13_lv_pmos ad=0.6p pd=11.1u as=1.9p ps=10.38u w=10u l=1u pre_layout=0",
    ]
    one = ".subckt {} OUT BIAS VDD\n" + "\n".join(fingers) + "\n.ends\n"
    merged = merge(one.format("merged"))
    [words] = devices(merged)
    assert parameters(words)["m"] == 4
    single = one.format("single").split("\n")
    single[1:5] = ["X1 OUT BIAS VDD VDD sg13_lv_pmos ad=6.3p pd=42.24u as=10.6p ps=62.12u w=40u ng=4 l=1u pre_layout=0"]
    found = kit_currents(tmp_path, {"fingers": one.format("fingers"), "merged": merged, "single": "\n".join(single)})

    # Compare the merge with the fingers
    for name in ("vg_{}_g", "vd_{}_d", "vd_{}_g_dc"):
        reference, value = found[name.format("fingers")], found[name.format("merged")]
        print(f"{name.format('*')}: fingers {reference:.6g}, merged {value:.6g}")
        assert abs(value - reference) <= 1e-6 * abs(reference)

    # Show that one ng device lacks the fringe of three fingers, 1e-16 F/um on each side of a 10 um finger
    missing = (found["vg_single_g"] - found["vg_fingers_g"]).imag / (2 * math.pi * 2.44e9)
    print(f"fringe missing from the ng device: {missing * 1e15:.3f} fF")
    assert missing == pytest.approx(2 * 3 * 1e-16 * 10, rel=0.02)
    assert found["vd_single_g_dc"] == pytest.approx(found["vd_fingers_g_dc"], rel=1e-6)
