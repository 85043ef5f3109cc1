* the amplifier between a 100 ohm differential tone source and a 100 ohm load, as the sp ports terminate it
* the deck gives the tone's open-circuit differential amplitude as v(envelope) and includes this after it
.include $ROOT/spice/unavar.sp

.param ftone = 24.125g
.param omega = {2*3.141592653589793*ftone}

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

* tone, half the amplitude on each side, 50 ohm each
btonep srcp 0 v = 0.5*v(envelope)*sin({omega}*time)
btonen srcn 0 v = -0.5*v(envelope)*sin({omega}*time)
rsrcp srcp inp 50
rsrcn srcn inn 50
rloadp outp 0 50
rloadn outn 0 50

xamp inp inn outp outn vdd_chip 0 code0 code1 code2 unavar
