* coupled halves and leads of known inductance in place of the transformer model, written for the geometry tests
.subckt unavar_xfmr p1 p2 pct s1 s2 sct
+ l_pa=1n l_pb=1n l_pl=1n l_sa=1n l_sb=1n l_sl=1n
+ k_pa_pb=0 k_pa_pl=0 k_pb_pl=0 k_sa_sb=0 k_sa_sl=0 k_sb_sl=0
+ k_pa_sa=0 k_pa_sb=0 k_pb_sa=0 k_pb_sb=0 k_pl_sl=0

* primary
lpa p1 npa {l_pa}
rpa npa tp 2
lpb tp npb {l_pb}
rpb npb p2 2
lpl tp pct {l_pl}

* secondary
lsa s1 nsa {l_sa}
rsa nsa ts 3
lsb ts nsb {l_sb}
rsb nsb s2 3
lsl ts sct {l_sl}

* the model's capacitances to ground
cp1 p1 0 20f
cp2 p2 0 20f
cpct pct 0 20f
cs1 s1 0 20f
cs2 s2 0 20f
csct sct 0 20f

kpapb lpa lpb {k_pa_pb}
kpapl lpa lpl {k_pa_pl}
kpbpl lpb lpl {k_pb_pl}
ksasb lsa lsb {k_sa_sb}
ksasl lsa lsl {k_sa_sl}
ksbsl lsb lsl {k_sb_sl}
kpasa lpa lsa {k_pa_sa}
kpasb lpa lsb {k_pa_sb}
kpbsa lpb lsa {k_pb_sa}
kpbsb lpb lsb {k_pb_sb}
kplsl lpl lsl {k_pl_sl}
.ends unavar_xfmr
