"""Netlist reading and noise generator groups."""

import shutil
from decimal import Decimal
from pathlib import Path

import pytest

from niara import bench, macro, spice
from niara.netlist import NetlistError, Netlist, noise_groups, read, read_cells, value

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
AHEAD = ["rfg_p", "rfg_n"]

HIERARCHY = {
    "source": ["rrfp", "rrfn"],
    "ahead": [f"n.xrfterm.{name}.nr1" for name in ("xrrfp", "xrrfn")]
    + [f"n.xcore.xgilbert.{name}.nsg13_lv_nmos" for name in ("xmrfp", "xmrfn")],
    "after": ["rlop", "rlon", "r.xrfterm.xcvgrf.r1"] + [f"n.xcore.xgilbert.{name}.nr1" for name in ("xrlop", "xrlon")]
    + [f"n.xcore.xgilbert.{name}.nsg13_lv_nmos" for name in ("xmsw1", "xmsw2", "xmsw3", "xmsw4")]
    + ["rload", "n.xcore.xgilbert.xmlfp.nsg13_lv_pmos", "n.xcore.xgilbert.xmlcp.nsg13_lv_pmos",
               "n.xcore.xgilbert.xmlcn.nsg13_lv_pmos", "r.xcore.xgilbert.xcif.r1", "n.xcore.xcmfb.xrsp.nr1",
               "n.xcore.xcmfb.xrsn.nr1", "n.xcore.xcmfb.xmtail.nsg13_lv_nmos", "n.xcore.xcmfb.xminp.nsg13_lv_nmos",
               "n.xcore.xcmfb.xminn.nsg13_lv_nmos", "n.xcore.xcmfb.xmpd.nsg13_lv_pmos", "n.xcore.xcmfb.xmpo.nsg13_lv_pmos"],
}

FLAT = {
    "source": ["rrfp", "rrfn"],
    "ahead": [f"n.xrfterm.x{number}.nr1" for number in (0, 1)] + [f"n.xcore.x{number}.nsg13_lv_nmos" for number in (2, 3)],
    "after": ["rlop", "rlon", "r.xrfterm.x2.r1", "r.xcore.r0"] + [f"n.xcore.x{number}.nr1" for number in (4, 5)]
    + [f"n.xcore.x{number}.nsg13_lv_nmos" for number in (6, 7, 8, 9)]
    + ["rload", "r.xcore.r1", "r.xcore.x13.r1"] + [f"n.xcore.x{number}.nr1" for number in (14, 15)]
    + [f"n.xcore.x{number}.nsg13_lv_{kind}" for number, kind in
       ((10, "pmos"), (11, "pmos"), (12, "pmos"), (16, "nmos"), (17, "nmos"), (18, "nmos"), (19, "pmos"), (20, "pmos"))],
}


def deck_with(tmp_path, cells):
    """The test deck in a run folder, with `cells` as the netlist that it includes."""
    shutil.copy(CASES / "noise.sp", tmp_path / "noise.sp")
    shutil.copy(CASES / cells, tmp_path / "cells.spice")
    return tmp_path / "noise.sp", [tmp_path / "cells.spice"]


def everything(groups):
    return groups["source"] + groups["ahead"] + groups["after"]


@pytest.mark.parametrize("cells, groups", [("core_hierarchy.spice", HIERARCHY), ("core_flat.spice", FLAT)])
def test_known_groups(tmp_path, cells, groups):
    netlist = read(*deck_with(tmp_path, cells))
    nets = [netlist.net(("xcore",), name) for name in bench.AHEAD_NETS]
    assert nets == AHEAD
    source, ahead, after = noise_groups(netlist, everything(groups), bench.SOURCE, nets, bench.TERMINATION)
    print(f"{cells}: {len(source)} source, {len(ahead)} ahead of the switches, {len(after)} after them")
    assert sorted(source) == sorted(groups["source"])
    assert sorted(ahead) == sorted(groups["ahead"])
    assert sorted(after) == sorted(groups["after"])


def test_both_netlists_give_the_switch_the_same_nets(tmp_path):
    (tmp_path / "hierarchy").mkdir()
    (tmp_path / "flat").mkdir()
    hierarchy = read(*deck_with(tmp_path / "hierarchy", "core_hierarchy.spice"))
    flat = read(*deck_with(tmp_path / "flat", "core_flat.spice"))
    switch = hierarchy.device("n.xcore.xgilbert.xmsw2.nsg13_lv_nmos")
    assert switch.path == ("xcore", "xgilbert", "xmsw2") and switch.cell == "sg13_lv_nmos"
    assert switch.nets == ("ifc_n", "log_n", "xcore_xgilbert_src_p", "0")
    assert flat.device("n.xcore.x7.nsg13_lv_nmos").nets == switch.nets
    assert hierarchy.device("rlon").nets == ("lo_sn", "log_n")
    assert hierarchy.net(("xcore", "xgilbert"), "vcmfb") == "vcmfb"
    assert hierarchy.net(("xcore", "xcmfb"), "sense") == flat.net(("xcore",), "xcmfb_sense") == "xcore_xcmfb_sense"


@pytest.mark.parametrize("generator", [
    "n.xcore.xgilbert.xmrfq.nsg13_lv_nmos",
    "n.xcore.xgilbert.xmrfp",
    "n.xcore.xgilbert",
    "r.xcore.xgilbert.cw_src_p.r1",
    "r.xcore.xgilbert.cw_src_p",
    "nx.xcore.xgilbert.xmrfp.nsg13_lv_nmos",
    "rmissing",
    "n.xcmfb.xrsp.nr1",
])
def test_refuses_a_generator_without_a_device(tmp_path, generator):
    netlist = read(*deck_with(tmp_path, "core_hierarchy.spice"))
    with pytest.raises(NetlistError):
        noise_groups(netlist, HIERARCHY["source"] + HIERARCHY["ahead"] + [generator], bench.SOURCE, AHEAD, bench.TERMINATION)


def test_refuses_a_missing_source_or_ahead_group(tmp_path):
    netlist = read(*deck_with(tmp_path, "core_hierarchy.spice"))
    with pytest.raises(NetlistError):
        noise_groups(netlist, ["rrfp"] + HIERARCHY["ahead"], bench.SOURCE, AHEAD, bench.TERMINATION)
    with pytest.raises(NetlistError):
        noise_groups(netlist, HIERARCHY["source"] + HIERARCHY["after"], bench.SOURCE, AHEAD, bench.TERMINATION)
    with pytest.raises(NetlistError):
        noise_groups(netlist, [], bench.SOURCE, AHEAD, bench.TERMINATION)


@pytest.mark.parametrize("cells, groups", [("core_hierarchy.spice", HIERARCHY), ("core_flat.spice", FLAT)])
def test_refuses_a_deck_without_the_termination(tmp_path, cells, groups):
    # Drop the termination's generators, then the instance from the deck, then name no instance
    netlist = read(*deck_with(tmp_path, cells))
    kept = [name for name in everything(groups) if ".xrfterm." not in name]
    with pytest.raises(NetlistError, match="termination"):
        noise_groups(netlist, kept, bench.SOURCE, AHEAD, bench.TERMINATION)
    with pytest.raises(NetlistError, match="termination"):
        noise_groups(netlist, everything(groups), bench.SOURCE, AHEAD, ())
    deck, files = deck_with(tmp_path, cells)
    deck.write_text(deck.read_text().replace("xrfterm 0 rfg_p rfg_n vg_rf niara_rfterm\n", ""))
    with pytest.raises(NetlistError):
        noise_groups(read(deck, files), everything(groups), bench.SOURCE, AHEAD, bench.TERMINATION)
    with pytest.raises(NetlistError, match="termination"):
        noise_groups(read(deck, files), kept, bench.SOURCE, AHEAD, bench.TERMINATION)


def test_refuses_a_net_that_no_device_touches(tmp_path):
    netlist = read(*deck_with(tmp_path, "core_hierarchy.spice"))
    with pytest.raises(NetlistError):
        noise_groups(netlist, everything(HIERARCHY), bench.SOURCE, AHEAD + ["xcore_xgilbert_tail_p"], bench.TERMINATION)


@pytest.mark.parametrize("garble", [
    lambda text: text.replace(".ends niara_core", ""),
    lambda text: "+ w=1u\n" + text,
    lambda text: text + "\n.subckt niara_cmfb A B\n.ends\n",
    lambda text: text.replace("xMRFN SRC_N", "xMRFP SRC_N"),
    lambda text: text.replace(".subckt niara_cmfb", ".subckt niara_cmfb_inner A\n.subckt niara_cmfb"),
])
def test_refuses_a_garbled_netlist(tmp_path, garble):
    deck, files = deck_with(tmp_path, "core_hierarchy.spice")
    files[0].write_text(garble(files[0].read_text()))
    with pytest.raises(NetlistError):
        noise_groups(read(deck, files), everything(HIERARCHY), bench.SOURCE, AHEAD, bench.TERMINATION)


def test_refuses_a_port_count_that_does_not_match(tmp_path):
    deck, files = deck_with(tmp_path, "core_hierarchy.spice")
    deck.write_text(deck.read_text().replace("vcmfb vcmfb niara_core", "vcmfb niara_core"))
    with pytest.raises(NetlistError):
        read(deck, files).device("n.xcore.xgilbert.xmrfp.nsg13_lv_nmos")


def test_refuses_missing_files_and_a_file_the_deck_does_not_include(tmp_path):
    deck, files = deck_with(tmp_path, "core_hierarchy.spice")
    with pytest.raises(NetlistError):
        read(tmp_path / "absent.sp", files)
    with pytest.raises(NetlistError):
        read(deck, [tmp_path / "absent.spice"])
    with pytest.raises(NetlistError):
        read(deck, files + [CASES / "core_flat.spice"])
    with pytest.raises(NetlistError):
        read_cells(tmp_path / "absent.spice")


def test_noise_deck_on_the_schematic_core(tmp_path):
    # Read the noise bench's own fixture against the circuit as it stands
    levels = ["niara_ref", "niara_bias", "niara_rfterm", "niara_gilbert", "niara_cmfb", "niara_core", "niara_ifbuf", "niara_mixer"]
    includes = "\n".join(f'.include "{ROOT / "circuit" / level}.spice"' for level in levels)
    title, body = spice.load("noise", code=7, lo_offset=macro.side_amplitude(0))
    deck = tmp_path / "noise.sp"
    deck.write_text(f"{title}\n{includes}\n{body}\n.end\n")
    netlist = read(deck, [ROOT / "circuit" / f"{level}.spice" for level in levels])
    nets = {netlist.net(("xcore",), name) for name in bench.AHEAD_NETS}
    touching = sorted(".".join(device.path) for device in netlist.devices()
                      if nets & set(device.nets) and device.cell != "c")
    print(f"devices on the RF gates: {', '.join(touching)}")
    expected = ["rrfn", "rrfp"] + [f"xcore.xgilbert.{name}" for name in ("xmrfn", "xmrfp")] + ["xrfterm.xrrfn", "xrfterm.xrrfp"]
    assert touching == expected


def test_netlist_skips_titles_comments_and_control_blocks():
    netlist = Netlist().add("xtitle a b cell\n* comment\nR1 a b 1k $ inline\n.control\nR2 c d 1\n.endc\n", title=True)
    assert list(netlist.top) == ["r1"]
    assert netlist.device("r1").nets == ("a", "b")


@pytest.mark.parametrize("text, number", [("3u", "3e-6"), ("0.57p", "0.57e-12"), ("0.17714n", "0.17714e-9"),
                                          ("0.74257m", "0.74257e-3"), ("2MEG", "2e6"), ("4.02205e-14", "4.02205e-14"),
                                          ("10", "10"), (".5f", "0.5e-15")])
def test_value_reads_scale_suffixes(text, number):
    assert value(text) == Decimal(number)


@pytest.mark.parametrize("text", ["3x", "u", "3 u", "'3u'", "1e", "3fF"])
def test_value_refuses_other_text(text):
    with pytest.raises(NetlistError):
        value(text)


@pytest.mark.parametrize("text, number", [("3fF", "3e-15"), ("2.5F", "2.5e-15"), ("1.2e-15", "1.2e-15"), ("7pf", "7e-12")])
def test_value_takes_the_unit_after_the_scale(text, number):
    assert value(text, unit="f") == Decimal(number)
