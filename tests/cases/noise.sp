static-LO noise of a reduced core
.lib cornerMOSlv.lib mos_tt
.include "cells.spice"
.param vdd=1.2
VDD vdd 0 {vdd}
xrfterm 0 rfg_p rfg_n vg_rf niara_rfterm
xcore vdd 0 rfg_p rfg_n log_p log_n vb_lo vb_load vcm_ref vb_ota ifc_p ifc_n vcmfb vcmfb niara_core
VBIAS vg_rf 0 0.5
VLO vb_lo 0 0.7
ERFP rf_sp 0 vg_rf 0 1
VRFIN rf_sp rf_sp2 dc 0 ac 0
RRFP rf_sp2 rfg_p 50 temp=16.85
ERFN rf_sn 0 vg_rf 0 1
RRFN rf_sn rfg_n 50 temp=16.85
ELOP lo_sp lo_offp vb_lo 0 1
VLOOFFP lo_offp 0 0.447214
RLOP lo_sp log_p 50
ELON lo_sn lo_offn vb_lo 0 1
VLOOFFN lo_offn 0 -0.447214
RLON lo_sn log_n 50
RLOAD ifc_p ifc_n 10k
.control
noise v(ifc_p,ifc_n) VRFIN lin 1 20meg 20meg 1
setplot noise1
print all
.endc
.end
