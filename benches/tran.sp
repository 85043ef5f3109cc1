unavar tran: power-up with the code register, code load, kicks, then a -30 dBm tone at 24.125 GHz
.include $ROOT/spice/unavar_top.sp

* klu, to save time: on the sparam, tran and p1db decks it gave the default solver's figures a quarter faster
.options klu

* rst_n is held through the supply ramp, the table code is loaded at the clock edge of 120 ns,
* and two more edges with the inverted code on code_in show that the register holds
* the load waits until the control node has settled at mid-scale, which takes until about 110 ns at ss, -40 c
.param tramp = 20n
.param trelease = 30n
.param tcode = 35n
.param tload = 110n
.param tunload = 130n
.param tflip = 132n
.param tkickg1 = 206n
.param tkickdd = 210n
.param tkickcc = 214n
.param ttone = 218n
.param ftone = 24.125g
* -30 dbm available from 100 ohm differential: amplitude sqrt(8*100*1e-6)
* the tone sits 12 db or more below the input p1db, where the gain is within 0.06 db of its -40 dbm value,
* and reads within 0.01 db of a 2 ps step at ss, -40 c, where a -40 dbm tone read 0.54 db low
.param atone = 28.28m

* the charge tolerance is raised from 1e-14 to 1e-12 c, because the rf-mode devices' non-quasi-static
* charges ring near 1e-15 c while cold and off, and held the step below 1 ps through the ss, -40 c ramp
.option chgtol=1e-12
* a tighter truncation error holds the time step to the tone: at ss, -40 c, 1.08 v the default once let the
* step grow to the 20 ps print step inside the tone's window, and the gain read -90 db; with trtol=1 it
* reads 15.20 db there, against 15.27 db with a 4 ps maximum step
.option trtol=1

* supply ramp through the bond wire
vsupply vbond 0 pwl(0 0 {tramp} {vdd})
rbond vbond vwire 0.5
lbond vwire vdd_chip 1n

* digital pins through 1 kohm, 1 ns edges
* four clock pulses of 10 ns, rising at 40, 120, 160 and 180 ns, then the clock stops low
vclk clkdrv 0 pwl(0 0 39n 0 40n {vdd} 49n {vdd} 50n 0 119n 0 120n {vdd} 129n {vdd} 130n 0
+ 159n 0 160n {vdd} 169n {vdd} 170n 0 179n 0 180n {vdd} 189n {vdd} 190n 0)
vrst rstdrv 0 pwl(0 0 {trelease} 0 {trelease+1n} {vdd})
vload loaddrv 0 pwl(0 0 {tload} 0 {tload+1n} {vdd} {tunload} {vdd} {tunload+1n} 0)
vcodein0 cin0 0 pwl(0 0 {tcode} 0 {tcode+1n} {vdd*table_bit0} {tflip} {vdd*table_bit0} {tflip+1n} {vdd*(1-table_bit0)})
vcodein1 cin1 0 pwl(0 0 {tcode} 0 {tcode+1n} {vdd*table_bit1} {tflip} {vdd*table_bit1} {tflip+1n} {vdd*(1-table_bit1)})
vcodein2 cin2 0 pwl(0 0 {tcode} 0 {tcode+1n} {vdd*table_bit2} {tflip} {vdd*table_bit2} {tflip+1n} {vdd*(1-table_bit2)})
rclk clkdrv clk 1k
rrst rstdrv rst_n 1k
rload loaddrv load 1k
rcodein0 cin0 code_in0 1k
rcodein1 cin1 code_in1 1k
rcodein2 cin2 code_in2 1k

* the table code as a level, for the measurement
vtable table_ref 0 {table_code}

* tone source, half the amplitude on each side, 50 ohm each
vtonep srcp 0 dc 0 sin(0 {atone/2} {ftone} {ttone} 0 0)
vtonen srcn 0 dc 0 sin(0 {-atone/2} {ftone} {ttone} 0 0)
rsrcp srcp inp 50
rsrcn srcn inn 50
rloadp outp 0 50
rloadn outn 0 50

xtop inp inn outp outn vdd_chip 0 clk rst_n load code_in0 code_in1 code_in2 unavar_top

* a common-mode kick at the first gates, then kicks into the interstage: 20 ps, 0.5 mA each,
* differential then common mode
ikickg1p 0 xtop.xamp.g1p pwl(0 0 {tkickg1} 0 {tkickg1+5p} 0.5m {tkickg1+25p} 0.5m {tkickg1+30p} 0)
ikickg1n 0 xtop.xamp.g1n pwl(0 0 {tkickg1} 0 {tkickg1+5p} 0.5m {tkickg1+25p} 0.5m {tkickg1+30p} 0)
ikickp 0 xtop.xamp.d1p pwl(0 0 {tkickdd} 0 {tkickdd+5p} 0.5m {tkickdd+25p} 0.5m {tkickdd+30p} 0 {tkickcc} 0 {tkickcc+5p} 0.5m {tkickcc+25p} 0.5m {tkickcc+30p} 0)
ikickn 0 xtop.xamp.d1n pwl(0 0 {tkickdd} 0 {tkickdd+5p} -0.5m {tkickdd+25p} -0.5m {tkickdd+30p} 0 {tkickcc} 0 {tkickcc+5p} 0.5m {tkickcc+25p} 0.5m {tkickcc+30p} 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(srcp) v(srcn) v(outp) v(outn) v(xtop.xamp.d1p) v(xtop.xamp.d1n) v(xtop.xamp.g1p) v(xtop.xamp.g1n) v(vdd_chip) v(table_ref) v(xtop.code0) v(xtop.code1) v(xtop.code2) v(xtop.xamp.vctrl) @n.xtop.xamp.xref.xmn1.nsg13_lv_nmos[ids]
+ v(xtop.xamp.xladder.tap1) v(xtop.xamp.xladder.tap2) v(xtop.xamp.xladder.tap3) v(xtop.xamp.xladder.tap4)
+ v(xtop.xamp.xladder.tap5) v(xtop.xamp.xladder.tap6) v(xtop.xamp.xladder.tap7)

* no maximum step, so the step grows to 20 ps while the supply and the code settle
tran 20p 222n
let iref_ua = @n.xtop.xamp.xref.xmn1.nsg13_lv_nmos[ids][length(time)-1]*1e6
echo "iref_ua = $&iref_ua"

let vs = v(srcp) - v(srcn)
let vout = v(outp) - v(outn)
let vmid_dd = v(xtop.xamp.d1p) - v(xtop.xamp.d1n)
let vmid_cc = (v(xtop.xamp.d1p) + v(xtop.xamp.d1n))/2
let vgate_cc = (v(xtop.xamp.g1p) + v(xtop.xamp.g1n))/2
let supply = v(vdd_chip)
let table = v(table_ref)
let code0 = v(xtop.code0)
let code1 = v(xtop.code1)
let code2 = v(xtop.code2)
let vctrl = v(xtop.xamp.vctrl)
let tap1 = v(xtop.xamp.xladder.tap1)
let tap2 = v(xtop.xamp.xladder.tap2)
let tap3 = v(xtop.xamp.xladder.tap3)
let tap4 = v(xtop.xamp.xladder.tap4)
let tap5 = v(xtop.xamp.xladder.tap5)
let tap6 = v(xtop.xamp.xladder.tap6)
let tap7 = v(xtop.xamp.xladder.tap7)
wrdata tran.dat vs vout vmid_dd vmid_cc vgate_cc supply table code0 code1 code2 vctrl tap1 tap2 tap3 tap4 tap5 tap6 tap7

* 48 whole cycles end at the stop time
echo "tone_hz 24.125e9" > tran_setup.txt
echo "window_start_s 220.01036e-9" >> tran_setup.txt
echo "window_stop_s 222e-9" >> tran_setup.txt
echo "kick_dd_s 210e-9" >> tran_setup.txt
echo "kick_cc_s 214e-9" >> tran_setup.txt
echo "kick_gate_s 206e-9" >> tran_setup.txt
echo "decay_after_s 2e-9" >> tran_setup.txt
* each code is read where the control node has settled, against its tap within the control row's tolerance
echo "reset_code 4" >> tran_setup.txt
echo "reset_read_s 118e-9" >> tran_setup.txt
echo "load_read_s 158e-9" >> tran_setup.txt
echo "hold_read_s 205e-9" >> tran_setup.txt
echo "tap_tolerance_v 10e-3" >> tran_setup.txt
echo "settle_from_s 190e-9" >> tran_setup.txt
.endc
.end
