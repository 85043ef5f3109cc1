unavar xfmr_inductance: differential inductance of each drawn transformer winding at 24.125 GHz

* one copy of each transformer for each winding, driven by a floating 1 A between its ends
* the centre taps and the other winding are left open, as the field solutions' impedance matrix leaves
* them, and held only by 1 gohm for the operating point

* input
xin_p in_p1 in_p2 in_p_pct in_p_s1 in_p_s2 in_p_sct unavar_xfmr_in
iin_p in_p2 in_p1 dc 0 ac 1
rin_p1 in_p1 0 1g
rin_p_pct in_p_pct 0 1g
rin_p_s1 in_p_s1 0 1g
rin_p_s2 in_p_s2 0 1g
rin_p_sct in_p_sct 0 1g

xin_s in_s_p1 in_s_p2 in_s_pct in_s1 in_s2 in_s_sct unavar_xfmr_in
iin_s in_s2 in_s1 dc 0 ac 1
rin_s1 in_s1 0 1g
rin_s_sct in_s_sct 0 1g
rin_s_p1 in_s_p1 0 1g
rin_s_p2 in_s_p2 0 1g
rin_s_pct in_s_pct 0 1g

* interstage
xmid_p mid_p1 mid_p2 mid_p_pct mid_p_s1 mid_p_s2 mid_p_sct unavar_xfmr_mid
imid_p mid_p2 mid_p1 dc 0 ac 1
rmid_p1 mid_p1 0 1g
rmid_p_pct mid_p_pct 0 1g
rmid_p_s1 mid_p_s1 0 1g
rmid_p_s2 mid_p_s2 0 1g
rmid_p_sct mid_p_sct 0 1g

xmid_s mid_s_p1 mid_s_p2 mid_s_pct mid_s1 mid_s2 mid_s_sct unavar_xfmr_mid
imid_s mid_s2 mid_s1 dc 0 ac 1
rmid_s1 mid_s1 0 1g
rmid_s_sct mid_s_sct 0 1g
rmid_s_p1 mid_s_p1 0 1g
rmid_s_p2 mid_s_p2 0 1g
rmid_s_pct mid_s_pct 0 1g

* output
xout_p out_p1 out_p2 out_p_pct out_p_s1 out_p_s2 out_p_sct unavar_xfmr_out
iout_p out_p2 out_p1 dc 0 ac 1
rout_p1 out_p1 0 1g
rout_p_pct out_p_pct 0 1g
rout_p_s1 out_p_s1 0 1g
rout_p_s2 out_p_s2 0 1g
rout_p_sct out_p_sct 0 1g

xout_s out_s_p1 out_s_p2 out_s_pct out_s1 out_s2 out_s_sct unavar_xfmr_out
iout_s out_s2 out_s1 dc 0 ac 1
rout_s1 out_s1 0 1g
rout_s_sct out_s_sct 0 1g
rout_s_p1 out_s_p1 0 1g
rout_s_p2 out_s_p2 0 1g
rout_s_pct out_s_pct 0 1g

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

ac lin 3 24G 24.25G
let z_in_p = v(in_p1) - v(in_p2)
let z_in_s = v(in_s1) - v(in_s2)
let z_mid_p = v(mid_p1) - v(mid_p2)
let z_mid_s = v(mid_s1) - v(mid_s2)
let z_out_p = v(out_p1) - v(out_p2)
let z_out_s = v(out_s1) - v(out_s2)
wrdata xfmr_inductance.dat z_in_p z_in_s z_mid_p z_mid_s z_out_p z_out_s
.endc
.end
