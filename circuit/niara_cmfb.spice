* niara_cmfb
.subckt niara_cmfb VDD VSS IFC_P IFC_N VCM_REF VB_OTA VCMFB

* sense pair: no DC current flows, so SENSE sits at the IF common mode.
* For the IF signal SENSE is a virtual ground, and each resistor is the
* side's load that sets the conversion gain: 763 ohm, with 2.9 kohm of
* PMOS load beside it (tt op), for (2/pi) gm R near 13 dB at IFC.
xRSP IFC_P SENSE VSS rppd w=4u l=11.5u b=0 ; 4 um wide for matching and for the IF current density
xRSN IFC_N SENSE VSS rppd w=4u l=11.5u b=0

* tail
xMTAIL TAIL VB_OTA VSS VSS sg13_lv_nmos w=2u l=2u ng=1       ; 5 uA from VB_OTA, L 2 for common-mode rejection

* input pair, one finger in four reaches the mirror
* The other three fingers dump their current into VDD: the pair keeps the
* tail's 5 uA and its Vdsat, but only a quarter of gm drives VCMFB, which
* sets the loop's unity-gain frequency under the load pole at IFC.
xMINP DIODE SENSE TAIL VSS sg13_lv_nmos w=0.7u l=6u ng=1    ; 0.58 uA, gm/ID 10, L 6 for offset and gds
xMDMP VDD SENSE TAIL VSS sg13_lv_nmos w=2.1u l=6u ng=3      ; 1.9 uA dumped
xMINN VCMFB VCM_REF TAIL VSS sg13_lv_nmos w=0.7u l=6u ng=1
xMDMN VDD VCM_REF TAIL VSS sg13_lv_nmos w=2.1u l=6u ng=3

* mirror load
xMPD DIODE DIODE VDD VDD sg13_lv_pmos w=1u l=1u ng=1        ; gm/ID 14 at 0.58 uA, VSG 0.44 V puts VCMFB near the CMFB load's gate
xMPO VCMFB DIODE VDD VDD sg13_lv_pmos w=1u l=1u ng=1

* compensation
xCC VCMFB VDD cap_cmim w=63u l=63u                         ; 6 pF (1.5 fF/um2): with the gates of the CMFB loads, the dominant pole at VCMFB; to VDD as the load sources are
.ends niara_cmfb
