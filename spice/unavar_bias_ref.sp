.subckt unavar_bias_ref vdd vss ib1 ib2 iladder

* diode of the beta multiplier, 4 fingers of 5u for an overdrive near 0.1 v at 27 c
xmn1 vn vn vss vss sg13_lv_nmos w=20u l=1u ng=4
* four times xmn1 so that the resistor sets gm, long channel like xmn1
xmn2 vp vn vr vss sg13_lv_nmos w=80u l=1u ng=16
* about 1.7 kohm, sets the constant-gm current near 50 ua at 27 c
xr1 vr vss vss rppd w=2u l=12.8u b=0

* pmos mirror, 24u fingers of 1u for an overdrive below 0.1 v and a flat output
xmp1 vp vp vdd vdd sg13_lv_pmos w=120u l=1u ng=5
* same as xmp1, feeds xmn1
xmp2 vn vp vdd vdd sg13_lv_pmos w=120u l=1u ng=5
* 22 fingers against 5 give 0.22 ma into each replica diode
xmp3 ib1 vp vdd vdd sg13_lv_pmos w=528u l=1u ng=22
* same as xmp3, for stage 2
xmp4 ib2 vp vdd vdd sg13_lv_pmos w=528u l=1u ng=22
* 5 fingers give the reference current itself to the ladder
xmp5 iladder vp vdd vdd sg13_lv_pmos w=120u l=1u ng=5

* start-up
* long and narrow, a pull-up of about 2 ua that holds the start-up on while xmn3 sinks nothing
xmp6 vstart vss vdd vdd sg13_lv_pmos w=0.3u l=5u
* one finger of xmn1 senses the running reference and pulls vstart low
xmn3 vstart vn vss vss sg13_lv_nmos w=5u l=1u ng=1
* pulls current through xmp1 into xmn1 while vstart is high, so zero current is never a solution
xmn4 vp vstart vn vss sg13_lv_nmos w=1u l=0.5u

.ends unavar_bias_ref
