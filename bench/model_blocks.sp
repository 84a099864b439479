* NIARA-MIXER model parameters from static runs of the blocks

* trim code, the LO peak at 0 dBm and the reach of the LO sweep at +7 dBm, each the
* open-circuit offset of each 50 ohm half
.param code=7
.param lo_peak=0.447214
.csparam lo_peak={lo_peak}
.param lo_reach=1.00119
.csparam lo_reach={lo_reach}
.param test_current=10u
.csparam test_current={test_current}
.param bit0={floor(code/1) - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit3={floor(code/8) - 2*floor(code/16)}

* supply, trim pins and ITEST
VDD vdd 0 {vdd}
VTRIM0 trim0 0 {vdd*bit0}
VTRIM1 trim1 0 {vdd*bit1}
VTRIM2 trim2 0 {vdd*bit2}
VTRIM3 trim3 0 {vdd*bit3}
VTEST itest 0 0.6

* blocks of the macro with the CMFB loop closed through RLOOP, RFG and LOG brought out
xref vdd 0 trim0 trim1 trim2 trim3 iref niara_ref
xbias vdd 0 iref vg_rf vb_lo vb_load vcm_ref vb_ota vb_buf itest niara_bias
xrfterm 0 rfg_p rfg_n vg_rf niara_rfterm
xcore vdd 0 rfg_p rfg_n log_p log_n vb_lo vb_load vcm_ref vb_ota ifc_p ifc_n vcmfb_o vcmfb_g niara_core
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

* RF source through 50 ohm, centred on VG_RF; VRF is the differential offset and AC drive
* Linear followers of the bias levels with each offset in a plain source, so that ngspice's
* source stepping ramps all of it; behavioural sources failed at ss_cold with the LO at its peak.
ERFP rf_sp rf_offp vg_rf 0 1
VRF rf_offp 0 dc 0 ac 0.5
RRFP rf_sp rfg_p 50
ERFN rf_sn rf_offn vg_rf 0 1
ERFOFF rf_offn 0 rf_offp 0 -1
RRFN rf_sn rfg_n 50

* LO source through 50 ohm, centred on VB_LO; VLO is the differential offset and AC drive
ELOP lo_sp lo_offp vb_lo 0 1
VLO lo_offp 0 dc 0 ac 0
RLOP lo_sp log_p 50
ELON lo_sn lo_offn vb_lo 0 1
ELOOFF lo_offn 0 lo_offp 0 -1
RLON lo_sn log_n 50

* IF transimpedance: a differential test current into IFC
IINJ ifc_n ifc_p dc 0 ac 0

* IF output resistance: a differential test current into the IF pins
IOUT if_n if_p dc 0 ac 0

* CMFB answer: a common-mode test current into IFC
ICMP 0 ifc_p dc 0 ac 0
ICMN 0 ifc_n dc 0 ac 0

* CMFB loop, closed through RLOOP; RGATE holds the load gates at VGATE once RLOOP is opened
RLOOP vcmfb_o vcmfb_g 1m
RGATE vcmfb_g gate_hold 1e12
VGATE gate_hold 0 dc 0

* switch drain current, read into capacitors that short IFC for AC once they are made large,
* or into VHOLD at a fixed voltage once RHOLD is made small
VSENSEP ifc_p sense_p dc 0
CSHORTP sense_p 0 1e-18
RHOLDP sense_p hold_p 1e12
VHOLDP hold_p 0 dc 0
VSENSEN ifc_n sense_n dc 0
CSHORTN sense_n 0 1e-18
RHOLDN sense_n hold_n 1e12
VHOLDN hold_n 0 dc 0

.control
* IF offset and common mode, LO at its crossing
op
let voff_mv = 1000 * (v(if_p) - v(if_n))
let vcm_v = (v(if_p) + v(if_n)) / 2
echo "voff_mv = $&voff_mv"
echo "vcm_v = $&vcm_v"

* port voltages at 2.44 and 2.42 GHz, LO at its crossing, for a differential EMF of 1 V
ac lin 1 2.44g 2.44g
let rf_port_re = real(v(rfg_p) - v(rfg_n))
let rf_port_im = imag(v(rfg_p) - v(rfg_n))
echo "rf_port_re = $&rf_port_re"
echo "rf_port_im = $&rf_port_im"
alter VRF acmag = 0
alter VLO acmag = 0.5
ac lin 1 2.42g 2.42g
let lo_port_re = real(v(log_p) - v(log_n))
let lo_port_im = imag(v(log_p) - v(log_n))
echo "lo_port_re = $&lo_port_re"
echo "lo_port_im = $&lo_port_im"
alter VLO acmag = 0

* differential impedance of the IF pins at 20 MHz for 1 A
alter IOUT acmag = 1
ac lin 1 20meg 20meg
let if_port_re = real(v(if_p) - v(if_n))
let if_port_im = imag(v(if_p) - v(if_n))
echo "if_port_re = $&if_port_re"
echo "if_port_im = $&if_port_im"
alter IOUT acmag = 0
alter VRF acmag = 0.5

* static gain to IFC, IFC transimpedance and supply current over the LO range, from steps of
* the RF and of a test current at each of 257 LO levels up to the +7 dBm peak; DC sweeps
* carry the solution from level to level
let lo_low = -lo_reach
let lo_step = lo_reach / 128
let current_low = -test_current / 2
let current_high = test_current / 2
set lo_sweep = ( $&lo_low $&lo_reach $&lo_step )
set current_sweep = ( $&current_low $&current_high $&test_current )
dc VRF -2m 2m 4m VLO $lo_sweep
let input = v(rfg_p) - v(rfg_n)
let output = v(ifc_p) - v(ifc_n)
let level = v(log_p) - v(log_n)
let supply = -i(VDD)
wrdata model_blocks_gain.txt input output level supply
dc IINJ $current_sweep VLO $lo_sweep
let output = v(ifc_p) - v(ifc_n)
let level = v(log_p) - v(log_n)
wrdata model_blocks_transimpedance.txt output level

* the LO at its 0 dBm peak from here on; IFC common mode and load gates
alter VLO dc = lo_peak
op
let ifc_cm = (v(ifc_p) + v(ifc_n)) / 2
let gate = v(vcmfb_g)
echo "ifc_cm_v = $&ifc_cm"
echo "gate_v = $&gate"
set ifc_hold = $&ifc_cm
set gate_hold = $&gate

* switch drain current with IFC shorted for AC, for the RF pole
alter CSHORTP c = 1e-9
alter CSHORTN c = 1e-9
ac lin 1 100meg 100meg
let rf_gm_low = abs((i(VSENSEP) - i(VSENSEN)) / (v(rfg_p) - v(rfg_n)))
echo "rf_gm_low = $&rf_gm_low"
ac lin 1 2.44g 2.44g
let rf_gm_high = abs((i(VSENSEP) - i(VSENSEN)) / (v(rfg_p) - v(rfg_n)))
echo "rf_gm_high = $&rf_gm_high"
alter CSHORTP c = 1e-18
alter CSHORTN c = 1e-18

* IF response at IFC
ac dec 20 1meg 10g
let magnitude = abs((v(ifc_p) - v(ifc_n)) / (v(rfg_p) - v(rfg_n)))
wrdata model_blocks_if_response.txt magnitude

* the load gates' answer to a common-mode current at IFC
alter VRF acmag = 0
alter ICMP acmag = 1
alter ICMN acmag = 1
ac dec 20 10k 1g
let gate = abs(v(vcmfb_g))
wrdata model_blocks_cmfb.txt gate
alter ICMP acmag = 0
alter ICMN acmag = 0
alter VRF acmag = 0.5

* IFC and IF pins against a test current that would swing IFC by 1.5 V on its small-signal
* load, 300 steps, the CMFB loop closed
dc IINJ $current_sweep
let load_ohm = (v(ifc_p)[1] - v(ifc_n)[1] - v(ifc_p)[0] + v(ifc_n)[0]) / test_current
let load_reach = 1.5 / load_ohm
let load_low = -load_reach
let load_step = load_reach / 150
set load_sweep = ( $&load_low $&load_reach $&load_step )
dc IINJ $load_sweep
let output = v(ifc_p) - v(ifc_n)
let buffered = v(if_p) - v(if_n)
wrdata model_blocks_load.txt output buffered

* the same with the load gates held, so that the IFC common mode is free to move
alter VGATE dc = $gate_hold
alter RGATE resistance = 1e-3
alter RLOOP resistance = 1e12
dc IINJ $load_sweep
let output = v(ifc_p) - v(ifc_n)
wrdata model_blocks_load_open.txt output
alter RGATE resistance = 1e12
alter RLOOP resistance = 1e-3

* switch drain current against the RF offset with IFC held at its common mode
alter VHOLDP dc = $ifc_hold
alter VHOLDN dc = $ifc_hold
alter RHOLDP resistance = 1e-3
alter RHOLDN resistance = 1e-3
dc VRF -0.4 0.4 0.005
let input = v(rfg_p) - v(rfg_n)
let current = (i(VSENSEP) - i(VSENSEN)) / 2
wrdata model_blocks_rf.txt input current
.endc
.end
