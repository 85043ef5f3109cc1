.subckt unavar_xfmr p1 p2 pct s1 s2 sct
+ turns_p=1 outer_p=150 width_p=8 space_p=2 turns_s=1 outer_s=150 width_s=8 space_s=2 stacked=1
+ gap=10 lead_p=30 lead_s=30 q=12 f0=24.125g secondary=1 terminals=1 stub=10 jog=3
+ ground_lp=0 ground_ls=0 ground_m=0 ground_p_pa=0 ground_p_pb=0 ground_p_plead=0 ground_p_sa=0 ground_p_sb=0
+ ground_p_slead=0 ground_s_pa=0 ground_s_pb=0 ground_s_plead=0 ground_s_sa=0 ground_s_sb=0 ground_s_slead=0
+ loss=0 fit=0.918 oxide=0.806 spread=1.03 crowd_l=0.371 crowd_r=8.66 skin_l=0.0965 skin_r=2.14 edge=2.54 ret=0.852
+ trim_p=1 trim_s=1 trim_k=1 trim_r_p=1 trim_r_s=1

* octagonal windings, sizes in um; the primary is on topmetal2, the secondary on topmetal1 under it
* (stacked=1) or on topmetal2 beside it (stacked=0); secondary=0 leaves the primary alone, as a lone inductor
* both windings have their ends at the bottom across a gap, and a one-turn winding its centre tap at the top,
* with a straight lead of its own width running away from the winding
* a two-turn winding is symmetric, crossing over at the top, and has its centre tap on the inner turn at the bottom
* the ground_ parameters, from flow/em/ground.py, put each centre tap's ground return in series with it, the
* path that its current takes from the tap's decoupling back to the ends; ground_lp=0 leaves an ideal ground
* loss=0 gives each winding the q of 12 at f0 that the specification sets, loss=1 the loss of its own metal

* constants calibrated together on the four field solutions (make em: the kit's 2 nH octagon and the three
* transformers as drawn, 2 to 80 GHz), each beside the physics it scales:
*   fit       every winding inductance, set by the kit's octagon at 2 to 3 GHz
*   ret       the ground returns' filament sums, set by the solutions' rings through the common mode
*   oxide     the trace's capacitance to the silicon
*   spread    the silicon's reach to the surrounding ground
*   crowd_l, crowd_r, skin_l, skin_r   the two sections that follow current crowding and skin depth
*   edge      the capacitance edge to edge between neighbouring traces
* the trim_ parameters hold for one transformer alone, where the shared constants leave its inductances,
* coupling or loss outside the comparison's tolerance; the amplifier's netlist gives each transformer its own

* interconnect stack, from the kit's typical itf: metal bottoms above the substrate and thicknesses
.param eps = {4.1*8.854e-18}
.param mu = {4*3.14159265e-7}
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
.param length_p = {turns_p*8*tan(3.14159265/8)*mean_p - gap} length_s = {turns_s*8*tan(3.14159265/8)*mean_s - gap}

* maxwell's formula for two coaxial filament loops close together, radii a and b in um, h apart
.func loops(a, b, h) {mu*1e-6*sqrt(a*b)*(ln(8*sqrt(a*b)/sqrt(pwr(a - b, 2) + h*h)) - 2)}

* turn radii; a second turn lies one pitch inside the first
.param turn1_p = {(outer_p - width_p)/2} turn2_p = {turn1_p - width_p - space_p}
.param turn1_s = {(outer_s - width_s)/2} turn2_s = {turn1_s - width_s - space_s}
.param radius_p = {mean_p/2} radius_s = {mean_s/2}
.param rise = {stacked ? thick_tm2/2 + gap_tm + thick_s/2 : 0}

* two-turn windings: each turn a loop on the circle of the octagon's area, with the trace's geometric
* mean distance, and the two turns' mutual
.param round = {sqrt(8*tan(3.14159265/8)/3.14159265)}
.param sheet_p = {loops(round*turn1_p, round*turn1_p, 0.2235*(width_p + thick_tm2))
+ + loops(round*turn2_p, round*turn2_p, 0.2235*(width_p + thick_tm2)) + 2*loops(round*turn1_p, round*turn2_p, 0)}
.param sheet_s = {loops(round*turn1_s, round*turn1_s, 0.2235*(width_s + thick_s))
+ + loops(round*turn2_s, round*turn2_s, 0.2235*(width_s + thick_s)) + 2*loops(round*turn1_s, round*turn2_s, 0)}

* one-turn windings: at the band each trace carries the inductive limit's current, which gathers at
* its edges (as 1/sqrt(1 - (2x/w)^2) across a thin strip), so each half of its width is a filament loop
* at that half's current centroid, w/pi out from the centre line, with the half-strip's geometric mean
* distance; each trace's current is shared equally by its halves plus a circulation, out along one half
* and back along the other, which settles where it stores the least energy (the schur complement of the
* circulations' block); the loops lie on the circle with the octagon's area and are cut short by the gap
.param edge_p = {0.2235*(width_p/2 + thick_tm2)} edge_s = {0.2235*(width_s/2 + thick_s)}
.param cut_p = {length_p/(length_p + gap)} cut_s = {length_s/(length_s + gap)}
.param out_p = {round*(turn1_p + width_p/3.14159265)} in_p = {round*(turn1_p - width_p/3.14159265)}
.param out_s = {round*(turn1_s + width_s/3.14159265)} in_s = {round*(turn1_s - width_s/3.14159265)}
.param l_oo_p = {loops(out_p, out_p, edge_p)} l_ii_p = {loops(in_p, in_p, edge_p)} l_oi_p = {loops(out_p, in_p, 0)}
.param l_oo_s = {loops(out_s, out_s, edge_s)} l_ii_s = {loops(in_s, in_s, edge_s)} l_oi_s = {loops(out_s, in_s, 0)}
.param m_oo = {loops(out_p, out_s, rise)} m_oi = {loops(out_p, in_s, rise)}
.param m_io = {loops(in_p, out_s, rise)} m_ii = {loops(in_p, in_s, rise)}
.param even_p = {(l_oo_p + l_ii_p + 2*l_oi_p)/4} even_s = {(l_oo_s + l_ii_s + 2*l_oi_s)/4}
.param even_ps = {(m_oo + m_oi + m_io + m_ii)/4}
.param circ_p = {l_oo_p + l_ii_p - 2*l_oi_p} circ_s = {l_oo_s + l_ii_s - 2*l_oi_s}
.param circ_ps = {m_oo - m_oi - m_io + m_ii}
.param own_p = {(l_oo_p - l_ii_p)/2} own_s = {(l_oo_s - l_ii_s)/2}
.param over_ps = {(m_oo + m_io - m_oi - m_ii)/2} over_sp = {(m_oo + m_oi - m_io - m_ii)/2}
* a lone winding meets no other's circulation
.param one_s = {secondary}
.param det = {circ_p*circ_s - one_s*circ_ps*circ_ps}
.param shut_p = {(own_p*own_p*circ_s - one_s*(2*own_p*over_ps*circ_ps - over_ps*over_ps*circ_p))/det}
.param shut_s = {(over_sp*over_sp*circ_s - 2*over_sp*own_s*circ_ps + own_s*own_s*circ_p)/det}
.param shut_ps = {(own_p*over_sp*circ_s - (own_p*own_s + over_ps*over_sp)*circ_ps + over_ps*own_s*circ_p)/det}
.param lp = {turns_p > 1 ? cut_p*sheet_p : cut_p*(even_p - shut_p)}
.param ls = {!secondary ? 1e-12 : turns_s > 1 ? cut_s*sheet_s : cut_s*(even_s - shut_s)}
.param mps = {secondary ? sqrt(cut_p*cut_s)*(even_ps - shut_ps) : 0}
.param k = {secondary ? mps/sqrt(lp*ls) : 1e-6}

* halves
* neumann's integral between two half circles on opposite sides, radii a and b in um, h apart, in henry:
* the pair's angle difference d is weighted by the length of arc that meets it (d itself from 0 to pi),
* and summed by eight-point gauss-legendre, within 1% of the exact integral for these windings
.func arc(a, b, h, d) {d*a*b*cos(d)/sqrt(pwr(a - b, 2) + 4*a*b*pwr(sin(d/2), 2) + h*h)}
.func opposite(a, b, h) {mu/(2*3.14159265)*1e-6*(0.1590094130*arc(a, b, h, 0.0623765476)
+ + 0.3493153121*arc(a, b, h, 0.3193955504) + 0.4927692470*arc(a, b, h, 0.7452919477)
+ + 0.5697023547*arc(a, b, h, 1.2826578642) + 0.5697023547*arc(a, b, h, 1.8589347894)
+ + 0.4927692470*arc(a, b, h, 2.3963007059) + 0.3493153121*arc(a, b, h, 2.8221971032)
+ + 0.1590094130*arc(a, b, h, 3.0792161060))}
* mutual inductance between a winding's halves, each running from its end to the centre tap
* one turn: the two half circles face each other; two turns: half a is the outer turn's right and the
* inner turn's left, so it also meets half b on the same side, where the loop's mutual is shared
* turns is 1 or 2
.func halves(r1, r2, turns) {opposite(r1, r1, 0)
+ + (turns - 1)*(opposite(r2, r2, 0) + loops(r1, r2, 0) - 2*opposite(r1, r2, 0))}
.param mhalf_p = {halves(turn1_p, turn2_p, turns_p)}
.param mhalf_s = {halves(turn1_s, turn2_s, turns_s)}
.param lph = {lp/2 - mhalf_p} lsh = {ls/2 - mhalf_s}
.param khalf_p = {mhalf_p/lph} khalf_s = {mhalf_s/lsh}

* halves of different windings, for a one-turn secondary: the primary's half a faces its half b
* the windings' whole mutual mps is kept, and only its split between the sides follows the arcs
.param mcross = {opposite(turn1_p, turn1_s, rise)
+ + (turns_p - 1)*(loops(turn2_p, turn1_s, rise)/2 - opposite(turn2_p, turn1_s, rise))}
.param kcross = {secondary ? mcross/sqrt(lph*lsh) : 1e-6}
.param kside = {secondary ? (mps/2 - mcross)/sqrt(lph*lsh) : 1e-6}

* centre-tap leads, partial self-inductance of a straight bar (grover)
.func bar(length, width, thick) {mu/(2*3.14159265)*length*1e-6*(ln(2*length/(width + thick)) + 0.5 + 0.2235*(width + thick)/length)}

* terminal paths as layout/unavar_xfmr.py draws them, from the winding's end to the pin 1 um inside its end:
* stacked, each end drops straight down, the primary's stub beyond the outline and the secondary's twice that;
* side by side, the inner winding's ends pass under the outer one on topmetal1 to just past its outline, and
* the outer one's stubs run on over them
.param path_p = {terminals*(stacked ? width_p/2 + stub - 1 : width_p/2 + 3*jog - 1)}
.param path_s = {terminals*secondary*(stacked ? width_s/2 + 2*stub - 1 : outer_p/2 + jog - turn1_s - 1)}
.param lstub_p = {terminals*bar(max(path_p, 1), width_p, thick_tm2) + 1e-15}
.param lstub_s = {terminals*secondary*bar(max(path_s, 1), width_s, thick_tm1) + 1e-15}

* sheet resistance of the top metals (the kit's typical itf), and each trace's resistance at dc
.param rsheet_tm2 = 0.011 rsheet_tm1 = 0.018
.param rsheet_s = {stacked ? rsheet_tm1 : rsheet_tm2}
.param rdc_p = {trim_r_p*rsheet_tm2*length_p/width_p} rdc_s = {trim_r_s*rsheet_s*length_s/width_s}

* current crowding: at dc the current fills each trace, which adds the inductance of a loop of the trace's
* own geometric mean distance over that of the band's edge currents; the redistribution is a second
* section of the series branch, that inductance across the resistance the crowded current meets
* (the frequency-independent ladder of cao et al., ieee journal of solid-state circuits, 2003)
.param uniform_p = {cut_p*loops(round*turn1_p, round*turn1_p, 0.2235*(width_p + thick_tm2))}
.param uniform_s = {cut_s*loops(round*turn1_s, round*turn1_s, 0.2235*(width_s + thick_s))}
.param lx_p = {crowd_l*max(uniform_p - lp, 1e-15)*(turns_p < 2) + 1e-15}
.param lx_s = {crowd_l*max(uniform_s - ls, 1e-15)*(turns_s < 2)*secondary + 1e-15}
.param rx_p = {crowd_r*rdc_p} rx_s = {crowd_r*rdc_s}

* skin effect: the crowded current's depth in the metal shrinks with frequency, a third section of a share of
* the band's inductance across a resistance in proportion to the trace's own
.param ly_p = {skin_l*lp + 1e-15} ly_s = {skin_l*ls + 1e-15}
.param ry_p = {skin_r*rdc_p} ry_s = {skin_r*rdc_s}

* the specification's loss: more series resistance, so that the differential q at f0 is q
.param w0 = {2*3.14159265*f0}
.func zre(r, l) {r*pwr(w0*l, 2)/(r*r + pwr(w0*l, 2))}
.func zim(r, l) {w0*l*r*r/(r*r + pwr(w0*l, 2))}
.param xp = {fit*trim_p*w0*(lp + 2*lstub_p) + zim(rx_p, fit*trim_p*lx_p) + zim(ry_p, fit*trim_p*ly_p)}
.param xs = {fit*trim_s*w0*(ls + 2*lstub_s) + zim(rx_s, fit*trim_s*lx_s) + zim(ry_s, fit*trim_s*ly_s)}
.param rlossy_p = {rdc_p*(length_p + 2*path_p)/length_p + zre(rx_p, fit*trim_p*lx_p) + zre(ry_p, fit*trim_p*ly_p)}
.param rlossy_s = {rdc_s*(length_s + 2*path_s)/length_s + zre(rx_s, fit*trim_s*lx_s) + zre(ry_s, fit*trim_s*ly_s)}
.param radd_p = {loss ? 0 : max(xp/q - rlossy_p, 0)} radd_s = {loss ? 0 : max(xs/q - rlossy_s, 0)}
.param rp = {rdc_p + radd_p*length_p/(length_p + 2*path_p)} rs = {rdc_s + radd_s*length_s/(length_s + 2*path_s)}
.param rlead_p = {rp*lead_p/length_p} rlead_s = {rs*lead_s/length_s}
.param rstub_p = {max(rp*path_p/length_p, 1e-6)} rstub_s = {max(rs*path_s/length_s, 1e-6)}
.param llead_p = {bar(lead_p, width_p, thick_tm2)}
.param llead_s = {bar(lead_s, width_s, thick_s)}

* a radial lead from distance y0 to y0 + l off the centre of a half circle of radius r: neumann's integral
* over the half circle gives 2*min(1, r/y) at each point y of the lead, so the mutual is mu/4pi times this
.func radial(r, y0, l) {2*(min(y0 + l, r) - min(y0, r)) + 2*r*ln(max(y0 + l, r)/max(y0, r))}

* each lead with the halves of its own winding, the lead's current running away from the tap
* one turn: the lead runs out from the top and meets half a's side; two turns: it runs down from the
* inner turn, through the gap, past half a's outer right and inner left
.param mlead_p = {mu/(4*3.14159265)*1e-6*((2 - turns_p)*radial(turn1_p, turn1_p, lead_p)
+ + (turns_p - 1)*(radial(turn2_p, turn2_p, lead_p) - radial(turn1_p, turn2_p, lead_p)))}
.param mlead_s = {mu/(4*3.14159265)*1e-6*((2 - turns_s)*radial(turn1_s, turn1_s, lead_s)
+ + (turns_s - 1)*(radial(turn2_s, turn2_s, lead_s) - radial(turn1_s, turn2_s, lead_s)))}

* each lead with the other winding's halves, and the two leads, which run side by side from their taps
* (one-turn windings; a two-turn winding's lead runs down, away from the other winding's)
.param mlead_ps = {secondary*(3 - turns_p - turns_s > 0)*mu/(4*3.14159265)*1e-6*radial(turn1_s, turn1_p, lead_p)}
.param mlead_sp = {secondary*(3 - turns_p - turns_s > 0)*mu/(4*3.14159265)*1e-6*radial(turn1_p, turn1_s, lead_s)}
.param lead_start = {max(turn1_p, turn1_s)}
.param lead_both = {max(min(turn1_p + lead_p, turn1_s + lead_s) - lead_start, 1)}
.param lead_apart = {sqrt(pwr(stacked ? rise : thick_tm2/2 + gap_tm + thick_tm1/2, 2) + 0.2235*(width_p + thick_tm2)*0.2235*(width_s + thick_s))}
.func parallel(length, apart) {mu/(2*3.14159265)*length*1e-6*(ln(length/apart + sqrt(1 + pwr(length/apart, 2))) - sqrt(1 + pwr(apart/length, 2)) + apart/length)}
.param mleads = {secondary*(3 - turns_p - turns_s > 0)*parallel(lead_both, lead_apart)}

* terminal paths
lstp1 p1 nstp1 {fit*trim_p*lstub_p}
rstp1 nstp1 wp1 {rstub_p}
lstp2 p2 nstp2 {fit*trim_p*lstub_p}
rstp2 nstp2 wp2 {rstub_p}
lsts1 s1 nsts1 {fit*trim_s*lstub_s}
rsts1 nsts1 ws1 {rstub_s}
lsts2 s2 nsts2 {fit*trim_s*lstub_s}
rsts2 nsts2 ws2 {rstub_s}

* primary
lpa wp1 npa {fit*trim_p*lph}
rpa npa xpa {rp/2}
lxpa xpa ypa {fit*trim_p*lx_p/2}
rxpa xpa ypa {rx_p/2}
lypa ypa tp {fit*trim_p*ly_p/2}
rypa ypa tp {ry_p/2}
lpb tp npb {fit*trim_p*lph}
rpb npb xpb {rp/2}
lxpb xpb ypb {fit*trim_p*lx_p/2}
rxpb xpb ypb {rx_p/2}
lypb ypb wp2 {fit*trim_p*ly_p/2}
rypb ypb wp2 {ry_p/2}
lleadp tp nleadp {fit*trim_p*llead_p}
rleadp nleadp nringp {rlead_p}

* secondary
lsa ws1 nsa {fit*trim_s*lsh}
rsa nsa xsa {rs/2}
lxsa xsa ysa {fit*trim_s*lx_s/2}
rxsa xsa ysa {rx_s/2}
lysa ysa ts {fit*trim_s*ly_s/2}
rysa ysa ts {ry_s/2}
lsb ts nsb {fit*trim_s*lsh}
rsb nsb xsb {rs/2}
lxsb xsb ysb {fit*trim_s*lx_s/2}
rxsb xsb ysb {rx_s/2}
lysb ysb ws2 {fit*trim_s*ly_s/2}
rysb ysb ws2 {ry_s/2}
lleads ts nleads {fit*trim_s*llead_s}
rleads nleads nrings {rlead_s}

* ground returns, one for each tap's current from where it reaches the ground; the two share most of
* their path, so they couple closely, though never fully, because each starts at its own tap
.param ringed = {ground_lp > 0}
.param lring_p = {ringed ? ground_lp : 1e-15} lring_s = {ringed ? ground_ls : 1e-15}
lringp nringp pct {ret*lring_p}
lrings nrings sct {ret*lring_s}

* coupling between halves and windings
kpp lpa lpb {khalf_p}
kss lsa lsb {khalf_s}
kaa lpa lsa {trim_k*kside}
kbb lpb lsb {trim_k*kside}
kab lpa lsb {trim_k*kcross}
kba lpb lsa {trim_k*kcross}
kleadpa lleadp lpa {mlead_p/sqrt(llead_p*lph)}
kleadpb lleadp lpb {-mlead_p/sqrt(llead_p*lph)}
kleadsa lleads lsa {mlead_s/sqrt(llead_s*lsh)}
kleadsb lleads lsb {-mlead_s/sqrt(llead_s*lsh)}
kleadpsa lleadp lsa {max(mlead_ps, 1e-21)/sqrt(llead_p*lsh)}
kleadpsb lleadp lsb {-max(mlead_ps, 1e-21)/sqrt(llead_p*lsh)}
kleadspa lleads lpa {max(mlead_sp, 1e-21)/sqrt(llead_s*lph)}
kleadspb lleads lpb {-max(mlead_sp, 1e-21)/sqrt(llead_s*lph)}
kleads lleadp lleads {max(mleads, 1e-21)/sqrt(llead_p*llead_s)}
kring lringp lrings {ringed ? ground_m/sqrt(ground_lp*ground_ls) : 1e-6}
.func ringk(m, l, lr) {ringed ? m/sqrt(lr*l) : 1e-9}
kringppa lringp lpa {ringk(ground_p_pa, lph, ground_lp)}
kringppb lringp lpb {ringk(ground_p_pb, lph, ground_lp)}
kringplp lringp lleadp {ringk(ground_p_plead, llead_p, ground_lp)}
kringpsa lringp lsa {ringk(ground_p_sa, lsh, ground_lp)}
kringpsb lringp lsb {ringk(ground_p_sb, lsh, ground_lp)}
kringpls lringp lleads {ringk(ground_p_slead, llead_s, ground_lp)}
kringspa lrings lpa {ringk(ground_s_pa, lph, ground_ls)}
kringspb lrings lpb {ringk(ground_s_pb, lph, ground_ls)}
kringslp lrings lleadp {ringk(ground_s_plead, llead_p, ground_ls)}
kringssa lrings lsa {ringk(ground_s_sa, lsh, ground_ls)}
kringssb lrings lsb {ringk(ground_s_sb, lsh, ground_ls)}
kringsls lrings lleads {ringk(ground_s_slead, llead_s, ground_ls)}

* capacitance of a trace to the substrate per um (Sakurai and Tamaru, 1983), and of neighbours
* side by side on the same metal, edge to edge across the space
.param unit_p = {eps*(1.15*width_p/height_tm2 + 2.80*pwr(thick_tm2/height_tm2, 0.222))}
.param unit_s = {eps*(1.15*width_s/height_s + 2.80*pwr(thick_s/height_s, 0.222))}
.param side_p = {edge*eps*(0.03*width_p/height_tm2 + 0.83*thick_tm2/height_tm2 - 0.07*pwr(thick_tm2/height_tm2, 0.222))*pwr(height_tm2/space_p, 1.34)}
.param side_s = {edge*eps*(0.03*width_s/height_s + 0.83*thick_s/height_s - 0.07*pwr(thick_s/height_s, 0.222))*pwr(height_s/space_s, 1.34)}
.param csub_p = {unit_p*length_p} csub_s = {secondary ? unit_s*length_s : 1e-21}
.param cstub_p = {unit_p*path_p + 1e-21} cstub_s = {secondary ? unit_s*path_s + 1e-21 : 1e-21}

* adjacent turns differ by 1/n of the winding's voltage along (n-1)/n of its length
.param cturn_p = {side_p*length_p*(turns_p - 1)/turns_p/(turns_p*turns_p)}
.param cturn_s = {side_s*length_s*(turns_s - 1)/turns_s/(turns_s*turns_s)}

* between the windings: topmetal2 over topmetal1 across the oxide, or edge to edge on topmetal2
.param overlap = {min(length_p, length_s)}
.param narrow = {min(width_p, width_s)}
.param space_ps = {max(abs(radius_p - radius_s) - (width_p + width_s)/2, 1.0)}
.param plate = {eps*(1.15*narrow/gap_tm + 2.80*pwr(thick_tm2/gap_tm, 0.222))}
.param cwind = {!secondary ? 1e-21 : stacked ? plate*overlap :
+ edge*eps*(0.03*narrow/height_tm2 + 0.83*thick_tm2/height_tm2 - 0.07*pwr(thick_tm2/height_tm2, 0.222))*pwr(height_tm2/space_ps, 1.34)*overlap}

* stacked, the leads run one over the other; side by side, the inner winding's lead passes under the
* outer winding on topmetal1, one trace width by the other across the oxide
.param clead = {!secondary ? 1e-21 : stacked ? plate*min(lead_p, lead_s) :
+ eps*(1.15*width_p*width_s/gap_tm + 2.80*pwr(thick_tm2/gap_tm, 0.222)*min(width_p, width_s))}

* the silicon under the transformer: the oxide of every lump on one side of the axis reaches the silicon
* under that side, which reaches the surrounding ground across half the outline's edge; a winding's
* differential field crosses from one side's silicon to the other's along that path, so the oxide sees it in
* series; the silicon's capacitance and conductance share the geometry factor, so their ratio is the silicon's
* relaxation time; a direct path between the two sides under the axis fitted to nothing and is left out
.param eps_si = {11.9*8.854e-18} sigma_si = 2e-6
.param outline = {8*tan(3.14159265/8)*max(outer_p, outer_s)}
.param cbody = {eps_si*spread*outline/2} gbody = {sigma_si*spread*outline/2}

* distributed capacitance as three lumps, weighted 1/6, 2/3, 1/6 along the winding (simpson's rule),
* which stores the energy of a voltage that runs linearly from end to end; the tap's lump sits on both
* sides; the terminal paths sit at the ends; the windings are one-turn loops that run in step, end under
* end and tap under tap, so the same weights hold between them
cp1 wp1 sia {oxide*csub_p/6}
cpcta tp sia {oxide*csub_p/3}
cpctb tp sib {oxide*csub_p/3}
cp2 wp2 sib {oxide*csub_p/6}
cs1 ws1 sia {oxide*csub_s/6}
cscta ts sia {oxide*csub_s/3}
csctb ts sib {oxide*csub_s/3}
cs2 ws2 sib {oxide*csub_s/6}
cstp1 p1 sia {oxide*cstub_p}
cstp2 p2 sib {oxide*cstub_p}
csts1 s1 sia {oxide*cstub_s}
csts2 s2 sib {oxide*cstub_s}
cbodya sia 0 {cbody}
rbodya sia 0 {1/gbody}
cbodyb sib 0 {cbody}
rbodyb sib 0 {1/gbody}
cturnp wp1 wp2 {max(cturn_p, 1e-18)}
cturns ws1 ws2 {max(cturn_s, 1e-18)}
cw1 wp1 ws1 {cwind/6}
cwct tp ts {2*cwind/3}
cw2 wp2 ws2 {cwind/6}

* leads to the substrate, and to each other
cleadp pct 0 {max(oxide*unit_p*lead_p, 1e-21)}
cleads sct 0 {secondary ? oxide*unit_s*lead_s : 1e-21}
clead pct sct {clead}

.ends unavar_xfmr
