"""Wiring symmetry check: reading, judging and command line."""

from pathlib import Path

import pytest

from tools.symmetry import BETWEEN, SymmetryError, capacitances, compare, main, read, report

RC = Path(__file__).parent / "cases" / "symmetry_rc.spice"


def cell(*lines):
    return "* test cell\n.subckt cell VDD VSS A B\n" + "\n".join(lines) + "\n.ends cell\n"


def pair(on_a, on_b):
    return capacitances(cell(f"C1 A VSS {on_a}f", f"C2 B VSS {on_b}f"))


@pytest.mark.parametrize("on_a, on_b", [(100, 101), (101, 100), (10, 10.9), (0.2, 1.1)])
def test_a_close_pair_holds(on_a, on_b):
    assert compare(pair(on_a, on_b), "A", "B").holds


@pytest.mark.parametrize("on_a, on_b", [(100, 103), (100, 200), (10, 11.1)])
def test_a_distant_pair_fails(on_a, on_b):
    assert not compare(pair(on_a, on_b), "A", "B").holds


def rows(*pairs):
    """Two nets A and B with one coupling row each to nets N0, N1 ..., given as (fF on A, fF on B)."""
    lines = []
    for index, (on_a, on_b) in enumerate(pairs):
        lines += [f"CA{index} A N{index} {on_a}f", f"CB{index} B N{index} {on_b}f"]
    return capacitances("* test cell\n.subckt cell A B " + " ".join(f"N{index}" for index in range(len(pairs)))
                        + "\n" + "\n".join(lines) + "\n.ends cell\n")


def test_rows_that_cancel_in_the_totals_fail():
    print("symmetry: totals equal, rows apart")
    result = compare(rows((10, 5), (5, 10)), "A", "B")
    assert (result.total_a, result.total_b) == (pytest.approx(15.0), pytest.approx(15.0))
    assert result.difference <= result.limit
    assert not result.holds
    assert sorted(name for name, _, _ in result.failing) == ["N0", "N1"]


def test_every_row_inside_its_bar_holds():
    result = compare(rows((100, 101.5), (10, 9.8), (0.9, 0.2)), "A", "B")
    assert result.holds and result.failing == []


def test_the_total_keeps_its_own_bar():
    # Each row lies inside its bar, and the three differences add to 2.9 fF against 2.26 fF
    result = compare(rows((100, 101.5), (10, 10.5), (0.2, 1.1)), "A", "B")
    assert result.failing == []
    assert not result.holds


@pytest.mark.parametrize("on_a, on_b, holds", [(100, 102, True), (102, 100, True), (100, 103, False), (103, 100, False),
                                               (0.2, 1.1, True), (1.1, 0.2, True), (0.2, 1.3, False), (1.3, 0.2, False)])
def test_a_row_is_judged_by_two_percent_or_one_femtofarad(on_a, on_b, holds):
    # The second row balances the totals, so that only the first row's bar decides
    result = compare(rows((on_a, on_b), (on_b, on_a)), "A", "B")
    assert result.difference <= result.limit
    assert [name for name, _, _ in result.failing] == ([] if holds else ["N0", "N1"])
    assert result.holds == holds


def test_the_report_marks_each_failing_row():
    text = report(compare(rows((10, 5), (3, 3.5), (5, 10)), "A", "B"))
    marked = [line.split()[0] for line in text.splitlines() if line.endswith("FAIL") and not line.startswith("symmetry")]
    assert marked == ["N0", "N2"]
    assert text.splitlines()[-1] == "symmetry: A/B 18.0 fF against 18.5 fF, 2.7 % apart, 2 of 4 rows apart: FAIL"


def test_either_order_gives_the_same_figures():
    table = capacitances(cell("C1 A VSS 100f", "C2 B VSS 90f", "C3 A VDD 2f", "C4 B VDD 5f", "C5 A B 1f"))
    forward, backward = compare(table, "A", "B"), compare(table, "b", "a")
    assert (forward.total_a, forward.total_b) == (backward.total_b, backward.total_a)
    assert not forward.holds and not backward.holds
    assert forward.percent == pytest.approx(backward.percent)
    assert [(name, on_b, on_a) for name, on_a, on_b in forward.rows] == backward.rows


def test_the_pair_capacitor_counts_on_both_nets():
    result = compare(capacitances(cell("C1 A B 5f", "C2 A VSS 20f", "C3 B VSS 20f")), "A", "B")
    assert result.rows[0] == (BETWEEN, pytest.approx(5.0), pytest.approx(5.0))
    assert (result.total_a, result.total_b) == (pytest.approx(25.0), pytest.approx(25.0))


def test_sub_nodes_fold_into_their_net():
    table = capacitances(cell("R1 A A__label2xt1 7.7", "C1 A__label2xt1 VSS 3f", "C2 A__label2xn4 vss 4f",
                              "C3 A A__label2xt1 50f", "C4 B VSS 7f"))
    assert table["A"] == {"VSS": pytest.approx(7.0)}
    assert not any("__" in name for name in table)


@pytest.mark.parametrize("word, femtofarads", [("2.5f", 2.5), ("0.5p", 500.0), ("300a", 0.3), ("1.2e-15", 1.2),
                                                ("4.0E-16", 0.4), ("3fF", 3.0), ("2.5F", 2.5)])
def test_values_read_in_every_notation(word, femtofarads):
    table = capacitances(cell(f"C1 A VSS {word}"))
    assert table["A"]["VSS"] == pytest.approx(femtofarads, rel=1e-9)


def test_an_rc_extraction_reads_from_disk():
    table = capacitances(read(RC))
    ifc, log = compare(table, "IFC_P", "IFC_N"), compare(table, "LOG_P", "LOG_N")
    assert (ifc.total_a, ifc.total_b, ifc.holds) == (pytest.approx(120.0), pytest.approx(120.5), True)
    assert (log.total_a, log.total_b, log.holds) == (pytest.approx(11.0), pytest.approx(15.0), False)


def test_the_command_line_reports_each_pair(capsys):
    assert main(["symmetry.py", str(RC), "--pair", "IFC_P", "IFC_N"]) == 0
    assert main(["symmetry.py", str(RC), "--pair", "ifc_p", "ifc_n", "--pair", "LOG_P", "LOG_N"]) == 1
    last = capsys.readouterr().out.strip().splitlines()[-1]
    assert last == "symmetry: LOG_P/LOG_N 11.0 fF against 15.0 fF, 26.7 % apart, 1 of 3 rows apart: FAIL"


@pytest.mark.parametrize("text", ["C1 A VSS 1f\n", cell("C1 A VSS one"), cell("C1 A 1f"), cell("C1 A VSS 1f m=2"),
                                  ".subckt cell A B\nC1 A B 1f\n", cell(".subckt inner X\n.ends inner")])
def test_a_garbled_netlist_is_refused(text):
    with pytest.raises(SymmetryError):
        capacitances(text)


def test_a_missing_net_is_refused():
    with pytest.raises(SymmetryError):
        compare(pair(1, 1), "A", "C")
    with pytest.raises(SymmetryError):
        compare(pair(1, 1), "A", "a")


def test_a_missing_file_is_refused(tmp_path):
    with pytest.raises(SymmetryError):
        read(tmp_path / "missing.spice")
    assert main(["symmetry.py", str(tmp_path / "missing.spice")]) == 2
    assert main(["symmetry.py", str(RC)]) == 2
