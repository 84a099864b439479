* NIARA-MIXER reference

.subckt niara_ref VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 IREF

* beta multiplier, NMOS pair of ratio 4
xpair_diode  core_a core_a VSS VSS sg13_lv_nmos w=8u l=2u ng=4   ; gm/ID 10 at 18.6 uA, L 2 for gds under the supply step
xpair_wide   foot_b core_a source_r VSS sg13_lv_nmos w=32u l=2u ng=16 ; 4 diode units, gm/ID 17
xpair_cas    gate_p gate_n foot_b VSS sg13_lv_nmos w=5u l=0.5u ng=2       ; gm/ID 14, holds the wide drain one diode drop up
xpair_res    source_r VSS VSS rppd w=1u l=17.5u b=0                 ; 5.9 kohm sets the 0.12 V gate difference; I0 18.6 uA at tt puts 20.0 uA on code 7, mid-span of the codes 3 to 11 that corners and crossings pick

* PMOS mirror, 37 units a branch at 0.50 uA a unit (18.6 uA at tt)
xmirror_a head_a gate_p VDD VDD sg13_lv_pmos w=18.5u l=2u ng=37       ; gm/ID 8.5, L 2 for matching against the trim units
xmirror_b head_b gate_p VDD VDD sg13_lv_pmos w=18.5u l=2u ng=37
xcascode_a core_a gate_c head_a VDD sg13_lv_pmos w=18.5u l=0.5u ng=37 ; gm/ID 13, low VSG keeps the mirror drain at 0.2 V
xcascode_b gate_p gate_c head_b VDD sg13_lv_pmos w=18.5u l=0.5u ng=37 ; wide-swing: the mirror gate hangs on the cascode drain

* cascode gate, one mirror drop plus 0.2 V below VDD
xcas_sink  gate_c core_a VSS VSS sg13_lv_nmos w=0.4u l=2u ng=1  ; 1/20 of the diode, 1 uA
xcas_diode gate_c gate_c VDD VDD sg13_lv_pmos w=0.3u l=2.5u ng=1  ; long and narrow for a VSG of 0.7 V at 1 uA

* NMOS cascode gate, a diode copy stacked under a cascode copy
* Without this cascode the wide device's drain follows VDD through the PMOS
* diode, and ITEST moves 4 % from 1.14 to 1.26 V. Both copies run below the
* density of the devices they copy, which sets the cascode gate 0.11 V lower
* at tt and keeps 0.16 V across the cascode at ss, 1.14 V and low-end rppd.
* At their own density it had 0.07 V there, in triode, and ITEST moved 1.8 %.
xncas_feed  gate_n gate_p VDD VDD sg13_lv_pmos w=1u l=2u ng=2     ; 2 mirror units, 1 uA
xncas_top   gate_n gate_n ncas_mid VSS sg13_lv_nmos w=0.45u l=0.5u ng=1 ; 2.2 uA/um against the cascode's 3.7 uA/um
xncas_foot  ncas_mid ncas_mid VSS VSS sg13_lv_nmos w=1.2u l=2u ng=1    ; 0.8 uA/um against the diode's 2.3 uA/um

* start-up
* The injectors source current into the NMOS diode and the NMOS cascode gate
* while their gate is high. The
* detector pulls that gate to VSS once the diode carries current, so the
* injectors are cut off with a negative VGS in the running state.
xstart_pull   start_g VSS VDD VDD sg13_lv_pmos w=0.3u l=20u ng=1 ; always on, 0.2 uA at most
xstart_detect start_g core_a VSS VSS sg13_lv_nmos w=2u l=1u ng=1  ; sinks 10 uA at the running diode voltage
xstart_inject VDD start_g core_a VSS sg13_lv_nmos w=1u l=1u ng=1  ; tens of uA into the diode at power-up
xstart_lift   VDD start_g gate_n VSS sg13_lv_nmos w=1u l=1u ng=1  ; lifts the NMOS cascode gate with it

* trim bit inverters: static logic at minimum length, the PMOS twice as wide
* for a threshold near VDD/2
xinv0_p trim0_b TRIM0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xinv0_n trim0_b TRIM0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xinv1_p trim1_b TRIM1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xinv1_n trim1_b TRIM1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xinv2_p trim2_b TRIM2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xinv2_n trim2_b TRIM2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xinv3_p trim3_b TRIM3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xinv3_n trim3_b TRIM3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* bit cascode gates: gate_c when the pin is high, VDD when it is low. The
* switches carry no DC current and only charge a cascode gate, so they are
* minimum size.
* Steering the cascode gate keeps the switch out of the output path, so each
* bit keeps the full cascode output resistance.
xgate0_n gate_c TRIM0 casc0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xgate0_p gate_c trim0_b casc0 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xgate0_off casc0 TRIM0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xgate1_n gate_c TRIM1 casc1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xgate1_p gate_c trim1_b casc1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xgate1_off casc1 TRIM1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xgate2_n gate_c TRIM2 casc2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xgate2_p gate_c trim2_b casc2 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xgate2_off casc2 TRIM2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xgate3_n gate_c TRIM3 casc3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xgate3_p gate_c trim3_b casc3 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xgate3_off casc3 TRIM3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* trim mirror: 26-unit base and bits of 2, 4, 8 and 16 units, each unit the
* 0.5u/2u finger of the reference branch for matching, each with a 0.5u/0.5u
* cascode finger like the reference branch's
xbase_m  base_h gate_p VDD VDD sg13_lv_pmos w=13u l=2u ng=26    ; same unit as the reference branch
xbase_c  IREF gate_c base_h VDD sg13_lv_pmos w=13u l=0.5u ng=26
xbit0_m  bit0_h gate_p VDD VDD sg13_lv_pmos w=1u l=2u ng=2
xbit0_c  IREF casc0 bit0_h VDD sg13_lv_pmos w=1u l=0.5u ng=2
xbit1_m  bit1_h gate_p VDD VDD sg13_lv_pmos w=2u l=2u ng=4
xbit1_c  IREF casc1 bit1_h VDD sg13_lv_pmos w=2u l=0.5u ng=4
xbit2_m  bit2_h gate_p VDD VDD sg13_lv_pmos w=4u l=2u ng=8
xbit2_c  IREF casc2 bit2_h VDD sg13_lv_pmos w=4u l=0.5u ng=8
xbit3_m  bit3_h gate_p VDD VDD sg13_lv_pmos w=8u l=2u ng=16
xbit3_c  IREF casc3 bit3_h VDD sg13_lv_pmos w=8u l=0.5u ng=16

* wire estimate
CW_gate_p gate_p VSS 20f
CW_gate_c gate_c VSS 20f
CW_IREF IREF VSS 30f

.ends niara_ref
