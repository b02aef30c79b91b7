* kd_bias operating point at trim codes 0 and 31
vdd vdd 0 {vdd}
vddu vddu 0 {vdd}
vcm vcm 0 1.05
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0
xbias trim0 trim1 trim2 trim3 trim4 vcm tl0 tl1 tl2 tl3 tl4 tl5 vcm_core vbn vbp vdd 0 kd_bias

* one tail unit on each line, drain held at the tl0 level
edrain unit_drain 0 tl0 0 1
xunit0 d0 tl0 vddu vddu sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xunit1 d1 tl1 vddu vddu sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xunit2 d2 tl2 vddu vddu sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xunit3 d3 tl3 vddu vddu sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xunit4 d4 tl4 vddu vddu sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xunit5 d5 tl5 vddu vddu sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
vunit0 d0 unit_drain 0
vunit1 d1 unit_drain 0
vunit2 d2 unit_drain 0
vunit3 d3 unit_drain 0
vunit4 d4 unit_drain 0
vunit5 d5 unit_drain 0

.control
* code 0
op
let bias_ua = -1e6*i(vdd)
let vcm_core_v = v(vcm_core)
let vbn_v = v(vbn)
let vbp_v = v(vbp)
echo "code0_bias_ua = $&bias_ua"
echo "code0_vcm_core_v = $&vcm_core_v"
echo "code0_vbn_v = $&vbn_v"
echo "code0_vbp_v = $&vbp_v"
let k = 0
while k < 6
  let unit_ua = 1e6*i(vunit{$&k})
  let below_vdd_mv = 1e3*(v(vdd) - v(tl{$&k}))
  echo "code0_unit_ua_tl$&k = $&unit_ua"
  echo "code0_below_vdd_mv_tl$&k = $&below_vdd_mv"
  let k = k + 1
end

* code 31
alter vtrim0 dc = $&vdd
alter vtrim1 dc = $&vdd
alter vtrim2 dc = $&vdd
alter vtrim3 dc = $&vdd
alter vtrim4 dc = $&vdd
op
let bias_ua = -1e6*i(vdd)
let vcm_core_v = v(vcm_core)
let vbn_v = v(vbn)
let vbp_v = v(vbp)
echo "code31_bias_ua = $&bias_ua"
echo "code31_vcm_core_v = $&vcm_core_v"
echo "code31_vbn_v = $&vbn_v"
echo "code31_vbp_v = $&vbp_v"
let k = 0
while k < 6
  let unit_ua = 1e6*i(vunit{$&k})
  let below_vdd_mv = 1e3*(v(vdd) - v(tl{$&k}))
  echo "code31_unit_ua_tl$&k = $&unit_ua"
  echo "code31_below_vdd_mv_tl$&k = $&below_vdd_mv"
  let k = k + 1
end
.endc
.end
