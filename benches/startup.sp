Unavar start-up from zero with a 100 ns and a 10 us supply ramp, and supply power
.include $ROOT/spice/unavar.sp

.param tramp = 100n

* supply ramp through the bond wire
vsupply vbond 0 pwl(0 0 {tramp} {vdd})
rbond vbond vwire 0.5
lbond vwire vdd_chip 1n

* code pins through 1 kohm, 1 ns edges after the supply is up
vcode0 cdrv0 0 pwl(0 0 {tramp+50n} 0 {tramp+51n} {vdd*table_bit0})
vcode1 cdrv1 0 pwl(0 0 {tramp+50n} 0 {tramp+51n} {vdd*table_bit1})
vcode2 cdrv2 0 pwl(0 0 {tramp+50n} 0 {tramp+51n} {vdd*table_bit2})
rcode0 cdrv0 code0 1k
rcode1 cdrv1 code1 1k
rcode2 cdrv2 code2 1k

* ports terminated, no signal
rinp inp 0 50
rinn inn 0 50
routp outp 0 50
routn outn 0 50

xamp inp inn outp outn vdd_chip 0 code0 code1 code2 unavar

.control
set num_threads=1

* device currents are kept in a transient only when saved by name
save v(vbond) i(vsupply) @n.xamp.xref.xmn1.nsg13_lv_nmos[ids]

* 100 ns ramp from all nodes at 0 v, power averaged once bias and code have settled
tran 1n 1u uic
let iref = @n.xamp.xref.xmn1.nsg13_lv_nmos[ids]*1e6
let supply_mw = -v(vbond)*i(vsupply)*1e3

* a failed measure keeps the value it had, so an unmeasured figure stays at -1
let iref_fast_ua = -1
let pdc_mw = -1
meas tran iref_fast_ua find iref at=1u
meas tran pdc_mw avg supply_mw from=0.8u to=1u
if pdc_mw = -1
  echo "error: supply power of the 100 ns ramp was not measured"
end

* 10 us ramp from all nodes at 0 v
* reset clears the save list
alterparam tramp = 10u
reset
save @n.xamp.xref.xmn1.nsg13_lv_nmos[ids]
tran 5n 12u uic
let iref = @n.xamp.xref.xmn1.nsg13_lv_nmos[ids]*1e6
let iref_slow_ua = -1
meas tran iref_slow_ua find iref at=12u

if tran1.iref_fast_ua = -1 | iref_slow_ua = -1
  echo "error: a ramp's settled reference current was not measured"
else
  let iref_fast_ua = tran1.iref_fast_ua
  let iref_ua = iref_fast_ua
  if iref_slow_ua lt iref_fast_ua
    let iref_ua = iref_slow_ua
  end
  echo "iref_ua = $&iref_ua"
end
.endc

.end
