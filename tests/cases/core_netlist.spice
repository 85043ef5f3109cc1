* written for the tests in the form of signoff's netlist: the core extracted, calling a cell of its own and one it shares
* unavar_core, extracted
.subckt unavar_core g1p g1n d1p d1n g2p g2n d2p d2n vg1 vg2 ib1 ib2 vctrl vss
X0 d1p g1p vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0 rfmode=1
X1 d2p g2p vss vss
+ sg13_lv_nmos w=2u l=0.13u pre_layout=0 rfmode=1
X2 vg1 ib1 vss core_tap
X3 vg2 ib2 vss shared_res
X4 d1n vctrl cap_cmim w=11.5u l=11.5u
Cw0 d1n d1p 2.58517e-15
.ends unavar_core

* cells of the extraction
.subckt core_tap a b vss
X0 a b vss rhigh w=1.5u l=0.96u b=0
X1 a vss core_leaf
.ends core_tap

.subckt core_leaf a vss
R0 a vss 1k
.ends core_leaf

.subckt shared_res a b vss
X0 a b vss rppd w=4u l=0.5u b=0
.ends shared_res

* unavar_bias_ref
.subckt unavar_bias_ref vdd vss ib1 ib2 iladder
X0 ib1 ib2 vss shared_res
xmn1 ib1 ib1 vss vss sg13_lv_nmos w=20u l=1u ng=4
.ends unavar_bias_ref
