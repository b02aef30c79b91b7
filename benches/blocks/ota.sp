* kd_ota block bench under kd_bias at the table code

.include trim/codes.spice
.param vid = 0.34
.param fhd = 20meg
.param trim_bit0 = {trim_code - 2*floor(trim_code/2)}
.param trim_bit1 = {floor(trim_code/2) - 2*floor(trim_code/4)}
.param trim_bit2 = {floor(trim_code/4) - 2*floor(trim_code/8)}
.param trim_bit3 = {floor(trim_code/8) - 2*floor(trim_code/16)}
.param trim_bit4 = {floor(trim_code/16) - 2*floor(trim_code/32)}

* bias, with its own supply so that the unit's current reads alone
vsup vsup 0 {vdd}
vdut vdut 0 {vdd}
vreference vcm 0 1.05
vtrim0 trim0 0 {vdd*trim_bit0}
vtrim1 trim1 0 {vdd*trim_bit1}
vtrim2 trim2 0 {vdd*trim_bit2}
vtrim3 trim3 0 {vdd*trim_bit3}
vtrim4 trim4 0 {vdd*trim_bit4}
xbias trim0 trim1 trim2 trim3 trim4 vcm tl0 tl1 tl2 tl3 tl4 tl5 vcm_core vbn vbp vsup 0 kd_bias

* load bias replica
* A second unit, with its inputs at the core common mode and its outputs, vcmfb and vbl on
* one node, stands in for the replica in kd_cmfb. Each of its loads then sinks its own side's
* tail current.
vrep vrep 0 {vdd}
xrep cm cm vbl vbl vbl vbl tl0 tl1 tl2 tl3 tl4 tl5 vrep 0 kd_ota

* inputs and held outputs at vcm_core
ecm cm 0 vcm_core 0 1
vinp inp cm dc 0 ac 0.5 sin(0 {vid/4} {fhd})
vinn inn cm dc 0 ac -0.5 sin(0 {-vid/4} {fhd})
vholdp outp cm dc 0 ac 0
vholdn outn cm dc 0 ac 0
hp sensep 0 vholdp 1
hn sensen 0 vholdn 1

* ideal CM loop, which sets vcmfb so that the held outputs take no CM current and holds it still above DC
bcm cmloop 0 v = 0.8 + 1e7*(i(vholdp) + i(vholdn))
rcm cmloop vcmfb 1meg
ccm vcmfb 0 1
.csparam fhd = {fhd}
.csparam table_code = {trim_code}
.csparam vpeak = {vid/4}
.csparam vsupply = {vdd}

xdut inp inn outp outn vcmfb vbl tl0 tl1 tl2 tl3 tl4 tl5 vdut 0 kd_ota

.control
set num_threads=1
let kt4 = 4*1.380649e-23*(273.15 + $temp)
set kt4 = "$&kt4"

* Gm and current at the table code
op
let vcmfb_v = v(vcmfb)
let vbl_v = v(vbl)
let current_ua = -i(vdut)*1e6
let vcm_core_v = v(vcm_core)
echo "code = $&table_code"
echo "vcm_core_v = $&vcm_core_v"
echo "vcmfb_v = $&vcmfb_v"
echo "vbl_v = $&vbl_v"
echo "current_ua = $&current_ua"
set current = "$&current_ua"
ac lin 1 1meg 1meg
let gm_us = real(i(vholdp))*1e6
let gm_per_ma = gm_us/$current
echo "gm_us = $&gm_us"
echo "gm_per_ma = $&gm_per_ma"
set gm_table = "$&gm_us"

* input capacitance at 25 MHz
ac lin 1 25meg 25meg
let cin_ff = -imag(i(vinp))/(2*pi*25e6*0.5)*1e15
echo "cin_ff = $&cin_ff"

* noise of the DM output current per side
noise v(sensep, sensen) vinp lin 1 25meg 25meg
let si = (onoise_spectrum/2)^2
let noise_factor = si/($kt4*$gm_table*1e-6)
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
let gout_pct = 100*gout_us/$gm_table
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

* Gm and output conductance at the ends of the code range
foreach code 0 31
  let bit = 0
  while bit < 5
    let level = vsupply*(floor($code/2^bit) - 2*floor($code/2^(bit + 1)))
    alter vtrim{$&bit} dc = $&level
    let bit = bit + 1
  end
  ac lin 1 1meg 1meg
  let gm_ratio = real(i(vholdp))*1e6/$gm_table
  set gm_here = "$&gm_ratio"
  alter vinp ac = 0
  alter vinn ac = 0
  alter vholdp ac = 0.5
  alter vholdn ac = -0.5
  ac lin 1 1meg 1meg
  let gout_pct_end = -100*real(i(vholdp))/0.5*1e6/($gm_here*$gm_table)
  alter vholdp ac = 0
  alter vholdn ac = 0
  alter vinp ac = 0.5
  alter vinn ac = -0.5
  echo "gm_ratio_code$code = $gm_here"
  echo "gout_pct_code$code = $&gout_pct_end"
end

* headroom at the peaks of the 340 mVppd drive
* Each input and output is held 85 mV off vcm, in the phase that is worst for the devices
* read: a tail whose gate input is high, an input whose gate is low and drain high, a load
* whose output is low. Tails are read at code 31, where all twelve conduct at the same
* density as at the table code; inputs and loads at the table code.
set vhigh = "$&vpeak"
let vlow = -vpeak
set vlow = "$&vlow"
alter vinp dc = $vhigh
alter vinn dc = $vlow
alter vholdp dc = $vhigh
alter vholdn dc = $vlow
op
let m = vsupply - v(xdut.tailp0) - abs(@m.xdut.xmtp0.msky130_fd_pr__pfet_01v8[vdsat])
set tail_p0 = "$&m"
let m = vsupply - v(xdut.tailp1) - abs(@m.xdut.xmtp1.msky130_fd_pr__pfet_01v8[vdsat])
set tail_p1 = "$&m"
let m = vsupply - v(xdut.tailp2) - abs(@m.xdut.xmtp2.msky130_fd_pr__pfet_01v8[vdsat])
set tail_p2 = "$&m"
let m = vsupply - v(xdut.tailp3) - abs(@m.xdut.xmtp3.msky130_fd_pr__pfet_01v8[vdsat])
set tail_p3 = "$&m"
let m = vsupply - v(xdut.tailp4) - abs(@m.xdut.xmtp4.msky130_fd_pr__pfet_01v8[vdsat])
set tail_p4 = "$&m"
let m = vsupply - v(xdut.tailp5) - abs(@m.xdut.xmtp5.msky130_fd_pr__pfet_01v8[vdsat])
set tail_p5 = "$&m"
alter vinp dc = $vlow
alter vinn dc = $vhigh
alter vholdp dc = $vlow
alter vholdn dc = $vhigh
op
let m = vsupply - v(xdut.tailn0) - abs(@m.xdut.xmtn0.msky130_fd_pr__pfet_01v8[vdsat])
set tail_n0 = "$&m"
let m = vsupply - v(xdut.tailn1) - abs(@m.xdut.xmtn1.msky130_fd_pr__pfet_01v8[vdsat])
set tail_n1 = "$&m"
let m = vsupply - v(xdut.tailn2) - abs(@m.xdut.xmtn2.msky130_fd_pr__pfet_01v8[vdsat])
set tail_n2 = "$&m"
let m = vsupply - v(xdut.tailn3) - abs(@m.xdut.xmtn3.msky130_fd_pr__pfet_01v8[vdsat])
set tail_n3 = "$&m"
let m = vsupply - v(xdut.tailn4) - abs(@m.xdut.xmtn4.msky130_fd_pr__pfet_01v8[vdsat])
set tail_n4 = "$&m"
let m = vsupply - v(xdut.tailn5) - abs(@m.xdut.xmtn5.msky130_fd_pr__pfet_01v8[vdsat])
set tail_n5 = "$&m"
let bit = 0
while bit < 5
  let level = vsupply*(floor(table_code/2^bit) - 2*floor(table_code/2^(bit + 1)))
  alter vtrim{$&bit} dc = $&level
  let bit = bit + 1
end
alter vinp dc = $vhigh
alter vinn dc = $vlow
alter vholdp dc = $vhigh
alter vholdn dc = $vlow
op
let m = v(xdut.tailn0) - v(outp) - abs(@m.xdut.xminn0.msky130_fd_pr__pfet_01v8_lvt[vdsat])
set input_n = "$&m"
let m = v(outn) - v(xdut.degn) - abs(@m.xdut.xmln.msky130_fd_pr__nfet_01v8[vdsat])
set load_n = "$&m"
let m = v(outn) - v(xdut.degn) - abs(@m.xdut.xmcn.msky130_fd_pr__nfet_01v8[vdsat])
set control_n = "$&m"
alter vinp dc = $vlow
alter vinn dc = $vhigh
alter vholdp dc = $vlow
alter vholdn dc = $vhigh
op
let m = v(xdut.tailp0) - v(outn) - abs(@m.xdut.xminp0.msky130_fd_pr__pfet_01v8_lvt[vdsat])
set input_p = "$&m"
let m = v(outp) - v(xdut.degp) - abs(@m.xdut.xmlp.msky130_fd_pr__nfet_01v8[vdsat])
set load_p = "$&m"
let m = v(outp) - v(xdut.degp) - abs(@m.xdut.xmcp.msky130_fd_pr__nfet_01v8[vdsat])
set control_p = "$&m"
echo "tail_margin_p0_v = $tail_p0"
echo "tail_margin_n0_v = $tail_n0"
echo "tail_margin_p1_v = $tail_p1"
echo "tail_margin_n1_v = $tail_n1"
echo "tail_margin_p2_v = $tail_p2"
echo "tail_margin_n2_v = $tail_n2"
echo "tail_margin_p3_v = $tail_p3"
echo "tail_margin_n3_v = $tail_n3"
echo "tail_margin_p4_v = $tail_p4"
echo "tail_margin_n4_v = $tail_n4"
echo "tail_margin_p5_v = $tail_p5"
echo "tail_margin_n5_v = $tail_n5"
echo "input_margin_p_v = $input_p"
echo "input_margin_n_v = $input_n"
echo "load_margin_p_v = $load_p"
echo "load_margin_n_v = $load_n"
echo "control_margin_p_v = $control_p"
echo "control_margin_n_v = $control_n"
.endc
.end
