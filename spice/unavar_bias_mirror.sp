.subckt unavar_bias_mirror ib1 ib2 vg1 vg2 vss

* stage 1
* one finger of the gain device, so the gain pair runs at its current density
xmn1 ib1 ib1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* about 1 kohm (the shortest rhigh) keeps the replica off the gate centre tap and, with the 3 pf, filters in about 5 ns so the tap settles soon after power-up
xr1 ib1 vg1 vss rhigh w=1.5u l=0.96u b=0
* about 3 pf, an ac ground at the tap and a short for the noise of xr1
xc1 damp1 vss cap_cmim w=45u l=45u
* about 50 ohm in series with the decoupling damps the gate common mode, which oscillated near 16 GHz without it
xrd1 vg1 damp1 vss rppd w=4u l=0.5u b=0

* stage 2
* one finger of the gain device, so the gain pair runs at its current density
xmn2 ib2 ib2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* about 1 kohm, as xr1
xr2 ib2 vg2 vss rhigh w=1.5u l=0.96u b=0
* about 3 pf, an ac ground at the tap and a short for the noise of xr2
xc2 damp2 vss cap_cmim w=45u l=45u
* about 50 ohm in series with the decoupling damps the gate common mode, which oscillated near 16 GHz without it
xrd2 vg2 damp2 vss rppd w=4u l=0.5u b=0

.ends unavar_bias_mirror
