* niara_mixer two-tone intermodulation

* trim code and level of each RF tone (dBm available from the 100 ohm source)
.param code=7
.param tone_dbm=-30
.param lo_dbm=0

* open-circuit peak of each 50 ohm half
.param rf_side={sqrt(0.2*pow(10, tone_dbm/10))}
.param lo_side={sqrt(0.2*pow(10, lo_dbm/10))}

.include ../circuit/niara_mixer.spice

* supply and pins
VDD vdd 0 {vdd}
VTRIM0 trim0 0 {vdd*(code-2*floor(code/2))}
VTRIM1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VTRIM2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
VTRIM3 trim3 0 {vdd*(floor(code/8)-2*floor(code/16))}
VTEST itest 0 0.6

* RF tones at 2.44 and 2.45 GHz, summed in each half, halves in antiphase
VRFP1 rf_sp1 0 dc 0 sin(0 {rf_side} 2.44g 0 0 0)
VRFP2 rf_sp rf_sp1 dc 0 sin(0 {rf_side} 2.45g 0 0 0)
RRFP rf_sp rf_p 50
VRFN1 rf_sn1 0 dc 0 sin(0 {rf_side} 2.44g 0 0 180)
VRFN2 rf_sn rf_sn1 dc 0 sin(0 {rf_side} 2.45g 0 0 180)
RRFN rf_sn rf_n 50

* LO at 2.42 GHz
VLOP lo_sp 0 dc 0 sin(0 {lo_side} 2.42g 0 0 0)
RLOP lo_sp lo_p 50
VLON lo_sn 0 dc 0 sin(0 {lo_side} 2.42g 0 0 180)
RLON lo_sn lo_n 50

* next stage
CIFP if_p 0 1p
CIFN if_n 0 1p

XMIXER vdd 0 rf_p rf_n lo_p lo_n if_p if_n trim0 trim1 trim2 trim3 itest niara_mixer

* The products lie 75 dB or more below the IF tones at the lowest level, so the transient runs
* at reltol=1e-7. The tolerance bench reruns that level at 1e-8 to show that they have settled.
.options method=gear reltol=1e-7 maxord=2
.save v(if_p) v(if_n)

* The DFT window is the last 100 ns, which holds whole periods of every tone in the run
.control
tran 2p 400n 0 8p
wrdata two_tone.txt v(if_p) v(if_n)
.endc
.end
