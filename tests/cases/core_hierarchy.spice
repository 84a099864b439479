* reduced niara_core and niara_rfterm as a schematic hierarchy
.subckt niara_rfterm VSS RFG_P RFG_N VG_RF
xRRFP RFG_P VG_RF VSS rppd w=10u l=1.65u b=0
xRRFN RFG_N VG_RF VSS rppd w=10u l=1.65u b=0
xCVGRF VG_RF VSS cap_cmim w=36u l=36u
.ends niara_rfterm

.subckt niara_gilbert VDD VSS RFG_P RFG_N LOG_P LOG_N VB_LO VB_LOAD VCMFB IFC_P IFC_N
xMRFP SRC_P RFG_P VSS VSS sg13_lv_nmos w=44u l=0.13u ng=22
xMRFN SRC_N RFG_N VSS VSS sg13_lv_nmos w=44u l=0.13u ng=22
xRLOP LOG_P VB_LO VSS rppd w=10u l=1.65u b=0
xRLON LOG_N VB_LO VSS rppd w=10u l=1.65u b=0
xMSW1 IFC_P LOG_P SRC_P VSS sg13_lv_nmos w={2 * 33u} l=0.13u ng=44 ; both halves of the pair
xMSW2 IFC_N LOG_N SRC_P VSS sg13_lv_nmos w={2 * 33u} l=0.13u ng=44
xMSW3 IFC_N LOG_P SRC_N VSS sg13_lv_nmos w={2 * 33u} l=0.13u ng=44
xMSW4 IFC_P LOG_N SRC_N VSS
+ sg13_lv_nmos w={2 * 33u} l=0.13u ng=44
xMLFP IFC_P VB_LOAD VDD VDD sg13_lv_pmos w=320u l=1u ng=64
xMLCP IFC_P VCMFB VDD VDD sg13_lv_pmos w=320u l=1u ng=64
xMLCN IFC_N VCMFB VDD VDD sg13_lv_pmos w=320u l=1u ng=64
xCIF IFC_P IFC_N cap_cmim w=22u l=22u
CW_SRC_P SRC_P VSS 20f
CW_SRC_N SRC_N VSS 20f
.ends niara_gilbert

.subckt niara_cmfb VDD VSS IFC_P IFC_N VCM_REF VB_OTA VCMFB
xRSP IFC_P SENSE VSS rppd w=4u l=11.5u b=0
xRSN IFC_N SENSE VSS rppd w=4u l=11.5u b=0
xMTAIL TAIL VB_OTA VSS VSS sg13_lv_nmos w=2u l=2u ng=1
xMINP DIODE SENSE TAIL VSS sg13_lv_nmos w=0.7u l=6u ng=1
xMINN VCMFB VCM_REF TAIL VSS sg13_lv_nmos w=0.7u l=6u ng=1
xMPD DIODE DIODE VDD VDD sg13_lv_pmos w=1u l=1u ng=1
xMPO VCMFB DIODE VDD VDD sg13_lv_pmos w=1u l=1u ng=1
.ends niara_cmfb

.subckt niara_core VDD VSS RFG_P RFG_N LOG_P LOG_N VB_LO VB_LOAD VCM_REF VB_OTA IFC_P IFC_N VCMFB_O VCMFB_G
xGILBERT VDD VSS RFG_P RFG_N LOG_P LOG_N VB_LO VB_LOAD VCMFB_G IFC_P IFC_N niara_gilbert
xCMFB VDD VSS IFC_P IFC_N VCM_REF VB_OTA VCMFB_O niara_cmfb
.ends niara_core
