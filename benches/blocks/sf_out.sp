* kd_sf_out into the output load
vdd vdd 0 {vdd}
vddf vddf 0 {vdd}
vcm vcm 0 1.05
xbias 0 0 0 0 0 vcm tl0 tl1 tl2 tl3 tl4 tl5 vcm_core vbn vbp vdd 0 kd_bias

* input at the core common mode
ecm cm 0 vcm_core 0 1
vap inp cm dc 0 ac 0.5
van inn cm dc 0 ac -0.5

xdut inp inn outp outn vbp vddf 0 kd_sf_out

* output load
clp outp 0 1p
cln outn 0 1p
rl outp outn 20k

.control
op
let out_cm_v = (v(outp) + v(outn))/2
let in_cm_v = v(vcm_core)
let follower_ua = -1e6*i(vddf)
print out_cm_v in_cm_v follower_ua

* The wide follower's Cgs feeds the input forward, so above about 100 MHz the gain
* levels off a few dB down instead of rolling off like one pole. We take the pole
* from the phase lag at 25 MHz, which is what the delay chain sees, and print the
* -3 dB point beside it.
ac dec 100 1meg 10g
let h = (v(outp) - v(outn))/(v(inp) - v(inn))
let gd = db(h)
let lag = -cph(h)
meas ac gain_db find gd at=25e6
meas ac lag_rad find lag at=25e6
let gain_3db = gd[0] - 3
meas ac bw_hz when gd=gain_3db fall=1
let cin = -imag(i(vap))/(2*pi*frequency*0.5)
meas ac cin_f find cin at=25e6
let cin_ff = 1e15*cin_f
let gain = 10^(gain_db/20)
let pole_mhz = 25/tan(lag_rad)
let bw_mhz = bw_hz/1e6
print gain_db gain pole_mhz bw_mhz cin_ff
.endc
.end
