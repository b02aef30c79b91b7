* kd_allpass1 alone: group delay at 25 MHz between the input followers and section 2
* The section comes from the run (extracted from its layout); the bias, the followers
* and section 2 around it are schematics, at the corner's code of the trim table.
.include trim/codes.spice
.include build/xschem/kd_ota.spice
.include build/xschem/kd_cmfb.spice
.include build/xschem/kd_bias.spice
.include build/xschem/kd_sf_in.spice
.include spice/kd_allpass2.spice

xbias trim0 trim1 trim2 trim3 trim4 vcm tl0 tl1 tl2 tl3 tl4 tl5 vcm_core vbn vbp vdd 0 kd_bias
xinput inp inn s0p s0n vbn vdd 0 kd_sf_in
xsection1 s0p s0n s1p s1n tl0 tl1 tl2 tl3 tl4 tl5 vcm_core vdd 0 kd_allpass1
xsection2 s1p s1n s2p s2n tl0 tl1 tl2 tl3 tl4 tl5 vcm_core vdd 0 kd_allpass2

* wires between the blocks, as in the chain
cw0p s0p 0 15f
cw0n s0n 0 15f
cw1p s1p 0 15f
cw1n s1n 0 15f

vsupply vdd 0 {vdd}
vreference vcm 0 1.05

.param trim_bit0 = {trim_code - 2*floor(trim_code/2)}
.param trim_bit1 = {floor(trim_code/2) - 2*floor(trim_code/4)}
.param trim_bit2 = {floor(trim_code/4) - 2*floor(trim_code/8)}
.param trim_bit3 = {floor(trim_code/8) - 2*floor(trim_code/16)}
.param trim_bit4 = {floor(trim_code/16) - 2*floor(trim_code/32)}
vtrim0 trim0 0 {vdd*trim_bit0}
vtrim1 trim1 0 {vdd*trim_bit1}
vtrim2 trim2 0 {vdd*trim_bit2}
vtrim3 trim3 0 {vdd*trim_bit3}
vtrim4 trim4 0 {vdd*trim_bit4}

* 50 ohm source per side, differential drive at the reference
rsourcep srcp inp 50
rsourcen srcn inn 50
vsourcep srcp 0 dc 1.05 ac 0.5
vsourcen srcn 0 dc 1.05 ac 0.5 180

.control
set num_threads=1
save v(s0p) v(s0n) v(s1p) v(s1n)
* the delay is the phase slope over 25 MHz +-0.25 MHz
ac lin 3 24.75meg 25.25meg
let section = (v(s1p)-v(s1n))/(v(s0p)-v(s0n))
let phase = cph(section)
let gd_ns = -1e9*(phase[2]-phase[0])/(2*pi*real(frequency[2]-frequency[0]))
let gain_db = db(section[1])
print gd_ns gain_db
.endc
.end
