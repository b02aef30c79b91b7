* kd_ota block bench

.param vcm = {corner_id == 1 ? 0.45 : (corner_id == 2 ? 0.7 : 0.6)}
.param code = 14
.param vid = 0.34
.param iunit = 1.25u
.param fhd = 20meg

* tail line bias
vsup vsup 0 {vdd}
vdut vdut 0 {vdd}
xdiode vbias vbias vsup vsup sky130_fd_pr__pfet_01v8 L=2 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
ibias vbias 0 {4*iunit}
cbias vbias 0 1u
btl0 tl0 0 v = v(vbias)
btl1 tl1 0 v = {floor(code/1) - 2*floor(code/2)} > 0.5 ? v(vbias) : {vdd}
btl2 tl2 0 v = {floor(code/2) - 2*floor(code/4)} > 0.5 ? v(vbias) : {vdd}
btl3 tl3 0 v = {floor(code/4) - 2*floor(code/8)} > 0.5 ? v(vbias) : {vdd}
btl4 tl4 0 v = {floor(code/8) - 2*floor(code/16)} > 0.5 ? v(vbias) : {vdd}
btl5 tl5 0 v = {floor(code/16) - 2*floor(code/32)} > 0.5 ? v(vbias) : {vdd}

* inputs and held outputs
vinp inp 0 dc {vcm} ac 0.5 sin({vcm} {vid/4} {fhd})
vinn inn 0 dc {vcm} ac -0.5 sin({vcm} {-vid/4} {fhd})
vholdp outp 0 dc {vcm} ac 0
vholdn outn 0 dc {vcm} ac 0
hp sensep 0 vholdp 1
hn sensen 0 vholdn 1

* ideal CM loop, which sets vcmfb so that the held outputs take no CM current and holds it still above DC
bcm cmloop 0 v = 0.8 + 1e7*(i(vholdp) + i(vholdn))
rcm cmloop vcmfb 1meg
ccm vcmfb 0 1
.csparam fhd = {fhd}
.csparam vcm = {vcm}
.csparam vsupply = {vdd}

xdut inp inn outp outn vcmfb tl0 tl1 tl2 tl3 tl4 tl5 vdut 0 kd_ota

.control
set num_threads=1
let kt4 = 4*1.380649e-23*(273.15 + $temp)
set kt4 = "$&kt4"

* Gm and current at a code
op
let vcmfb_v = v(vcmfb)
let current_ua = -i(vdut)*1e6
echo "vcmfb_v = $&vcmfb_v"
echo "current_ua = $&current_ua"
set current = "$&current_ua"
ac lin 1 1meg 1meg
let gm_us = real(i(vholdp))*1e6
let gm_per_ma = gm_us/($current/1000)
echo "gm_us = $&gm_us"
echo "gm_per_ma = $&gm_per_ma"
set gm14 = "$&gm_us"

* input capacitance at 25 MHz
ac lin 1 25meg 25meg
let cin_ff = -imag(i(vinp))/(2*pi*25e6*0.5)*1e15
echo "cin_ff = $&cin_ff"

* noise of the DM output current per side
noise v(sensep, sensen) vinp lin 1 25meg 25meg
let si = (onoise_spectrum/2)^2
let noise_factor = si/($kt4*$gm14*1e-6)
let in_pa = sqrt(si)*1e12
echo "in_pa = $&in_pa"
echo "noise_factor = $&noise_factor"

* output conductance and capacitance, inputs held
alter vinp ac = 0
alter vinn ac = 0
alter vholdp ac = 0.5
alter vholdn ac = -0.5
ac lin 1 1meg 1meg
let gout_us = -real(i(vholdp))/0.5*1e6
let gout_pct = 100*gout_us/$gm14
echo "gout_us = $&gout_us"
echo "gout_pct = $&gout_pct"
ac lin 1 25meg 25meg
let cout_ff = -imag(i(vholdp))/(2*pi*25e6*0.5)*1e15
echo "cout_ff = $&cout_ff"
alter vholdp ac = 0
alter vholdn ac = 0
alter vinp ac = 0.5
alter vinn ac = -0.5

* HD3 of the DM output current over two periods after two
tran 50p 200n 100n 50p
linearize
let w = 2*pi*fhd
let idm = (i(vholdp) - i(vholdn))/2
let a1 = sqrt(mean(idm*cos(w*time))^2 + mean(idm*sin(w*time))^2)
let a3 = sqrt(mean(idm*cos(3*w*time))^2 + mean(idm*sin(3*w*time))^2)
let hd3_dbc = 20*log10(a3/a1)
echo "hd3_dbc = $&hd3_dbc"

* Gm at the ends of the code range
alterparam code = 0
reset
ac lin 1 1meg 1meg
let gm_ratio_code0 = real(i(vholdp))*1e6/$gm14
echo "gm_ratio_code0 = $&gm_ratio_code0"
alterparam code = 31
reset
ac lin 1 1meg 1meg
let gm_ratio_code31 = real(i(vholdp))*1e6/$gm14
echo "gm_ratio_code31 = $&gm_ratio_code31"

* headroom at code 31 with 100 mV peaks: tails with the inputs high, loads with the outputs low
let vhigh = vcm + 0.1
let vlow = vcm - 0.1
set vlow = "$&vlow"
alter vinp dc = $&vhigh
alter vinn dc = $&vhigh
op
let tail_vsd_v = vsupply - v(xdut.tailn0)
echo "tail_vsd_v = $&tail_vsd_v"
let current_cm100_ratio = -i(vdut)*1e6/$current*44/61
echo "current_cm100_ratio = $&current_cm100_ratio"
alter vinp dc = $&vcm
alter vinn dc = $&vcm
alter vholdp dc = $vlow
alter vholdn dc = $vlow
alter vinp ac = 0
alter vinn ac = 0
alter vholdp ac = 0.5
alter vholdn ac = -0.5
ac lin 1 1meg 1meg
let gout_low_pct = -real(i(vholdp))/0.5*1e6/$gm14*44/61*100
echo "gout_low_pct = $&gout_low_pct"
op
let load_vds_v = $vlow - v(xdut.degp)
echo "load_vds_v = $&load_vds_v"
.endc
.end
