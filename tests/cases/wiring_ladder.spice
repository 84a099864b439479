* a three-rung ladder of 1, 2 and 3 ohm from port A to gates of 1u, 2u and 5u
.subckt ladder A VSS
X0 VSS A__1 VSS VSS sg13_lv_nmos w=1u l=0.13u
X1 VSS A__2 VSS VSS sg13_lv_nmos w=2u l=0.13u
X2 VSS A__3 VSS VSS sg13_lv_nmos w=5u l=0.13u
Rw0 A A__1 1
Rw1 A__1 A__2 2
Rw2 A__2 A__3 3
C0 A__3 VSS 1f
.ends ladder
