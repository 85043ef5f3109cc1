* transformer geometries and instances, written for the geometry tests

* input: every name the filament sum needs
.param tin_turns_p=2 tin_outer_p=160 tin_width_p=12 tin_space_p=4
+ tin_turns_s=1 tin_outer_s=150 tin_width_s=6.5 tin_space_s=3 tin_stacked=1
+ tin_gap=12 tin_lead_p=25 tin_lead_s=35

* interstage: no gap
.param tmid_turns_p=1 tmid_outer_p=200 tmid_width_p=10 tmid_space_p=3
+ tmid_turns_s=1 tmid_outer_s=174 tmid_width_s=14 tmid_space_s=3 tmid_stacked=0
+ tmid_lead_p=30 tmid_lead_s=30

xtin a b c d e f unavar_xfmr
+ turns_p={tin_turns_p} outer_p={tin_outer_p} width_p={tin_width_p} space_p={tin_space_p}
+ turns_s={tin_turns_s} outer_s={tin_outer_s} width_s={tin_width_s} space_s={tin_space_s} stacked={tin_stacked}
+ gap={tin_gap} lead_p={tin_lead_p} lead_s={tin_lead_s} q=10

xtmid a b c d e f unavar_xfmr turns_p={tmid_turns_p} outer_p={tmid_outer_p} width_p={tmid_gap}
