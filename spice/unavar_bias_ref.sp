.subckt unavar_bias_ref vdd vss ib1 ib2 iladder

* beta multiplier
* diode of the beta multiplier, 4 fingers of 5u for an overdrive near 0.1 v at 27 c
xmn1 vn vn vss vss sg13_lv_nmos w=20u l=1u ng=4
* four times xmn1 so that the resistor sets gm, long channel like xmn1
xmn2 vp vn vr vss sg13_lv_nmos w=80u l=1u ng=16
* about 1.8 kohm, sets the constant-gm current near 52 ua at 27 c
xr1 vr vss vss rppd w=2u l=13.6u b=0

* pmos mirror
* 8.4u fingers of 0.35u hold the overdrive near 0.08 v at 27 c with an eighth of the gate area of 1u fingers, so vp settles within tens of ns
xmp1 vp vp vdd vdd sg13_lv_pmos w=42u l=0.35u ng=5
* same as xmp1, feeds xmn1
xmp2 vn vp vdd vdd sg13_lv_pmos w=42u l=0.35u ng=5
* 21 fingers against 5 give 0.2 ma into each replica diode, so the gain cells draw about 25 mW at typical
xmp3 ib1 vp vdd vdd sg13_lv_pmos w=176.4u l=0.35u ng=21
* same as xmp3, for stage 2
xmp4 ib2 vp vdd vdd sg13_lv_pmos w=176.4u l=0.35u ng=21
* 5 fingers give the reference current itself to the ladder
xmp5 iladder vp vdd vdd sg13_lv_pmos w=42u l=0.35u ng=5

* start-up
* about 120 kohm, a pull-up of about 10 ua that tracks the reference current over temperature because rhigh falls when hot
xr2 vdd vstart vss rhigh w=0.5u l=37u b=0
* half of xmn1, so it overcomes the pull-up once the reference reaches about 40% of its current, and holds vstart below 50 mv when running
xmn3 vstart vn vss vss sg13_lv_nmos w=10u l=1u ng=2
* draws about 0.2 ma from vp while vstart is high, and its source on vr puts its gate below its source once running
xmn4 vp vstart vr vss sg13_lv_nmos w=2u l=1u

.ends unavar_bias_ref
