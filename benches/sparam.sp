unavar sparam: differential and common-mode s-parameters, internal driving points
.include $ROOT/spice/unavar.sp

* klu, to save time: on the sparam, tran and p1db decks it gave the default solver's figures a quarter faster
.options klu

* supply through the bond wire
vsupply vbond 0 {vdd}
rbond vbond vwire 0.5
lbond vwire vdd_chip 1n

* code pins through 1 kohm
vcode0 cdrv0 0 {vdd*table_bit0}
vcode1 cdrv1 0 {vdd*table_bit1}
vcode2 cdrv2 0 {vdd*table_bit2}
rcode0 cdrv0 code0 1k
rcode1 cdrv1 code1 1k
rcode2 cdrv2 code2 1k

* rf ports, 50 ohm each
vp1 inp 0 dc 0 ac 0 portnum 1 z0 50
vp2 inn 0 dc 0 ac 0 portnum 2 z0 50
vp3 outp 0 dc 0 ac 0 portnum 3 z0 50
vp4 outn 0 dc 0 ac 0 portnum 4 z0 50

xamp inp inn outp outn vdd_chip 0 code0 code1 code2 unavar

* driving-point probes, off until the control section switches one pair on
izmidp 0 xamp.d1p dc 0 ac 0
izmidn 0 xamp.d1n dc 0 ac 0
izoutp 0 xamp.d2p dc 0 ac 0
izoutn 0 xamp.d2n dc 0 ac 0
izvdd 0 vdd_chip dc 0 ac 0
izvg1 0 xamp.vg1 dc 0 ac 0
izvg2 0 xamp.vg2 dc 0 ac 0
iztap1 0 xamp.tap1 dc 0 ac 0
iztap2 0 xamp.tap2 dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let iref_ua = @n.xamp.xref.xmn1.nsg13_lv_nmos[ids]*1e6
echo "iref_ua = $&iref_ua"
let pdc = -i(vsupply)*v(vbond)*1e3
echo "pdc_op_mw = $&pdc"

sp lin 473 1G 60G
wrdata sparam_main.dat S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
sp lin 151 0.5G 2G
wrdata sparam_fine.dat S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4

* driving points: differential pairs read vp - vn, common pairs the mean
* the gate centre taps are driven one at a time for the columns of their impedance matrix,
* from which the post script forms each tap alone and both taps in phase and in anti-phase
* only the probed nodes are kept, because a plot of every node of the extracted core takes about 90 MB
save xamp.d1p xamp.d1n xamp.d2p xamp.d2n vdd_chip xamp.vg1 xamp.vg2 xamp.tap1 xamp.tap2
foreach sweep 1 2
  foreach k 1 2 3 4 5 6 7 8 9
    alter @izmidp[acmag] = 0
    alter @izmidn[acmag] = 0
    alter @izoutp[acmag] = 0
    alter @izoutn[acmag] = 0
    alter @izvdd[acmag] = 0
    alter @izvg1[acmag] = 0
    alter @izvg2[acmag] = 0
    alter @iztap1[acmag] = 0
    alter @iztap2[acmag] = 0
    alter @izmidn[acphase] = 0
    alter @izoutn[acphase] = 0
    if $k eq 1
      alter @izmidp[acmag] = 1
      alter @izmidn[acmag] = 1
      alter @izmidn[acphase] = 180
    end
    if $k eq 2
      alter @izmidp[acmag] = 0.5
      alter @izmidn[acmag] = 0.5
    end
    if $k eq 3
      alter @izoutp[acmag] = 1
      alter @izoutn[acmag] = 1
      alter @izoutn[acphase] = 180
    end
    if $k eq 4
      alter @izoutp[acmag] = 0.5
      alter @izoutn[acmag] = 0.5
    end
    if $k eq 5
      alter @izvdd[acmag] = 1
    end
    if $k eq 6
      alter @izvg1[acmag] = 1
    end
    if $k eq 7
      alter @izvg2[acmag] = 1
    end
    if $k eq 8
      alter @iztap1[acmag] = 1
    end
    if $k eq 9
      alter @iztap2[acmag] = 1
    end
    if $sweep eq 1
      ac lin 473 1G 60G
    else
      ac lin 151 0.5G 2G
    end
    if $k eq 1
      let z_mid_dd = v(xamp.d1p) - v(xamp.d1n)
      set plot1 = $curplot
    end
    if $k eq 2
      let z_mid_cc = (v(xamp.d1p) + v(xamp.d1n))/2
      set plot2 = $curplot
    end
    if $k eq 3
      let z_out_dd = v(xamp.d2p) - v(xamp.d2n)
      set plot3 = $curplot
    end
    if $k eq 4
      let z_out_cc = (v(xamp.d2p) + v(xamp.d2n))/2
      set plot4 = $curplot
    end
    if $k eq 5
      let z_vdd = v(vdd_chip)
      set plot5 = $curplot
    end
    if $k eq 6
      let z_vg1 = v(xamp.vg1)
      set plot6 = $curplot
    end
    if $k eq 7
      let z_vg2 = v(xamp.vg2)
      set plot7 = $curplot
    end
    if $k eq 8
      let z_tap11 = v(xamp.tap1)
      let z_tap21 = v(xamp.tap2)
      set plot8 = $curplot
    end
    if $k eq 9
      let z_tap12 = v(xamp.tap1)
      let z_tap22 = v(xamp.tap2)
    end
  end
  let z_mid_dd = {$plot1}.z_mid_dd
  let z_mid_cc = {$plot2}.z_mid_cc
  let z_out_dd = {$plot3}.z_out_dd
  let z_out_cc = {$plot4}.z_out_cc
  let z_vdd = {$plot5}.z_vdd
  let z_vg1 = {$plot6}.z_vg1
  let z_vg2 = {$plot7}.z_vg2
  let z_tap11 = {$plot8}.z_tap11
  let z_tap21 = {$plot8}.z_tap21
  if $sweep eq 1
    wrdata drive_main.dat z_mid_dd z_mid_cc z_out_dd z_out_cc z_vdd z_vg1 z_vg2 z_tap11 z_tap12 z_tap21 z_tap22
  else
    wrdata drive_fine.dat z_mid_dd z_mid_cc z_out_dd z_out_cc z_vdd z_vg1 z_vg2 z_tap11 z_tap12 z_tap21 z_tap22
  end
end
.endc
.end
