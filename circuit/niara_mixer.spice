* NIARA-MIXER macro

.subckt niara_mixer VDD VSS RF_P RF_N LO_P LO_N IF_P IF_N TRIM0 TRIM1 TRIM2 TRIM3 ITEST

* coupling
* 50u x 50u cap_cmim, 3.75 pF: 17 ohm at 2.44 GHz against the 50 ohm termination
xCRP RF_P RFG_P cap_cmim w=50u l=50u
xCRN RF_N RFG_N cap_cmim w=50u l=50u
xCLP LO_P LOG_P cap_cmim w=50u l=50u
xCLN LO_N LOG_N cap_cmim w=50u l=50u

* wire estimate
CW_RFG_P RFG_P VSS 40f
CW_RFG_N RFG_N VSS 40f
CW_LOG_P LOG_P VSS 40f
CW_LOG_N LOG_N VSS 40f
CW_IFC_P IFC_P VSS 30f
CW_IFC_N IFC_N VSS 30f

* blocks
xref VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 IREF niara_ref
xbias VDD VSS IREF VG_RF VB_LO VB_LOAD VCM_REF VB_OTA VB_BUF ITEST niara_bias
xrfterm VSS RFG_P RFG_N VG_RF niara_rfterm
xcore VDD VSS RFG_P RFG_N LOG_P LOG_N VB_LO VB_LOAD VCM_REF VB_OTA IFC_P IFC_N VCMFB VCMFB niara_core
xifbuf VDD VSS IFC_P IFC_N VB_BUF IF_P IF_N niara_ifbuf

.ends niara_mixer
