.include unavar_core.sp

* transformer geometries, sizes in um, global so that the winding deck draws the same windings
* a search on the extracted core at both bounds of the device wiring capacitance (pre_layout 0 and 1)
* at five corner points centred the s21 peaks of the two bounds on 24.125 ghz and kept the in-band s11
* below -9 db, the second drains' swing at -22 dbm within the thin-oxide limit and every winding's
* self-resonance alone above 40 ghz

* input: two turns of topmetal2 over one of topmetal1, stepping the 100 ohm source down to the first gates
.param tin_turns_p=2 tin_outer_p=170 tin_width_p=15 tin_space_p=3
+ tin_turns_s=1 tin_outer_s=170 tin_width_s=5.5 tin_space_s=3 tin_stacked=1

* interstage: one turn each, side by side on topmetal2, loosely coupled so the two tanks stagger
.param tmid_turns_p=1 tmid_outer_p=207 tmid_width_p=11.5 tmid_space_p=3
+ tmid_turns_s=1 tmid_outer_s=178 tmid_width_s=15.5 tmid_space_s=3 tmid_stacked=0

* output: one turn each, side by side on topmetal2; the drain load is kept low for the swing
.param tout_turns_p=1 tout_outer_p=243 tout_width_p=7 tout_space_p=3
+ tout_turns_s=1 tout_outer_s=223 tout_width_s=13.5 tout_space_s=3 tout_stacked=0

.subckt unavar inp inn outp outn vdd vss code0 code1 code2

* input transformer, port centre tap grounded
xtin inp inn vss g1p g1n vg1 unavar_xfmr
+ turns_p={tin_turns_p} outer_p={tin_outer_p} width_p={tin_width_p} space_p={tin_space_p}
+ turns_s={tin_turns_s} outer_s={tin_outer_s} width_s={tin_width_s} space_s={tin_space_s} stacked={tin_stacked}

* about 58 fF across the first gates tunes the 470 pH secondary into the band
xcg1 g1p g1n cap_cmim w=6.2u l=6.2u

* interstage transformer
xtmid d1p d1n vdd g2p g2n vg2 unavar_xfmr
+ turns_p={tmid_turns_p} outer_p={tmid_outer_p} width_p={tmid_width_p} space_p={tmid_space_p}
+ turns_s={tmid_turns_s} outer_s={tmid_outer_s} width_s={tmid_width_s} space_s={tmid_space_s} stacked={tmid_stacked}

* about 310 ohm across the second gates lowers the interstage q, so the band holds at both capacitance bounds
xrg2 g2p g2n vss rppd w=4u l=4.5u b=0

* output transformer, port centre tap grounded
xtout d2p d2n vdd outp outn vss unavar_xfmr
+ turns_p={tout_turns_p} outer_p={tout_outer_p} width_p={tout_width_p} space_p={tout_space_p}
+ turns_s={tout_turns_s} outer_s={tout_outer_s} width_s={tout_width_s} space_s={tout_space_s} stacked={tout_stacked}

* core
xcore g1p g1n d1p d1n g2p g2n d2p d2n vg1 vg2 ib1 ib2 vctrl vss unavar_core

* bias and control
xref vdd vss ib1 ib2 iladder unavar_bias_ref
xladder vdd vss iladder code0 code1 code2 vctrl unavar_ctrl_ladder

* supply decoupling, 20 pF in four plates
* an ac ground for the drain centre taps, resonating with the 1 nH bond wire near 1.1 GHz, far below the band
xcd1 vdd vss cap_cmim w=58u l=58u
xcd2 vdd vss cap_cmim w=58u l=58u
xcd3 vdd vss cap_cmim w=58u l=58u
xcd4 vdd vss cap_cmim w=58u l=58u

.ends unavar
