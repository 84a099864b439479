"""Command benches of the signoff configuration: python3 -m niara.bench NAME."""

import math
import re
import sys
from time import monotonic
from concurrent.futures import ThreadPoolExecutor

from . import iq, macro, measure, netlist, spice, trim, wiring

PROBES = ["v(if_p)", "v(if_n)", "v(xmixer.rfg_p)", "v(xmixer.rfg_n)", "v(xmixer.log_p)", "v(xmixer.log_n)", "i(VDD)",
          "v(rf_p)", "v(rf_n)", "v(rf_sp)", "v(rf_sn)"]
# The static decks hold the peak of a 0 dBm LO to six digits. The benches pass the same value,
# so that a hand run of a deck reproduces the bench to the last digit.
LO_PEAK_V = float(f"{macro.side_amplitude(0):.6g}")


def say(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def progress(text):
    print(f"# {text}", flush=True)


def written(body):
    """(file, vectors) of the one wrdata line of a deck body."""
    found = re.findall(r"(?im)^\s*wrdata\s+(\S+)\s+(.+)$", body)
    if len(found) != 1:
        raise spice.SimulationError(f"the deck holds {len(found)} wrdata lines, not one")
    name, vectors = found[0]
    return name, vectors.split()


def transient(deck, tag, probes, minutes, **values):
    """Run a transient deck that writes `probes` first, as TAG; its time and every vector that it writes."""
    title, body = spice.load(deck, **values)
    body = spice.renamed(body, deck, tag)
    waveforms, saved = written(body)
    if [name.lower() for name in saved[:len(probes)]] != [name.lower() for name in probes]:
        raise spice.SimulationError(f"{deck}.sp writes {' '.join(saved[:len(probes)])}, not {' '.join(probes)}")
    spice.simulate(tag, title, body, minutes=minutes)
    time, columns = spice.table(spice.folder() / waveforms, len(saved))
    if abs(time[-1] - macro.STOP_S) > 1e-12:
        raise spice.SimulationError(f"{deck}.sp stops at {time[-1]:g} s, not at {macro.STOP_S:g} s")
    return time, columns


def mixing(code, rf_dbm, tag, deck="mixer", minutes=10, **values):
    """Whole-macro transient at the corner: the figures over the DFT window, and the mean of each vector that the deck writes after PROBES.

    values sets further .param lines of the deck, such as lo_dbm.
    """
    # One transient on the merged extraction takes up to 3 minutes beside the other benches
    time, columns = transient(deck, tag, PROBES, minutes, code=code, rf_dbm=rf_dbm, **values)
    if_p, if_n, rfg_p, rfg_n, log_p, log_n, supply, rf_p, rf_n, rf_sp, rf_sn = columns[:len(PROBES)]
    start, stop = macro.STOP_S - macro.WINDOW_S, macro.STOP_S
    output = if_p - if_n
    common = (if_p + if_n) / 2
    rf = measure.tone(time, rfg_p - rfg_n, macro.RF_HZ, start, stop, points=65536)
    lo = measure.tone(time, log_p - log_n, macro.LO_HZ, start, stop, points=65536)
    figures = {
        "gain_db": measure.db20(abs(measure.tone(time, output, macro.IF_HZ, start, stop, points=65536)) / abs(rf)),
        "idd_ma": -measure.mean_over(time, supply, start, stop) * 1e3,
        "lo_if_dbc": measure.db20(abs(measure.tone(time, output, macro.LO_HZ, start, stop, points=65536)) / abs(lo)),
        "if_cm_v": measure.mean_over(time, common, start, stop),
        "if_cm_change_mv": measure.drift(time, common, start, stop, macro.IF_HZ) * 1e3,
        "if_offset_mv": measure.dc_offset(time, output, start, stop, macro.IF_HZ) * 1e3,
        "rf_return_loss_db": iq.return_loss_db(time, rf_p, rf_n, (rf_sp - rf_p) / macro.SOURCE_OHM,
                                               (rf_sn - rf_n) / macro.SOURCE_OHM, start, stop, macro.RF_HZ),
    }
    means = [measure.mean_over(time, column, start, stop) for column in columns[len(PROBES):]]
    return figures, means


def trim_bench():
    name, process, vdd, temp, seed = spice.corner()
    progress(f"trim at {process}, {macro.TRIM_TEMP:g} C, {macro.TRIM_VDD:g} V" + (f", sample seed {seed}" if seed else ""))
    code, reading = macro.trimmed(log=progress)
    readings = {level: macro.itest_reader(vdd=level, temp=temp, tag=f"read_{level:g}")(code) for level in sorted({1.14, 1.26, vdd})}
    say("code", code)
    say("itest_trim_ua", reading)
    say("itest_ua", readings[vdd])
    say("supply_change_pct", (readings[1.26] - readings[1.14]) / reading * 100)
    say("error_pct", abs(readings[vdd] / trim.NOMINAL_UA - 1) * 100)


def mixer_bench(minutes=10):
    code, _ = macro.trimmed(log=progress)
    progress(f"whole-macro transient with code {code}")
    began = monotonic()
    figures, _ = mixing(code, -30, "mixer", minutes=minutes)
    seconds = monotonic() - began
    progress(f"IF common mode {figures['if_cm_v']:.4f} V, changing {figures['if_cm_change_mv']:+.3f} mV across the DFT window")
    say("code", code)
    for name in ("gain_db", "idd_ma", "lo_if_dbc", "if_cm_v"):
        say(name, figures[name])
    say("if_cm_drift_mv", abs(figures["if_cm_change_mv"]))
    say("if_offset_mv", figures["if_offset_mv"])
    say("rf_return_loss_db", figures["rf_return_loss_db"])
    say("transient_s", seconds)


# Device probes of the schematic core, for the load_currents bench only: an extracted core renumbers its devices
GILBERT = "@n.xmixer.xcore.xgilbert"
CMFB_SHARE = [f"{GILBERT}.{name}.nsg13_lv_pmos[ids]" for name in ("xmlcp1", "xmlcp2", "xmlcn1", "xmlcn2")]
RF_PAIR = [f"{GILBERT}.{name}.nsg13_lv_nmos[ids]" for name in ("xmrfp", "xmrfn")]


def load_currents_bench():
    cells = netlist.read_cells(spice.environment("SIGNOFF_NETLIST"))
    if "niara_gilbert" not in cells.subckts:
        raise spice.SimulationError("load_currents reads device probes of the schematic core: run it with --schematic")
    code, _ = macro.trimmed(log=progress)
    progress(f"whole-macro transient with code {code}; reads device probes of the schematic: "
             "the CMFB shares of the PMOS loads and the RF pair in niara_gilbert")
    _, probes = written(spice.load("load_currents")[1])
    if [name.lower() for name in probes] != [name.lower() for name in PROBES + CMFB_SHARE + RF_PAIR]:
        raise spice.SimulationError("load_currents.sp does not write the CMFB shares and then the RF pair after the mixer's vectors")
    _, means = mixing(code, -30, "load_currents", deck="load_currents")
    share_ma = sum(means[:len(CMFB_SHARE)]) * 1e3
    rf_ma = sum(means[len(CMFB_SHARE):]) * 1e3
    say("code", code)
    say("cmfb_share_ma", share_ma)
    say("rf_pair_ma", rf_ma)
    say("cmfb_share_pct", share_ma / rf_ma * 100)


def compression_bench(minutes=10):
    code, _ = macro.trimmed(log=progress)

    def transient(power):
        return mixing(code, power, f"p{power:+.2f}".replace(".", "_"), minutes=minutes)[0]["gain_db"]

    # Run the search's fixed points side by side, since only its last step depends on them
    fixed = [measure.COMPRESSION_REFERENCE_DBM, *measure.COMPRESSION_GUESSES_DBM]
    progress(f"transients at {', '.join(f'{power:.2f}' for power in fixed)} dBm side by side")
    with ThreadPoolExecutor(len(fixed)) as pool:
        known = dict(zip(fixed, pool.map(transient, fixed)))

    def gain_at(power):
        if power in known:
            gain = known.pop(power)
        else:
            progress(f"transient at {power:.2f} dBm")
            gain = transient(power)
        progress(f"gain {gain:.3f} dB at {power:.2f} dBm")
        return gain

    p1db, history = measure.compression_secant(gain_at)
    say("code", code)
    say("gain_small_db", history[0][1])
    say("p1db_dbm", p1db)


def cmfb_loop_bench():
    name, process, vdd, temp, seed = spice.corner()
    picked, _ = macro.trimmed(log=progress)
    worst = math.inf
    for code in sorted({0, 15, picked}):
        for state, offset in (("crossing", 0.0), ("peak", LO_PEAK_V)):
            tag = f"loop_code{code}_{state}"
            spice.run_deck("cmfb_loop", tag, code=code, lo_offset=offset)
            frequencies, (v1, i1) = spice.complex_table(spice.folder() / f"{tag}_v.txt", 2)
            _, (v2, i2) = spice.complex_table(spice.folder() / f"{tag}_i.txt", 2)
            loop = measure.tian_loop_gain(v1, i1, v2, i2)
            margin, unity = measure.phase_margin(frequencies, loop)
            progress(f"code {code}, LO {state}: dc loop gain {20 * math.log10(abs(loop[0])):.1f} dB, "
                     f"unity {unity / 1e6:.2f} MHz, margin {margin:.1f} deg")
            say(f"pm_code{code}_{state}_deg", margin)
            say(f"ugf_code{code}_{state}_mhz", unity / 1e6)
            worst = min(worst, margin)
    say("code", picked)
    say("phase_margin_deg", worst)


# Nets of niara_core whose devices add their noise ahead of the switches, so the mixer converts
# it as it does the signal: the termination and the RF pair, which reach the RF gates. The
# switches, the LO port and everything after them add at the IF directly. A switch in a
# commutating pair passes its own noise to the IF unconverted while both switches of the pair
# conduct, so with the LO held static its noise counts after the switches.
AHEAD_NETS = ("rfg_p", "rfg_n")
SOURCE = ("rrfp", "rrfn")
# The deck's RF termination, niara_rfterm: without it the source would see no 100 ohm and the
# estimate would lose the termination's noise
TERMINATION = ("xrfterm",)
NOISE_AT = {"if": "20 MHz", "rf": "2.44 GHz"}
CENTRE_ERROR_MV = 0.01
# Open-circuit noise of the 100 ohm source at 290 K, in nV/sqrt(Hz)
SOURCE_NV = math.sqrt(4 * 1.380649e-23 * 290 * 100) * 1e9


def noise_bench():
    """SSB noise-figure estimate: .noise with the LO held at its peak, 100 ohm source at RFG."""
    code, _ = macro.trimmed(log=progress)
    log = spice.run_deck("noise", code=code, lo_offset=LO_PEAK_V)
    for name in ("rf_centre_error_mv", "lo_centre_error_mv"):
        if abs(spice.printed(log, name)) > CENTRE_ERROR_MV:
            raise spice.SimulationError(f"{name} is {spice.printed(log, name):g}, beyond {CENTRE_ERROR_MV:g} mV")
    at_if = measure.noise_totals(measure.noise_section(log, NOISE_AT["if"]))
    at_rf = measure.noise_totals(measure.noise_section(log, NOISE_AT["rf"]))

    # Group the generators by the nets of their devices in the netlist simulated
    simulated = netlist.read(spice.folder() / "noise.sp", [spice.environment("SIGNOFF_NETLIST")])
    nets = [simulated.net(("xcore",), name) for name in AHEAD_NETS]
    source, ahead, after = netlist.noise_groups(simulated, at_if, SOURCE, nets, TERMINATION)
    progress(f"{len(source)} source, {len(ahead)} ahead of the switches and {len(after)} after them; "
             f"ahead: {', '.join(sorted(ahead))}")
    for name, density in sorted(at_if.items(), key=lambda item: -item[1])[:8]:
        group = "ahead" if name in ahead else "source" if name in source else "after"
        progress(f"{name}: {density * 1e9:.3f} nV/rtHz at the IF with the run at 20 MHz, {group}")

    # Refer the RF pair's noise to the input at both frequencies
    pair = [name for name in ahead if simulated.device(name).cell.endswith("nmos")]
    if len(pair) != 2:
        raise spice.SimulationError(f"the RF pair is {len(pair)} devices ahead of the switches, not 2")
    for key, totals in (("if", at_if), ("rf", at_rf)):
        ratio = sum(totals[name] ** 2 for name in pair) / sum(totals[name] ** 2 for name in source)
        progress(f"RF pair referred to the input at {NOISE_AT[key]}: {SOURCE_NV * math.sqrt(ratio):.3f} nV/rtHz")
        say(f"rf_pair_input_nv_{key}", SOURCE_NV * math.sqrt(ratio))
    progress("estimate: LO held static at its peak, switching noise not modelled; the termination and "
             "the RF pair are read at 2.44 GHz, where the switches take their noise from, every later "
             "generator at 20 MHz")
    say("code", code)
    say("source_nv", math.sqrt(sum(at_if[name] ** 2 for name in source)) * 1e9)
    say("nf_ssb_db", measure.noise_figure_ssb(at_if, at_rf, source, ahead))


# The pair's transient writes the two IF outputs, the RF gates, the RF pins and the source side
# of their 50 ohm halves, and the supply current
IQ_PROBES = ["v(ifi_p)", "v(ifi_n)", "v(ifq_p)", "v(ifq_n)", "v(xmixer.rfg_p)", "v(xmixer.rfg_n)",
             "v(rf_p)", "v(rf_n)", "v(rf_sp)", "v(rf_sn)", "i(VDD)"]
IQ_SUPPLIES = (1.14, 1.26)


def iq_bench():
    """The quadrature pair: its trim, then one transient with the LOs in exact quadrature."""
    _, process, _, _, seed = spice.corner()
    progress(f"trim of the pair at {process}, {macro.TRIM_TEMP:g} C, {macro.TRIM_VDD:g} V" + (f", sample seed {seed}" if seed else ""))
    code, reading = macro.trimmed(log=progress, deck="iq_trim")
    held = {level: macro.itest_reader(vdd=level, tag=f"iq_read_{level:g}", deck="iq_trim")(code) for level in IQ_SUPPLIES}
    for level, current in held.items():
        progress(f"ITEST {current:.4f} uA at {level:g} V and {macro.TRIM_TEMP:g} C")

    # Run the pair at the corner with the code picked
    progress(f"pair transient with code {code}")
    time, columns = transient("iq", "iq", IQ_PROBES, 20, code=code, rf_dbm=-30)
    ifi_p, ifi_n, ifq_p, ifq_n, rfg_p, rfg_n, rf_p, rf_n, rf_sp, rf_sn, supply = columns[:len(IQ_PROBES)]
    start, stop = macro.STOP_S - macro.WINDOW_S, macro.STOP_S
    figures = iq.path_figures(time, ifi_p - ifi_n, ifq_p - ifq_n, rfg_p - rfg_n, start, stop, macro.IF_HZ, macro.RF_HZ)
    pins = (time, rf_p, rf_n, (rf_sp - rf_p) / macro.SOURCE_OHM, (rf_sn - rf_n) / macro.SOURCE_OHM, start, stop, macro.RF_HZ)
    impedance = iq.input_impedance(*pins)
    progress(f"RF input impedance {impedance.real:.1f} {impedance.imag:+.1f}j ohm at 2.44 GHz; the image rejection "
             "is that of an ideal combination of the two IF outputs, which is not part of the IP")
    say("code", code)
    say("trim_error_pct", max(abs(current / trim.NOMINAL_UA - 1) * 100 for current in held.values()))
    say("gain_i_db", figures["gain_i_db"])
    say("gain_q_db", figures["gain_q_db"])
    say("imbalance_db", abs(figures["imbalance_db"]))
    say("phase_error_deg", abs(figures["phase_error_deg"]))
    say("signed_phase_error_deg", figures["phase_error_deg"])
    if figures["image_rejection_db"] >= iq.CEILING_DB:
        progress(f"the paths agree beyond the DFT's resolution, so the image rejection is printed as {iq.CEILING_DB:g} dB")
    say("image_rejection_db", figures["image_rejection_db"])
    say("idd_ma", -measure.mean_over(time, supply, start, stop) * 1e3)
    say("if_offset_i_mv", figures["offset_i_v"] * 1e3)
    say("if_offset_q_mv", figures["offset_q_v"] * 1e3)
    say("rf_return_loss_db", iq.return_loss_db(*pins))


# The pair's LO states: while one core's LO crosses, the other's is at its peak
IQ_LO_STATES = {"crossing": (0.0, LO_PEAK_V), "peak": (LO_PEAK_V, 0.0)}


def cmfb_loop_iq_bench():
    """Each core's CMFB loop in the pair, broken in turn with the other closed."""
    picked, _ = macro.trimmed(log=progress, deck="iq_trim")
    worst = math.inf
    for code in sorted({0, 15, picked}):
        for broken, core in ((1, "i"), (2, "q")):
            for state, (own, other) in IQ_LO_STATES.items():
                offsets = (own, other) if core == "i" else (other, own)
                tag = f"loop_code{code}_{core}_{state}"
                spice.run_deck("cmfb_loop_iq", tag, code=code, broken=broken, lo_offset_i=offsets[0], lo_offset_q=offsets[1])
                # Each run writes the probe of the I core, then that of the Q core
                frequencies, voltage_run = spice.complex_table(spice.folder() / f"{tag}_v.txt", 4)
                _, current_run = spice.complex_table(spice.folder() / f"{tag}_i.txt", 4)
                first = 0 if core == "i" else 2
                loop = measure.tian_loop_gain(*voltage_run[first:first + 2], *current_run[first:first + 2])
                margin, unity = measure.phase_margin(frequencies, loop)
                progress(f"code {code}, core {core.upper()} broken, its LO at the {state}: dc loop gain "
                         f"{20 * math.log10(abs(loop[0])):.1f} dB, unity {unity / 1e6:.2f} MHz, margin {margin:.1f} deg")
                say(f"pm_code{code}_{core}_{state}_deg", margin)
                worst = min(worst, margin)
    say("code", picked)
    say("phase_margin_deg", worst)


def lo_term_bench():
    """The LO termination against its schematic halves, the LO input match and the signal nets' wiring."""
    network = wiring.read(spice.environment("SIGNOFF_NETLIST"), "niara_core")

    # A capacitance-only netlist would read zero wiring and pass every row of this bench
    if not network.resistors:
        raise wiring.WiringError("niara_core carries no wiring resistors: this bench reads the rc extraction")

    # Read the gate groups and the sense path from the netlist simulated
    for pair in ("rf", "lo"):
        series = wiring.pair_series(network, pair)
        for net, ohms in series.items():
            progress(f"{net.upper()} to its gates: {ohms:.3f} ohm")
        say(f"{pair}_gate_ohm", wiring.worst(series)[1])
    _, ends = wiring.sense_net(network)
    between = wiring.sense_between(network, ends)

    # Build the deck from the static bench, with the schematic's halves and sense rppd beside the core
    circuit = spice.ROOT / "circuit"
    halves = [wiring.instance(circuit / "niara_gilbert.spice", "niara_gilbert", name) for name in ("xrlop", "xrlon")]
    sense = wiring.instance(circuit / "niara_cmfb.spice", "niara_cmfb", "xrsp")
    progress(f"schematic halves {halves[0][0]} {halves[0][1]} and sense rppd {sense[0]} {sense[1]}")
    _, body = spice.load("core_static")
    spice.simulate("lo_term", "* LO termination of niara_core against its rppd halves, LO at its crossing",
                   wiring.lo_term_deck(body, halves, sense))
    lo = wiring.ac_reading(spice.folder() / "lo_term_lo.txt", wiring.LO_VECTORS, wiring.LO_HZ)
    low = wiring.ac_reading(spice.folder() / "lo_term_low.txt", wiring.LOW_VECTORS, wiring.LOW_HZ)
    figures = wiring.lo_term_figures(lo, low, between)
    progress(f"LO input {figures['lo_zin_real_ohm']:.1f} {figures['lo_zin_imag_ohm']:+.1f}j ohm at "
             f"{wiring.LO_HZ / 1e9:g} GHz against {wiring.REFERENCE_OHM:g} ohm")
    for name, value in figures.items():
        say(name, value)


BENCHES = {"trim": trim_bench, "mixer": mixer_bench, "compression": compression_bench,
           "cmfb_loop": cmfb_loop_bench, "noise": noise_bench,
           "load_currents": load_currents_bench, "iq": iq_bench, "cmfb_loop_iq": cmfb_loop_iq_bench,
           "lo_term": lo_term_bench}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        raise SystemExit(f"usage: python3 -m niara.bench {{{','.join(BENCHES)}}}")
    try:
        BENCHES[argv[0]]()
    except (spice.SimulationError, measure.MeasureError, netlist.NetlistError, trim.TrimError) as error:
        raise SystemExit(f"{argv[0]}: {error}") from None


if __name__ == "__main__":
    main(sys.argv[1:])
