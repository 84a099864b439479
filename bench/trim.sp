* niara_mixer ITEST reading at one trim code

* trim code, TRIM3 the MSB
.param code=7

.include ../circuit/niara_mixer.spice

* supply and pins
VDD vdd 0 {vdd}
VTRIM0 trim0 0 {vdd*(code-2*floor(code/2))}
VTRIM1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VTRIM2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
VTRIM3 trim3 0 {vdd*(floor(code/8)-2*floor(code/16))}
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

* print the current that the tester reads, in uA
.control
op
print -i(VTEST)*1e6
.endc
.end
