* kd_cmfb common-mode loop on three kinds of node, broken at vcmfb by Tian's probe, codes 0, 14 and 31
.param trim_code = 0

* supply, reference and trim pins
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
xbias trim0 trim1 trim2 trim3 trim4 vcm tl0 tl1 tl2 tl3 tl4 tl5 vcm_core vbn vbp vdd 0 kd_bias

* Each unit reads its own node crossed, as Gq and GL do, so the differential mode stays
* damped and no unit input hangs on vcm_core.

* node a: one unit and 0.5 pF a side, like node a of section 2
xa0 an ap ap an avcmfb_units avbl tl0 tl1 tl2 tl3 tl4 tl5 vdd 0 kd_ota
xcap ap 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcan an 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
vcmfb_supply vddc 0 {vdd}
xcmfba ap an vcm_core avcmfb avbl tl0 tl1 tl2 tl3 tl4 tl5 vddc 0 kd_cmfb
vprobe_a avcmfb_units avcmfb dc 0 ac 0
iprobe_a 0 avcmfb_units dc 0 ac 0

* node b: twelve units and 67 fF a side, like node b of section 2
xb0 bn bp bp bn bvcmfb_units bvbl tl0 tl1 tl2 tl3 tl4 tl5 vdd 0 kd_ota
xb1 bn bp bp bn bvcmfb_units bvbl tl0 tl1 tl2 tl3 tl4 tl5 vdd 0 kd_ota
xb2 bn bp bp bn bvcmfb_units bvbl tl0 tl1 tl2 tl3 tl4 tl5 vdd 0 kd_ota
xb3 bn bp bp bn bvcmfb_units bvbl tl0 tl1 tl2 tl3 tl4 tl5 vdd 0 kd_ota
xb4 bn bp bp bn bvcmfb_units bvbl tl0 tl1 tl2 tl3 tl4 tl5 vdd 0 kd_ota
xb5 bn bp bp bn bvcmfb_units bvbl tl0 tl1 tl2 tl3 tl4 tl5 vdd 0 kd_ota
xb6 bn bp bp bn bvcmfb_units bvbl tl0 tl1 tl2 tl3 tl4 tl5 vdd 0 kd_ota
xb7 bn bp bp bn bvcmfb_units bvbl tl0 tl1 tl2 tl3 tl4 tl5 vdd 0 kd_ota
xb8 bn bp bp bn bvcmfb_units bvbl tl0 tl1 tl2 tl3 tl4 tl5 vdd 0 kd_ota
xb9 bn bp bp bn bvcmfb_units bvbl tl0 tl1 tl2 tl3 tl4 tl5 vdd 0 kd_ota
xb10 bn bp bp bn bvcmfb_units bvbl tl0 tl1 tl2 tl3 tl4 tl5 vdd 0 kd_ota
xb11 bn bp bp bn bvcmfb_units bvbl tl0 tl1 tl2 tl3 tl4 tl5 vdd 0 kd_ota
xcbp bp 0 sky130_fd_pr__cap_mim_m3_1 w=3.35 l=10
xcbn bn 0 sky130_fd_pr__cap_mim_m3_1 w=3.35 l=10
xcmfbb bp bn vcm_core bvcmfb bvbl tl0 tl1 tl2 tl3 tl4 tl5 vdd 0 kd_cmfb
vprobe_b bvcmfb_units bvcmfb dc 0 ac 0
iprobe_b 0 bvcmfb_units dc 0 ac 0

* node o: five units and no MIM, like an output node
xo0 on op op on ovcmfb_units ovbl tl0 tl1 tl2 tl3 tl4 tl5 vdd 0 kd_ota
xo1 on op op on ovcmfb_units ovbl tl0 tl1 tl2 tl3 tl4 tl5 vdd 0 kd_ota
xo2 on op op on ovcmfb_units ovbl tl0 tl1 tl2 tl3 tl4 tl5 vdd 0 kd_ota
xo3 on op op on ovcmfb_units ovbl tl0 tl1 tl2 tl3 tl4 tl5 vdd 0 kd_ota
xo4 on op op on ovcmfb_units ovbl tl0 tl1 tl2 tl3 tl4 tl5 vdd 0 kd_ota
xcmfbo op on vcm_core ovcmfb ovbl tl0 tl1 tl2 tl3 tl4 tl5 vdd 0 kd_cmfb
vprobe_o ovcmfb_units ovcmfb dc 0 ac 0
iprobe_o 0 ovcmfb_units dc 0 ac 0

* estimated wire loads
cwap ap 0 10f
cwan an 0 10f
cwbp bp 0 10f
cwbn bn 0 10f
cwop op 0 25f
cwon on 0 25f

.control
set num_threads=1
foreach code 0 14 31
  alterparam trim_code = $code
  reset
  op
  echo "code $code"
  let cmfb_current_ua = -i(vcmfb_supply)*1e6
  print cmfb_current_ua
  let cm_error_mv = ((v(ap) + v(an))/2 - v(vcm_core))*1000
  print cm_error_mv
  let cm_error_mv = ((v(bp) + v(bn))/2 - v(vcm_core))*1000
  print cm_error_mv
  let cm_error_mv = ((v(op) + v(on))/2 - v(vcm_core))*1000
  print cm_error_mv
  foreach node a b o
    echo "node $node"
    alter vprobe_{$node} acmag = 1
    ac dec 20 100 2g
    let voltage_gain = -v({$node}vcmfb)/v({$node}vcmfb_units)
    set voltage_run = $curplot
    alter vprobe_{$node} acmag = 0
    alter iprobe_{$node} acmag = 1
    ac dec 20 100 2g
    alter iprobe_{$node} acmag = 0
    let current_gain = i(vprobe_{$node})/(1 - i(vprobe_{$node}))
    let loop = ({$voltage_run}.voltage_gain*current_gain - 1)/({$voltage_run}.voltage_gain + current_gain + 2)
    let loop_magnitude = abs(loop)
    let loop_phase = cph(loop)*180/pi
    meas ac crossover_hz when loop_magnitude=1 fall=1
    meas ac crossing_phase find loop_phase at=crossover_hz
    let pm_deg = 180 + crossing_phase
    let crossover_mhz = crossover_hz/1e6
    let low_gain_db = db(loop_magnitude[0])
    print pm_deg crossover_mhz low_gain_db
  end
end
.endc
.end
