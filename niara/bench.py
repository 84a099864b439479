"""Command benches of the signoff configuration: python3 -m niara.bench NAME."""

import math
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import macro, measure, netlist, spice, trim

TRANSIENT = ".options method=gear reltol=1e-4 maxord=2"
STEP = "tran 2p {stop} 0 8p"
PROBES = ["v(if_p)", "v(if_n)", "v(xmixer.rfg_p)", "v(xmixer.rfg_n)", "v(xmixer.log_p)", "v(xmixer.log_n)", "i(VDD)"]
STARTUP_RAMP_S = 10e-6
STARTUP_STOP_S = 30e-6
STATIC_LOAD = ["CW_RFG_P rfg_p 0 40f", "CW_RFG_N rfg_n 0 40f", "CW_LOG_P log_p 0 40f", "CW_LOG_N log_n 0 40f",
               "CW_IFC_P ifc_p 0 30f", "CW_IFC_N ifc_n 0 30f"]
# Untrimmed reference current I0 over every corner and crossing, with margin, built on 19.5 uA (the
# plan's tt value; 18.6 uA is read at tt). The start-up bench reads 0.64 of 19.5 uA at ss_cold and 1.32
# at ff, 85 C, 1.14 V; the dead state and the 1 uA of injection lie far below.
RUNNING_I0_UA = (0.50 * 19.5, 1.70 * 19.5)


def say(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def progress(text):
    print(f"# {text}", flush=True)


def mixing(code, rf_dbm, tag, extra=()):
    """Whole-macro transient at the corner: the figures over the DFT window, and the mean of each extra vector."""
    saved = PROBES + list(extra)
    body = "\n".join([
        macro.macro(code, rf_dbm=rf_dbm, lo_dbm=0), TRANSIENT,
        ".save " + " ".join(saved),
        ".control", STEP.format(stop=f"{macro.STOP_S:g}"), f"wrdata {tag}.txt " + " ".join(saved), ".endc"])
    # One transient on the extracted core takes 8 to 18 minutes beside the other benches
    spice.run(tag, f"whole macro mixing at {rf_dbm:g} dBm, code {code}", body, minutes=40)
    time, columns = spice.table(spice.folder() / f"{tag}.txt", len(saved))
    if_p, if_n, rfg_p, rfg_n, log_p, log_n, supply = columns[:len(PROBES)]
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


def mixer_bench():
    code, _ = macro.trimmed(log=progress)
    progress(f"whole-macro transient with code {code}")
    figures, _ = mixing(code, -30, "mixer")
    progress(f"IF common mode {figures['if_cm_v']:.4f} V, changing {figures['if_cm_change_mv']:+.3f} mV across the DFT window")
    say("code", code)
    for name in ("gain_db", "idd_ma", "lo_if_dbc", "if_cm_v"):
        say(name, figures[name])
    say("if_cm_drift_mv", abs(figures["if_cm_change_mv"]))
    say("if_offset_mv", figures["if_offset_mv"])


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
    _, means = mixing(code, -30, "load_currents", extra=CMFB_SHARE + RF_PAIR)
    share_ma = sum(means[:len(CMFB_SHARE)]) * 1e3
    rf_ma = sum(means[len(CMFB_SHARE):]) * 1e3
    say("code", code)
    say("cmfb_share_ma", share_ma)
    say("rf_pair_ma", rf_ma)
    say("cmfb_share_pct", share_ma / rf_ma * 100)


def compression_bench():
    code, _ = macro.trimmed(log=progress)

    def transient(power):
        return mixing(code, power, f"p{power:+.2f}".replace(".", "_"))[0]["gain_db"]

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


def static_fixture(code, lo_offset, probe=True):
    """niara_core driven at RFG and LOG from bench sources through 50 ohm, centred on the bias block's levels."""
    loop = (["Vprobe vcmfb_g vcmfb dc 0 ac 1", "Iprobe 0 vcmfb_g dc 0 ac 0"] if probe else ["Vprobe vcmfb_g vcmfb dc 0"])
    return "\n".join([
        "VDD vdd 0 {vdd}", macro.trim_pins(code), f"VTEST itest 0 {macro.ITEST_V}",
        "xref vdd 0 trim0 trim1 trim2 trim3 iref niara_ref",
        "xbias vdd 0 iref vg_rf vb_lo vb_load vcm_ref vb_ota vb_buf itest niara_bias",
        "xcore vdd 0 rfg_p rfg_n log_p log_n vg_rf vb_lo vb_load vcm_ref vb_ota ifc_p ifc_n vcmfb vcmfb_g niara_core",
        *loop,
        "xifbuf vdd 0 ifc_p ifc_n vb_buf if_p if_n niara_ifbuf",
        f"CIFP if_p 0 {macro.IF_LOAD}", f"CIFN if_n 0 {macro.IF_LOAD}", *STATIC_LOAD,
        "* static RF and LO sources through 50 ohm. Linear followers of the bias levels with the LO",
        "* offset in a plain source, so that ngspice's source stepping ramps all of it; with",
        "* behavioural sources the code-0 operating point at ss_cold did not converge at the LO peak.",
        "ERFP rf_sp 0 vg_rf 0 1", "VRFIN rf_sp rf_sp2 dc 0 ac 0", "RRFP rf_sp2 rfg_p 50 temp=16.85",
        "ERFN rf_sn 0 vg_rf 0 1", "RRFN rf_sn rfg_n 50 temp=16.85",
        "ELOP lo_sp lo_offp vb_lo 0 1", f"VLOOFFP lo_offp 0 {lo_offset:.6g}", "RLOP lo_sp log_p 50",
        "ELON lo_sn lo_offn vb_lo 0 1", f"VLOOFFN lo_offn 0 {-lo_offset:.6g}", "RLON lo_sn log_n 50",
    ])


def cmfb_loop_bench():
    name, process, vdd, temp, seed = spice.corner()
    picked, _ = macro.trimmed(log=progress)
    peak = macro.side_amplitude(0)
    worst = math.inf
    for code in sorted({0, 15, picked}):
        for state, offset in (("crossing", 0.0), ("peak", peak)):
            tag = f"loop_code{code}_{state}"
            body = "\n".join([static_fixture(code, offset), ".control",
                              "ac dec 40 1k 10g", f"wrdata {tag}_v.txt v(vcmfb_g) i(Vprobe)",
                              "alter @Vprobe[acmag]=0", "alter @Iprobe[acmag]=1",
                              "ac dec 40 1k 10g", f"wrdata {tag}_i.txt v(vcmfb_g) i(Vprobe)", ".endc"])
            spice.run(tag, f"CMFB loop gain, code {code}, LO at its {state}", body)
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


def startup_bench():
    worst, worst_running = 0.0, 0.0
    for code in (0, 15):
        log = spice.run(f"running_code{code}", f"running state, code {code}",
                        macro.macro(code) + "\n.control\nop\nprint i(VTEST)*1e6\n.endc\n")
        running = -spice.printed(log, "i(vtest)*1e6")
        low, high = (share * (26 + 2 * code) / 37 for share in RUNNING_I0_UA)
        supply = f"VDD vdd 0 pwl(0 0 {STARTUP_RAMP_S:g} {{vdd}})"
        body = "\n".join([macro.macro(code, supply=supply), TRANSIENT, ".save i(VTEST)", ".control",
                          f"tran 10n {STARTUP_STOP_S:g} 0 20n", f"wrdata ramp_code{code}.txt i(VTEST)", ".endc"])
        spice.run(f"ramp_code{code}", f"supply ramp, code {code}", body)
        time, (current,) = spice.table(spice.folder() / f"ramp_code{code}.txt", 1)
        current = -current * 1e6
        final = float(np.interp(STARTUP_STOP_S, time, current))
        off = abs(final / running - 1) * 100
        settle = measure.settle_time(time, current, STARTUP_RAMP_S, final) * 1e6
        window = (STARTUP_STOP_S - STARTUP_RAMP_S) * 1e6

        # Refuse a reference that settled somewhere other than its running state
        if not low <= running <= high:
            progress(f"code {code}: the operating point gives ITEST {running:.3f} uA, outside the running range {low:.2f} to {high:.2f} uA")
            settle = math.inf
        if off > 1:
            progress(f"code {code}: ITEST at 30 us is {final:.3f} uA, {off:.2f} % from the running state {running:.3f} uA")
            settle = math.inf
        if settle > window:
            # Not within 1 % of the running state in all the time simulated after the ramp: the
            # figure printed is that time, a lower bound that fails the 5 us limit
            progress(f"code {code}: not settled in the {window:g} us after the ramp; {window:g} us is printed as a lower bound")
            settle = window
        progress(f"code {code}: running {running:.3f} uA, {final:.3f} uA at 30 us, settles {settle:.3g} us after the ramp")
        say(f"settle_code{code}_us", settle)
        say(f"running_code{code}_ua", running)
        worst, worst_running = max(worst, settle), max(worst_running, off)
    say("running_error_pct", worst_running)
    say("settle_us", worst)


# Nets of niara_core whose devices reach the IF through the switches as the signal does; every
# other generator but the source adds at the IF directly
SWITCHED_NETS = ("rfg_p", "rfg_n", "log_p", "log_n", "xgilbert_src_p", "xgilbert_src_n")
SOURCE = ("rrfp", "rrfn")


def noise_bench():
    """SSB noise-figure estimate: .noise at 20 MHz with the LO held at its peak, 100 ohm source at RFG."""
    code, _ = macro.trimmed(log=progress)
    peak = macro.side_amplitude(0)
    body = "\n".join([static_fixture(code, peak, probe=False), ".control",
                      "noise v(if_p,if_n) VRFIN lin 1 20meg 20meg 1", "setplot noise1", "print all", ".endc"])
    log = spice.run("noise", f"static-LO noise, code {code}", body)
    totals = measure.noise_totals(log)

    # Group the generators by the nets of their devices in the netlist simulated
    simulated = netlist.read(spice.folder() / "noise.sp",
                             [spice.environment("SIGNOFF_NETLIST"), *(spice.ROOT / level for level in spice.LEVELS)])
    nets = [simulated.net(("xcore",), name) for name in SWITCHED_NETS]
    source, translated, direct = netlist.noise_groups(simulated, totals, SOURCE, nets)
    progress(f"{len(source)} source, {len(translated)} translated and {len(direct)} direct generators; "
             f"translated: {', '.join(sorted(translated))}")
    for name, density in sorted(totals.items(), key=lambda item: -item[1])[:8]:
        group = "translated" if name in translated else "source" if name in source else "direct"
        progress(f"{name}: {density * 1e9:.3f} nV/rtHz at the IF, {group}")
    progress("estimate: LO held static at its peak, switching noise not modelled")
    say("code", code)
    say("source_nv", math.sqrt(sum(totals[name] ** 2 for name in source)) * 1e9)
    say("nf_ssb_db", measure.noise_figure_ssb(totals, source, translated))


BENCHES = {"trim": trim_bench, "mixer": mixer_bench, "compression": compression_bench,
           "cmfb_loop": cmfb_loop_bench, "startup": startup_bench, "noise": noise_bench,
           "load_currents": load_currents_bench}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        raise SystemExit(f"usage: python3 -m niara.bench {{{','.join(BENCHES)}}}")
    try:
        BENCHES[argv[0]]()
    except (spice.SimulationError, measure.MeasureError, netlist.NetlistError, trim.TrimError) as error:
        raise SystemExit(f"{argv[0]}: {error}") from None


if __name__ == "__main__":
    main(sys.argv[1:])
