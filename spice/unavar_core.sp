.subckt unavar_core g1p g1n d1p d1n g2p g2n d2p d2n vg1 vg2 ib1 ib2 vctrl vss

* gain stages
xstage1 g1p g1n d1p d1n vctrl vss unavar_gain_cell
xstage2 g2p g2n d2p d2n vctrl vss unavar_gain_cell

* gate bias
xmirror ib1 ib2 vg1 vg2 vss unavar_bias_mirror

.ends unavar_core
