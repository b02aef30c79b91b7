* kd_bias start-up from a supply ramp, with the chain's loads

* supply ramp, 0 to vdd in 100 us
vsupply supply 0 pwl(0 0 100u {vdd})
rsupply supply vdd 1
vcm vcm 0 pwl(0 0 100u 1.05)

* every trim line on, so tl0 carries the whole tail load
xbias vdd vdd vdd vdd vdd vcm tl0 tl1 tl2 tl3 tl4 tl5 vcm_core vbn vbp vdd 0 kd_bias

* tail gates of 35 kd_ota units and 9 kd_cmfb amplifiers, two sides each
xload0 vdd tl0 vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=5280 nf=2640 ad=765.6 as=766.18 pd=6120.16 ps=6122.45 nrd=5.49242e-05 nrs=5.49242e-05 sa=0 sb=0 sd=0 mult=1 m=1
xload1 vdd tl1 vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=176 nf=88 ad=25.52 as=26.1 pd=204.16 ps=206.45 nrd=0.00164773 nrs=0.00164773 sa=0 sb=0 sd=0 mult=1 m=1
xload2 vdd tl2 vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=352 nf=176 ad=51.04 as=51.62 pd=408.16 ps=410.45 nrd=0.000823864 nrs=0.000823864 sa=0 sb=0 sd=0 mult=1 m=1
xload3 vdd tl3 vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=704 nf=352 ad=102.08 as=102.66 pd=816.16 ps=818.45 nrd=0.000411932 nrs=0.000411932 sa=0 sb=0 sd=0 mult=1 m=1
xload4 vdd tl4 vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=1408 nf=704 ad=204.16 as=204.74 pd=1632.16 ps=1634.45 nrd=0.000205966 nrs=0.000205966 sa=0 sb=0 sd=0 mult=1 m=1
xload5 vdd tl5 vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2816 nf=1408 ad=408.32 as=408.9 pd=3264.16 ps=3266.45 nrd=0.000102983 nrs=0.000102983 sa=0 sb=0 sd=0 mult=1 m=1

* vcm_core into nine CMFB reference inputs, each a series resistor and a gate (lumped)
rcore vcm_core core_gate 11k
ccore core_gate 0 0.9p

* followers as the vbn and vbp loads
rinp vcm inp 50
rinn vcm inn 50
xsfin inp inn sfin_p sfin_n vbn vdd 0 kd_sf_in
xsfout vcm_core vcm_core sfout_p sfout_n vbp vdd 0 kd_sf_out
rout sfout_p sfout_n 20k
coutp sfout_p 0 1p
coutn sfout_n 0 1p

* reference current: 16 tail units (20 uA at tt, the core's own current, by the
* ratio of the tail diode) with the drain held at the tl0 level, into an ammeter
xsense sense tl0 vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=32 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.16 nrd=0.0090625 nrs=0.0090625 sa=0 sb=0 sd=0 mult=1 m=1
vsense sense sense_level 0
esense sense_level 0 tl0 0 1

.control
tran 0.1u 150u uic
meas tran iref_a find i(vsense) at=150u
meas tran vcm_core_v find v(vcm_core) at=150u
meas tran tl0_v find v(tl0) at=150u
let iref_ua = 1e6*iref_a
print iref_ua vcm_core_v tl0_v
.endc
.end
