* NIARA-MIXER bias distribution

.subckt niara_bias VDD VSS IREF VG_RF VB_LO VB_LOAD VCM_REF VB_OTA VB_BUF ITEST

* NMOS mirror units: 4 uA a finger of w=0.4u l=2u, gm/ID 5.6
* Low-voltage cascoded input, IREF node at one VGS (0.58 V at tt)
xin_mirror  in_tail IREF VSS VSS sg13_lv_nmos w=2u l=2u ng=5          ; gm/ID 5.6 at 20 uA, L 2 for matching and a 0.6 V node
xin_cascode IREF cascode_n in_tail VSS sg13_lv_nmos w=10u l=0.5u ng=5 ; gm/ID 17 at 20 uA, low VGS keeps the drain margin

* Cascode gate for the NMOS mirrors
xncas_diode cascode_n cascode_n VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1   ; gm/ID 4.8 at 4 uA, sits one tail drop above the cascode VGS

* Test current copy, 1:1 with the input
xtest_mirror  test_tail IREF VSS VSS sg13_lv_nmos w=2u l=2u ng=5          ; same as input mirror
xtest_cascode ITEST cascode_n test_tail VSS sg13_lv_nmos w=10u l=0.5u ng=5 ; same as input cascode

* Load diode sink, 64 units (12.8 IREF)
* VB_LOAD drives the gates of the 12 fixed loads (about 19 pF), whose Cgd
* couples the IF common mode back into it: a diode this strong keeps that
* pole-zero pair above the CMFB loop's 2 to 3 MHz unity-gain frequency.
* The quadrature pair hangs both cores' loads on it with the same diode: the
* doubled gate capacitance lowers that pair's frequency without cutting the
* margin of either loop (cmfb_loop_iq bench), so it is not resized.
xload_mirror  load_tail IREF VSS VSS sg13_lv_nmos w=25.6u l=2u ng=64          ; 64 mirror units, 256 uA
xload_cascode VB_LOAD cascode_n load_tail VSS sg13_lv_nmos w=128u l=0.5u ng=64 ; 64 cascode units
xload_diode   VB_LOAD VB_LOAD VDD VDD sg13_lv_pmos w=160u l=1u ng=16           ; one fixed load instance, 1:12 of the fixed share, gm/ID 9.5 at 1.6 uA/um

* PMOS reference, 1 unit sunk from a low-voltage cascoded PMOS input
xpref_sink    pref_tail IREF VSS VSS sg13_lv_nmos w=0.4u l=2u ng=1          ; 1 mirror unit
xpref_cascode gate_p cascode_n pref_tail VSS sg13_lv_nmos w=2u l=0.5u ng=1  ; 1 cascode unit
xpref_mirror  pref_head gate_p VDD VDD sg13_lv_pmos w=8u l=1u ng=1          ; gm/ID 14.7 at 4 uA, Vdsat 0.14 V leaves room under VB_LO
xpref_top     gate_p cascode_p pref_head VDD sg13_lv_pmos w=4u l=0.5u ng=1  ; gm/ID 15 at 4 uA

* Cascode gate for the PMOS mirrors
xpcas_sink  cascode_p IREF VSS VSS sg13_lv_nmos w=0.4u l=2u ng=1      ; 1 mirror unit, uncascoded so the PMOS side needs no start-up
xpcas_diode cascode_p cascode_p VDD VDD sg13_lv_pmos w=1.4u l=2u ng=1   ; gm/ID 5.5 at 4 uA, one PMOS drop plus 0.2 V below VDD

* Feed the NMOS cascode gate from the PMOS cascode diode
xncas_feed cascode_n cascode_p VDD VDD sg13_lv_pmos w=1.4u l=2u ng=1    ; copy of the PMOS cascode diode, 4 uA

* Replica of one RF device under one switch pair, 20 units (4 IREF)
xrep_mirror  rep_head gate_p VDD VDD sg13_lv_pmos w=160u l=1u ng=20    ; 20 PMOS units
xrep_cascode VG_RF cascode_p rep_head VDD sg13_lv_pmos w=80u l=0.5u ng=20 ; 20 PMOS cascode units
xrep_switch1 VG_RF VB_LO rep_source VSS sg13_lv_nmos w=3u l=0.13u ng=2  ; 1/22 of a switch
xrep_switch2 VG_RF VB_LO rep_source VSS sg13_lv_nmos w=3u l=0.13u ng=2  ; 1/22 of the other switch
xrep_rf      rep_source VG_RF VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1    ; 1/22 of an RF device, gm/ID 9.4 at 80 uA

* LO gate bias, one switch finger over an rppd level
xlo_mirror VB_LO gate_p VDD VDD sg13_lv_pmos w=40u l=1u ng=5         ; 5 PMOS units
xlo_switch VB_LO VB_LO lo_source VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ; one switch finger at the crossing density, 13.3 uA/um
xlo_level  lo_source VSS VSS rppd w=1u l=60u b=0                      ; 15.5 kohm, 0.31 V at 20 uA

* OTA tail diode, 1.25 units (0.25 IREF)
xota_mirror  ota_head gate_p VDD VDD sg13_lv_pmos w=10u l=1u ng=1        ; 1.25 PMOS units by width
xota_cascode VB_OTA cascode_p ota_head VDD sg13_lv_pmos w=5u l=0.5u ng=1 ; 1.25 cascode units
xota_diode   VB_OTA VB_OTA VSS VSS sg13_lv_nmos w=2u l=2u ng=1           ; the OTA tail device, gm/ID 10 at 5 uA

* Buffer sink diode, 3.75 units (0.75 IREF)
xbuf_mirror  buf_head gate_p VDD VDD sg13_lv_pmos w=30u l=1u ng=3         ; 3 fingers of 1.25 units
xbuf_cascode VB_BUF cascode_p buf_head VDD sg13_lv_pmos w=15u l=0.5u ng=3 ; 3 fingers of 1.25 cascode units
xbuf_diode   VB_BUF VB_BUF VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1          ; one buffer sink unit, gm/ID 14 at 15 uA

* IF common-mode reference, 0.75 VDD from four equal rppd units
xcm_top    VDD VCM_REF VSS rppd w=0.5u l=144u b=0 ; 73 kohm, 4 uA in the divider
xcm_lower1 VCM_REF cm_mid1 VSS rppd w=0.5u l=144u b=0
xcm_lower2 cm_mid1 cm_mid2 VSS rppd w=0.5u l=144u b=0
xcm_lower3 cm_mid2 VSS VSS rppd w=0.5u l=144u b=0

* Wire loads
CW_IREF IREF VSS 50f         ; wire estimate
CW_VG_RF VG_RF VSS 50f       ; wire estimate
CW_VB_LO VB_LO VSS 50f       ; wire estimate
CW_rep_source rep_source VSS 20f ; wire estimate
CW_VB_LOAD VB_LOAD VSS 50f   ; wire estimate
CW_VB_OTA VB_OTA VSS 50f     ; wire estimate
CW_VB_BUF VB_BUF VSS 50f     ; wire estimate
CW_VCM_REF VCM_REF VSS 50f   ; wire estimate
CW_ITEST ITEST VSS 50f       ; wire estimate

.ends niara_bias
