unavar model ac: differential s21 and s12 at 24.125 GHz at each of the eight codes
.include $ROOT/spice/unavar.sp

* klu, to save time: on the sparam, tran and p1db decks it gave the default solver's figures a quarter faster
.options klu

vsupply vbond 0 {vdd}
rbond vbond vwire 0.5
lbond vwire vdd_chip 1n

* code pins through 1 kohm, set by the loop below
vcode0 cdrv0 0 0
vcode1 cdrv1 0 0
vcode2 cdrv2 0 0
rcode0 cdrv0 code0 1k
rcode1 cdrv1 code1 1k
rcode2 cdrv2 code2 1k

* rf ports, 50 ohm each
vp1 inp 0 dc 0 ac 0 portnum 1 z0 50
vp2 inn 0 dc 0 ac 0 portnum 2 z0 50
vp3 outp 0 dc 0 ac 0 portnum 3 z0 50
vp4 outn 0 dc 0 ac 0 portnum 4 z0 50

xamp inp inn outp outn vdd_chip 0 code0 code1 code2 unavar

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* each sp analysis solves its own operating point, so one load of the circuit serves every code
let supply = @vsupply[dc]
foreach code 0 1 2 3 4 5 6 7
  let bit0 = $code - 2*floor($code/2)
  let bit1 = floor($code/2) - 2*floor($code/4)
  let bit2 = floor($code/4)
  alter @vcode0[dc] = supply*bit0
  alter @vcode1[dc] = supply*bit1
  alter @vcode2[dc] = supply*bit2
  sp lin 1 24.125G 24.125G
  wrdata model_ac_{$code}.dat S_3_1 S_3_2 S_4_1 S_4_2 S_1_3 S_1_4 S_2_3 S_2_4
end
.endc
.end
