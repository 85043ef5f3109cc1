unavar control ladder testbench

.param ibench = 50u
.param code = 0

vsupply vdd 0 {vdd}
iladder vdd iladder {ibench}

* code pins through 1 kohm, stepped 0 to 7 at 10 ns and back at 410 ns in the transient
vcode0 drive0 0 dc {vdd*(code - 2*floor(code/2))} pwl(0 0 10n 0 11n {vdd} 410n {vdd} 411n 0)
vcode1 drive1 0 dc {vdd*(floor(code/2) - 2*floor(code/4))} pwl(0 0 10n 0 11n {vdd} 410n {vdd} 411n 0)
vcode2 drive2 0 dc {vdd*floor(code/4)} pwl(0 0 10n 0 11n {vdd} 410n {vdd} 411n 0)
rcode0 drive0 code0 1k
rcode1 drive1 code1 1k
rcode2 drive2 code2 1k

xladder vdd 0 iladder code0 code1 code2 vctrl unavar_ctrl_ladder

* the two gain cells, gates at their bias and drains at the supply
vgate gate 0 0.8
xstage1 gate gate vdd vdd vctrl 0 unavar_gain_cell
xstage2 gate gate vdd vdd vctrl 0 unavar_gain_cell

* gate bias replica of the bias mirror, fed at its own ratio to iladder
ireplica vdd vg {4.4*ibench}
xreplica vg vg 0 0 sg13_lv_nmos w=2u l=0.13u ng=1

.control
set num_threads=1

* every code at three ladder currents, then a code step 0 to 7 and back
foreach current 25u 50u 120u
  if $current = 50u
    set suffix = ""
  else
    set suffix = "_{$current}a"
  end
  alterparam ibench = $current
  delete all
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
    foreach node xstage1.ctlp xstage1.ctln xstage2.ctlp xstage2.ctln
      let far = abs(v($node) - tap)
      if far gt error
        let error = far
      end
    end
    if error gt $worst
      set worst = "$&error"
    end
    echo "tap{$k}_v{$suffix} = $&tap"
    if $k = 0
      set final0 = "$&v(xstage1.ctlp)"
    end
  end
  set final7 = "$&v(xstage1.ctlp)"
  let worst_mv = 1000*$worst
  let replica_mv = 1000*(v(xladder.tap7) - v(vg))
  let headroom_mv = 1000*(v(vdd) - v(iladder))
  let copy_pct = 100*(@n.xladder.xmp_string.nsg13_lv_pmos[ids]/$current - 1)
  echo "vctrl_error_mv{$suffix} = $&worst_mv"
  echo "tap7_replica_mv{$suffix} = $&replica_mv"
  echo "iladder_headroom_mv{$suffix} = $&headroom_mv"
  echo "string_copy_error_pct{$suffix} = $&copy_pct"

  alterparam code = 0
  reset
  save v(xstage1.ctlp)
  tran 0.1n 800n 0 0.2n
  let error_up = abs(v(xstage1.ctlp) - $final7)
  let error_down = abs(v(xstage1.ctlp) - $final0)

  * last sample outside 1 mV in each window, and the error over the last 10 ns of it
  let outside_up = vecmax(time * (error_up gt 1m) * (time gt 10n) * (time lt 405n))
  let outside_down = vecmax(time * (error_down gt 1m) * (time gt 410n) * (time lt 800n))
  let residual_up = vecmax(error_up * (time gt 395n) * (time lt 405n))
  let residual_down = vecmax(error_down * (time gt 790n) * (time lt 800n))
  if outside_up le 10n | outside_down le 410n
    echo "ladder: a code step never left the 1 mV band at $current"
    quit 1
  end
  if residual_up ge 1m | residual_down ge 1m
    echo "ladder: a code step did not settle to 1 mV inside its window at $current"
    quit 1
  end
  let settle_up_ns = 1e9*(outside_up - 10n)
  let settle_down_ns = 1e9*(outside_down - 410n)
  echo "settle_up_ns{$suffix} = $&settle_up_ns"
  echo "settle_down_ns{$suffix} = $&settle_down_ns"
end
.endc

.end
