* niara_gilbert
.subckt niara_gilbert VDD VSS RFG_P RFG_N LOG_P LOG_N VB_LO VB_LOAD VCMFB IFC_P IFC_N

* The RF termination is the block niara_rfterm, which the level above places on RFG_P and RFG_N

* RF pair
* gm/ID 9.4 at 1.76 mA (27 uA/um), L 0.13 for fT 103 GHz
* 22 fingers of 3 um. The width buys gm at the same current, which lowers the
* noise figure. By the gm ratio, 4 um fingers would lift the ss_cold gain past 13 dB.
xMRFP SRC_P RFG_P VSS VSS sg13_lv_nmos w=66u l=0.13u ng=22
xMRFN SRC_N RFG_N VSS VSS sg13_lv_nmos w=66u l=0.13u ng=22
xMRFD1 VSS VSS VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2  ; end dummy, one two-finger unit of the interdigitated row
xMRFD2 VSS VSS VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2  ; end dummy at the other end

* LO termination
xRLOP LOG_P VB_LO VSS rppd w=10u l=1.65u b=0 ; 50 ohm, half the 100 ohm differential LO termination
xRLON LOG_N VB_LO VSS rppd w=10u l=1.65u b=0
xCVBLOA VB_LO VSS cap_cmim w=25.5u l=25.5u   ; 0.95 pF, half of the 1.9 pF that holds the termination's centre at VB_LO,
xCVBLOB VB_LO VSS cap_cmim w=25.5u l=25.5u   ; in two halves either side of the core's axis, under the termination

* switching quad
* gm/ID 12 at 0.88 mA (13 uA/um) at the LO crossing
* 22 fingers of 3 um: the extraction makes one device of each finger, and fewer
* fingers keep the whole-macro transients short; the gate resistance stays near 3 ohm
xMSW1 IFC_P LOG_P SRC_P VSS sg13_lv_nmos w=66u l=0.13u ng=22
xMSW2 IFC_N LOG_N SRC_P VSS sg13_lv_nmos w=66u l=0.13u ng=22
xMSW3 IFC_N LOG_P SRC_N VSS sg13_lv_nmos w=66u l=0.13u ng=22
xMSW4 IFC_P LOG_N SRC_N VSS sg13_lv_nmos w=66u l=0.13u ng=22
xMSWD1 VSS VSS VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 ; end dummies, one at each end of both quad rows
xMSWD2 VSS VSS VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2
xMSWD3 VSS VSS VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2
xMSWD4 VSS VSS VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2

* fixed load share, 6 instances a side (the CMFB share is 2 more)
* 1.8 mA a side in 1280 um: 1.4 uA/um, gm/ID 10 at L 1.0, Vdsat 0.20 V.
* The loads set most of the IF noise, so they run at the highest density
* that the headroom below allows, where their gm and noise current are least.
* L 1.0 for the output resistance at the real |VDS| of 0.3 V, where the
* 0.6 V tables overstate gm/gds twofold: 50 uS an instance (tt op), so the
* eight a side give 2.6 to 2.8 kOhm against the 763 Ohm sense resistor.
* Vdsat is held at ff, 85 C, 1.14 V, where the current is highest under the
* lowest VCM_REF: 0.23 V against 0.29 V of |VDS| there.
* 16 fingers of 10 um an instance, the widest finger inside the model's range
xMLFP1 IFC_P VB_LOAD VDD VDD sg13_lv_pmos w=160u l=1u ng=16
xMLFP2 IFC_P VB_LOAD VDD VDD sg13_lv_pmos w=160u l=1u ng=16
xMLFP3 IFC_P VB_LOAD VDD VDD sg13_lv_pmos w=160u l=1u ng=16
xMLFP4 IFC_P VB_LOAD VDD VDD sg13_lv_pmos w=160u l=1u ng=16
xMLFP5 IFC_P VB_LOAD VDD VDD sg13_lv_pmos w=160u l=1u ng=16
xMLFP6 IFC_P VB_LOAD VDD VDD sg13_lv_pmos w=160u l=1u ng=16
xMLFN1 IFC_N VB_LOAD VDD VDD sg13_lv_pmos w=160u l=1u ng=16
xMLFN2 IFC_N VB_LOAD VDD VDD sg13_lv_pmos w=160u l=1u ng=16
xMLFN3 IFC_N VB_LOAD VDD VDD sg13_lv_pmos w=160u l=1u ng=16
xMLFN4 IFC_N VB_LOAD VDD VDD sg13_lv_pmos w=160u l=1u ng=16
xMLFN5 IFC_N VB_LOAD VDD VDD sg13_lv_pmos w=160u l=1u ng=16
xMLFN6 IFC_N VB_LOAD VDD VDD sg13_lv_pmos w=160u l=1u ng=16

* CMFB load share, 2 instances a side, a quarter of the load current
xMLCP1 IFC_P VCMFB VDD VDD sg13_lv_pmos w=160u l=1u ng=16
xMLCP2 IFC_P VCMFB VDD VDD sg13_lv_pmos w=160u l=1u ng=16
xMLCN1 IFC_N VCMFB VDD VDD sg13_lv_pmos w=160u l=1u ng=16
xMLCN2 IFC_N VCMFB VDD VDD sg13_lv_pmos w=160u l=1u ng=16

* IF filter
* Two halves in antiparallel, so that each side sees one top and one bottom plate
xCIFA IFC_P IFC_N cap_cmim w=15.55u l=15.55u ; 0.73 pF in all across the sides: with 604 ohm a side the IF pole is near 180 MHz, far above 20 MHz and far below the 2.42 GHz LO
xCIFB IFC_N IFC_P cap_cmim w=15.55u l=15.55u

.ends niara_gilbert
