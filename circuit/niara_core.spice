* niara_core
* The CMFB loop leaves the cell as VCMFB_O (OTA output) and VCMFB_G (CMFB load gates), joined one level up
.subckt niara_core VDD VSS RFG_P RFG_N LOG_P LOG_N VB_LO VB_LOAD VCM_REF VB_OTA IFC_P IFC_N VCMFB_O VCMFB_G
xGILBERT VDD VSS RFG_P RFG_N LOG_P LOG_N VB_LO VB_LOAD VCMFB_G IFC_P IFC_N niara_gilbert
xCMFB VDD VSS IFC_P IFC_N VCM_REF VB_OTA VCMFB_O niara_cmfb
.ends niara_core
