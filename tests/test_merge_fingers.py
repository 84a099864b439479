"""Finger merge of an extracted netlist"""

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


def test_three_fingers_sum_into_one_device():
    text = merge(netlist(FIRST,
                         "X2 B G A VSS sg13_lv_nmos ad=2p pd=7u as=0.1p ps=0.5u w=3u l=0.13u pre_layout=0",
                         "X3 A G B VSS sg13_lv_nmos ad=0.3p pd=2u as=0.4p ps=2.5u w=6u ng=2 l=0.13u pre_layout=0"))
    [words] = devices(text)
    assert words[:6] == ["X1", "A", "G", "B", "VSS", "sg13_lv_nmos"]
    assert parameters(words) == {"ad": Decimal("0.97e-12"), "pd": Decimal("5.88e-6"), "as": Decimal("3.42e-12"),
                                 "ps": Decimal("16.18e-6"), "w": Decimal("12e-6"), "ng": 4,
                                 "l": Decimal("0.13e-6"), "pre_layout": 0}


def test_a_finger_without_area_merges_into_its_group():
    dummy = "X2 B G A VSS sg13_lv_nmos ad=0 pd=0 as=0 ps=0 w=3u l=0.13u pre_layout=0"
    [words] = devices(merge(netlist(FIRST, dummy)))
    found = parameters(words)
    assert (found["ad"], found["as"], found["ng"]) == (Decimal("0.57e-12"), Decimal("1.02e-12"), 2)


def test_a_shorted_dummy_shares_its_drain_area_with_its_source():
    print("merge_fingers: dummies with every terminal on VSS, all area on the drain")
    text = merge(netlist("X1 VSS VSS VSS VSS sg13_lv_nmos ad=1.02p pd=6.68u as=0 ps=0 w=3u l=0.13u pre_layout=0",
                         "X2 VSS VSS VSS VSS sg13_lv_nmos ad=0.57p pd=3.38u as=0 ps=0 w=3u l=0.13u pre_layout=0"))
    [words] = devices(text)
    found = parameters(words)
    assert (found["ad"], found["as"]) == (Decimal("0.795e-12"), Decimal("0.795e-12"))
    assert (found["pd"], found["ps"], found["ng"]) == (Decimal("5.03e-6"), Decimal("5.03e-6"), 2)


def test_a_group_without_area_is_refused():
    with pytest.raises(MergeError):
        merge(netlist(FIRST.replace("as=1.02p", "as=0")))


@pytest.mark.parametrize("second", [
    FIRST.replace("X1", "X2").replace("l=0.13u", "l=0.26u"),
    FIRST.replace("X1", "X2").replace(" G ", " VDD "),
    FIRST.replace("X1", "X2").replace("VSS sg13_lv_nmos", "VDD sg13_lv_nmos"),
    FIRST.replace("X1", "X2").replace("nmos", "pmos"),
    FIRST.replace("X1", "X2").replace("w=3u", "w=4u"),
    FIRST.replace("X1", "X2").replace("pre_layout=0", "pre_layout=1"),
])
def test_fingers_that_differ_stay_apart(second):
    found = devices(merge(netlist(FIRST, second)))
    assert [words[0] for words in found] == ["X1", "X2"]
    assert [parameters(words)["ng"] for words in found] == [1, 1]
    assert parameters(found[0])["as"] == Decimal("1.02e-12")


def test_case_file_merges_by_nets_and_keeps_the_rest_in_order():
    source = CASE.read_text()
    text, fingers, merged, elements = merge_counted(source, "tests/cases/merge_fingers.spice")
    lines = text.splitlines()
    print(f"merge_fingers case: {fingers} fingers into {merged} devices, {elements} elements kept")
    assert (fingers, merged, elements) == (8, 3, 7)
    assert lines[0] == "* part, fingers merged by tools/merge_fingers.py from tests/cases/merge_fingers.spice"

    # Check the merged devices
    assert [line for line in lines if "sg13_lv_" in line] == [
        "X0 OUT_P IN_P TAIL VSS sg13_lv_nmos ad=970f pd=5.88u as=3.42p ps=16.18u w=12u ng=4 l=0.13u pre_layout=0",
        "X3 TAIL IN_N OUT_N VSS sg13_lv_nmos ad=1.14p pd=6.76u as=870f ps=5.38u w=6u ng=2 l=0.13u pre_layout=0",
        "X6 OUT_P BIAS VDD VDD sg13_lv_pmos ad=3.8p pd=20.76u as=5.3p ps=31.06u w=20u ng=2 l=1u pre_layout=0",
    ]

    # Check the kept lines and the placement
    kept = [line for line in source.splitlines() if "sg13_lv_" not in line and not line.startswith("+")]
    assert [line for line in lines[1:] if "sg13_lv_" not in line] == kept
    assert [line.split()[0] for line in lines[3:-1]] == ["X0", "X1", "X3", "X4", "X6", "X8", "Cw0", "Cw1", "C2", "Rfloat0"]
    assert merge(source, "tests/cases/merge_fingers.spice") == text


@pytest.mark.parametrize("line", [
    FIRST.replace("as=1.02p", "as=0"),
    FIRST.replace("ad=0.57p", "ad=0"),
    FIRST.replace(" as=1.02p", ""),
    FIRST.replace(" w=3u", ""),
    FIRST.replace(" l=0.13u", ""),
    FIRST.replace("w=3u", "w=3x"),
    FIRST.replace("w=3u", "w=3u ng=1.5"),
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
    assert "8 MOS fingers into 3 devices, 7 other elements kept" in capsys.readouterr().out
    assert output.read_text() == merge(CASE.read_text(), str(CASE))


def test_main_fails_on_a_missing_file(tmp_path, capsys):
    assert main(["merge_fingers.py", str(tmp_path / "missing.spice"), str(tmp_path / "merged.spice")]) == 1
    assert "no netlist" in capsys.readouterr().err
    assert not (tmp_path / "merged.spice").exists()
