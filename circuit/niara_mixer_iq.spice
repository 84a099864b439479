* NIARA-MIXER quadrature pair

.subckt niara_mixer_iq VDD VSS RF_P RF_N LOI_P LOI_N LOQ_P LOQ_N IFI_P IFI_N IFQ_P IFQ_N TRIM0 TRIM1 TRIM2 TRIM3 ITEST

* coupling
* 50u x 50u cap_cmim, 3.75 pF, as in niara_mixer; the RF pair feeds both cores through one termination
xCRP RF_P RFG_P cap_cmim w=50u l=50u
xCRN RF_N RFG_N cap_cmim w=50u l=50u
xCLIP LOI_P LOGI_P cap_cmim w=50u l=50u
xCLIN LOI_N LOGI_N cap_cmim w=50u l=50u
xCLQP LOQ_P LOGQ_P cap_cmim w=50u l=50u
xCLQN LOQ_N LOGQ_N cap_cmim w=50u l=50u

* wire estimate
* RFG runs from the termination to both cores, about three times the single mixer's length
CW_RFG_P RFG_P VSS 120f
CW_RFG_N RFG_N VSS 120f
CW_LOGI_P LOGI_P VSS 40f
CW_LOGI_N LOGI_N VSS 40f
CW_LOGQ_P LOGQ_P VSS 40f
CW_LOGQ_N LOGQ_N VSS 40f
CW_IFCI_P IFCI_P VSS 30f
CW_IFCI_N IFCI_N VSS 30f
CW_IFCQ_P IFCQ_P VSS 30f
CW_IFCQ_N IFCQ_N VSS 30f
* the shared bias lines reach the second core
CW_VB_LOAD VB_LOAD VSS 100f
CW_VB_LO VB_LO VSS 100f
CW_VCM_REF VCM_REF VSS 100f
CW_VB_OTA VB_OTA VSS 100f
CW_VB_BUF VB_BUF VSS 100f

* shared blocks
xref VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 IREF niara_ref
xbias VDD VSS IREF VG_RF VB_LO VB_LOAD VCM_REF VB_OTA VB_BUF ITEST niara_bias
xrfterm VSS RFG_P RFG_N VG_RF niara_rfterm

* I path
xcorei VDD VSS RFG_P RFG_N LOGI_P LOGI_N VB_LO VB_LOAD VCM_REF VB_OTA IFCI_P IFCI_N VCMFBI VCMFBI niara_core
xifbufi VDD VSS IFCI_P IFCI_N VB_BUF IFI_P IFI_N niara_ifbuf

* Q path
xcoreq VDD VSS RFG_P RFG_N LOGQ_P LOGQ_N VB_LO VB_LOAD VCM_REF VB_OTA IFCQ_P IFCQ_N VCMFBQ VCMFBQ niara_core
xifbufq VDD VSS IFCQ_P IFCQ_N VB_BUF IFQ_P IFQ_N niara_ifbuf

.ends niara_mixer_iq
