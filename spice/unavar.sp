.include unavar_core.sp

* transformer geometries, sizes in um, global so that the winding deck draws the same windings
* each winding has its ends at the bottom across the gap and a centre-tap lead at the top
* the outlines were sized on the model that the field solutions hold (make em), so that each winding keeps
* about the inductance that the amplifier is tuned to, and the input's outline then for the in-band s11 at
* both bounds of the device wiring capacitance (pre_layout 0 and 1) and the noise figure at ss, 125 c, 1.08 v

* input: one turn of topmetal2 over one of topmetal1 with the same outline, so the windings run in step
* and couple at about 0.72, which keeps the input loss low for the noise figure
.param tin_turns_p=1 tin_outer_p=165 tin_width_p=16 tin_space_p=3
+ tin_turns_s=1 tin_outer_s=165 tin_width_s=5 tin_space_s=3 tin_stacked=1 tin_gap=10 tin_lead_p=30 tin_lead_s=30

* interstage: one turn each, side by side on topmetal2, loosely coupled so the two tanks stagger
.param tmid_turns_p=1 tmid_outer_p=234 tmid_width_p=11.5 tmid_space_p=3
+ tmid_turns_s=1 tmid_outer_s=205 tmid_width_s=13.5 tmid_space_s=3 tmid_stacked=0 tmid_gap=10 tmid_lead_p=30 tmid_lead_s=30

* output: one turn each, side by side on topmetal2; the drain load is kept low for the swing
.param tout_turns_p=1 tout_outer_p=268 tout_width_p=7 tout_space_p=3
+ tout_turns_s=1 tout_outer_s=248 tout_width_s=11.5 tout_space_s=3 tout_stacked=0 tout_gap=10 tout_lead_p=30 tout_lead_s=30

.subckt unavar inp inn outp outn vdd vss code0 code1 code2

* about 16 fF across the input, with the secondary's tuning, widens the match over both capacitance bounds
xcp inp inn cap_cmim w=3.2u l=3.2u

* input transformer, port centre tap grounded
xtin inp inn vss g1p g1n tap1 unavar_xfmr
+ turns_p={tin_turns_p} outer_p={tin_outer_p} width_p={tin_width_p} space_p={tin_space_p}
+ turns_s={tin_turns_s} outer_s={tin_outer_s} width_s={tin_width_s} space_s={tin_space_s} stacked={tin_stacked}
+ gap={tin_gap} lead_p={tin_lead_p} lead_s={tin_lead_s}

* about 56 fF across the first gates tunes the secondary into the band
xcg1 g1p g1n cap_cmim w=6.05u l=6.05u
* about 2.6 kohm across the first gates lowers the input q, so s11 holds at both capacitance bounds
xrg1 g1p g1n vss rppd w=2u l=20u b=0

* about 56 ohm in each gate centre-tap feed damps the gate common mode, which the centre-tap leads
* and the halves' own coupling tune near 21 GHz; the tap carries no signal current
xrt1 tap1 vg1 vss rppd w=4u l=0.6u b=0

* interstage transformer
xtmid d1p d1n vdd g2p g2n tap2 unavar_xfmr
+ turns_p={tmid_turns_p} outer_p={tmid_outer_p} width_p={tmid_width_p} space_p={tmid_space_p}
+ turns_s={tmid_turns_s} outer_s={tmid_outer_s} width_s={tmid_width_s} space_s={tmid_space_s} stacked={tmid_stacked}
+ gap={tmid_gap} lead_p={tmid_lead_p} lead_s={tmid_lead_s}

* about 470 ohm across the second gates lowers the interstage q, so the band holds at both capacitance bounds
* the 310 ohm first chosen set 16% of the noise at the pessimistic bound
xrg2 g2p g2n vss rppd w=4u l=7u b=0
xrt2 tap2 vg2 vss rppd w=4u l=0.6u b=0

* output transformer, port centre tap grounded
xtout d2p d2n vdd outp outn vss unavar_xfmr
+ turns_p={tout_turns_p} outer_p={tout_outer_p} width_p={tout_width_p} space_p={tout_space_p}
+ turns_s={tout_turns_s} outer_s={tout_outer_s} width_s={tout_width_s} space_s={tout_space_s} stacked={tout_stacked}
+ gap={tout_gap} lead_p={tout_lead_p} lead_s={tout_lead_s}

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
