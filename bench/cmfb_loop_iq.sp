* niara_mixer_iq CMFB loop gain of one core with the other closed, static LO

* trim code, the LO offset of each side of each core (0 at the crossing, 0.447214 V at the
* peak of a 0 dBm LO; in quadrature one core is at its crossing while the other is at its
* peak), and the core whose loop is broken (1 for I, 2 for Q)
.param code=7
.param lo_offset_i=0
.param lo_offset_q=0.447214
.param broken=1

* supply and pins
VDD vdd 0 {vdd}
VTRIM0 trim0 0 {vdd*(code-2*floor(code/2))}
VTRIM1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VTRIM2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
VTRIM3 trim3 0 {vdd*(floor(code/8)-2*floor(code/16))}
VTEST itest 0 0.6

* blocks of the pair, each CMFB loop through a Tian probe; only the broken core's probe is driven
xref vdd 0 trim0 trim1 trim2 trim3 iref niara_ref
xbias vdd 0 iref vg_rf vb_lo vb_load vcm_ref vb_ota vb_buf itest niara_bias
xrfterm 0 rfg_p rfg_n vg_rf niara_rfterm
xcorei vdd 0 rfg_p rfg_n logi_p logi_n vb_lo vb_load vcm_ref vb_ota ifci_p ifci_n vcmfbi vcmfbi_g niara_core
xcoreq vdd 0 rfg_p rfg_n logq_p logq_n vb_lo vb_load vcm_ref vb_ota ifcq_p ifcq_n vcmfbq vcmfbq_g niara_core
VprobeI vcmfbi_g vcmfbi dc 0 ac {broken == 1 ? 1 : 0}
IprobeI 0 vcmfbi_g dc 0 ac 0
VprobeQ vcmfbq_g vcmfbq dc 0 ac {broken == 2 ? 1 : 0}
IprobeQ 0 vcmfbq_g dc 0 ac 0
xifbufi vdd 0 ifci_p ifci_n vb_buf ifi_p ifi_n niara_ifbuf
xifbufq vdd 0 ifcq_p ifcq_n vb_buf ifq_p ifq_n niara_ifbuf
.csparam drive_i={broken == 1 ? 1 : 0}
.csparam drive_q={broken == 2 ? 1 : 0}

* next stage and the pair's wire estimates
CIFIP ifi_p 0 1p
CIFIN ifi_n 0 1p
CIFQP ifq_p 0 1p
CIFQN ifq_n 0 1p
CW_RFG_P rfg_p 0 120f
CW_RFG_N rfg_n 0 120f
CW_LOGI_P logi_p 0 40f
CW_LOGI_N logi_n 0 40f
CW_LOGQ_P logq_p 0 40f
CW_LOGQ_N logq_n 0 40f
CW_IFCI_P ifci_p 0 30f
CW_IFCI_N ifci_n 0 30f
CW_IFCQ_P ifcq_p 0 30f
CW_IFCQ_N ifcq_n 0 30f
CW_VB_LOAD vb_load 0 100f
CW_VB_LO vb_lo 0 100f
CW_VCM_REF vcm_ref 0 100f
CW_VB_OTA vb_ota 0 100f
CW_VB_BUF vb_buf 0 100f

* Static RF source through 50 ohm halves, a follower of VG_RF, and each core's LO the same way
* from VB_LO with the offset in a plain source, as in the single mixer's deck
ERFP rf_sp 0 vg_rf 0 1
VRFIN rf_sp rf_sp2 dc 0 ac 0
RRFP rf_sp2 rfg_p 50 temp=16.85
ERFN rf_sn 0 vg_rf 0 1
RRFN rf_sn rfg_n 50 temp=16.85
ELOIP loi_sp loi_offp vb_lo 0 1
VLOIOFFP loi_offp 0 {lo_offset_i}
RLOIP loi_sp logi_p 50
ELOIN loi_sn loi_offn vb_lo 0 1
VLOIOFFN loi_offn 0 {-lo_offset_i}
RLOIN loi_sn logi_n 50
ELOQP loq_sp loq_offp vb_lo 0 1
VLOQOFFP loq_offp 0 {lo_offset_q}
RLOQP loq_sp logq_p 50
ELOQN loq_sn loq_offn vb_lo 0 1
VLOQOFFN loq_offn 0 {-lo_offset_q}
RLOQN loq_sn logq_n 50

* Tian's two runs at the broken core, a voltage and then a current driven at its probe
.control
ac dec 40 1k 10g
wrdata cmfb_loop_iq_v.txt v(vcmfbi_g) i(VprobeI) v(vcmfbq_g) i(VprobeQ)
alter @VprobeI[acmag]=0
alter @VprobeQ[acmag]=0
alter @IprobeI[acmag]=drive_i
alter @IprobeQ[acmag]=drive_q
ac dec 40 1k 10g
wrdata cmfb_loop_iq_i.txt v(vcmfbi_g) i(VprobeI) v(vcmfbq_g) i(VprobeQ)
.endc
.end
