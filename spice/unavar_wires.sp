.subckt unavar_wires g1p g1n d1p d1n g2p g2n d2p d2n vss

* estimated core wiring on the rf ports
* top-metal runs of about 30 um from each device row to its transformer landing
cg1p g1p vss 6f
cg1n g1n vss 6f
cd1p d1p vss 8f
cd1n d1n vss 8f
cg2p g2p vss 6f
cg2n g2n vss 6f
cd2p d2p vss 8f
cd2n d2n vss 8f

* crossovers of the neutralization wiring
cx1p g1p d1n 1f
cx1n g1n d1p 1f
cx2p g2p d2n 1f
cx2n g2n d2p 1f

.ends unavar_wires
