.include unavar_core.sp

.subckt unavar inp inn outp outn vdd vss code0 code1 code2

* the six inductances were fixed on the extracted core at code 3, by a search that kept the in-band s11 of
* six corner points below -12 dB, the nf at ss, 125 c, 1.08 v near 5.2 dB and k at code 0 near 2 while raising s21

* input transformer, port centre tap grounded
* 272 pH to 859 pH steps the 100 ohm source up to the first gates and resonates them across the band
xtin inp inn vss g1p g1n vg1 unavar_xfmr lp=272p ls=859p k=0.7

* interstage transformer
* both windings resonate their own side, the first drains and the second gates, across the band
xtmid d1p d1n vdd g2p g2n vg2 unavar_xfmr lp=3342p ls=1956p k=0.7

* output transformer, port centre tap grounded
* 1119 pH resonates the second drains and 266 pH brings the 100 ohm load to them
xtout d2p d2n vdd outp outn vss unavar_xfmr lp=1119p ls=266p k=0.7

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
