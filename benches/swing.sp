unavar swing: drain-source peak of the gain transistors at -22 dBm of input at 24.125 GHz

* -22 dbm available from the 100 ohm differential source, reached in 2 cycles and then held
.param alevel = {sqrt(0.8*pwr(10, -22/10))}
benvelope envelope 0 v = pwl(time, 0, 0, {2/24.125g}, {alevel}, 1, {alevel})

.include $ROOT/benches/rf_drive.sp

* klu, to save time: on the sparam, tran and p1db decks it gave the default solver's figures a quarter faster
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(srcp) v(srcn) v(outp) v(outn) v(xamp.d1p) v(xamp.d1n) v(xamp.d2p) v(xamp.d2n)

op
let iref_ua = @n.xamp.xref.xmn1.nsg13_lv_nmos[ids]*1e6
echo "iref_ua = $&iref_ua"

* 24 whole cycles end at the stop time, where every drain's peak lies within 1 mv of its value at 6 ns
echo "tone_hz 24.125e9" > swing_setup.txt
echo "level_dbm -22" >> swing_setup.txt
echo "window_start_s 2.00518134715e-9" >> swing_setup.txt
echo "window_stop_s 3e-9" >> swing_setup.txt

* the step is held to 0.5 ps for the reason given in the p1db bench
tran 0.5p 3n 0 0.5p
let vs = v(srcp) - v(srcn)
let vout = v(outp) - v(outn)
let drain1p = v(xamp.d1p)
let drain1n = v(xamp.d1n)
let drain2p = v(xamp.d2p)
let drain2n = v(xamp.d2n)
wrdata swing.dat vs vout drain1p drain1n drain2p drain2n
.endc
.end
