unavar noise: noise figure for a 50 ohm per side source at 290 K
.include $ROOT/spice/unavar.sp

vsupply vbond 0 {vdd}
rbond vbond vwire 0.5
lbond vwire vdd_chip 1n

vcode0 cdrv0 0 {vdd*table_bit0}
vcode1 cdrv1 0 {vdd*table_bit1}
vcode2 cdrv2 0 {vdd*table_bit2}
rcode0 cdrv0 code0 1k
rcode1 cdrv1 code1 1k
rcode2 cdrv2 code2 1k

* source and load resistors are noiseless, and the post script adds the source's 290 K noise,
* because an instance temperature of 290 K cannot follow the corner's temperature here
vin srcp srcn dc 0 ac 1
rsrcp srcp inp 50 noisy=0
rsrcn srcn inn 50 noisy=0
rloadp outp 0 50 noisy=0
rloadn outn 0 50 noisy=0

xamp inp inn outp outn vdd_chip 0 code0 code1 code2 unavar

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let iref_ua = @n.xamp.xref.xmn1.nsg13_lv_nmos[ids]*1e6
echo "iref_ua = $&iref_ua"

noise v(outp,outn) vin lin 19 23G 25.25G
setplot noise1
let inoise_circuit = inoise_spectrum
wrdata noise.dat inoise_circuit
.endc
.end
