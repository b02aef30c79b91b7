* kd_sf_in into the first allpass section

* supplies and references
vdd vdd 0 {vdd}
vddf vddf 0 {vdd}
vcm vcm 0 1.05
xbias 0 0 0 0 0 vcm tl0 tl1 tl2 tl3 tl4 tl5 vcm_core vbn vbp vdd 0 kd_bias

* source, 50 ohm per side at the input common mode
vsp srcp 0 dc 1.05 ac 0.5
vsn srcn 0 dc 1.05 ac -0.5
rsp srcp inp 50
rsn srcn inn 50

xdut inp inn outp outn vbn vddf 0 kd_sf_in

* section 1 load: gates of 7 kd_ota inputs and the route to them (estimate)
cgp outp 0 0.35p
cgn outn 0 0.35p
cwp outp 0 50f
cwn outn 0 50f

.control
op
let out_cm_v = (v(outp) + v(outn))/2
let vcm_core_v = v(vcm_core)
let cm_error_mv = 1000*(out_cm_v - vcm_core_v)
let follower_ua = -1e6*i(vddf)
print out_cm_v vcm_core_v cm_error_mv follower_ua

ac dec 100 1meg 10g
let gd = db((v(outp) - v(outn))/(v(inp) - v(inn)))
meas ac gain_db find gd at=25e6
let gain_low = gd[0]
let gain_3db = gain_low - 3
meas ac bw_hz when gd=gain_3db fall=1
let cin = -imag(i(vsp))/(2*pi*frequency*0.5)
meas ac cin_f find cin at=25e6
let cin_ff = 1e15*cin_f
let gain = 10^(gain_db/20)
let bw_mhz = bw_hz/1e6
print gain_db gain bw_mhz cin_ff
.endc
.end
