* niara_mixer_iq ITEST reading at one trim code

* trim code, TRIM3 the MSB
.param code=7

.include ../circuit/niara_mixer_iq.spice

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
VLOIP loi_sp 0 0
VLOIN loi_sn 0 0
RLOIP loi_sp loi_p 50
RLOIN loi_sn loi_n 50
VLOQP loq_sp 0 0
VLOQN loq_sn 0 0
RLOQP loq_sp loq_p 50
RLOQN loq_sn loq_n 50

* next stage
CIFIP ifi_p 0 1p
CIFIN ifi_n 0 1p
CIFQP ifq_p 0 1p
CIFQN ifq_n 0 1p

XMIXER vdd 0 rf_p rf_n loi_p loi_n loq_p loq_n ifi_p ifi_n ifq_p ifq_n trim0 trim1 trim2 trim3 itest niara_mixer_iq

* print the current that the tester reads, in uA
.control
op
print -i(VTEST)*1e6
.endc
.end
