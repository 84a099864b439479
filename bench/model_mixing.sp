* NIARA-MIXER Verilog-A model in the whole-macro fixture

* source levels, the available power of each 100 ohm differential source
.param rf_dbm=-30
.param lo_dbm=0
.param rf_side={sqrt(0.2 * pwr(10, rf_dbm / 10))}
.param lo_side={sqrt(0.2 * pwr(10, lo_dbm / 10))}

* model parameters, as the model bench extracts them at tt
.param gpeak=-7.28
.param vk=0.250
.param vsat=0.403
.param fp_rf=17.4e9
.param fp_if=105e6
.param voff=0
.param vcm=0.379
.param rterm_rf=49.7
.param cin_rf=170e-15
.param rterm_lo=49.8
.param cin_lo=226e-15

* RF and LO sources, two 50 ohm halves in antiphase
Vrfp rf_sp 0 dc 0 sin(0 {rf_side} 2.44g 0 0 0)
Vrfn rf_sn 0 dc 0 sin(0 {rf_side} 2.44g 0 0 180)
Rrfp rf_sp rf_p 50
Rrfn rf_sn rf_n 50
Vlop lo_sp 0 dc 0 sin(0 {lo_side} 2.42g 0 0 0)
Vlon lo_sn 0 dc 0 sin(0 {lo_side} 2.42g 0 0 180)
Rlop lo_sp lo_p 50
Rlon lo_sn lo_n 50

* model and next stage
NMIXER rf_p rf_n rfg_p rfg_n lo_p lo_n if_p if_n 0 niara_model
.model niara_model niara_mixer_va gpeak={gpeak} vk={vk} vsat={vsat} fp_rf={fp_rf} fp_if={fp_if}
+ voff={voff} vcm={vcm} rterm_rf={rterm_rf} cin_rf={cin_rf} rterm_lo={rterm_lo} cin_lo={cin_lo}
CIFP if_p 0 1p
CIFN if_n 0 1p

.options method=gear reltol=1e-4 maxord=2
.save v(if_p) v(if_n) v(rfg_p) v(rfg_n)
.control
tran 2p 400n 0 8p
wrdata model_mixing.txt v(if_p) v(if_n) v(rfg_p) v(rfg_n)
.endc
.end
