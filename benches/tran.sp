unavar tran: power-up, code load, kicks, then a -40 dBm tone at 24.125 GHz
.include $ROOT/spice/unavar.sp

.param tramp = 20n
.param tcode = 40n
.param tkickdd = 150n
.param tkickcc = 154n
.param ttone = 158n
.param ftone = 24.125g
* -40 dBm available from 100 ohm differential: amplitude sqrt(8*100*1e-7)
.param atone = 8.944m

* supply ramp through the bond wire
vsupply vbond 0 pwl(0 0 {tramp} {vdd})
rbond vbond vwire 0.5
lbond vwire vdd_chip 1n

* code pins through 1 kohm, 1 ns edges after the supply is up
vcode0 cdrv0 0 pwl(0 0 {tcode} 0 {tcode+1n} {vdd*table_bit0})
vcode1 cdrv1 0 pwl(0 0 {tcode} 0 {tcode+1n} {vdd*table_bit1})
vcode2 cdrv2 0 pwl(0 0 {tcode} 0 {tcode+1n} {vdd*table_bit2})
rcode0 cdrv0 code0 1k
rcode1 cdrv1 code1 1k
rcode2 cdrv2 code2 1k

* tone source, half the amplitude on each side, 50 ohm each
vtonep srcp 0 dc 0 sin(0 {atone/2} {ftone} {ttone} 0 0)
vtonen srcn 0 dc 0 sin(0 {-atone/2} {ftone} {ttone} 0 0)
rsrcp srcp inp 50
rsrcn srcn inn 50
rloadp outp 0 50
rloadn outn 0 50

xamp inp inn outp outn vdd_chip 0 code0 code1 code2 unavar

* kicks into the interstage: 20 ps, 0.5 mA, differential then common mode
ikickp 0 xamp.d1p pwl(0 0 {tkickdd} 0 {tkickdd+5p} 0.5m {tkickdd+25p} 0.5m {tkickdd+30p} 0 {tkickcc} 0 {tkickcc+5p} 0.5m {tkickcc+25p} 0.5m {tkickcc+30p} 0)
ikickn 0 xamp.d1n pwl(0 0 {tkickdd} 0 {tkickdd+5p} -0.5m {tkickdd+25p} -0.5m {tkickdd+30p} 0 {tkickcc} 0 {tkickcc+5p} 0.5m {tkickcc+25p} 0.5m {tkickcc+30p} 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(srcp) v(srcn) v(outp) v(outn) v(xamp.d1p) v(xamp.d1n) @n.xamp.xref.xmn1.nsg13_lv_nmos[ids]
tran 0.5p 162n 145n 2p
let iref_ua = @n.xamp.xref.xmn1.nsg13_lv_nmos[ids][length(time)-1]*1e6
echo "iref_ua = $&iref_ua"

let vs = v(srcp) - v(srcn)
let vout = v(outp) - v(outn)
let vmid_dd = v(xamp.d1p) - v(xamp.d1n)
let vmid_cc = (v(xamp.d1p) + v(xamp.d1n))/2
wrdata tran.dat vs vout vmid_dd vmid_cc

* 48 whole cycles end at the stop time
echo "tone_hz 24.125e9" > tran_setup.txt
echo "window_start_s 160.01036e-9" >> tran_setup.txt
echo "window_stop_s 162e-9" >> tran_setup.txt
echo "kick_dd_s 150e-9" >> tran_setup.txt
echo "kick_cc_s 154e-9" >> tran_setup.txt
echo "decay_after_s 2e-9" >> tran_setup.txt
.endc
.end
