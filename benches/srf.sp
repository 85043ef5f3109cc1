unavar srf: self-resonance of each transformer winding driven alone
.include $ROOT/spice/unavar.sp

* one copy of the transformer for each winding, driven by a floating 1 A between its ends
* the centre taps and the other winding float, held only by 1 gohm for the operating point
* the geometry defaults to zero, so a parameter left out makes no winding and stops the run
.subckt srf_windings p1 p2 s1 s2
+ turns_p=0 outer_p=0 width_p=0 space_p=0 turns_s=0 outer_s=0 width_s=0 space_s=0 stacked=0 gap=0 lead_p=0 lead_s=0
+ trim_p=1 trim_s=1 trim_k=1 trim_r_p=1 trim_r_s=1
xprimary p1 p2 pct open_s1 open_s2 open_sct unavar_xfmr
+ turns_p={turns_p} outer_p={outer_p} width_p={width_p} space_p={space_p}
+ turns_s={turns_s} outer_s={outer_s} width_s={width_s} space_s={space_s} stacked={stacked}
+ gap={gap} lead_p={lead_p} lead_s={lead_s}
+ trim_p={trim_p} trim_s={trim_s} trim_k={trim_k} trim_r_p={trim_r_p} trim_r_s={trim_r_s}
iprimary p2 p1 dc 0 ac 1
rpct pct 0 1g
ropen_sct open_sct 0 1g

xsecondary open_p1 open_p2 open_pct s1 s2 sct unavar_xfmr
+ turns_p={turns_p} outer_p={outer_p} width_p={width_p} space_p={space_p}
+ turns_s={turns_s} outer_s={outer_s} width_s={width_s} space_s={space_s} stacked={stacked}
+ gap={gap} lead_p={lead_p} lead_s={lead_s}
+ trim_p={trim_p} trim_s={trim_s} trim_k={trim_k} trim_r_p={trim_r_p} trim_r_s={trim_r_s}
isecondary s2 s1 dc 0 ac 1
rsct sct 0 1g
ropen_pct open_pct 0 1g
.ends srf_windings

* the three transformers at the amplifier's geometry
xtin tin_p1 tin_p2 tin_s1 tin_s2 srf_windings
+ turns_p={tin_turns_p} outer_p={tin_outer_p} width_p={tin_width_p} space_p={tin_space_p}
+ turns_s={tin_turns_s} outer_s={tin_outer_s} width_s={tin_width_s} space_s={tin_space_s} stacked={tin_stacked}
+ gap={tin_gap} lead_p={tin_lead_p} lead_s={tin_lead_s}
+ trim_p={tin_trim_p} trim_s={tin_trim_s} trim_k={tin_trim_k} trim_r_p={tin_trim_r_p} trim_r_s={tin_trim_r_s}
xtmid tmid_p1 tmid_p2 tmid_s1 tmid_s2 srf_windings
+ turns_p={tmid_turns_p} outer_p={tmid_outer_p} width_p={tmid_width_p} space_p={tmid_space_p}
+ turns_s={tmid_turns_s} outer_s={tmid_outer_s} width_s={tmid_width_s} space_s={tmid_space_s} stacked={tmid_stacked}
+ gap={tmid_gap} lead_p={tmid_lead_p} lead_s={tmid_lead_s}
+ trim_p={tmid_trim_p} trim_s={tmid_trim_s} trim_k={tmid_trim_k} trim_r_p={tmid_trim_r_p} trim_r_s={tmid_trim_r_s}
xtout tout_p1 tout_p2 tout_s1 tout_s2 srf_windings
+ turns_p={tout_turns_p} outer_p={tout_outer_p} width_p={tout_width_p} space_p={tout_space_p}
+ turns_s={tout_turns_s} outer_s={tout_outer_s} width_s={tout_width_s} space_s={tout_space_s} stacked={tout_stacked}
+ gap={tout_gap} lead_p={tout_lead_p} lead_s={tout_lead_s}
+ trim_p={tout_trim_p} trim_s={tout_trim_s} trim_k={tout_trim_k} trim_r_p={tout_trim_r_p} trim_r_s={tout_trim_r_s}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

ac lin 5981 1G 300G
let z_tin_p = v(tin_p1) - v(tin_p2)
let z_tin_s = v(tin_s1) - v(tin_s2)
let z_tmid_p = v(tmid_p1) - v(tmid_p2)
let z_tmid_s = v(tmid_s1) - v(tmid_s2)
let z_tout_p = v(tout_p1) - v(tout_p2)
let z_tout_s = v(tout_s1) - v(tout_s2)
wrdata srf.dat z_tin_p z_tin_s z_tmid_p z_tmid_s z_tout_p z_tout_s
.endc
.end
