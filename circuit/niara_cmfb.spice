* niara_cmfb
.subckt niara_cmfb VDD VSS IFC_P IFC_N VCM_REF VB_OTA VCMFB

* sense pair
xRSP IFC_P SENSE VSS rppd w=4u l=11.5u b=0
xRSN IFC_N SENSE VSS rppd w=4u l=11.5u b=0

* tail
xMTAIL TAIL VB_OTA VSS VSS sg13_lv_nmos w=2u l=2u ng=1

* input pair, one finger in four reaches the mirror
xMINP DIODE SENSE TAIL VSS sg13_lv_nmos w=0.7u l=6u ng=1
xMDMP VDD SENSE TAIL VSS sg13_lv_nmos w=2.1u l=6u ng=3
xMINN VCMFB VCM_REF TAIL VSS sg13_lv_nmos w=0.7u l=6u ng=1
xMDMN VDD VCM_REF TAIL VSS sg13_lv_nmos w=2.1u l=6u ng=3

* mirror load
xMPD DIODE DIODE VDD VDD sg13_lv_pmos w=1u l=1u ng=1
xMPO VCMFB DIODE VDD VDD sg13_lv_pmos w=1u l=1u ng=1

* compensation
xCC VCMFB VDD cap_cmim w=63u l=63u
.ends niara_cmfb
