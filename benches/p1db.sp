unavar p1db: input 1 dB compression from a transient power sweep at 24.125 GHz
.include $ROOT/spice/unavar.sp

.param ftone = 24.125g
.param level = 0
.param pin_dbm = {level == 0 ? -40 : (level == 1 ? -30 : (level == 2 ? -26 : (level == 3 ? -23 : (level == 4 ? -21 : (level == 5 ? -19 : (level == 6 ? -17 : (level == 7 ? -15 : (level == 8 ? -13 : -11))))))))}
* open-circuit differential amplitude for the available power into 100 ohm
.param atone = {sqrt(8*100*1e-3*pwr(10, pin_dbm/10))}

vsupply vbond 0 {vdd}
rbond vbond vwire 0.5
lbond vwire vdd_chip 1n

vcode0 cdrv0 0 {vdd*table_bit0}
vcode1 cdrv1 0 {vdd*table_bit1}
vcode2 cdrv2 0 {vdd*table_bit2}
rcode0 cdrv0 code0 1k
rcode1 cdrv1 code1 1k
rcode2 cdrv2 code2 1k

vtonep srcp 0 dc 0 sin(0 {atone/2} {ftone} 0 0 0)
vtonen srcn 0 dc 0 sin(0 {-atone/2} {ftone} 0 0 0)
rsrcp srcp inp 50
rsrcn srcn inn 50
rloadp outp 0 50
rloadn outn 0 50

xamp inp inn outp outn vdd_chip 0 code0 code1 code2 unavar

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(srcp) v(srcn) v(outp) v(outn)

op
let iref_ua = @n.xamp.xref.xmn1.nsg13_lv_nmos[ids]*1e6
echo "iref_ua = $&iref_ua"

* 48 whole cycles end at 5 ns
echo "tone_hz 24.125e9" > p1db_setup.txt
echo "window_start_s 3.01036e-9" >> p1db_setup.txt
echo "window_stop_s 5e-9" >> p1db_setup.txt
echo "levels 10" >> p1db_setup.txt

foreach index 0 1 2 3 4 5 6 7 8 9
  alterparam level = $index
  reset
  tran 0.5p 5n 0 2p
  let vs = v(srcp) - v(srcn)
  let vout = v(outp) - v(outn)
  wrdata p1db_{$index}.dat vs vout
end
.endc
.end
