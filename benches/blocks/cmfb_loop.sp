* kd_cmfb loop gain on its three node types

.param vcm = {corner_id == 1 ? 0.45 : (corner_id == 2 ? 0.7 : 0.6)}
.param code = 0
.param iunit = 1.25u
.csparam vcm = {vcm}

* tail line bias
vsup vsup 0 {vdd}
xdiode vbias vbias vsup vsup sky130_fd_pr__pfet_01v8 L=2 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
ibias vbias 0 {4*iunit}
cbias vbias 0 1u
btl0 tl0 0 v = v(vbias)
btl1 tl1 0 v = {floor(code/1) - 2*floor(code/2)} > 0.5 ? v(vbias) : {vdd}
btl2 tl2 0 v = {floor(code/2) - 2*floor(code/4)} > 0.5 ? v(vbias) : {vdd}
btl3 tl3 0 v = {floor(code/4) - 2*floor(code/8)} > 0.5 ? v(vbias) : {vdd}
btl4 tl4 0 v = {floor(code/8) - 2*floor(code/16)} > 0.5 ? v(vbias) : {vdd}
btl5 tl5 0 v = {floor(code/16) - 2*floor(code/32)} > 0.5 ? v(vbias) : {vdd}
vcore vcm_core 0 {vcm}

* node with one unit and 2 pF a side
xa1 vcm_core vcm_core ap an avcmfb tl0 tl1 tl2 tl3 tl4 tl5 vsup 0 kd_ota
xcap_ap ap 0 sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 MF=1 m=1
xcap_an an 0 sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 MF=1 m=1
vsupa vsupa 0 {vdd}
xcmfba ap an vcm_core avcmfb tl0 tl1 tl2 tl3 tl4 tl5 vsupa 0 kd_cmfb
iinja 0 xcmfba.vref dc 0 ac 1u

* node with three units and 1 pF a side
xb1 vcm_core vcm_core bp bn bvcmfb tl0 tl1 tl2 tl3 tl4 tl5 vsup 0 kd_ota
xb2 vcm_core vcm_core bp bn bvcmfb tl0 tl1 tl2 tl3 tl4 tl5 vsup 0 kd_ota
xb3 vcm_core vcm_core bp bn bvcmfb tl0 tl1 tl2 tl3 tl4 tl5 vsup 0 kd_ota
xcap_bp bp 0 sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1 m=1
xcap_bn bn 0 sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1 m=1
xcmfbb bp bn vcm_core bvcmfb tl0 tl1 tl2 tl3 tl4 tl5 vsup 0 kd_cmfb
iinjb 0 xcmfbb.vref dc 0 ac 1u

* output node with fourteen units and no MIM
xc1 vcm_core vcm_core cp cn cvcmfb tl0 tl1 tl2 tl3 tl4 tl5 vsup 0 kd_ota
xc2 vcm_core vcm_core cp cn cvcmfb tl0 tl1 tl2 tl3 tl4 tl5 vsup 0 kd_ota
xc3 vcm_core vcm_core cp cn cvcmfb tl0 tl1 tl2 tl3 tl4 tl5 vsup 0 kd_ota
xc4 vcm_core vcm_core cp cn cvcmfb tl0 tl1 tl2 tl3 tl4 tl5 vsup 0 kd_ota
xc5 vcm_core vcm_core cp cn cvcmfb tl0 tl1 tl2 tl3 tl4 tl5 vsup 0 kd_ota
xc6 vcm_core vcm_core cp cn cvcmfb tl0 tl1 tl2 tl3 tl4 tl5 vsup 0 kd_ota
xc7 vcm_core vcm_core cp cn cvcmfb tl0 tl1 tl2 tl3 tl4 tl5 vsup 0 kd_ota
xc8 vcm_core vcm_core cp cn cvcmfb tl0 tl1 tl2 tl3 tl4 tl5 vsup 0 kd_ota
xc9 vcm_core vcm_core cp cn cvcmfb tl0 tl1 tl2 tl3 tl4 tl5 vsup 0 kd_ota
xc10 vcm_core vcm_core cp cn cvcmfb tl0 tl1 tl2 tl3 tl4 tl5 vsup 0 kd_ota
xc11 vcm_core vcm_core cp cn cvcmfb tl0 tl1 tl2 tl3 tl4 tl5 vsup 0 kd_ota
xc12 vcm_core vcm_core cp cn cvcmfb tl0 tl1 tl2 tl3 tl4 tl5 vsup 0 kd_ota
xc13 vcm_core vcm_core cp cn cvcmfb tl0 tl1 tl2 tl3 tl4 tl5 vsup 0 kd_ota
xc14 vcm_core vcm_core cp cn cvcmfb tl0 tl1 tl2 tl3 tl4 tl5 vsup 0 kd_ota
xcmfbc cp cn vcm_core cvcmfb tl0 tl1 tl2 tl3 tl4 tl5 vsup 0 kd_cmfb
iinjc 0 xcmfbc.vref dc 0 ac 1u

.control
set num_threads=1
foreach codev 0 14 31
  alterparam code = $codev
  reset
  op
  let cmfb_current_ua = -i(vsupa)*1e6
  echo "cmfb_current_ua = $&cmfb_current_ua"
  foreach node a b c
    let cm_error_mv = ((v({$node}p) + v({$node}n))/2 - vcm)*1000
    echo "cm_error_mv = $&cm_error_mv"
  end
  ac dec 40 10k 1g
  foreach node a b c
    let h = v(xcmfb{$node}.vsense)/v(xcmfb{$node}.vref)
    let loop = h/(1 - h)
    let mag = abs(loop)
    let phase = cph(loop)*180/pi
    meas ac ugf_hz when mag=1 fall=1
    meas ac phase_at_ugf_deg find phase at=ugf_hz
    let ugf_mhz = ugf_hz/1e6
    let pm_deg = 180 + phase_at_ugf_deg
    echo "node $node code $codev"
    echo "pm_deg = $&pm_deg"
    echo "ugf_mhz = $&ugf_mhz"
  end
  destroy all
end
.endc
.end
