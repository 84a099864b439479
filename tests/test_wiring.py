"""Wiring resistance of the signal nets and the LO termination bench"""

from pathlib import Path

import numpy as np
import pytest

from niara import bench, netlist, spice, wiring
from niara.wiring import WiringError

CASES = Path(__file__).parent / "cases"
LADDER = CASES / "wiring_ladder.spice"
CORE = CASES / "wiring_core.spice"


def cell(*lines):
    return "* test cell\n.subckt cell A B VSS\n" + "\n".join(lines) + "\n.ends cell\n"


def gate(name, node, width="1u"):
    return f"{name} VSS {node} VSS VSS sg13_lv_nmos w={width} l=0.13u"


# Ladder: V1 = 1, V2 = 1 + 2 (7/8), V3 = V2 + 3 (5/8), R = (1 V1 + 2 V2 + 5 V3) / 8
def test_the_ladder_reads_its_answer_worked_by_hand():
    print("wiring: three-rung ladder")
    network = wiring.read(LADDER)
    assert network.gate_series("a") == pytest.approx(29.625 / 8, rel=1e-12)


def test_the_ladder_weights_follow_the_widths():
    text = LADDER.read_text()
    swapped = text.replace("w=1u", "w=@").replace("w=5u", "w=1u").replace("w=@", "w=5u")
    equal = text.replace("w=2u", "w=1u").replace("w=5u", "w=1u")
    assert wiring.parse(swapped).gate_series("A") == pytest.approx(10.625 / 8, rel=1e-12)
    assert wiring.parse(equal).gate_series("A") == pytest.approx(20 / 9, rel=1e-12)


def test_a_gate_on_the_port_node_adds_its_weight_at_zero_volts():
    # V at the branch point 0.8, then 1.2 and 4.4; the gate on the port holds 0.2 of the current
    network = wiring.parse(cell(gate("X0", "A", "2u"), gate("X1", "A__1", "2u"), gate("X2", "A__2", "6u"),
                                "R0 A A__m 1", "R1 A__m A__1 2", "R2 A__m A__2 6"))
    assert network.gate_series("A") == pytest.approx(0.2 * 1.2 + 0.6 * 4.4, rel=1e-12)


def test_fingers_on_one_node_add_their_widths():
    network = wiring.parse(cell(gate("X0", "A__1"), gate("X1", "A__1", "3u"), gate("X2", "A__2"), "R0 A A__1 2", "R1 A A__2 10"))
    assert network.gates("a") == {"a__1": pytest.approx(4e-6), "a__2": pytest.approx(1e-6)}
    assert network.gate_series("A") == pytest.approx(0.8 * 0.8 * 2 + 0.2 * 0.2 * 10, rel=1e-12)


def test_between_two_nodes_takes_every_path():
    network = wiring.parse(cell(gate("X0", "A"), "R0 A A__1 3", "R1 A A__1 6", "R2 A__1 A__2 4"))
    assert network.between("A", "A__1") == pytest.approx(2.0)
    assert network.between("A__2", "A") == pytest.approx(6.0)
    assert network.between("A", "A") == 0.0


def test_the_ground_tie_of_a_floating_net_is_not_wiring():
    network = wiring.parse(cell(gate("X0", "A__1"), "R0 A A__1 2", "Rfloat0 B 0 1e15", "Rfloat1 A__1 0 1e15"))
    assert [first for first, _, _ in network.resistors] == ["a"]
    assert network.gate_series("A") == pytest.approx(2.0)


@pytest.mark.parametrize("worse", ["rfg_p", "rfg_n"])
def test_the_worse_side_of_a_pair_is_picked_in_both_orders(worse):
    better = "rfg_n" if worse == "rfg_p" else "rfg_p"
    text = ("* pair\n.subckt core RFG_P RFG_N VSS\n" + gate("X0", f"{worse}__1") + "\n" + gate("X1", f"{better}__1")
            + f"\nR0 {worse} {worse}__1 7\nR1 {better} {better}__1 2\n.ends core\n")
    series = wiring.pair_series(wiring.parse(text), "rf")
    assert wiring.worst(series) == (worse, pytest.approx(7.0))
    assert wiring.worst(dict(reversed(list(series.items())))) == (worse, pytest.approx(7.0))


def test_worst_needs_figures():
    assert wiring.worst({"a": 1.0, "b": 3.0}) == ("b", 3.0)
    assert wiring.worst({"b": 3.0, "a": 1.0}) == ("b", 3.0)
    with pytest.raises(WiringError):
        wiring.worst({})


def test_the_core_case_reads_every_signal_net():
    print("wiring: reduced core")
    rows = {row.path: row.ohms for row in wiring.signal_rows(wiring.read(CORE))}
    expected = {
        "RFG_P to the gates of 2 fingers (4.0 um) on 2 nodes": 4.25,
        "RFG_N to the gates of 1 finger (4.0 um) on 1 node": 3.0,
        "LOG_P to the gates of 2 fingers (6.0 um) on 1 node": 1.5,
        "LOG_N to the gates of 2 fingers (6.0 um) on 2 nodes": 1.0,
        "VB_LOAD to the gates of 1 finger (10.0 um) on 1 node": 1.0,
        "VCMFB_G to the gates of 1 finger (10.0 um) on 1 node": 0.0,
        "VCM_REF to the gates of 1 finger (0.7 um) on 1 node": 4.0,
        "xcmfb_sense end of the IFC_P sense rppd to the gates of 1 finger (0.7 um) on 1 node": 10 * 80 / 90,
        "xcmfb_sense end of the IFC_N sense rppd to the gates of 1 finger (0.7 um) on 1 node": 20 * 70 / 90,
        "LOG_P to its rppd": 5.0,
        "LOG_N to its rppd": 6.0,
        "between the VB_LO ends of the two rppd": 9.0,
        "IFC_P to the IFC_P sense rppd": 0.5,
        "IFC_N to the IFC_N sense rppd": 0.0,
        "between the xcmfb_sense ends of the IFC_P and IFC_N sense rppd, the largest": 20.0,
        "IFC_P to the top plate of CIFA": 2.5,
        "IFC_N to the bottom plate of CIFA": 3.5,
        "IFC_P to the bottom plate of CIFB": 0.0,
        "IFC_N to the top plate of CIFB": 0.0,
    }
    assert rows == {path: pytest.approx(ohms, abs=1e-9) for path, ohms in expected.items()}


SENSE_HALVES = """* sense resistors drawn as two halves a side, SENSE ends 10, 20, 30 and 40 ohm from one node
.subckt halves IFC_P IFC_N
XP1 sense__1 IFC_P VSS rppd l=11.5u w=2u postsim=1
XP2 sense__2 IFC_P VSS rppd l=11.5u w=2u postsim=1
XN1 sense__3 IFC_N VSS rppd l=11.5u w=2u postsim=1
XN2 sense__4 IFC_N VSS rppd l=11.5u w=2u postsim=1
Rw0 sense sense__1 {p1}
Rw1 sense sense__2 {p2}
Rw2 sense sense__3 {n1}
Rw3 sense sense__4 {n2}
.ends halves
"""


@pytest.mark.parametrize("values, largest", [
    (dict(p1=10, p2=20, n1=30, n2=40), 60.0),
    (dict(p1=20, p2=10, n1=40, n2=30), 60.0),
    (dict(p1=40, p2=30, n1=10, n2=20), 60.0),
])
def test_sense_halves_give_the_largest_resistance_between_the_sides(values, largest):
    print(f"wiring: sense halves {values}")
    network = wiring.parse(SENSE_HALVES.format(**values))
    net, ends = wiring.sense_net(network)
    assert net == "sense" and len(ends["ifc_p"]) == 2 and len(ends["ifc_n"]) == 2
    assert wiring.sense_between(network, ends) == pytest.approx(largest)


def test_sense_resistors_missing_on_a_side_are_refused():
    text = "\n".join(line for line in SENSE_HALVES.format(p1=1, p2=1, n1=1, n2=1).splitlines() if not line.startswith("XN"))
    with pytest.raises(WiringError, match="no rppd device touches ifc_n"):
        wiring.sense_net(wiring.parse(text))


def test_the_command_line_prints_the_table(capsys):
    assert wiring.main([str(CORE)]) == 0
    assert "between the VB_LO ends of the two rppd" in capsys.readouterr().out


# Refusals

def test_a_missing_file_is_refused(tmp_path):
    with pytest.raises(WiringError):
        wiring.read(tmp_path / "missing.spice")
    assert wiring.main([str(tmp_path / "missing.spice")]) == 2


@pytest.mark.parametrize("lines", [
    ["R0 A A__1"],
    ["R0 A A__1 ten"],
    ["R0 A A__1 -2"],
    ["R0 A A__1 0"],
    ["R0 A A__1 2 tc=1"],
    ["X0 VSS A__1 VSS VSS sg13_lv_nmos l=0.13u"],
    ["X0 VSS A__1 VSS sg13_lv_nmos w=1u l=0.13u"],
    ["X0 VSS A__1 VSS VSS sg13_lv_nmos w=wide l=0.13u"],
    ["X0 sg13_lv_nmos"],
    ["L0 A A__1 1n"],
    ["C0 A 1f"],
    ["R0 A A__1 2", "R0 A A__2 2"],
    [".subckt inner X", ".ends inner"],
])
def test_a_garbled_line_is_refused(lines):
    with pytest.raises(WiringError):
        wiring.parse(cell(gate("X9", "A"), *lines))


@pytest.mark.parametrize("text", [
    "* no cell\nR0 A B 1\n",
    "* two cells\n.subckt one A\n.ends one\n.subckt two A\n.ends two\n",
    "* open cell\n.subckt cell A\nR0 A A__1 1\n",
    "+ R0 A B 1\n",
])
def test_a_garbled_netlist_is_refused(text):
    with pytest.raises(netlist.NetlistError):
        wiring.parse(text)


def test_a_hierarchical_cell_is_refused():
    text = "* hierarchy\n.subckt inner A\nR0 A A__1 1\n.ends inner\n.subckt top A\nX0 A inner\n.ends top\n"
    with pytest.raises(WiringError, match="not flat"):
        wiring.parse(text, "top")
    assert wiring.parse(text, "inner").resistors == [("a", "a__1", 1.0)]
    with pytest.raises(WiringError):
        wiring.parse(text, "other")


def test_a_port_that_is_not_in_the_netlist_is_refused():
    network = wiring.read(LADDER)
    with pytest.raises(WiringError, match="no node"):
        network.gate_series("a", port="b")
    with pytest.raises(WiringError):
        network.between("a", "z")


def test_a_group_with_no_gates_is_refused():
    network = wiring.read(CORE)
    with pytest.raises(WiringError, match="no MOS gate"):
        network.gate_series("ifc_p")
    with pytest.raises(WiringError):
        network.spread("ifc_p", {})


def test_a_gate_without_a_resistive_path_is_refused():
    network = wiring.parse(cell(gate("X0", "A__1"), gate("X1", "A__2"), "R0 A A__1 2", "C0 A A__2 1f"))
    with pytest.raises(WiringError, match="no resistive path"):
        network.gate_series("A")
    with pytest.raises(WiringError, match="no resistive path"):
        network.between("A__2", "A")


def test_a_core_without_its_devices_is_refused():
    text = CORE.read_text()
    with pytest.raises(WiringError):
        wiring.signal_rows(wiring.parse(text.replace("X11 xcmfb_sense__2 IFC_N", "X11 xcmfb_other IFC_N")))
    with pytest.raises(WiringError):
        wiring.signal_rows(wiring.parse(text.replace("X17 IFC_N IFC_P", "X17 IFC_P IFC_N")))
    with pytest.raises(WiringError):
        wiring.signal_rows(wiring.parse(text.replace("X8 LOG_N__3", "X8 LOG_P__3")))


# LO termination bench arithmetic

@pytest.mark.parametrize("impedance, loss", [(150, 20 * np.log10(5)), (50, 20 * np.log10(3)), (100 + 100j, 10 * np.log10(5))])
def test_return_loss_known_answers(impedance, loss):
    assert wiring.return_loss_db(complex(impedance)) == pytest.approx(loss, rel=1e-12)


@pytest.mark.parametrize("impedance", [100 + 0j, -150 + 0j, complex("nan"), 0j])
def test_return_loss_refuses_what_it_cannot_read(impedance):
    with pytest.raises(WiringError):
        wiring.return_loss_db(impedance)


def test_differential_impedance_from_pins():
    assert wiring.differential(0.15, -0.15, 2e-3, -2e-3) == pytest.approx(150.0)
    assert wiring.differential(0.15, -0.15, -2e-3, 2e-3) == pytest.approx(-150.0)
    assert wiring.differential(0.2, -0.1, 2e-3, -2e-3) == pytest.approx(150.0)
    with pytest.raises(WiringError):
        wiring.differential(0.3, -0.3, 1e-3, 1e-3)


def readings(termination=150.0, halves=100.0, sense=800.0, lo=150 + 0j, reactance=0.0):
    """Bench readings for known resistances, the termination's test current TEST_A."""
    test = wiring.TEST_A
    current = 1 / lo
    lo_values = [0.5 * lo * current, -0.5 * lo * current, current, -current]
    low = [complex(0.6 * termination * test, reactance), -0.4 * termination * test, 0.5 * halves * test, -0.5 * halves * test,
           -1.0, 0.0, -1.0 / sense]
    return lo_values, low


def test_the_bench_figures_have_their_known_answers():
    figures = wiring.lo_term_figures(*readings(), between_ohm=8.0)
    assert figures["lo_term_ratio"] == pytest.approx(1.5)
    assert figures["lo_term_ohm"] == pytest.approx(150.0)
    assert figures["lo_halves_ohm"] == pytest.approx(100.0)
    assert figures["sense_rppd_ohm"] == pytest.approx(800.0)
    assert figures["sense_between_pct"] == pytest.approx(1.0)
    assert figures["lo_return_loss_db"] == pytest.approx(20 * np.log10(5))
    swapped = wiring.lo_term_figures(*readings(termination=100.0, halves=150.0), between_ohm=8.0)
    assert swapped["lo_term_ratio"] == pytest.approx(2 / 3)


def test_the_bench_reads_the_lo_input_with_its_sign():
    figures = wiring.lo_term_figures(*readings(lo=151 - 36j), between_ohm=8.0)
    assert (figures["lo_zin_real_ohm"], figures["lo_zin_imag_ohm"]) == (pytest.approx(151.0), pytest.approx(-36.0))
    assert figures["lo_return_loss_db"] == pytest.approx(-20 * np.log10(abs((51 - 36j) / (251 - 36j))))


def test_the_bench_refuses_a_reactive_or_short_reading():
    with pytest.raises(WiringError, match="reactive"):
        wiring.lo_term_figures(*readings(reactance=0.05), between_ohm=8.0)
    with pytest.raises(WiringError):
        wiring.lo_term_figures(*readings(termination=-150.0), between_ohm=8.0)
    lo, low = readings()
    with pytest.raises(WiringError):
        wiring.lo_term_figures(lo, low[:-1], between_ohm=8.0)
    with pytest.raises(WiringError):
        wiring.lo_term_figures(lo, low[:-1] + [0j], between_ohm=8.0)


def write_ac(path, frequency, values, rows=1):
    columns = [part for value in values for part in (frequency, value.real, value.imag)]
    np.savetxt(path, np.array([columns] * rows))


def test_an_ac_reading_is_read_back(tmp_path):
    write_ac(tmp_path / "run.txt", 1e3, [1 + 2j, -3j])
    assert wiring.ac_reading(tmp_path / "run.txt", ["a", "b"], 1e3) == [1 + 2j, -3j]


@pytest.mark.parametrize("fault", ["missing", "text", "columns", "rows", "frequency", "nan"])
def test_a_failed_or_garbled_ac_reading_is_refused(tmp_path, fault):
    path = tmp_path / "run.txt"
    if fault == "text":
        path.write_text("Error: no such vector v(log_p)\n")
    elif fault != "missing":
        write_ac(path, 2e3 if fault == "frequency" else 1e3, [1 + 2j, complex("nan") if fault == "nan" else 3j]
                 + ([1j] if fault == "columns" else []), rows=2 if fault == "rows" else 1)
    with pytest.raises(spice.SimulationError):
        wiring.ac_reading(path, ["a", "b"], 1e3)


def test_the_schematic_sizes_are_read_from_the_circuit_files():
    circuit = spice.ROOT / "circuit"
    assert wiring.instance(circuit / "niara_gilbert.spice", "niara_gilbert", "XRLOP") == ("rppd", "w=10u l=1.65u b=0")
    assert wiring.instance(circuit / "niara_cmfb.spice", "niara_cmfb", "xrsp") == ("rppd", "w=2u l=11.5u b=0 m=2")
    with pytest.raises(WiringError):
        wiring.instance(circuit / "niara_gilbert.spice", "niara_cmfb", "xrlop")
    with pytest.raises(WiringError):
        wiring.instance(circuit / "missing.spice", "niara_gilbert", "xrlop")


HALVES = [("rppd", "w=10u l=1.65u b=0"), ("rppd", "w=10u l=1.65u b=0")]
SENSE = ("rppd", "w=4u l=11.5u b=0")


def test_the_deck_feeds_the_lo_through_ac_sources():
    _, body = spice.load("core_static")
    deck = wiring.lo_term_deck(body, HALVES, SENSE)
    assert deck.count(".control") == 1 and "op\n" not in deck
    assert "VLOP lo_sp lo_ac_p dc 0 ac 0.5 0\nRLOP lo_ac_p log_p 50" in deck
    assert "VLON lo_sn lo_ac_n dc 0 ac 0.5 180\nRLON lo_ac_n log_n 50" in deck
    assert "XHALFP half_p half_c 0 rppd w=10u l=1.65u b=0" in deck
    assert "XSENSE sense_a sense_b 0 rppd w=4u l=11.5u b=0" in deck
    assert deck.index("wrdata lo_term_lo.txt") < deck.index("alter @rlop[resistance]") < deck.index("wrdata lo_term_low.txt")


@pytest.mark.parametrize("change", [("RLOP lo_sp log_p 50", "RLOP lo_sp log_p 75"), ("RLON lo_sn log_n 50", ""),
                                    ("RLOP lo_sp log_p 50", "RLOP lo_sp log_n 50"), (".endc", ".endc\n.control\n.endc")])
def test_the_deck_refuses_another_static_bench(change):
    _, body = spice.load("core_static")
    assert change[0] in body
    with pytest.raises(WiringError):
        wiring.lo_term_deck(body.replace(*change), HALVES, SENSE)


# The bench on a fake ngspice

def fake_run(tmp_path, monkeypatch, fault=None):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CORE))
    decks = []

    def simulate(tag, title, body, temp=None, vdd=None, minutes=20):
        decks.append(body)
        if fault == "failed":
            raise spice.SimulationError(f"{tag}: ngspice failed (exit code 1)")
        lo, low = readings()
        write_ac(tmp_path / "lo_term_lo.txt", wiring.LO_HZ, lo)
        if fault == "garbled":
            (tmp_path / "lo_term_low.txt").write_text("1.0e3 nan\n")
        else:
            write_ac(tmp_path / "lo_term_low.txt", wiring.LOW_HZ, low)
        return ""

    monkeypatch.setattr(bench.spice, "simulate", simulate)
    return decks


def printed(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)}


def test_the_bench_prints_its_figures(tmp_path, monkeypatch, capsys):
    decks = fake_run(tmp_path, monkeypatch)
    bench.lo_term_bench()
    figures = printed(capsys)
    assert len(decks) == 1 and "XHALFN half_n half_c 0 rppd w=10u l=1.65u b=0" in decks[0]
    assert figures["rf_gate_ohm"] == pytest.approx(4.25)
    assert figures["lo_gate_ohm"] == pytest.approx(1.5)
    assert figures["lo_term_ratio"] == pytest.approx(1.5)
    assert figures["sense_between_pct"] == pytest.approx(20 / 800 * 100)
    assert figures["lo_return_loss_db"] == pytest.approx(20 * np.log10(5))


@pytest.mark.parametrize("fault", ["failed", "garbled"])
def test_a_failed_or_garbled_simulation_fails_the_bench(tmp_path, monkeypatch, capsys, fault):
    fake_run(tmp_path, monkeypatch, fault)
    with pytest.raises(SystemExit) as stopped:
        bench.main(["lo_term"])
    assert stopped.value.code != 0
    assert "lo_term_ratio" not in capsys.readouterr().out


def test_the_bench_refuses_a_netlist_without_wiring(tmp_path, monkeypatch):
    cells = tmp_path / "cells.spice"
    cells.write_text("\n".join(line for line in CORE.read_text().splitlines() if not line.startswith(("Rw", "+"))) + "\n")
    fake_run(tmp_path, monkeypatch)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    with pytest.raises(WiringError, match="no wiring resistors"):
        bench.lo_term_bench()
