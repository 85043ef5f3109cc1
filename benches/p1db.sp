unavar p1db: input 1 dB compression from a stepped power sweep at 24.125 GHz

* a level every 20 cycles, reached in 2 and read over the last 12, the first held for two segments from the cold start
* the last level is written twice, because pwl carries its last slope on past its last point
.param tseg = {20/24.125g}
.param tedge = {2/24.125g}
.param thold = {tseg}

* open-circuit differential amplitude of each level, from its available power into 100 ohm
* levels in dbm: -40, -30, -25, -22, -20, -18, -16, -14, -12, -10
.param a0 = {sqrt(0.8*pwr(10, -40/10))}
.param a1 = {sqrt(0.8*pwr(10, -30/10))}
.param a2 = {sqrt(0.8*pwr(10, -25/10))}
.param a3 = {sqrt(0.8*pwr(10, -22/10))}
.param a4 = {sqrt(0.8*pwr(10, -20/10))}
.param a5 = {sqrt(0.8*pwr(10, -18/10))}
.param a6 = {sqrt(0.8*pwr(10, -16/10))}
.param a7 = {sqrt(0.8*pwr(10, -14/10))}
.param a8 = {sqrt(0.8*pwr(10, -12/10))}
.param a9 = {sqrt(0.8*pwr(10, -10/10))}

benvelope envelope 0 v = pwl(time, 0, {a0}, {thold+1*tseg}, {a0}, {thold+1*tseg+tedge}, {a1}, {thold+2*tseg}, {a1},
+ {thold+2*tseg+tedge}, {a2}, {thold+3*tseg}, {a2}, {thold+3*tseg+tedge}, {a3}, {thold+4*tseg}, {a3},
+ {thold+4*tseg+tedge}, {a4}, {thold+5*tseg}, {a4}, {thold+5*tseg+tedge}, {a5}, {thold+6*tseg}, {a5},
+ {thold+6*tseg+tedge}, {a6}, {thold+7*tseg}, {a6}, {thold+7*tseg+tedge}, {a7}, {thold+8*tseg}, {a7},
+ {thold+8*tseg+tedge}, {a8}, {thold+9*tseg}, {a8}, {thold+9*tseg+tedge}, {a9}, {thold+10*tseg+10p}, {a9})

.include $ROOT/benches/rf_drive.sp

* klu, to save time: on the sparam, tran and p1db decks it gave the default solver's figures a quarter faster
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(srcp) v(srcn) v(outp) v(outn) v(xamp.g1p) v(xamp.g1n) v(xamp.d1p) v(xamp.d1n) v(xamp.g2p) v(xamp.g2n) v(xamp.d2p) v(xamp.d2n)

op
let iref_ua = @n.xamp.xref.xmn1.nsg13_lv_nmos[ids]*1e6
echo "iref_ua = $&iref_ua"

echo "tone_hz 24.125e9" > p1db_setup.txt
echo "levels 10" >> p1db_setup.txt
echo "hold_s 0.8290155440414508e-9" >> p1db_setup.txt
echo "segment_s 0.8290155440414508e-9" >> p1db_setup.txt
echo "window_s 0.4974093264248705e-9" >> p1db_setup.txt

* eleven segments, and 5 ps more so that the last window lies inside the data
* the step is held to 0.5 ps, because the trapezoidal rule answers a tone of frequency f as the circuit does at
* tan(pi f h)/(pi h), which for the 2 ps step that a -40 dbm tone is otherwise given lies at 24.31 ghz, 0.3 db down
* the band's upper skirt, and 0.5 ps reads within 0.02 db of 0.25 ps
tran 0.5p 9.12417n 0 0.5p
let vs = v(srcp) - v(srcn)
let vout = v(outp) - v(outn)
* gain transistors' terminals, sources on ground
let gate1p = v(xamp.g1p)
let gate1n = v(xamp.g1n)
let drain1p = v(xamp.d1p)
let drain1n = v(xamp.d1n)
let gate2p = v(xamp.g2p)
let gate2n = v(xamp.g2n)
let drain2p = v(xamp.d2p)
let drain2n = v(xamp.d2n)
wrdata p1db.dat vs vout gate1p gate1n drain1p drain1n gate2p gate2n drain2p drain2n
.endc
.end
