* reduced niara_core as an rc extraction, with sub-nodes and a wrapped capacitor line
.subckt niara_core VDD VSS IFC_P IFC_N LOG_P LOG_N
X0 IFC_P__label3xt1 LOG_P xgilbert_src_p VSS sg13_lv_nmos ad=0.57p w=3u l=0.13u
X1 IFC_N__label4xt1 LOG_N xgilbert_src_n VSS sg13_lv_nmos ad=0.57p w=3u l=0.13u
Rw0 IFC_P IFC_P__label3xt1 7.7
Rw1 IFC_N IFC_N__label4xt1 7.9
Cw0 IFC_P IFC_N 40f
Cw1 IFC_P__label3xt1 VDD 60f
Cw2 IFC_N__label4xn2 VDD 0.061p
Cw3 IFC_P VSS 2.0e-14
Cw4 IFC_N__label4xt1 VSS 19.5f
Cw5 IFC_P IFC_P__label3xt1 3f
Cw6 LOG_P VSS 10f
Cw7 LOG_N__label2xt1 VSS 15000a
Cw8 LOG_P
+ xgilbert_src_p 1f
.ends niara_core
