kit resistor noise in .noise
.lib @MODELS@/cornerRES.lib res_typ
vin in 0 dc 0.1 ac 1
xrppd in outp 0 rppd w=1u l=5u b=0
xrhigh in outh 0 rhigh w=0.5u l=6.7u b=0
rloadp outp 0 1meg noisy=0
rloadh outh 0 1meg noisy=0
.temp 27
.control
set num_threads=1
op
let r_rppd = (v(in) - v(outp))/(v(outp)/1meg)
let r_rhigh = (v(in) - v(outh))/(v(outh)/1meg)
echo "r_rppd = $&r_rppd"
echo "r_rhigh = $&r_rhigh"
noise v(outp) vin lin 1 10meg 10meg
setplot noise1
let sv = onoise_spectrum^2
echo "sv_rppd = $&sv"
setplot const
noise v(outh) vin lin 1 10meg 10meg
setplot noise2
let sv = onoise_spectrum^2
echo "sv_rhigh = $&sv"
.endc
.end
