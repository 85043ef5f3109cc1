* unavar_core written for the tests in the form of the extracted netlist
.subckt unavar_core g1p g1n d1p d1n vss
X0 d1p g1p vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0 rfmode=1
X1 vss g1p d1p vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u PRE_LAYOUT = 0 rfmode=1
X2 d1n g1n vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
+ pre_layout= 0.0 rfmode=1
X3 vss g1n d1n vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=1 rfmode=1
X4 ib vg vss rhigh l=0.96u w=1.5u b=0
X5 vg ib vss vss sg13_lv_nmos w=1u l=0.5u
Cw0 d1n d1p 2.58517e-15
.ends
