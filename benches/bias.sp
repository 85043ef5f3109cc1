Unavar bias reference and gate-bias mirrors, operating point and power-up

.subckt bias_stack vdd vss
xref vdd vss ib1 ib2 iladder unavar_bias_ref
xmirror ib1 ib2 vg1 vg2 vss unavar_bias_mirror
* ladder input stand-in, at about the gain device's current density
xladder iladder iladder vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1
.ends bias_stack

* operating point and 100 ns ramp
vfast supply_fast 0 dc {vdd} pwl(0 0 100n {vdd})
rbond_fast supply_fast bond_fast 0.5
lbond_fast bond_fast vdd_fast 1n
xdecouple_fast vdd_fast 0 cap_cmim w=120u l=120u
xfast vdd_fast 0 bias_stack

* 10 us ramp
vslow supply_slow 0 dc {vdd} pwl(0 0 10u {vdd})
rbond_slow supply_slow bond_slow 0.5
lbond_slow bond_slow vdd_slow 1n
xdecouple_slow vdd_slow 0 cap_cmim w=120u l=120u
xslow vdd_slow 0 bias_stack

.control
set num_threads=1

op
let iref_op_ua = @n.xfast.xref.xmn1.nsg13_lv_nmos[ids]*1e6
let vg1_v = v(xfast.vg1)
let vg2_v = v(xfast.vg2)
let ib1_ua = @n.xfast.xref.xmp3.nsg13_lv_pmos[ids]*1e6
let iladder_ua = @n.xfast.xladder.nsg13_lv_nmos[ids]*1e6
let vladder_v = v(xfast.iladder)
let ibias_ma = -i(vfast)*1e3
echo "iref_op_ua = $&iref_op_ua"
echo "vg1_v = $&vg1_v"
echo "vg2_v = $&vg2_v"
echo "ib1_ua = $&ib1_ua"
echo "iladder_ua = $&iladder_ua"
echo "vladder_v = $&vladder_v"
echo "ibias_ma = $&ibias_ma"

* power-up from all nodes at 0 v
* device currents are kept in a transient only when saved by name
save @n.xfast.xref.xmn1.nsg13_lv_nmos[ids] @n.xslow.xref.xmn1.nsg13_lv_nmos[ids]
tran 2n 12u uic
let iref_fast = @n.xfast.xref.xmn1.nsg13_lv_nmos[ids]*1e6
let iref_slow = @n.xslow.xref.xmn1.nsg13_lv_nmos[ids]*1e6

* a failed measure keeps the value it had, so an unmeasured ramp stays at -1
let iref_fast_ua = -1
let iref_slow_ua = -1
meas tran iref_fast_ua find iref_fast at=2.1u
meas tran iref_slow_ua find iref_slow at=12u
if iref_fast_ua = -1 | iref_slow_ua = -1
  echo "error: a ramp's settled reference current was not measured"
else
  let iref_ua = iref_fast_ua
  if iref_slow_ua < iref_fast_ua
    let iref_ua = iref_slow_ua
  end
  echo "iref_ua = $&iref_ua"
end
.endc

.end
