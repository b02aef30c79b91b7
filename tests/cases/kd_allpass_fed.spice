* a small section of the capacitively fed form, for the netlist readers
.subckt kd_allpass9 inp inn outp outn tl0 tl1 tl2 tl3 tl4 tl5 vcm_core vdd vss

* gab: 2 units, integrator a to b
xgab0 ap an outp outn vcmfb_b vbl_b tl0 tl1 tl2 tl3 tl4 tl5 vdd vss kd_ota
xgab1 ap an outp outn vcmfb_b vbl_b tl0 tl1 tl2 tl3 tl4 tl5 vdd vss kd_ota

* gba: 2 units, integrator b to a, inverting
xgba0 outp outn an ap vcmfb_a vbl_a tl0 tl1 tl2 tl3 tl4 tl5 vdd vss kd_ota
xgba1 outp outn an ap vcmfb_a vbl_a tl0 tl1 tl2 tl3 tl4 tl5 vdd vss kd_ota

* gq: 2 units, damping of node b
xgq0 outp outn outn outp vcmfb_b vbl_b tl0 tl1 tl2 tl3 tl4 tl5 vdd vss kd_ota
xgq1 outp outn outn outp vcmfb_b vbl_b tl0 tl1 tl2 tl3 tl4 tl5 vdd vss kd_ota

* gqin: 1 unit, K Gq from the input into node b, inverting
xgqin0 inp inn outn outp vcmfb_b vbl_b tl0 tl1 tl2 tl3 tl4 tl5 vdd vss kd_ota

* gbain: 1 unit, K Gba from the input into node a
xgbain0 inp inn ap an vcmfb_a vbl_a tl0 tl1 tl2 tl3 tl4 tl5 vdd vss kd_ota

* common-mode loops, one per node
xcmfb_a ap an vcm_core vcmfb_a vbl_a tl0 tl1 tl2 tl3 tl4 tl5 vdd vss kd_cmfb
xcmfb_b outp outn vcm_core vcmfb_b vbl_b tl0 tl1 tl2 tl3 tl4 tl5 vdd vss kd_cmfb

* node a to vss
xcap0 ap vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcan0 an vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* node b: to vss, and floating from the section input
xcbp0 outp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=10
xcbn0 outn vss sky130_fd_pr__cap_mim_m3_1 w=5 l=10
xcxp0 inp outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcxn0 inn outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* estimated wire loads
cwap ap vss 10f
cwan an vss 10f
cwbp outp vss 10f
cwbn outn vss 10f
.ends kd_allpass9
