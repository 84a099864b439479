* niara_core CMFB loop gain with a static LO

* trim code, and the LO offset of each side (0 at the crossing, 0.447214 V at the peak of a 0 dBm LO)
.param code=7
.param lo_offset=0

* supply and pins
VDD vdd 0 {vdd}
VTRIM0 trim0 0 {vdd*(code-2*floor(code/2))}
VTRIM1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VTRIM2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
VTRIM3 trim3 0 {vdd*(floor(code/8)-2*floor(code/16))}
VTEST itest 0 0.6

* blocks of the macro, the CMFB loop opened at the load gates by the Tian probe
xref vdd 0 trim0 trim1 trim2 trim3 iref niara_ref
xbias vdd 0 iref vg_rf vb_lo vb_load vcm_ref vb_ota vb_buf itest niara_bias
xrfterm 0 rfg_p rfg_n vg_rf niara_rfterm
xcore vdd 0 rfg_p rfg_n log_p log_n vb_lo vb_load vcm_ref vb_ota ifc_p ifc_n vcmfb vcmfb_g niara_core
Vprobe vcmfb_g vcmfb dc 0 ac 1
Iprobe 0 vcmfb_g dc 0 ac 0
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

* Static RF and LO sources through 50 ohm, linear followers of the bias levels with the LO
* offset in a plain source so that source stepping ramps all of it. With behavioural sources
* the code-0 operating point at ss_cold did not converge at the LO peak.
ERFP rf_sp 0 vg_rf 0 1
VRFIN rf_sp rf_sp2 dc 0 ac 0
RRFP rf_sp2 rfg_p 50 temp=16.85
ERFN rf_sn 0 vg_rf 0 1
RRFN rf_sn rfg_n 50 temp=16.85
ELOP lo_sp lo_offp vb_lo 0 1
VLOOFFP lo_offp 0 {lo_offset}
RLOP lo_sp log_p 50
ELON lo_sn lo_offn vb_lo 0 1
VLOOFFN lo_offn 0 {-lo_offset}
RLON lo_sn log_n 50

* Tian's two runs, a voltage and then a current driven at the probe
.control
ac dec 40 1k 10g
wrdata cmfb_loop_v.txt v(vcmfb_g) i(Vprobe)
alter @Vprobe[acmag]=0
alter @Iprobe[acmag]=1
ac dec 40 1k 10g
wrdata cmfb_loop_i.txt v(vcmfb_g) i(Vprobe)
.endc
.end
