inductance matrix of a transformer model, a current through each half in turn, written for the geometry tests
.include @XFMR@

* one copy of the transformer for each driven half
xa ap1 ap2 apct as1 as2 asct unavar_xfmr @PARAMS@
xb bp1 bp2 bpct bs1 bs2 bsct unavar_xfmr @PARAMS@
xc cp1 cp2 cpct cs1 cs2 csct unavar_xfmr @PARAMS@
xd dp1 dp2 dpct ds1 ds2 dsct unavar_xfmr @PARAMS@

* a unit current through the driven half, in at p1, pct, s1 and sct
ia apct ap1 dc 0 ac 1
ib bp2 bpct dc 0 ac 1
ic csct cs1 dc 0 ac 1
id ds2 dsct dc 0 ac 1

* dc paths only
rap1 ap1 0 1g
rap2 ap2 0 1g
rapct apct 0 1g
ras1 as1 0 1g
ras2 as2 0 1g
rasct asct 0 1g
rbp1 bp1 0 1g
rbp2 bp2 0 1g
rbpct bpct 0 1g
rbs1 bs1 0 1g
rbs2 bs2 0 1g
rbsct bsct 0 1g
rcp1 cp1 0 1g
rcp2 cp2 0 1g
rcpct cpct 0 1g
rcs1 cs1 0 1g
rcs2 cs2 0 1g
rcsct csct 0 1g
rdp1 dp1 0 1g
rdp2 dp2 0 1g
rdpct dpct 0 1g
rds1 ds1 0 1g
rds2 ds2 0 1g
rdsct dsct 0 1g

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* ac lin 2 writes one point only, so three points give the two low frequencies
ac lin 3 20meg 200meg
let z11 = v(ap1) - v(apct)
let z12 = v(apct) - v(ap2)
let z13 = v(as1) - v(asct)
let z14 = v(asct) - v(as2)
let z21 = v(bp1) - v(bpct)
let z22 = v(bpct) - v(bp2)
let z23 = v(bs1) - v(bsct)
let z24 = v(bsct) - v(bs2)
let z31 = v(cp1) - v(cpct)
let z32 = v(cpct) - v(cp2)
let z33 = v(cs1) - v(csct)
let z34 = v(csct) - v(cs2)
let z41 = v(dp1) - v(dpct)
let z42 = v(dpct) - v(dp2)
let z43 = v(ds1) - v(dsct)
let z44 = v(dsct) - v(ds2)
wrdata halves.dat z11 z12 z13 z14 z21 z22 z23 z24 z31 z32 z33 z34 z41 z42 z43 z44
.endc
.end
