Unavar start-up from zero with a 100 ns and a 10 us supply ramp, from the reference's zero-current state, and supply power
.include $ROOT/spice/unavar.sp

* klu, to save time: on the sparam, tran and p1db decks it gave the default solver's figures a quarter faster
.options klu

.param tramp = 100n
.param held = 0

* supply ramp through the bond wire, or the supply up from the start when held
vsupply vbond 0 pwl(0 {held*vdd} {tramp} {vdd})
rbond vbond vwire 0.5
lbond vwire vdd_chip 1n

* code pins through 1 kohm, 1 ns edges after the supply is up
vcode0 cdrv0 0 pwl(0 {held*vdd*table_bit0} {tramp+50n} {held*vdd*table_bit0} {tramp+51n} {vdd*table_bit0})
vcode1 cdrv1 0 pwl(0 {held*vdd*table_bit1} {tramp+50n} {held*vdd*table_bit1} {tramp+51n} {vdd*table_bit1})
vcode2 cdrv2 0 pwl(0 {held*vdd*table_bit2} {tramp+50n} {held*vdd*table_bit2} {tramp+51n} {vdd*table_bit2})
rcode0 cdrv0 code0 1k
rcode1 cdrv1 code1 1k
rcode2 cdrv2 code2 1k

* ports terminated, no signal
rinp inp 0 50
rinn inn 0 50
routp outp 0 50
routn outn 0 50

xamp inp inn outp outn vdd_chip 0 code0 code1 code2 unavar

* zero-current state of the reference, mirror gate at the supply, diode and resistor at ground
* the ramps run with uic and start from zero. The release runs without uic, so its operating
* point is solved with these nodes held and the supply and decoupling up, and they are let go at time zero.
.ic v(xamp.xref.vp)={held*vdd} v(xamp.xref.vn)=0 v(xamp.xref.vr)=0

* the charge tolerance is raised from 1e-14 to 1e-12 c, as in the bias and tran benches, because the
* rf-mode devices' non-quasi-static charges held the step near zero through the cold ramp at ss, -40 c
.option chgtol=1e-12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* print and wrdata keep 13 digits this way, while echo keeps 6
set numdgt=12

* device currents are kept in a transient only when saved by name
save v(vbond) i(vsupply) @n.xamp.xref.xmn1.nsg13_lv_nmos[ids]

* 100 ns ramp from all nodes at 0 v, power averaged once bias and code have settled
tran 1n 1u uic
let iref = @n.xamp.xref.xmn1.nsg13_lv_nmos[ids]*1e6
let supply_mw = -v(vbond)*i(vsupply)*1e3

* averaging window
echo "window_start_s 0.8e-6" > startup_setup.txt
echo "window_stop_s 1e-6" >> startup_setup.txt

* a failed measure keeps the value it had, so an unmeasured figure stays at -1
let iref_fast_ua = -1
let pdc_avg_mw = -1
meas tran iref_fast_ua find iref at=1u
meas tran pdc_avg_mw avg supply_mw from=0.8u to=1u
if iref_fast_ua = -1
  echo "error: the settled reference current of the 100 ns ramp was not measured"
else
  print iref_fast_ua >> startup_setup.txt
end
if pdc_avg_mw = -1
  echo "error: supply power of the 100 ns ramp was not measured"
else
  print pdc_avg_mw >> startup_setup.txt
end

* supply power over the last 0.4 us, in a plot of its own so that wrdata sees one time axis
let index = vector(length(time))
let first = vecmax((time lt 0.6u)*index)
let last = length(time) - 1
let power_time = time[first,last]
let power_trace = supply_mw[first,last]
setplot new
let time = tran1.power_time
let power_mw = tran1.power_trace
setscale time
wrdata startup_power.dat power_mw

* 10 us ramp from all nodes at 0 v
* reset clears the save list
alterparam tramp = 10u
reset
save @n.xamp.xref.xmn1.nsg13_lv_nmos[ids]
tran 5n 12u uic
let iref = @n.xamp.xref.xmn1.nsg13_lv_nmos[ids]*1e6
let iref_slow_ua = -1
meas tran iref_slow_ua find iref at=12u
if iref_slow_ua = -1
  echo "error: the settled reference current of the 10 us ramp was not measured"
else
  print iref_slow_ua >> startup_setup.txt
end

* release from the zero-current state, without uic
alterparam held = 1
reset
save v(vdd_chip) @n.xamp.xref.xmn1.nsg13_lv_nmos[ids] @n.xamp.xref.xmp2.nsg13_lv_pmos[ids]
tran 2n 2u
let iref = @n.xamp.xref.xmn1.nsg13_lv_nmos[ids]*1e6
let iref_release_ua = -1
meas tran iref_release_ua find iref at=2u
if iref_release_ua = -1
  echo "error: the reference current 2 us after the release was not measured"
else
  print iref_release_ua >> startup_setup.txt
end

* the held state itself, diode and mirror without current and the supply up
let iref_held_ua = abs(iref[0])
let mirror_held_ua = abs(@n.xamp.xref.xmp2.nsg13_lv_pmos[ids][0])*1e6
let supply_held_v = v(vdd_chip)[0]
let supply_released_v = v(vdd_chip)[length(time)-1]
print iref_held_ua >> startup_setup.txt
print mirror_held_ua >> startup_setup.txt
print supply_held_v >> startup_setup.txt
print supply_released_v >> startup_setup.txt
.endc

.end
