unavar bracket: varactor through its dc block against cgd at every code
.include $ROOT/spice/unavar.sp

* klu, because the default solver took up to three times as long over the core's operating points
.options klu

* supply through the bond wire
vsupply vbond 0 {vdd}
rbond vbond vwire 0.5
lbond vwire vdd_chip 1n

* bias and control
xref vdd_chip 0 ib1 ib2 iladder unavar_bias_ref
xladder vdd_chip 0 iladder code0 code1 code2 vctrl unavar_ctrl_ladder

* code pins through 1 kohm, set code by code in the control section
vcode0 drive0 0 0
vcode1 drive1 0 0
vcode2 drive2 0 0
rcode0 drive0 code0 1k
rcode1 drive1 code1 1k
rcode2 drive2 code2 1k

* the whole amplifier at the same point, for the drain voltages
* its own bond wire from the same supply, code pins and ports as in the sparam bench
.param with_amp = 1
.if (with_amp == 1)
rbondamp vbond vwireamp 0.5
lbondamp vwireamp vdd_amp 1n
vampcode0 ampdrive0 0 {vdd*table_bit0}
vampcode1 ampdrive1 0 {vdd*table_bit1}
vampcode2 ampdrive2 0 {vdd*table_bit2}
rampcode0 ampdrive0 ampcode0 1k
rampcode1 ampdrive1 ampcode1 1k
rampcode2 ampdrive2 ampcode2 1k
rinp inp 0 50
rinn inn 0 50
routp outp 0 50
routn outn 0 50
xamp inp inn outp outn vdd_amp 0 ampcode0 ampcode1 ampcode2 unavar
.endif

* the table code as a node voltage, so the control section can read it
vtable table 0 {table_code}

* gates held at their own centre tap, their currents read
eg1p bias_g1p 0 vg1 0 1
eg1n bias_g1n 0 vg1 0 1
eg2p bias_g2p 0 vg2 0 1
eg2n bias_g2n 0 vg2 0 1
vg1p g1p bias_g1p 0
vg1n g1n bias_g1n 0
vg2p g2p bias_g2p 0
vg2n g2n bias_g2n 0

* drains held at the amplifier's drain voltages once its operating point is known, one of them driven at a time
* the drain is driven and the gate current read because the kit's mos capacitances are not
* reciprocal, so a gate drive would read cdg (about 1.6 times cgd at typical) instead
vd1p d1p 0 dc {vdd} ac 0
vd1n d1n 0 dc {vdd} ac 0
vd2p d2p 0 dc {vdd} ac 0
vd2n d2n 0 dc {vdd} ac 0

xcore g1p g1n d1p d1n g2p g2n d2p d2n vg1 vg2 ib1 ib2 vctrl 0 unavar_core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt = 12

op
let iref_ua = @n.xref.xmn1.nsg13_lv_nmos[ids]*1e6
echo "iref_ua = $&iref_ua"
let table_code = v(table)
echo "table_code $&table_code" > bracket_setup.txt

* the amplifier is parsed out once its operating point is known, because it made each later operating point
* up to thirty times slower; its drains are still read below from that first operating point's plot
alterparam with_amp = 0
reset

* the windings drop the amplifier's drains below the supply
alter @vd1p[dc] = v(xamp.d1p)
alter @vd1n[dc] = v(xamp.d1n)
alter @vd2p[dc] = v(xamp.d2p)
alter @vd2n[dc] = v(xamp.d2n)

* one row a code and driven drain
* sources are switched with alter and only the gate currents kept, because a reset or a plot of every node
* of the extracted core holds another 90 MB
let supply = v(vbond)
set supply = "$&supply"
save vg1p#branch vg1n#branch vg2p#branch vg2n#branch
setplot new
set table = $curplot
let code = vector(32)
let stage = vector(32)
let side = vector(32)
let frequency = vector(32)
let igp_re = vector(32)
let igp_im = vector(32)
let ign_re = vector(32)
let ign_im = vector(32)
let supply_v = vector(32)
let drain_v = vector(32)

set row = 0
foreach k 0 1 2 3 4 5 6 7
  alter vcode0 = 0
  alter vcode1 = 0
  alter vcode2 = 0
  if $k % 2 = 1
    alter vcode0 = $supply
  end
  if floor($k/2) % 2 = 1
    alter vcode1 = $supply
  end
  if $k > 3
    alter vcode2 = $supply
  end
  foreach port 1 2 3 4
    alter @vd1p[acmag] = 0
    alter @vd1n[acmag] = 0
    alter @vd2p[acmag] = 0
    alter @vd2n[acmag] = 0
    if $port = 1
      alter @vd1p[acmag] = 1
    end
    if $port = 2
      alter @vd1n[acmag] = 1
    end
    if $port = 3
      alter @vd2p[acmag] = 1
    end
    if $port = 4
      alter @vd2n[acmag] = 1
    end
    ac lin 1 24.125G 24.125G
    let drain = @vd1p[dc]
    if $port = 2
      let drain = @vd1n[dc]
    end
    if $port = 3
      let drain = @vd2p[dc]
    end
    if $port = 4
      let drain = @vd2n[dc]
    end
    if $port < 3
      let gp = i(vg1p)
      let gn = i(vg1n)
    else
      let gp = i(vg2p)
      let gn = i(vg2n)
    end
    let {$table}.code[$row] = $k
    let {$table}.stage[$row] = floor(($port + 1)/2)
    let {$table}.side[$row] = 2*($port - 2*floor($port/2)) - 1
    let {$table}.frequency[$row] = real(frequency)
    let {$table}.igp_re[$row] = real(gp)
    let {$table}.igp_im[$row] = imag(gp)
    let {$table}.ign_re[$row] = real(gn)
    let {$table}.ign_im[$row] = imag(gn)
    let {$table}.supply_v[$row] = $supply
    let {$table}.drain_v[$row] = drain
    let next = $row + 1
    set row = "$&next"
  end
end

setplot $table
wrdata bracket.dat stage side frequency igp_re igp_im ign_re ign_im supply_v drain_v
.endc

.end
