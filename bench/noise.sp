* niara_mixer static-LO noise at the IF

* trim code, and the LO offset of each side (0.447214 V is the peak of a 0 dBm LO)
.param code=7
.param lo_offset=0.447214

* supply and pins
VDD vdd 0 {vdd}
VTRIM0 trim0 0 {vdd*(code-2*floor(code/2))}
VTRIM1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VTRIM2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
VTRIM3 trim3 0 {vdd*(floor(code/8)-2*floor(code/16))}
VTEST itest 0 0.6

* blocks of the macro with the CMFB loop closed through a 0 V source
xref vdd 0 trim0 trim1 trim2 trim3 iref niara_ref
xbias vdd 0 iref vg_rf vb_lo vb_load vcm_ref vb_ota vb_buf itest niara_bias
xrfterm 0 rfg_p rfg_n vg_rf niara_rfterm
xcore vdd 0 rfg_p rfg_n log_p log_n vb_lo vb_load vcm_ref vb_ota ifc_p ifc_n vcmfb vcmfb_g niara_core
Vprobe vcmfb_g vcmfb dc 0
xifbuf vdd 0 ifc_p ifc_n vb_buf if_p if_n niara_ifbuf

* next stage and wire estimates
CIFP if_p 0 1p
CIFN if_n 0 1p
CW_RFG_P rfg_p 0 40f
CW_RFG_N rfg_n 0 40f
CW_LOG_P log_p 0 40f
CW_LOG_N log_n 0 40f
CW_IFC_P ifc_p 0 30f
CW_IFC_N ifc_n 0 30f

* Static RF and LO sources through 50 ohm halves. The centre of each source is a plain source,
* an AC ground at the IF and at the RF, which the control block sets to the level that its bias
* node (VG_RF, VB_LO) takes with the source open. A follower of VG_RF carried VG_RF's own noise
* and swing onto both halves, and VG_RF is a 1.3 kohm node at 20 MHz. The centre must match
* the open level to the microvolt, because the macro's couplers carry no DC and VG_RF follows a
* centre that pulls it through 100 ohm. The LO offset is a plain source so that source stepping
* ramps all of it. The RF source resistors sit at 290 K, the reference temperature of the noise
* figure.
VRFC rf_c 0 dc 0.5
VRFIN rf_c rf_sp dc 0 ac 0
RRFP rf_sp rfg_p 50 temp=16.85
RRFN rf_c rfg_n 50 temp=16.85
VLOC lo_c 0 dc 0.5
VLOOFFP lo_sp lo_c {lo_offset}
RLOP lo_sp log_p 50
VLOOFFN lo_sn lo_c {-lo_offset}
RLON lo_sn log_n 50

* Set each centre to its bias level with the sources open. At ss_cold the operating point
* converges only by ngspice's transient fallback, whose 10 us default left the centres up to
* 29 uV off their bias levels, so the fallback runs 100 us.
.control
optran 1 1 1 100n 100u 0
alter RRFP = 1e12
alter RRFN = 1e12
alter RLOP = 1e12
alter RLON = 1e12
op
alter @VRFC[dc] = v(vg_rf)
alter @VLOC[dc] = v(vb_lo)
alter RRFP = 50
alter RRFN = 50
alter RLOP = 50
alter RLON = 50
op
let rf_centre_error_mv = (v(rf_c) - v(vg_rf)) * 1e3
let lo_centre_error_mv = (v(lo_c) - v(vb_lo)) * 1e3
print rf_centre_error_mv lo_centre_error_mv

* Read the noise density of every generator at the IF output, with the run at 20 MHz (the IF),
* where the source and every later stage are read, then at 2.44 GHz (the RF), where the
* switches take the noise of the termination and the RF pair from in the mixer
noise v(if_p,if_n) VRFIN lin 1 20meg 20meg 1
echo "noise at 20 MHz"
print all
noise v(if_p,if_n) VRFIN lin 1 2.44g 2.44g 1
echo "noise at 2.44 GHz"
print all
.endc
.end
