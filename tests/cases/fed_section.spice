* Capacitively fed section for the netlist reader tests: K = 2/3

.subckt kd_allpass2 inp inn outp outn tl0 tl1 tl2 tl3 tl4 tl5 vcm_core vdd vss
xgab0 ap an outp outn vcmfb_b vbl_b tl0 tl1 tl2 tl3 tl4 tl5 vdd vss kd_ota
xgba0 outp outn an ap vcmfb_a vbl_a tl0 tl1 tl2 tl3 tl4 tl5 vdd vss kd_ota
xgba1 outp outn an ap vcmfb_a vbl_a tl0 tl1 tl2 tl3 tl4 tl5 vdd vss kd_ota
xgba2 outp outn an ap vcmfb_a vbl_a tl0 tl1 tl2 tl3 tl4 tl5 vdd vss kd_ota
xgq0 outp outn outn outp vcmfb_b vbl_b tl0 tl1 tl2 tl3 tl4 tl5 vdd vss kd_ota
xgq1 outp outn outn outp vcmfb_b vbl_b tl0 tl1 tl2 tl3 tl4 tl5 vdd vss kd_ota
xgq2 outp outn outn outp vcmfb_b vbl_b tl0 tl1 tl2 tl3 tl4 tl5 vdd vss kd_ota
xgqin0 inp inn outn outp vcmfb_b vbl_b tl0 tl1 tl2 tl3 tl4 tl5 vdd vss kd_ota
xgqin1 inp inn outn outp vcmfb_b vbl_b tl0 tl1 tl2 tl3 tl4 tl5 vdd vss kd_ota
xgbain0 inp inn ap an vcmfb_a vbl_a tl0 tl1 tl2 tl3 tl4 tl5 vdd vss kd_ota
xgbain1 inp inn ap an vcmfb_a vbl_a tl0 tl1 tl2 tl3 tl4 tl5 vdd vss kd_ota
xcmfb_a ap an vcm_core vcmfb_a vbl_a tl0 tl1 tl2 tl3 tl4 tl5 vdd vss kd_cmfb
xcmfb_b outp outn vcm_core vcmfb_b vbl_b tl0 tl1 tl2 tl3 tl4 tl5 vdd vss kd_cmfb
xcap0 ap vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcap1 ap vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=6
xcan0 an vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcan1 an vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=6
xcbp0 outp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=6
xcbn0 outn vss sky130_fd_pr__cap_mim_m3_1 w=2 l=6
xcxp0 outp inp sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcxp1 outp inp sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcxn0 outn inn sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcxn1 outn inn sky130_fd_pr__cap_mim_m3_1 w=6 l=6
cwap ap vss 10f
cwan an vss 10f
cwbp outp vss 10f
cwbn outn vss 10f
cwxp inp vss 3.04f
cwxn inn vss 3.04f
.ends kd_allpass2
