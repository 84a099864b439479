* NIARA-MIXER Verilog-A model, two-tone intermodulation

* level of each RF tone and of the LO, the available power of each 100 ohm differential source
.param tone_dbm=-30
.param lo_dbm=0
.param rf_side={sqrt(0.2 * pwr(10, tone_dbm / 10))}
.param lo_side={sqrt(0.2 * pwr(10, lo_dbm / 10))}

* model parameters, as the model bench extracts them at tt
.param rterm_rf=49.76
.param cin_rf=1.381e-13
.param rterm_lo=49.84
.param cin_lo=1.792e-13
.param fp_rf=1.55e+10
.param rf_cubic=-0.02117
.param gsw=-0.007957
.param vk=0.2598
.param sharpness=6.5
.param gsw_slope=0.1552
.param yload=0.0008358
.param yload_slope=9.554e-05
.param ycross=0.0006866
.param cross_power=1.1
.param cif=1.253e-12
.param load_cubic=-3.306e-05
.param load_fifth=0.0006309
.param cmfb_cubic=0.000869
.param cmfb_extra=0.004006
.param cmfb_knee=0.39
.param cmfb_power=2.05
.param fp_cmfb=7.39e+06
.param gbuf=0.8392
.param rout=188.5
.param voff=0
.param vcm=0.3789
.param idd0=0.004693
.param idd1=0.0006679
.param idd2=0.0001339

* supply, and RF tones at 2.44 and 2.45 GHz summed in each half, halves in antiphase
VDD vdd 0 {vdd}
Vrfp1 rf_sp1 0 dc 0 sin(0 {rf_side} 2.44g 0 0 0)
Vrfp2 rf_sp rf_sp1 dc 0 sin(0 {rf_side} 2.45g 0 0 0)
Rrfp rf_sp rf_p 50
Vrfn1 rf_sn1 0 dc 0 sin(0 {rf_side} 2.44g 0 0 180)
Vrfn2 rf_sn rf_sn1 dc 0 sin(0 {rf_side} 2.45g 0 0 180)
Rrfn rf_sn rf_n 50

* LO at 2.42 GHz
Vlop lo_sp 0 dc 0 sin(0 {lo_side} 2.42g 0 0 0)
Vlon lo_sn 0 dc 0 sin(0 {lo_side} 2.42g 0 0 180)
Rlop lo_sp lo_p 50
Rlon lo_sn lo_n 50

* model and next stage
NMIXER rf_p rf_n rfg_p rfg_n lo_p lo_n if_p if_n vdd 0 niara_model
.model niara_model niara_mixer_va rterm_rf={rterm_rf} cin_rf={cin_rf} rterm_lo={rterm_lo} cin_lo={cin_lo}
+ fp_rf={fp_rf} rf_cubic={rf_cubic} gsw={gsw} vk={vk} sharpness={sharpness} gsw_slope={gsw_slope}
+ yload={yload} yload_slope={yload_slope} ycross={ycross} cross_power={cross_power} cif={cif}
+ load_cubic={load_cubic} load_fifth={load_fifth} cmfb_cubic={cmfb_cubic} cmfb_extra={cmfb_extra}
+ cmfb_knee={cmfb_knee} cmfb_power={cmfb_power} fp_cmfb={fp_cmfb}
+ gbuf={gbuf} rout={rout} voff={voff} vcm={vcm} idd0={idd0} idd1={idd1} idd2={idd2}
CIFP if_p 0 1p
CIFN if_n 0 1p

* The products lie 70 dB below the IF tones at the lowest level. The model runs in seconds, so
* the voltage tolerance is taken far below them as well as the relative one.
.options method=gear reltol=1e-7 vntol=1e-9 maxord=2
.save v(if_p) v(if_n)

* The DFT window is the last 100 ns, which holds whole periods of every tone in the run
.control
tran 2p 400n 0 8p
wrdata model_two_tone.txt v(if_p) v(if_n)
.endc
.end
