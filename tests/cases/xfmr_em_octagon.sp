octagon of the kit's em example as the transformer model's primary alone
.include @XFMR@

* two turns of 12 um topmetal2 at a 3 um space, 254 um across, with the winding's own loss
* the 57 um feed lines beyond the outer edge are the terminal paths, which the model runs from the
* centre line to 1 um short of their ends
x1 a b ct s1 s2 sct unavar_xfmr turns_p=2 outer_p=254 width_p=12 space_p=3 secondary=0 stub=58 loss=1

* dc paths only
rga a 0 1g
rgb b 0 1g
rct ct 0 1g
rs1 s1 0 1g
rs2 s2 0 1g
rsc sct 0 1g

* floating port, as in the field solution
iport b a dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 581 1g 30g
let z_port = v(a) - v(b)
wrdata impedance.dat z_port
.endc
.end
