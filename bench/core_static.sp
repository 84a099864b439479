* niara_core alone at its operating point, biased as niara_bias biases it

* supply
VDD vdd 0 {vdd}

* bias legs: bench currents into copies of the bias block's diodes and RF replica, at its tt currents
IRF vdd vg_rf 80u
XREPSW1 vg_rf vb_lo rep_source 0 sg13_lv_nmos w=3u l=0.13u ng=2
XREPSW2 vg_rf vb_lo rep_source 0 sg13_lv_nmos w=3u l=0.13u ng=2
XREPRF rep_source vg_rf 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
ILO vdd vb_lo 20u
XLODIODE vb_lo vb_lo lo_source 0 sg13_lv_nmos w=1.5u l=0.13u ng=1
XLOLEVEL lo_source 0 0 rppd w=1u l=60u b=0
ILOAD vb_load 0 256u
XLOADDIODE vb_load vb_load vdd vdd sg13_lv_pmos w=160u l=1u ng=16
IOTA vdd vb_ota 5u
XOTADIODE vb_ota vb_ota 0 0 sg13_lv_nmos w=2u l=2u ng=1
XCMTOP vdd vcm_ref 0 rppd w=0.5u l=144u b=0
XCM1 vcm_ref cm1 0 rppd w=0.5u l=144u b=0
XCM2 cm1 cm2 0 rppd w=0.5u l=144u b=0
XCM3 cm2 0 0 rppd w=0.5u l=144u b=0

* RF and LO ports through 50 ohm from their bias levels, LO at its crossing
ERFP rf_sp 0 vg_rf 0 1
RRFP rf_sp rfg_p 50
ERFN rf_sn 0 vg_rf 0 1
RRFN rf_sn rfg_n 50
ELOP lo_sp 0 vb_lo 0 1
RLOP lo_sp log_p 50
ELON lo_sn 0 vb_lo 0 1
RLON lo_sn log_n 50

* RF termination
xrfterm 0 rfg_p rfg_n vg_rf niara_rfterm

* core, with its CMFB loop closed as niara_mixer closes it, and the buffer's gates on IFC
XCORE vdd 0 rfg_p rfg_n log_p log_n vb_lo vb_load vcm_ref vb_ota ifc_p ifc_n vcmfb vcmfb niara_core
CIFCP ifc_p 0 50f
CIFCN ifc_n 0 50f

.control
op
let error = 1000 * abs((v(ifc_p) + v(ifc_n)) / 2 - v(vcm_ref))
let supply = -1000 * i(VDD)
print v(vcm_ref) v(ifc_p) v(ifc_n) v(vcmfb) v(vg_rf) v(vb_load)
echo "if_cm_error_mv = $&error"
echo "core_ma = $&supply"
.endc
.end
