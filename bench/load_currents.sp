* niara_mixer load currents while mixing

* trim code and available power of the RF and LO sources (dBm in 100 ohm)
.param code=7
.param rf_dbm=-30
.param lo_dbm=0

* open-circuit peak of each 50 ohm half
.param rf_side={sqrt(0.2*pow(10, rf_dbm/10))}
.param lo_side={sqrt(0.2*pow(10, lo_dbm/10))}

.include ../circuit/niara_mixer.spice

* supply and pins
VDD vdd 0 {vdd}
VTRIM0 trim0 0 {vdd*(code-2*floor(code/2))}
VTRIM1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VTRIM2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
VTRIM3 trim3 0 {vdd*(floor(code/8)-2*floor(code/16))}
VTEST itest 0 0.6

* RF at 2.44 GHz, halves in antiphase
VRFP rf_sp 0 dc 0 sin(0 {rf_side} 2.44g 0 0 0)
VRFN rf_sn 0 dc 0 sin(0 {rf_side} 2.44g 0 0 180)
RRFP rf_sp rf_p 50
RRFN rf_sn rf_n 50

* LO at 2.42 GHz
VLOP lo_sp 0 dc 0 sin(0 {lo_side} 2.42g 0 0 0)
VLON lo_sn 0 dc 0 sin(0 {lo_side} 2.42g 0 0 180)
RLOP lo_sp lo_p 50
RLON lo_sn lo_n 50

* next stage
CIFP if_p 0 1p
CIFN if_n 0 1p

XMIXER vdd 0 rf_p rf_n lo_p lo_n if_p if_n trim0 trim1 trim2 trim3 itest niara_mixer

.options method=gear reltol=1e-4 maxord=2

* Device currents of the schematic core, the CMFB shares of the PMOS loads and then the
* RF pair. The extracted core renumbers its devices, so this deck runs on the schematic only.
.save v(if_p) v(if_n) v(xmixer.rfg_p) v(xmixer.rfg_n) v(xmixer.log_p) v(xmixer.log_n) i(VDD) v(rf_p) v(rf_n) v(rf_sp) v(rf_sn) @n.xmixer.xcore.xgilbert.xmlcp1.nsg13_lv_pmos[ids] @n.xmixer.xcore.xgilbert.xmlcp2.nsg13_lv_pmos[ids] @n.xmixer.xcore.xgilbert.xmlcn1.nsg13_lv_pmos[ids] @n.xmixer.xcore.xgilbert.xmlcn2.nsg13_lv_pmos[ids] @n.xmixer.xcore.xgilbert.xmrfp.nsg13_lv_nmos[ids] @n.xmixer.xcore.xgilbert.xmrfn.nsg13_lv_nmos[ids]

* The DFT window is the last 100 ns, which holds whole periods of the RF, LO and IF
.control
tran 2p 400n 0 8p
wrdata load_currents.txt v(if_p) v(if_n) v(xmixer.rfg_p) v(xmixer.rfg_n) v(xmixer.log_p) v(xmixer.log_n) i(VDD) v(rf_p) v(rf_n) v(rf_sp) v(rf_sn) @n.xmixer.xcore.xgilbert.xmlcp1.nsg13_lv_pmos[ids] @n.xmixer.xcore.xgilbert.xmlcp2.nsg13_lv_pmos[ids] @n.xmixer.xcore.xgilbert.xmlcn1.nsg13_lv_pmos[ids] @n.xmixer.xcore.xgilbert.xmlcn2.nsg13_lv_pmos[ids] @n.xmixer.xcore.xgilbert.xmrfp.nsg13_lv_nmos[ids] @n.xmixer.xcore.xgilbert.xmrfn.nsg13_lv_nmos[ids]
.endc
.end
