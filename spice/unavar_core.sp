.subckt unavar_core g1p g1n d1p d1n g2p g2n d2p d2n vg1 vg2 ib1 ib2 vctrl vss

* gain stages
xstage1 g1p g1n d1p d1n vctrl vss unavar_gain_cell
xstage2 g2p g2n d2p d2n vctrl vss unavar_gain_cell

* damping
* 1 kohm across the first drains, 600 ohm across the second gates and 500 ohm across the second drains
* keep rollett k above 2.5 at every code at the corners swept code by code, where the varactor ranges from 25% under to 30% over cgd
xrdamp1 d1p d1n vss rppd w=1u l=3.6u
xrdamp2 g2p g2n vss rppd w=2u l=4.35u
xrdamp3 d2p d2n vss rppd w=2u l=3.6u

* gate bias
xmirror ib1 ib2 vg1 vg2 vss unavar_bias_mirror

.ends unavar_core
