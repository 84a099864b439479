* reduced niara_rfterm and niara_core as flat extracted cells, the core with two parasitic resistors
.subckt niara_rfterm VSS RFG_P RFG_N VG_RF
X0 RFG_P VG_RF VSS rppd w=10u l=1.65u b=0
X1 RFG_N VG_RF VSS rppd w=10u l=1.65u b=0
X2 VG_RF VSS cap_cmim w=36u l=36u
C0 RFG_P VSS 4f
.ends niara_rfterm

.subckt niara_core VDD VSS RFG_P RFG_N LOG_P LOG_N VB_LO VB_LOAD VCM_REF VB_OTA IFC_P IFC_N VCMFB_O VCMFB_G
X2 xGILBERT_SRC_P RFG_P VSS VSS sg13_lv_nmos w=44u l=0.13u ng=22
X3 xGILBERT_SRC_N RFG_N VSS VSS sg13_lv_nmos w=44u l=0.13u ng=22
X4 LOG_P VB_LO VSS rppd w=10u l=1.65u b=0
X5 LOG_N VB_LO VSS rppd w=10u l=1.65u b=0
X6 IFC_P LOG_P xGILBERT_SRC_P__1 VSS sg13_lv_nmos w=66u l=0.13u ng=44
X7 IFC_N LOG_N xGILBERT_SRC_P VSS sg13_lv_nmos w=66u l=0.13u ng=44
X8 IFC_N LOG_P xGILBERT_SRC_N VSS sg13_lv_nmos w=66u l=0.13u ng=44
X9 IFC_P LOG_N xGILBERT_SRC_N VSS sg13_lv_nmos w=66u l=0.13u ng=44
X10 IFC_P VB_LOAD VDD VDD sg13_lv_pmos w=320u l=1u ng=64
X11 IFC_P VCMFB_G VDD VDD sg13_lv_pmos w=320u l=1u ng=64
X12 IFC_N VCMFB_G VDD VDD sg13_lv_pmos w=320u l=1u ng=64
X13 IFC_P IFC_N cap_cmim w=22u l=22u
X14 IFC_P xCMFB_SENSE VSS rppd w=4u l=11.5u b=0
X15 IFC_N xCMFB_SENSE VSS rppd w=4u l=11.5u b=0
X16 xCMFB_TAIL VB_OTA VSS VSS sg13_lv_nmos w=2u l=2u ng=1
X17 xCMFB_DIODE xCMFB_SENSE xCMFB_TAIL VSS sg13_lv_nmos w=0.7u l=6u ng=1
X18 VCMFB_O VCM_REF xCMFB_TAIL VSS sg13_lv_nmos w=0.7u l=6u ng=1
X19 xCMFB_DIODE xCMFB_DIODE VDD VDD sg13_lv_pmos w=1u l=1u ng=1
X20 VCMFB_O xCMFB_DIODE VDD VDD sg13_lv_pmos w=1u l=1u ng=1
R0 xGILBERT_SRC_P xGILBERT_SRC_P__1 2.1
R1 IFC_P IFC_P__1 1.5
C0 xGILBERT_SRC_P VSS 20f
C1 xGILBERT_SRC_N VSS 20f
.ends niara_core
