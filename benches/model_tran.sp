unavar model tran: gain and phase at 24.125 GHz over seven stepped input levels at the table code
.include $ROOT/spice/unavar.sp

* klu, to save time: on the sparam, tran and p1db decks it gave the default solver's figures a quarter faster
.options klu

* level_0 to level_6, the available input power of each step in dBm, are set by benches/model.py
.param ftone = 24.125g
.func amplitude(dbm) {sqrt(8*100*1e-3*pwr(10, dbm/10))}

vsupply vbond 0 {vdd}
rbond vbond vwire 0.5
lbond vwire vdd_chip 1n

vcode0 cdrv0 0 {vdd*table_bit0}
vcode1 cdrv1 0 {vdd*table_bit1}
vcode2 cdrv2 0 {vdd*table_bit2}
rcode0 cdrv0 code0 1k
rcode1 cdrv1 code1 1k
rcode2 cdrv2 code2 1k

* open-circuit differential tone behind 50 ohm a side, its envelope held 0.55 ns at each level
* a 0.1 ns ramp into each level and 0.2 ns more leave the last six cycles within 0.01 dB of the settled gain
venv envelope 0 pwl(0 0
+ 0.10n {amplitude(level_0)} 0.55n {amplitude(level_0)}
+ 0.65n {amplitude(level_1)} 1.10n {amplitude(level_1)}
+ 1.20n {amplitude(level_2)} 1.65n {amplitude(level_2)}
+ 1.75n {amplitude(level_3)} 2.20n {amplitude(level_3)}
+ 2.30n {amplitude(level_4)} 2.75n {amplitude(level_4)}
+ 2.85n {amplitude(level_5)} 3.30n {amplitude(level_5)}
+ 3.40n {amplitude(level_6)} 3.85n {amplitude(level_6)})
btonep srcp 0 v = 0.5*v(envelope)*sin(6.283185307179586*ftone*time)
btonen srcn 0 v = -0.5*v(envelope)*sin(6.283185307179586*ftone*time)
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

echo "tone_hz 24.125e9" > model_tran_setup.txt
echo "step_s 0.55e-9" >> model_tran_setup.txt
echo "window_cycles 6" >> model_tran_setup.txt
echo "levels 7" >> model_tran_setup.txt

* the time step follows the truncation error at about 0.35 ps, far inside tmax
tran 2p 3.85n 0
let vs = v(srcp) - v(srcn)
let vout = v(outp) - v(outn)
wrdata model_tran.dat vs vout
.endc
.end
