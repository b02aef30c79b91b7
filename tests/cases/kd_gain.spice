* a gain stage as the chain would hold it, for the netlist readers
.subckt kd_gain inp inn outp outn tl0 tl1 tl2 tl3 tl4 tl5 vcm_core vdd vss

* gg: 3 units, input into the output
xgg0 inp inn outp outn vcmfb_o vbl_o tl0 tl1 tl2 tl3 tl4 tl5 vdd vss kd_ota
xgg1 inp inn outp outn vcmfb_o vbl_o tl0 tl1 tl2 tl3 tl4 tl5 vdd vss kd_ota
xgg2 inp inn outp outn vcmfb_o vbl_o tl0 tl1 tl2 tl3 tl4 tl5 vdd vss kd_ota

* gl: 2 units, output load
xgl0 outp outn outn outp vcmfb_o vbl_o tl0 tl1 tl2 tl3 tl4 tl5 vdd vss kd_ota
xgl1 outp outn outn outp vcmfb_o vbl_o tl0 tl1 tl2 tl3 tl4 tl5 vdd vss kd_ota

xcmfb_o outp outn vcm_core vcmfb_o vbl_o tl0 tl1 tl2 tl3 tl4 tl5 vdd vss kd_cmfb

cwop outp vss 10f
cwon outn vss 10f
.ends kd_gain
