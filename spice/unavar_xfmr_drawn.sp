* the three transformers as layout/unavar_xfmr.py draws them, each the lumped model at its geometry in unavar.sp
* the metal1 spine of each is its ground (node 0)

.subckt unavar_xfmr_in p1 p2 pct s1 s2 sct
x1 p1 p2 pct s1 s2 sct unavar_xfmr
+ turns_p={tin_turns_p} outer_p={tin_outer_p} width_p={tin_width_p} space_p={tin_space_p}
+ turns_s={tin_turns_s} outer_s={tin_outer_s} width_s={tin_width_s} space_s={tin_space_s} stacked={tin_stacked}
+ gap={tin_gap} lead_p={tin_lead_p} lead_s={tin_lead_s}
+ trim_p={tin_trim_p} trim_s={tin_trim_s} trim_k={tin_trim_k} trim_r_p={tin_trim_r_p} trim_r_s={tin_trim_r_s}
+ ground_lp={tin_spine_lp} ground_ls={tin_spine_ls} ground_m={tin_spine_m} ground_p_pa={tin_spine_p_pa} ground_p_pb={tin_spine_p_pb} ground_p_plead={tin_spine_p_plead} ground_p_sa={tin_spine_p_sa}
+ ground_p_sb={tin_spine_p_sb} ground_p_slead={tin_spine_p_slead} ground_s_pa={tin_spine_s_pa} ground_s_pb={tin_spine_s_pb} ground_s_plead={tin_spine_s_plead} ground_s_sa={tin_spine_s_sa} ground_s_sb={tin_spine_s_sb} ground_s_slead={tin_spine_s_slead}
.ends unavar_xfmr_in

.subckt unavar_xfmr_mid p1 p2 pct s1 s2 sct
x1 p1 p2 pct s1 s2 sct unavar_xfmr
+ turns_p={tmid_turns_p} outer_p={tmid_outer_p} width_p={tmid_width_p} space_p={tmid_space_p}
+ turns_s={tmid_turns_s} outer_s={tmid_outer_s} width_s={tmid_width_s} space_s={tmid_space_s} stacked={tmid_stacked}
+ gap={tmid_gap} lead_p={tmid_lead_p} lead_s={tmid_lead_s}
+ trim_p={tmid_trim_p} trim_s={tmid_trim_s} trim_k={tmid_trim_k} trim_r_p={tmid_trim_r_p} trim_r_s={tmid_trim_r_s}
+ ground_lp={tmid_spine_lp} ground_ls={tmid_spine_ls} ground_m={tmid_spine_m} ground_p_pa={tmid_spine_p_pa} ground_p_pb={tmid_spine_p_pb} ground_p_plead={tmid_spine_p_plead} ground_p_sa={tmid_spine_p_sa}
+ ground_p_sb={tmid_spine_p_sb} ground_p_slead={tmid_spine_p_slead} ground_s_pa={tmid_spine_s_pa} ground_s_pb={tmid_spine_s_pb} ground_s_plead={tmid_spine_s_plead} ground_s_sa={tmid_spine_s_sa} ground_s_sb={tmid_spine_s_sb} ground_s_slead={tmid_spine_s_slead}
.ends unavar_xfmr_mid

.subckt unavar_xfmr_out p1 p2 pct s1 s2 sct
x1 p1 p2 pct s1 s2 sct unavar_xfmr
+ turns_p={tout_turns_p} outer_p={tout_outer_p} width_p={tout_width_p} space_p={tout_space_p}
+ turns_s={tout_turns_s} outer_s={tout_outer_s} width_s={tout_width_s} space_s={tout_space_s} stacked={tout_stacked}
+ gap={tout_gap} lead_p={tout_lead_p} lead_s={tout_lead_s}
+ trim_p={tout_trim_p} trim_s={tout_trim_s} trim_k={tout_trim_k} trim_r_p={tout_trim_r_p} trim_r_s={tout_trim_r_s}
+ ground_lp={tout_spine_lp} ground_ls={tout_spine_ls} ground_m={tout_spine_m} ground_p_pa={tout_spine_p_pa} ground_p_pb={tout_spine_p_pb} ground_p_plead={tout_spine_p_plead} ground_p_sa={tout_spine_p_sa}
+ ground_p_sb={tout_spine_p_sb} ground_p_slead={tout_spine_p_slead} ground_s_pa={tout_spine_s_pa} ground_s_pb={tout_spine_s_pb} ground_s_plead={tout_spine_s_plead} ground_s_sa={tout_spine_s_sa} ground_s_sb={tout_spine_s_sb} ground_s_slead={tout_spine_s_slead}
.ends unavar_xfmr_out
