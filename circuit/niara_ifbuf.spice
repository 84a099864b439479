* NIARA-MIXER IF buffer

.subckt niara_ifbuf VDD VSS IFC_P IFC_N VB_BUF IF_P IF_N

* followers
* gm/ID 15 at 0.3 mA (ID/W 5.7 uA/um at L 0.13): gm 4.5 mS, 220 ohm out, pole near 700 MHz into 1 pF
xMFP VDD IFC_P IF_P VSS sg13_lv_nmos w=52u l=0.13u ng=26
xMFN VDD IFC_N IF_N VSS sg13_lv_nmos w=52u l=0.13u ng=26

* sinks
* 20 fingers of the 4u/0.5u VB_BUF diode at 15 uA: 0.3 mA, gm/ID 14, Vdsat near 0.12 V
xMSP IF_P VB_BUF VSS VSS sg13_lv_nmos w=80u l=0.5u ng=20
xMSN IF_N VB_BUF VSS VSS sg13_lv_nmos w=80u l=0.5u ng=20

* wire estimate
CW_IF_P IF_P VSS 30f
CW_IF_N IF_N VSS 30f

.ends niara_ifbuf
