DC paths of the drawn core
==========================

The core's DC current runs from VDD through the PMOS loads, the IF trunks and the switching quad to the RF pair and out to VSS. layout/niara_core.py draws each piece of that path for its current at ff_hot (ff, 85 C, 1.26 V), the highest of the three corners. Every other net of the core carries microamperes or less. The OTA and its mirror draw 5 uA, and the bias, LO and sense nets carry no DC current.

The currents below are bounds taken from the supply current of the whole macro at ff_hot while mixing, 5.94 mA in the CI run of commit cd462d1 (mixer bench, extracted core), rounded up to 6 mA for the core. The core draws less than the macro, because the reference, bias block and IF buffer take their share. A side carries at most half of it, 3 mA. At the LO peak one switch of a pair takes its side's whole current. The limits are the kit's maximum current densities for 11 years at 105 C, from its process specification (SG13G2 Process Specification, section "Maximum Current Densities"). Metal1 is held to 0.36 mA in a line 0.16 to 0.36 um wide and 1 mA/um above that. Metal2 and Metal3 are held to 2 mA/um, and a Via1 or Via2 to 0.4 mA.

.. list-table::
   :header-rows: 1

   * - Net and piece
     - Current at ff_hot
     - Metal and width
     - Vias
     - Density
     - Limit
   * - VSS rail of the RF row, each half into the VSS port on the axis
     - 3 mA
     - Metal2, 3.0 um, under a Metal3 strap of 2.4 um
     - 30 Via2 a stitch, every 4.5 um, and 98 under the port
     - 0.56 mA/um on both layers, under 0.02 mA a via
     - 2 mA/um, 0.4 mA
   * - Source and drain strips of the RF pair and the switches, a strip shared by two fingers
     - 0.27 mA
     - Metal1, 0.16 um
     - as many Via1 as the rail holds: 7 on the RF row's 3 um VSS rail, 3 on a 1.2 um rail, 2 on 0.8 to 1.0 um
     - 0.27 mA, 0.09 mA a via on a 1.2 um rail
     - 0.36 mA, 0.4 mA
   * - SRC_P and SRC_N rails of the RF row, each half
     - 1.5 mA
     - Metal2, 1.2 um
     -
     - 1.25 mA/um
     - 2 mA/um
   * - SRC_P and SRC_N verticals, two a side, each to both quad rows
     - 1.5 mA
     - Metal3, 2.4 um
     - 18 Via2 at each of the three rails it meets
     - 0.63 mA/um, 0.083 mA a via
     - 2 mA/um, 0.4 mA
   * - SRC and IFC rails of each quad row
     - 1.5 mA
     - Metal2, 1.2 um
     - 21 Via2 onto each IFC trunk
     - 1.25 mA/um, 0.071 mA a via
     - 2 mA/um, 0.4 mA
   * - IFC_P and IFC_N trunks, between the loads and the quad
     - 3 mA
     - Metal3, 3.0 um
     -
     - 1.0 mA/um
     - 2 mA/um
   * - IFC rails of each load row
     - 0.75 mA
     - Metal2, 0.8 um
     - 14 Via2 onto each IFC trunk
     - 0.94 mA/um, 0.054 mA a via
     - 2 mA/um, 0.4 mA
   * - VDD rail of each load row, fed at both ends and the middle
     - 1.5 mA
     - Metal2, 1.0 um
     - 10 Via2 onto each side trunk, 38 onto the middle strap
     - 1.5 mA/um if fed from one point, 0.15 mA a via
     - 2 mA/um, 0.4 mA
   * - VDD side trunks at both ends of the load rows
     - 3 mA
     - Metal3, 2.0 um
     -
     - 1.5 mA/um
     - 2 mA/um
   * - VDD strap down the axis of the load rows
     - 6 mA
     - Metal3, 8.0 um
     -
     - 0.75 mA/um
     - 2 mA/um
   * - VDD strap across the top, from the side trunks to the VDD port
     - 3 mA
     - Metal3, 3.0 um
     -
     - 1.0 mA/um
     - 2 mA/um

The stubs of the PMOS loads carry 0.05 mA a strip.

Wiring resistance
-----------------

signoff/niara_core.toml extracts the core with its wiring resistance (parasitics = "rc"), and its static bench (bench/core_static.sp) biases the core by bench current sources into copies of the bias block's devices, with the CMFB loop closed and the LO at its crossing. The rc extraction of the layout of commit 9b54ef5 (`signoff extract signoff/niara_core.toml niara_core`) holds 0.195 ohm from the VSS port to the RF pair's source strips and 0.476 ohm from the VDD port to the loads' source strips, each the series resistance of niara/wiring.py with a current spread over the strips by their widths. Before the RF pair's return was stitched and the VSS port moved onto it, the first drawing of the signal nets read 0.82 ohm, and the drawing of commit e594c4f 0.56 ohm. The static bench reads (`signoff sim signoff/niara_core.toml core --corner tt,ss_cold,ff_hot`, and the same with --schematic, on the working tree of commit 4f77deb, whose layout is that of 9b54ef5):

.. list-table::
   :header-rows: 1

   * - Corner
     - Core current, schematic
     - Core current, rc extraction
     - IF common-mode error, schematic
     - IF common-mode error, rc extraction
   * - tt
     - 3.967 mA
     - 3.931 mA
     - 1.75 mV
     - 1.86 mV
   * - ss_cold
     - 3.934 mA
     - 3.899 mA
     - 1.49 mV
     - 1.61 mV
   * - ff_hot
     - 4.010 mA
     - 3.974 mA
     - 2.18 mV
     - 2.27 mV

The bench's bias currents are the tt values at every corner, so the core current barely moves with the corner here. The wiring resistance lowers it by 0.9 %, because the drop in the common VSS return lowers the gate-source voltage of the RF pair. A capacitance-only extraction gives the schematic's currents, since capacitance does not move a DC operating point. The static row core_if_cm (at most 10 mV) holds on the rc extraction at the three corners.

Signal nets
-----------

The signal nets carry no DC current, but the simulations of the whole macro see only their capacitance. doc/signal_nets.rst, which `make signal-nets` writes from the rc extraction, gives the series resistance of every gate group, the LO termination's wiring, the sense path and the IF capacitor plates. The lo_term bench of signoff/niara_core.toml holds the budgets at every corner: the LO termination at most 1.05 times its two rppd halves (1.027, 1.023 and 1.030 at tt, ss_cold and ff_hot), at most 3 ohm in series with either RF or LO gate group (2.15 and 1.14 ohm), and at most 1 % of a sense rppd between the two sense resistors (0.73, 0.67 and 0.80 %). The LO input reads 99.8 - j15.8 ohm at 2.42 GHz at tt, a return loss of 22.1 dB against 100 ohm. Those figures are from `signoff sim signoff/niara_core.toml lo_term` at the three corners on the same working tree. Before the redraw the same rows read 1.63, 12.8 ohm, 19.8 ohm and 9.1 % at tt, and the LO input 151 - j36 ohm.

`make wiring-check` runs one mixing transient at tt on the rc extraction beside one on Magic's capacitance-only netlist, both one device a finger, through the gain bench of unmerged/niara_mixer.toml (the mixer bench with a longer guard). The gains must agree within 0.1 dB. On the layout of commit 9b54ef5 (run wiring_check_4f77deb, extracted core in both columns):

.. list-table::
   :header-rows: 1

   * - Figure
     - Capacitance only
     - rc extraction
   * - Conversion gain at -30 dBm
     - 11.332 dB
     - 11.235 dB (-0.097 dB)
   * - Supply current while mixing
     - 4.870 mA
     - 4.834 mA
   * - IF offset, nominal
     - -0.018 mV
     - -0.021 mV
   * - LO-to-IF feedthrough, nominal
     - -98.6 dBc
     - -107.7 dBc
   * - Wall time of the transient, the two side by side
     - 672 s
     - 2370 s

On the first drawing of the signal nets (the layout of commit 8047748) the rc extraction read 11.163 dB against 11.351 dB, 0.19 dB apart. A static probe, the gain to IFC at 20 MHz with the LO held at its peak, read the same difference (0.23 dB) in seconds, and shorting each net's wiring resistors in turn found the VSS return carrying 0.16 dB of it and the quad's sources 0.04 dB. The RF pair then returned into the VSS port on a stitched strap over its ground rail (0.82 ohm to 0.195 ohm), every stub took as many vias as its rail holds, and the source verticals were widened. The rest, about 0.05 dB on the probe, is the resistance that Magic gives each device's own strips and contacts, which the wiring cannot change. The nominal feedthrough lies 100 dB below the LO on both netlists, where the transient's accuracy sets it, and the mismatch samples of CI judge the feedthrough row.
