* niara_mixer reference start-up on a supply ramp

* trim code of the first pass, repeated at code 15 by the control block; ramp=0 holds every
* source at its full value for the operating point, ramp=1 ramps it for the transient
.param code=0 ramp=0

.include ../circuit/niara_mixer.spice

* supply at its dc value for the operating point, ramped from 0 V over 10 us for the transient.
* With ramp=0 the PWL is flat at the full value too: where the operating point fails its
* Newton steps, ngspice falls back on a transient from zero with the PWL sources, and a ramp
* that starts at 0 V would then hand back the unpowered circuit as the running state.
VDD vdd 0 dc {vdd} pwl(0 {vdd*(1-ramp)} 1e-5 {vdd})

* Each trim pin at 1 is strapped to the supply, so it ramps with VDD as a pin tied to the supply
* does: its own source repeats VDD's ramp. A fixed source would hold the trim gates at vdd while
* VDD is still at 0 V. Controlled sources that follow VDD gave the same ramp, but the operating
* point at ss_cold with code 15 then converged on the schematic to a state with every current off.
VTRIM0 trim0 0 dc {vdd*(code-2*floor(code/2))} pwl(0 {vdd*(code-2*floor(code/2))*(1-ramp)} 1e-5 {vdd*(code-2*floor(code/2))})
VTRIM1 trim1 0 dc {vdd*(floor(code/2)-2*floor(code/4))} pwl(0 {vdd*(floor(code/2)-2*floor(code/4))*(1-ramp)} 1e-5 {vdd*(floor(code/2)-2*floor(code/4))})
VTRIM2 trim2 0 dc {vdd*(floor(code/4)-2*floor(code/8))} pwl(0 {vdd*(floor(code/4)-2*floor(code/8))*(1-ramp)} 1e-5 {vdd*(floor(code/4)-2*floor(code/8))})
VTRIM3 trim3 0 dc {vdd*(floor(code/8)-2*floor(code/16))} pwl(0 {vdd*(floor(code/8)-2*floor(code/16))*(1-ramp)} 1e-5 {vdd*(floor(code/8)-2*floor(code/16))})
VTEST itest 0 0.6

* idle RF and LO sources, two 50 ohm halves each
VRFP rf_sp 0 0
VRFN rf_sn 0 0
RRFP rf_sp rf_p 50
RRFN rf_sn rf_n 50
VLOP lo_sp 0 0
VLON lo_sn 0 0
RLOP lo_sp lo_p 50
RLON lo_sn lo_n 50

* next stage
CIFP if_p 0 1p
CIFN if_n 0 1p

XMIXER vdd 0 rf_p rf_n lo_p lo_n if_p if_n trim0 trim1 trim2 trim3 itest niara_mixer

* ITEST, the core's IF common mode and the CMFB output, which the level above joins to the load gates
.save i(VTEST) v(xmixer.ifc_p) v(xmixer.ifc_n) v(xmixer.vcmfb)

* Start the operating point near the reference's running state: at ss_cold, where it needs
* source stepping, the schematic with code 15 otherwise stopped in the state with every
* current off. The nodeset only guides the first solution.
.nodeset v(xmixer.xref.core_a)=0.55 v(xmixer.xref.gate_p)={vdd-0.65}

* Each analysis starts from a reset circuit, as in a run of its own. The running state is the
* operating point at the default tolerances, and reset drops the transient options, so they
* are set again before each ramp.
.control
op
let running_code0_ua = -i(VTEST)*1e6
let running_if_cm_code0_v = (v(xmixer.ifc_p)+v(xmixer.ifc_n))/2
print running_code0_ua running_if_cm_code0_v
alterparam ramp=1
reset
option method=gear reltol=1e-4 maxord=2
tran 10n 30u 0 20n
wrdata startup_code0.txt i(VTEST) v(xmixer.ifc_p) v(xmixer.ifc_n) v(xmixer.vcmfb)

alterparam code=15
alterparam ramp=0
reset
op
let running_code15_ua = -i(VTEST)*1e6
let running_if_cm_code15_v = (v(xmixer.ifc_p)+v(xmixer.ifc_n))/2
print running_code15_ua running_if_cm_code15_v
alterparam ramp=1
reset
option method=gear reltol=1e-4 maxord=2
tran 10n 30u 0 20n
wrdata startup_code15.txt i(VTEST) v(xmixer.ifc_p) v(xmixer.ifc_n) v(xmixer.vcmfb)
.endc
.end
