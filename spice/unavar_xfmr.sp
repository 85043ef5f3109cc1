.subckt unavar_xfmr p1 p2 pct s1 s2 sct
+ turns_p=1 outer_p=150 width_p=8 space_p=2 turns_s=1 outer_s=150 width_s=8 space_s=2 stacked=1
+ q=12 f0=24.125g secondary=1

* octagonal windings, sizes in um; the primary is on topmetal2, the secondary on topmetal1 under it
* (stacked=1) or on topmetal2 beside it (stacked=0); secondary=0 leaves the primary alone, as a lone inductor

* interconnect stack, from the kit's typical itf: metal bottoms above the substrate and thicknesses
.param eps = {4.1*8.854e-18}
.param height_tm2 = 11.63 thick_tm2 = 3.0
.param height_tm1 = 6.83 thick_tm1 = 2.0
.param gap_tm = {height_tm2 - height_tm1 - thick_tm1}
.param height_s = {stacked ? height_tm1 : height_tm2}
.param thick_s = {stacked ? thick_tm1 : thick_tm2}

* outline of each winding
.param inner_p = {outer_p - 2*turns_p*width_p - 2*(turns_p - 1)*space_p}
.param inner_s = {outer_s - 2*turns_s*width_s - 2*(turns_s - 1)*space_s}
.param mean_p = {(outer_p + inner_p)/2} mean_s = {(outer_s + inner_s)/2}
.param fill_p = {(outer_p - inner_p)/(outer_p + inner_p)} fill_s = {(outer_s - inner_s)/(outer_s + inner_s)}
.param length_p = {turns_p*8*tan(3.14159265/8)*mean_p} length_s = {turns_s*8*tan(3.14159265/8)*mean_s}

* inductance, current-sheet expression for an octagon (Mohan et al., 1999, table 2: 1.07, 2.29, 0, 0.19)
.param lp = {4*3.14159265e-7*turns_p*turns_p*mean_p*1e-6*1.07/2*(ln(2.29/fill_p) + 0.19*fill_p*fill_p)}
.param ls = {4*3.14159265e-7*turns_s*turns_s*mean_s*1e-6*1.07/2*(ln(2.29/fill_s) + 0.19*fill_s*fill_s)}

* coupling of two loops at their mean radii (Maxwell's formula for coaxial circles), each winding's
* cross-section taken as a strip whose geometric mean distance is 0.2235 of its width and thickness
.param radius_p = {mean_p/2} radius_s = {mean_s/2}
.param gmd_p = {0.2235*(turns_p*width_p + (turns_p - 1)*space_p + thick_tm2)}
.param gmd_s = {0.2235*(turns_s*width_s + (turns_s - 1)*space_s + thick_s)}
.param rise = {stacked ? thick_tm2/2 + gap_tm + thick_tm1/2 : 0}
.param apart = {sqrt(pwr(radius_p - radius_s, 2) + rise*rise + gmd_p*gmd_s)}
.param loop_p = {radius_p*(ln(8*radius_p/gmd_p) - 2)} loop_s = {radius_s*(ln(8*radius_s/gmd_s) - 2)}
.param loop_ps = {sqrt(radius_p*radius_s)*(ln(8*sqrt(radius_p*radius_s)/apart) - 2)}
.param k = {secondary ? loop_ps/sqrt(loop_p*loop_s) : 1e-6}

* capacitance of a trace to the substrate per um (Sakurai and Tamaru, 1983), and of neighbours
* side by side on the same metal, edge to edge across the space
.param unit_p = {eps*(1.15*width_p/height_tm2 + 2.80*pwr(thick_tm2/height_tm2, 0.222))}
.param unit_s = {eps*(1.15*width_s/height_s + 2.80*pwr(thick_s/height_s, 0.222))}
.param side_p = {eps*(0.03*width_p/height_tm2 + 0.83*thick_tm2/height_tm2 - 0.07*pwr(thick_tm2/height_tm2, 0.222))*pwr(height_tm2/space_p, 1.34)}
.param side_s = {eps*(0.03*width_s/height_s + 0.83*thick_s/height_s - 0.07*pwr(thick_s/height_s, 0.222))*pwr(height_s/space_s, 1.34)}
.param csub_p = {unit_p*length_p} csub_s = {secondary ? unit_s*length_s : 1e-21}

* adjacent turns differ by 1/n of the winding's voltage along (n-1)/n of its length
.param cturn_p = {side_p*length_p*(turns_p - 1)/turns_p/(turns_p*turns_p)}
.param cturn_s = {side_s*length_s*(turns_s - 1)/turns_s/(turns_s*turns_s)}

* between the windings: topmetal2 over topmetal1 across the oxide, or edge to edge on topmetal2
.param overlap = {min(length_p, length_s)}
.param narrow = {min(width_p, width_s)}
.param space_ps = {max(abs(radius_p - radius_s) - (width_p + width_s)/2, 1.0)}
.param cwind = {!secondary ? 1e-21 : stacked ? eps*(1.15*narrow/gap_tm + 2.80*pwr(thick_tm2/gap_tm, 0.222))*overlap :
+ eps*(0.03*narrow/height_tm2 + 0.83*thick_tm2/height_tm2 - 0.07*pwr(thick_tm2/height_tm2, 0.222))*pwr(height_tm2/space_ps, 1.34)*overlap}

* each winding is two coupled halves, so a centre tap is a real node
* the halves add up to lp or ls in the differential mode, and the series loss sets q at f0
.param khalf = 0.4
.param lph = {lp/(2*(1 + khalf))} lsh = {ls/(2*(1 + khalf))}
.param rph = {2*3.14159265*f0*lph*(1 + khalf)/q} rsh = {2*3.14159265*f0*lsh*(1 + khalf)/q}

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

* distributed capacitance as three lumps, weighted 1/6, 2/3, 1/6 along the winding (simpson's rule),
* which stores the energy of a voltage that runs linearly from end to end
cp1 p1 0 {csub_p/6}
cpct pct 0 {2*csub_p/3}
cp2 p2 0 {csub_p/6}
cs1 s1 0 {csub_s/6}
csct sct 0 {2*csub_s/3}
cs2 s2 0 {csub_s/6}
cturnp p1 p2 {max(cturn_p, 1e-18)}
cturns s1 s2 {max(cturn_s, 1e-18)}
cw1 p1 s1 {cwind/6}
cwct pct sct {2*cwind/3}
cw2 p2 s2 {cwind/6}

.ends unavar_xfmr
