differential pad with a transconductance, 4-port s-parameters
v1 inp 0 dc 0 ac 1 portnum 1 z0 50
v2 inn 0 dc 0 ac 1 portnum 2 z0 50
v3 outp 0 dc 0 ac 1 portnum 3 z0 50
v4 outn 0 dc 0 ac 1 portnum 4 z0 50
r1 inp midp 16.6666667
r2 midp outp 16.6666667
r3 inn midn 16.6666667
r4 midn outn 16.6666667
r5 midp midn 133.333333
r6 midp 0 400
g1 outn outp inp inn 0.02
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp lin 4 1e9 4e9
wrdata pad_sparam.dat S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc
.end
