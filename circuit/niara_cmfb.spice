* niara_cmfb
.subckt niara_cmfb VDD VSS IFC_P IFC_N VCM_REF VB_OTA VCMFB

* sense pair: no DC current flows, so SENSE sits at the IF common mode.
* For the IF signal SENSE is a virtual ground, and each resistor is the
* side's load that sets the conversion gain: 760 ohm, with 2.6 to 2.8 kohm
* of PMOS load beside it (tt op), for (2/pi) gm R near 14 dB at IFC.
xRSP IFC_P SENSE VSS rppd w=2u l=11.5u b=0 m=2 ; 2 x 2 um wide for matching and for the IF current density: two
* parallel halves, drawn interdigitated with RSN's
xRSN IFC_N SENSE VSS rppd w=2u l=11.5u b=0 m=2

* tail
xMTAIL TAIL VB_OTA VSS VSS sg13_lv_nmos w=2u l=2u ng=1       ; 5 uA from VB_OTA, L 2 for common-mode rejection

* input pair: the whole tail current is steered to the mirror, so all of the
* pair's gm drives VCMFB and the loop crosses unity above 2 MHz
xMINP DIODE SENSE TAIL VSS sg13_lv_nmos w=2.8u l=6u ng=4    ; 2.5 uA, gm/ID 10, L 6 for offset and gds
xMINN VCMFB VCM_REF TAIL VSS sg13_lv_nmos w=2.8u l=6u ng=4
xMOTD1 VSS VSS VSS VSS sg13_lv_nmos w=0.7u l=6u ng=1   ; end dummies of the pair, drawn ABBA about the tail
xMOTD2 VSS VSS VSS VSS sg13_lv_nmos w=0.7u l=6u ng=1

* mirror load
xMPD DIODE DIODE VDD VDD sg13_lv_pmos w=4u l=1u ng=4        ; gm/ID 14 at 2.5 uA, VSG 0.44 V puts VCMFB near the CMFB load's gate
xMPO VCMFB DIODE VDD VDD sg13_lv_pmos w=4u l=1u ng=4

* No compensation capacitor: the gates of the CMFB load share (about 6 pF,
* 4 x 160u/1u) against the mirror's output resistance set the dominant pole
.ends niara_cmfb
