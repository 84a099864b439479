* niara_core
.subckt niara_core VDD VSS RFG_P RFG_N LOG_P LOG_N VG_RF VB_LO VB_LOAD VCM_REF VB_OTA IFC_P IFC_N
xGILBERT VDD VSS RFG_P RFG_N LOG_P LOG_N VG_RF VB_LO VB_LOAD VCMFB IFC_P IFC_N niara_gilbert
xCMFB VDD VSS IFC_P IFC_N VCM_REF VB_OTA VCMFB niara_cmfb
.ends niara_core
