* niara_mixer reference under 60 mV supply steps

* trim code of the first pass, repeated at code 15 by the control block, and the supply offset of
* the operating points
.param code=0
.param offset=0

.include ../circuit/niara_mixer.spice

* The transient starts from the steady state at vdd and steps 60 mV up and back, then 60 mV down
* and back, with 1 ns edges and 4 us holds. Its 10 ns maximum step still resolves the edges,
* because ngspice puts a time point on each PWL corner and steps 0.1 to 0.4 ns across the edge.
* At tt a 0.5 ns maximum step moved the overshoot by less than 0.01 percentage points and the
* settling by less than 4 ns.
VDD supply 0 dc {vdd} pwl(0 {vdd} 0.5u {vdd} 0.501u {vdd+0.06} 4.5u {vdd+0.06} 4.501u {vdd}
+ 8.5u {vdd} 8.501u {vdd-0.06} 12.5u {vdd-0.06} 12.501u {vdd} 16.5u {vdd})

* Shift the operating points in a source of their own. ngspice's transient fallback for a failed
* operating point takes the time-0 value of a PWL and ignores its dc value, which at ss_cold gave
* the vdd state for vdd-0.06.
VOFFSET vdd supply {offset}

* trim pins strapped to the supply
ETRIM0 trim0 0 vdd 0 {code-2*floor(code/2)}
ETRIM1 trim1 0 vdd 0 {floor(code/2)-2*floor(code/4)}
ETRIM2 trim2 0 vdd 0 {floor(code/4)-2*floor(code/8)}
ETRIM3 trim3 0 vdd 0 {floor(code/8)-2*floor(code/16)}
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

.save i(VTEST) v(vdd)

* ITEST must settle to the operating point of each supply level, read first at vdd, 60 mV above
* and 60 mV below. The operating points take the transient's tolerances, so that both agree to
* far better than the 0.1 % that a hold may end from its operating point. reset drops the
* options, so they are set again after each one.
.control
option method=gear reltol=1e-4 maxord=2
op
let dc_code0_nominal_ua = -i(VTEST)*1e6
print dc_code0_nominal_ua

alterparam offset=0.06
reset
option method=gear reltol=1e-4 maxord=2
op
let dc_code0_high_ua = -i(VTEST)*1e6
print dc_code0_high_ua

alterparam offset=-0.06
reset
option method=gear reltol=1e-4 maxord=2
op
let dc_code0_low_ua = -i(VTEST)*1e6
print dc_code0_low_ua

alterparam offset=0
reset
option method=gear reltol=1e-4 maxord=2
tran 1n 16.5u 0 10n
wrdata supply_step_code0.txt i(VTEST) v(vdd)

alterparam code=15
reset
option method=gear reltol=1e-4 maxord=2
op
let dc_code15_nominal_ua = -i(VTEST)*1e6
print dc_code15_nominal_ua

alterparam offset=0.06
reset
option method=gear reltol=1e-4 maxord=2
op
let dc_code15_high_ua = -i(VTEST)*1e6
print dc_code15_high_ua

alterparam offset=-0.06
reset
option method=gear reltol=1e-4 maxord=2
op
let dc_code15_low_ua = -i(VTEST)*1e6
print dc_code15_low_ua

alterparam offset=0
reset
option method=gear reltol=1e-4 maxord=2
tran 1n 16.5u 0 10n
wrdata supply_step_code15.txt i(VTEST) v(vdd)
.endc
.end
