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
   * - VSS strap from the RF row to the VSS port, on the axis
     - 6 mA
     - Metal3, 8.0 um
     - 133 Via2 onto the RF row's VSS rail
     - 0.75 mA/um, 0.045 mA a via
     - 2 mA/um, 0.4 mA
   * - VSS rail of the RF row, each half into the strap
     - 3 mA
     - Metal2, 3.0 um
     -
     - 1.0 mA/um
     - 2 mA/um
   * - Source and drain strips of the RF pair and the switches, a strip shared by two fingers
     - 0.27 mA
     - Metal1, 0.16 um
     - 2 Via1 onto each rail of 0.8 um or more
     - 0.27 mA, 0.14 mA a via
     - 0.36 mA, 0.4 mA
   * - SRC_P and SRC_N rails of the RF row, each half
     - 1.5 mA
     - Metal2, 1.2 um
     -
     - 1.25 mA/um
     - 2 mA/um
   * - SRC_P and SRC_N verticals, two a side, each to both quad rows
     - 1.5 mA
     - Metal3, 1.6 um
     - 12 Via2 at each of the three rails it meets
     - 0.94 mA/um, 0.125 mA a via
     - 2 mA/um, 0.4 mA
   * - SRC and IFC rails of each quad row
     - 1.5 mA
     - Metal2, 1.2 um
     - 15 Via2 onto each IFC trunk
     - 1.25 mA/um, 0.1 mA a via
     - 2 mA/um, 0.4 mA
   * - IFC_P and IFC_N trunks, between the loads and the quad
     - 3 mA
     - Metal3, 2.0 um
     -
     - 1.5 mA/um
     - 2 mA/um
   * - IFC rails of each load row
     - 0.75 mA
     - Metal2, 0.8 um
     - 10 Via2 onto each IFC trunk
     - 0.94 mA/um, 0.075 mA a via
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

signoff/niara_core.toml extracts the core with its wiring resistance (parasitics = "rc"), and its static bench (bench/core_static.sp) biases the core by bench current sources into copies of the bias block's devices, with the CMFB loop closed and the LO at its crossing. The rc netlist of `signoff run signoff/niara_core.toml` in the clean-clone CI run of commit e594c4f holds a mean of 0.56 ohm from the RF pair's source strips to the VSS port and 0.47 ohm from the loads' source strips to the VDD port, computed from its resistors with 1 A spread evenly over the strips. The static bench then reads, in the same CI run for the rc extraction:

.. list-table::
   :header-rows: 1

   * - Corner
     - Core current, schematic
     - Core current, rc extraction
     - IF common-mode error, schematic
     - IF common-mode error, rc extraction
   * - tt
     - 3.967 mA
     - 3.884 mA
     - 1.75 mV
     - 1.76 mV
   * - ss_cold
     - 3.934 mA
     - 3.850 mA
     - 1.49 mV
     - 1.55 mV
   * - ff_hot
     - 4.010 mA
     - 3.929 mA
     - 2.18 mV
     - 2.14 mV

The bench's bias currents are the tt values at every corner, so the core current barely moves with the corner here. The wiring resistance lowers it by 2.1 %, because the drop in the common VSS return lowers the gate-source voltage of the RF pair. The schematic figures are from `signoff sim signoff/niara_core.toml core --schematic`, and a capacitance-only extraction gives the schematic's currents, since capacitance does not move a DC operating point. The static row core_if_cm (at most 10 mV) holds on the rc extraction at the three corners.

The whole-macro benches of signoff/niara_mixer.toml simulate the capacitance-only extraction with its fingers merged, so their gain and current do not include this 2 % drop of the core current.
