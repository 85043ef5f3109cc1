.subckt unavar_xfmr p1 p2 pct s1 s2 sct
+ lp=400p ls=400p k=0.7 khalf=0.4 q=12 f0=24.125g cwind=4f cgnd=6f

* each winding is two coupled halves, so a centre tap is a real node
* the halves add up to lp or ls in the differential mode, and the series loss sets q at f0
.param lph={lp/(2*(1+khalf))} lsh={ls/(2*(1+khalf))}
.param rph={2*3.14159265*f0*lph*(1+khalf)/q} rsh={2*3.14159265*f0*lsh*(1+khalf)/q}

* primary
lpa p1 npa {lph}
rpa npa pct {rph}
lpb pct npb {lph}
rpb npb p2 {rph}

* secondary
lsa s1 nsa {lsh}
rsa nsa sct {rsh}
lsb sct nsb {lsh}
rsb nsb s2 {rsh}

* coupling between halves and windings
kpp lpa lpb {khalf}
kss lsa lsb {khalf}
kaa lpa lsa {k}
kbb lpb lsb {k}
kab lpa lsb {k*khalf}
kba lpb lsa {k*khalf}

* inter-winding and ground capacitance
* estimates for stacked top-metal windings of about 100 um across
cw1 p1 s1 {cwind}
cw2 p2 s2 {cwind}
cp1 p1 0 {cgnd}
cp2 p2 0 {cgnd}
cs1 s1 0 {cgnd}
cs2 s2 0 {cgnd}

.ends unavar_xfmr
