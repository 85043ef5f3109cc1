.subckt unavar_ctrl_ladder vdd vss iladder code0 code1 code2 vctrl

* current copies
xmn_in iladder iladder vss vss sg13_lv_nmos w=16u l=4u ng=2 ; wide for a low vgs at the reference current, about 50 ua at 27 c, long for matching
xmn_copy pmirror iladder vss vss sg13_lv_nmos w=16u l=4u ng=2 ; equal to xmn_in
xmn_sink tap4 iladder vss vss sg13_lv_nmos w=8u l=4u ng=1 ; half a copy, so the follower's current follows the reference and its vgs drifts with temperature as the varactor's threshold does
xmp_diode pmirror pmirror vdd vdd sg13_lv_pmos w=96u l=2u ng=8 ; wide so the outputs saturate near vdd at 1.08 v
xmp_top tap6 pmirror vdd vdd sg13_lv_pmos w=12u l=2u ng=1 ; an eighth of a copy, about 6.7 ua at 27 c through the steps above tap 4
xmp_replica tap7 pmirror vdd vdd sg13_lv_pmos w=192u l=2u ng=16 ; two copies, so tap 7 recovers fast after a code change

* gate bias replica
xmn_replica tap7 tap7 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; 1u at 100 ua sits at the vgs of the 2u gain finger at 220 ua

* threshold replica
* the varactor's own finger with its body at ground, so tap 4 sits at the gate bias less the varactor's threshold, body effect included
* tap 7 runs 27 mv above vg1 at -40 c, 24 mv at 27 c and 21 mv at 125 c (control bench, tt, 1.2 v),
* and the finger count was chosen with that drift in place
xmn_follower vdd tap7 tap4 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=5 ; 5 fingers at about 50 ua put tap 4 where the varactor is half-way in capacitance

* tap string
* below tap 4 the string divides tap 4 to ground, because the transition scales with its own centre over temperature and process
* steps are even in capacitance at typical, so they narrow towards the middle
xr6 tap6 tap5 vss rppd w=1u l=22.97u b=0 ; 5.97 kohm, 40 mv at 6.7 ua
xr5 tap5 tap4 vss rppd w=1u l=16.58u b=0 ; 4.33 kohm, 29 mv at 6.7 ua
xr3 tap4 tap3 vss rppd w=1u l=3.72u b=0 ; 1.03 kohm, tap 3 at 0.904 of tap 4
xr2 tap3 tap2 vss rppd w=1u l=5.06u b=0 ; 1.37 kohm, tap 2 at 0.776 of tap 4
xr1 tap2 tap1 vss rppd w=1u l=8.52u b=0 ; 2.26 kohm, tap 1 at 0.565 of tap 4
xr0 tap1 vss vss rppd w=1u l=23.26u b=0 ; 6.05 kohm, 10.7 kohm in all, about 30 ua from tap 4

* code buffers
xmn_inv0 bit0_n code0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; small, the code pins see one gate pair
xmp_inv0 bit0_n code0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; twice the nmos for mobility
xmn_buf0 bit0 bit0_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; loads are switch gates only
xmp_buf0 bit0 bit0_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; twice the nmos for mobility
xmn_inv1 bit1_n code1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; as bit 0
xmp_inv1 bit1_n code1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; as bit 0
xmn_buf1 bit1 bit1_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; as bit 0
xmp_buf1 bit1 bit1_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; as bit 0
xmn_inv2 bit2_n code2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; as bit 0
xmp_inv2 bit2_n code2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; as bit 0
xmn_buf2 bit2 bit2_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; as bit 0
xmp_buf2 bit2 bit2_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; as bit 0

* first level, code0 (tap 0 is vss itself)
xmn_tap0 vss bit0_n pick01 vss sg13_lv_nmos w=2u l=0.13u ng=1 ; passes the low taps
xmp_tap0 vss bit0 pick01 vdd sg13_lv_pmos w=8u l=0.13u ng=1 ; passes the high taps, wide for 1.08 v at ss and -40 c
xmn_tap1 tap1 bit0 pick01 vss sg13_lv_nmos w=2u l=0.13u ng=1 ; as tap 0
xmp_tap1 tap1 bit0_n pick01 vdd sg13_lv_pmos w=8u l=0.13u ng=1 ; as tap 0
xmn_tap2 tap2 bit0_n pick23 vss sg13_lv_nmos w=2u l=0.13u ng=1 ; as tap 0
xmp_tap2 tap2 bit0 pick23 vdd sg13_lv_pmos w=8u l=0.13u ng=1 ; as tap 0
xmn_tap3 tap3 bit0 pick23 vss sg13_lv_nmos w=2u l=0.13u ng=1 ; as tap 0
xmp_tap3 tap3 bit0_n pick23 vdd sg13_lv_pmos w=8u l=0.13u ng=1 ; as tap 0
xmn_tap4 tap4 bit0_n pick45 vss sg13_lv_nmos w=2u l=0.13u ng=1 ; as tap 0
xmp_tap4 tap4 bit0 pick45 vdd sg13_lv_pmos w=8u l=0.13u ng=1 ; as tap 0
xmn_tap5 tap5 bit0 pick45 vss sg13_lv_nmos w=2u l=0.13u ng=1 ; as tap 0
xmp_tap5 tap5 bit0_n pick45 vdd sg13_lv_pmos w=8u l=0.13u ng=1 ; as tap 0
xmn_tap6 tap6 bit0_n pick67 vss sg13_lv_nmos w=2u l=0.13u ng=1 ; as tap 0
xmp_tap6 tap6 bit0 pick67 vdd sg13_lv_pmos w=8u l=0.13u ng=1 ; as tap 0
xmn_tap7 tap7 bit0 pick67 vss sg13_lv_nmos w=2u l=0.13u ng=1 ; as tap 0
xmp_tap7 tap7 bit0_n pick67 vdd sg13_lv_pmos w=24u l=0.13u ng=3 ; three times tap 0, the body effect leaves the path to tap 7 weak at 1.08 v and -40 c

* second level, code1
xmn_pick01 pick01 bit1_n pick03 vss sg13_lv_nmos w=2u l=0.13u ng=1 ; as the first level
xmp_pick01 pick01 bit1 pick03 vdd sg13_lv_pmos w=8u l=0.13u ng=1 ; as the first level
xmn_pick23 pick23 bit1 pick03 vss sg13_lv_nmos w=2u l=0.13u ng=1 ; as the first level
xmp_pick23 pick23 bit1_n pick03 vdd sg13_lv_pmos w=8u l=0.13u ng=1 ; as the first level
xmn_pick45 pick45 bit1_n pick47 vss sg13_lv_nmos w=2u l=0.13u ng=1 ; as the first level
xmp_pick45 pick45 bit1 pick47 vdd sg13_lv_pmos w=8u l=0.13u ng=1 ; as the first level
xmn_pick67 pick67 bit1 pick47 vss sg13_lv_nmos w=2u l=0.13u ng=1 ; as the first level
xmp_pick67 pick67 bit1_n pick47 vdd sg13_lv_pmos w=24u l=0.13u ng=3 ; as tap 7

* third level, code2
xmn_pick03 pick03 bit2_n vctrl vss sg13_lv_nmos w=2u l=0.13u ng=1 ; as the first level
xmp_pick03 pick03 bit2 vctrl vdd sg13_lv_pmos w=8u l=0.13u ng=1 ; as the first level
xmn_pick47 pick47 bit2 vctrl vss sg13_lv_nmos w=2u l=0.13u ng=1 ; as the first level
xmp_pick47 pick47 bit2_n vctrl vdd sg13_lv_pmos w=24u l=0.13u ng=3 ; as tap 7

* output bypass
xc_bypass vctrl vss cap_cmim w=18.2u l=18.2u ; about 0.5 pf, so a step from code 0 to 7 settles within 100 ns at the slow corner, 1.08 v and -40 c
.ends unavar_ctrl_ladder
