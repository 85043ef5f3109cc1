unavar varactor control testbench

.include spice/unavar.sp

.param code = 0

* supply through the bond wire
vsupply supply 0 {vdd}
rbond supply bond 0.5
lbond bond vdd_chip 1n

* ports terminated, no signal
rinp inp 0 50
rinn inn 0 50
routp outp 0 50
routn outn 0 50

* code pins through 1 kohm
vcode0 drive0 0 {vdd*(code - 2*floor(code/2))}
vcode1 drive1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vcode2 drive2 0 {vdd*floor(code/4)}
rcode0 drive0 code0 1k
rcode1 drive1 code1 1k
rcode2 drive2 code2 1k

xamp inp inn outp outn vdd_chip 0 code0 code1 code2 unavar

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt = 12

* reference current probe
set iref_probe = "@n.xamp.xref.xmn1.nsg13_lv_nmos[ids]"

* one row a code, with code as the scale
setplot new
set table = $curplot
let code = vector(8)
let tap = vector(8)
let stage1_ctlp = vector(8)
let stage1_ctln = vector(8)
let stage2_ctlp = vector(8)
let stage2_ctln = vector(8)
let tap7 = vector(8)
let vg1 = vector(8)
let iref = vector(8)

foreach k 0 1 2 3 4 5 6 7
  alterparam code = $k
  reset
  op
  let {$table}.code[$k] = $k
  if $k = 0
    let {$table}.tap[$k] = 0
  else
    let {$table}.tap[$k] = v(xamp.xladder.tap{$k})
  end
  let {$table}.stage1_ctlp[$k] = v(xamp.xcore.xstage1_ctlp)
  let {$table}.stage1_ctln[$k] = v(xamp.xcore.xstage1_ctln)
  let {$table}.stage2_ctlp[$k] = v(xamp.xcore.xstage2_ctlp)
  let {$table}.stage2_ctln[$k] = v(xamp.xcore.xstage2_ctln)
  let {$table}.tap7[$k] = v(xamp.xladder.tap7)
  let {$table}.vg1[$k] = v(xamp.vg1)
  let {$table}.iref[$k] = $iref_probe
end

setplot $table
wrdata control.dat tap stage1_ctlp stage1_ctln stage2_ctlp stage2_ctln tap7 vg1 iref
.endc

.end
