unavar control ladder testbench
.include $ROOT/spice/unavar_core.sp

.param code = 0

vsupply vdd 0 {vdd}

* the ladder on its own supply branch, so its current can be read
vladder vdd vdd_ladder 0

* bias from the real reference, so every corner sees its own reference current and gate bias
xref vdd 0 ib1 ib2 iladder unavar_bias_ref
xladder vdd_ladder 0 iladder code0 code1 code2 vctrl unavar_ctrl_ladder

* code pins through 1 kohm, each code's bits for the operating points
* in the transient the code steps 0, 7, 0, 4, 3, 7 at 10, 210, 410, 610 and 810 ns
vcode0 drive0 0 dc {vdd*(code - 2*floor(code/2))} pwl(0 0 10n 0 11n {vdd} 210n {vdd} 211n 0 610n 0 611n {vdd})
vcode1 drive1 0 dc {vdd*(floor(code/2) - 2*floor(code/4))} pwl(0 0 10n 0 11n {vdd} 210n {vdd} 211n 0 610n 0 611n {vdd})
vcode2 drive2 0 dc {vdd*floor(code/4)} pwl(0 0 10n 0 11n {vdd} 210n {vdd} 211n 0 410n 0 411n {vdd} 610n {vdd} 611n 0 810n 0 811n {vdd})
rcode0 drive0 code0 1k
rcode1 drive1 code1 1k
rcode2 drive2 code2 1k

* the core with its gates on their own centre taps and its drains at the supply
xcore vg1 vg1 vdd vdd vg2 vg2 vdd vdd vg1 vg2 ib1 ib2 vctrl 0 unavar_core

.control
set num_threads=1

* every code at its operating point
set worst = 0
foreach k 0 1 2 3 4 5 6 7
  alterparam code = $k
  reset
  op
  if $k = 0
    let tap = 0
  else
    let tap = v(xladder.tap{$k})
  end
  let error = abs(v(vctrl) - tap)
  foreach node xcore.xstage1_ctlp xcore.xstage1_ctln xcore.xstage2_ctlp xcore.xstage2_ctln
    let far = abs(v($node) - tap)
    if far gt error
      let error = far
    end
  end
  if error gt $worst
    set worst = "$&error"
  end
  echo "tap{$k}_v = $&tap"
  set final{$k} = "$&v(xcore.xstage1_ctlp)"
end

* headroom and current at the last code
let vctrl_error_mv = 1000*$worst
let tap7_vg_mv = 1000*(v(xladder.tap7) - v(vg1))
let ladder_ua = 1e6*i(vladder)
let iladder_ua = 1e6*@n.xladder.xmn_in.nsg13_lv_nmos[ids]
let follower_ua = 1e6*@n.xladder.xmn_follower.nsg13_lv_nmos[ids]
let iladder_headroom_mv = 1000*(v(vdd) - v(iladder))

* copy errors against the input, from which the saturation of each copy can be judged
let sink_copy_pct = 100*(2*@n.xladder.xmn_sink.nsg13_lv_nmos[ids]/@n.xladder.xmn_in.nsg13_lv_nmos[ids] - 1)
let top_copy_pct = 100*(8*@n.xladder.xmp_top.nsg13_lv_pmos[ids]/@n.xladder.xmn_in.nsg13_lv_nmos[ids] - 1)
let replica_copy_pct = 100*(0.5*@n.xladder.xmp_replica.nsg13_lv_pmos[ids]/@n.xladder.xmn_in.nsg13_lv_nmos[ids] - 1)
echo "vctrl_error_mv = $&vctrl_error_mv"
echo "tap7_vg_mv = $&tap7_vg_mv"
echo "ladder_ua = $&ladder_ua"
echo "iladder_ua = $&iladder_ua"
echo "follower_ua = $&follower_ua"
echo "iladder_headroom_mv = $&iladder_headroom_mv"
echo "sink_copy_pct = $&sink_copy_pct"
echo "top_copy_pct = $&top_copy_pct"
echo "replica_copy_pct = $&replica_copy_pct"

* code steps, each settled to 1 mV of its operating point
alterparam code = 0
reset
save v(xcore.xstage1_ctlp)
tran 0.1n 1010n 0 0.2n
set worst_settle = 0
foreach step 1 2 3 4 5
  if $step = 1
    set start = 10n
    set final = $final7
    set name = up7
  end
  if $step = 2
    set start = 210n
    set final = $final0
    set name = down0
  end
  if $step = 3
    set start = 410n
    set final = $final4
    set name = up4
  end
  if $step = 4
    set start = 610n
    set final = $final3
    set name = down3
  end
  if $step = 5
    set start = 810n
    set final = $final7
    set name = up7_from3
  end
  let error = abs(v(xcore.xstage1_ctlp) - $final)
  let inside = (time gt $start) * (time lt $start + 195n)
  let outside = vecmax(time * (error gt 1m) * inside)
  let residual = vecmax(error * (time gt $start + 185n) * (time lt $start + 195n))
  if outside le $start
    echo "ladder: the step to $name never left the 1 mV band"
    quit 1
  end
  if residual ge 1m
    echo "ladder: the step to $name did not settle to 1 mV inside its window"
    quit 1
  end
  let settle_ns = 1e9*(outside - $start)
  echo "settle_{$name}_ns = $&settle_ns"
  if settle_ns gt $worst_settle
    set worst_settle = "$&settle_ns"
  end
end
echo "settle_ns = $worst_settle"
.endc

.end
