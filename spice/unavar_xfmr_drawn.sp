* the three transformers as layout/unavar_xfmr.py draws them, each the lumped model at its geometry in unavar.sp
* the metal1 spine of each is its ground (node 0)

.subckt unavar_xfmr_in p1 p2 pct s1 s2 sct
x1 p1 p2 pct s1 s2 sct unavar_xfmr
+ turns_p={tin_turns_p} outer_p={tin_outer_p} width_p={tin_width_p} space_p={tin_space_p}
+ turns_s={tin_turns_s} outer_s={tin_outer_s} width_s={tin_width_s} space_s={tin_space_s} stacked={tin_stacked}
+ gap={tin_gap} lead_p={tin_lead_p} lead_s={tin_lead_s}
+ ground_l={tin_spine_l} ground_pa={tin_spine_pa} ground_pb={tin_spine_pb} ground_plead={tin_spine_plead} ground_sa={tin_spine_sa} ground_sb={tin_spine_sb} ground_slead={tin_spine_slead}
.ends unavar_xfmr_in

.subckt unavar_xfmr_mid p1 p2 pct s1 s2 sct
x1 p1 p2 pct s1 s2 sct unavar_xfmr
+ turns_p={tmid_turns_p} outer_p={tmid_outer_p} width_p={tmid_width_p} space_p={tmid_space_p}
+ turns_s={tmid_turns_s} outer_s={tmid_outer_s} width_s={tmid_width_s} space_s={tmid_space_s} stacked={tmid_stacked}
+ gap={tmid_gap} lead_p={tmid_lead_p} lead_s={tmid_lead_s}
+ ground_l={tmid_spine_l} ground_pa={tmid_spine_pa} ground_pb={tmid_spine_pb} ground_plead={tmid_spine_plead} ground_sa={tmid_spine_sa} ground_sb={tmid_spine_sb} ground_slead={tmid_spine_slead}
.ends unavar_xfmr_mid

.subckt unavar_xfmr_out p1 p2 pct s1 s2 sct
x1 p1 p2 pct s1 s2 sct unavar_xfmr
+ turns_p={tout_turns_p} outer_p={tout_outer_p} width_p={tout_width_p} space_p={tout_space_p}
+ turns_s={tout_turns_s} outer_s={tout_outer_s} width_s={tout_width_s} space_s={tout_space_s} stacked={tout_stacked}
+ gap={tout_gap} lead_p={tout_lead_p} lead_s={tout_lead_s}
+ ground_l={tout_spine_l} ground_pa={tout_spine_pa} ground_pb={tout_spine_pb} ground_plead={tout_spine_plead} ground_sa={tout_spine_sa} ground_sb={tout_spine_sb} ground_slead={tout_spine_slead}
.ends unavar_xfmr_out
