.subckt unavar_gain_cell gp gn dp dn vctrl vss

* gain pair, rf mode finger by finger as the extraction simulates it
* m copies share one mismatch draw, so a one-finger spread covers the whole device, which is pessimistic
* the extracted core, which the rows simulate, has each finger as its own instance with its own draw
* 24 fingers of 2 um carry about 5.2 mA at vgs 0.80 V
xm1 dp gp vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=24 rfmode=1
xm2 dn gn vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=24 rfmode=1

* neutralization varactors, cross-coupled
* 8 fingers of the same 2 um geometry give 11 fF depleted and 22 fF inverted through the block against a cgd of 17 fF
* on the extracted core, and 16 and 31 fF against 25 fF with the model's own pre-layout estimate
* a ninth finger over-neutralized code 0 by a third, which oscillated near 17 GHz at ff and -40 C once the damping was gone
xmv1 ctlp gp ctlp vss sg13_lv_nmos w=2u l=0.13u ng=1 m=8 rfmode=1
xmv2 ctln gn ctln vss sg13_lv_nmos w=2u l=0.13u ng=1 m=8 rfmode=1

* dc blocks, 198 fF, at least five times the inverted varactor
xcb1 dn ctlp cap_cmim w=11.5u l=11.5u
xcb2 dp ctln cap_cmim w=11.5u l=11.5u

* control feeds, about 22 kohm, so the blocks see a high impedance at 24 GHz and vctrl settles in tens of ns
xrf1 ctlp vctrl vss rhigh w=0.5u l=6.7u
xrf2 ctln vctrl vss rhigh w=0.5u l=6.7u

.ends unavar_gain_cell
