* reduced niara_core as an rc extraction, with wiring sized for answers worked by hand
.subckt niara_core VDD VSS RFG_P RFG_N LOG_P LOG_N VB_LO VB_LOAD VCM_REF VB_OTA IFC_P IFC_N VCMFB_O VCMFB_G
* RF pair: RFG_P a ladder of 2 and 4 ohm to 1u and 3u, RFG_N one node behind 3 ohm
X0 xgilbert_src_p RFG_P__1 VSS VSS sg13_lv_nmos w=1u l=0.13u pre_layout=0
X1 xgilbert_src_p RFG_P__2 VSS VSS sg13_lv_nmos w=3u l=0.13u pre_layout=0
X2 xgilbert_src_n RFG_N__1 VSS VSS sg13_lv_nmos w=4u l=0.13u pre_layout=0
Rw0 RFG_P RFG_P__1 2
Rw1 RFG_P__1 RFG_P__2 4
Rw2 RFG_N RFG_N__1 3
* switches: LOG_P one node behind 1.5 ohm, LOG_N two equal nodes behind 1 and 3 ohm
X3 IFC_P LOG_P__1 xgilbert_src_p VSS sg13_lv_nmos w=3u l=0.13u pre_layout=0
X4 IFC_N LOG_N__1 xgilbert_src_p VSS sg13_lv_nmos w=3u l=0.13u pre_layout=0
X5 IFC_N LOG_P__1 xgilbert_src_n VSS sg13_lv_nmos w=3u l=0.13u pre_layout=0
X6 IFC_P LOG_N__2 xgilbert_src_n VSS sg13_lv_nmos w=3u l=0.13u pre_layout=0
Rw3 LOG_P LOG_P__1 1.5
Rw4 LOG_N LOG_N__1 1
Rw5 LOG_N LOG_N__2 3
* LO termination: 5 and 6 ohm to the halves, 2 + 7 ohm between their centre ends
X7 LOG_P__3 VB_LO__1 VSS rppd l=1.65u w=10u postsim=1
X8 LOG_N__3 VB_LO__2 VSS rppd l=1.65u w=10u postsim=1
Rw6 LOG_P LOG_P__3 5
Rw7 LOG_N LOG_N__3 6
Rw8 VB_LO__1 VB_LO 2
Rw9 VB_LO VB_LO__2 7
X9 VB_LO__1 VSS cap_cmim l=25.5u w=25.5u
* sense pair: 10 + 20 ohm through the OTA gate's node, in parallel with 60 ohm
X10 xcmfb_sense__1 IFC_P__1 VSS rppd l=11.5u w=4u postsim=1
X11 xcmfb_sense__2 IFC_N VSS rppd l=11.5u w=4u postsim=1
Rw10 IFC_P IFC_P__1 0.5
Rw11 xcmfb_sense__1 xcmfb_sense 10
Rw12 xcmfb_sense xcmfb_sense__2 20
Rw13 xcmfb_sense__1
+ xcmfb_sense__2 60
X12 xcmfb_diode xcmfb_sense xcmfb_tail VSS sg13_lv_nmos w=0.7u l=6u pre_layout=0
X13 VCMFB_O VCM_REF__1 xcmfb_tail VSS sg13_lv_nmos w=0.7u l=6u pre_layout=0
Rw14 VCM_REF VCM_REF__1 4
* loads
X14 IFC_P VB_LOAD__1 VDD VDD sg13_lv_pmos w=10u l=1u pre_layout=0
X15 IFC_N VCMFB_G VDD VDD sg13_lv_pmos w=10u l=1u pre_layout=0
Rw15 VB_LOAD VB_LOAD__1 1
* IF capacitor halves, CIFA with IFC_P on its top plate
X16 IFC_P__2 IFC_N__3 cap_cmim l=15.55u w=15.55u
X17 IFC_N IFC_P cap_cmim l=15.55u w=15.55u
Rw16 IFC_P IFC_P__2 2.5
Rw17 IFC_N IFC_N__3 3.5
Cw0 IFC_P IFC_N 10f
Cw1 net_1 VSS 1f
Rfloat0 net_1 0 1e15
.ends niara_core
