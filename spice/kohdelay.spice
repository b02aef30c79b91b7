* kohdelay: input followers, three allpass sections, output followers

.subckt kohdelay inp inn outp outn vcm trim0 trim1 trim2 trim3 trim4 vdd vss
xbias trim0 trim1 trim2 trim3 trim4 vcm tl0 tl1 tl2 tl3 tl4 tl5 vcm_core vbn vbp vdd vss kd_bias
xinput inp inn s0p s0n vbn vdd vss kd_sf_in
xsection1 s0p s0n s1p s1n tl0 tl1 tl2 tl3 tl4 tl5 vcm_core vdd vss kd_allpass1
xsection2 s1p s1n s2p s2n tl0 tl1 tl2 tl3 tl4 tl5 vcm_core vdd vss kd_allpass2
xsection3 s2p s2n s3p s3n tl0 tl1 tl2 tl3 tl4 tl5 vcm_core vdd vss kd_allpass3
xoutput s3p s3n outp outn vbp vdd vss kd_sf_out

* estimated wire loads between blocks
cw0p s0p vss 15f
cw0n s0n vss 15f
cw1p s1p vss 15f
cw1n s1n vss 15f
cw2p s2p vss 15f
cw2n s2n vss 15f
cw3p s3p vss 15f
cw3n s3n vss 15f
.ends kohdelay
