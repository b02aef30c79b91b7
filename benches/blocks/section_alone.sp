* kohdelay allpass sections one at a time: gain, node swings and own noise against the synthesis model
.include spice/kd_allpass1.spice
.include spice/kd_allpass2.spice
.include spice/kd_allpass3.spice

* code of the unit figures in kohdelay/unit.toml
.param trim_code = 14
.param trim_bit0 = {trim_code - 2*floor(trim_code/2)}
.param trim_bit1 = {floor(trim_code/2) - 2*floor(trim_code/4)}
.param trim_bit2 = {floor(trim_code/4) - 2*floor(trim_code/8)}
.param trim_bit3 = {floor(trim_code/8) - 2*floor(trim_code/16)}
.param trim_bit4 = {floor(trim_code/16) - 2*floor(trim_code/32)}

vsupply vdd 0 {vdd}
vreference vcm 0 1.05
vtrim0 trim0 0 {vdd*trim_bit0}
vtrim1 trim1 0 {vdd*trim_bit1}
vtrim2 trim2 0 {vdd*trim_bit2}
vtrim3 trim3 0 {vdd*trim_bit3}
vtrim4 trim4 0 {vdd*trim_bit4}
xbias trim0 trim1 trim2 trim3 trim4 vcm tl0 tl1 tl2 tl3 tl4 tl5 vcm_core vbn vbp vdd 0 kd_bias

* Each section is driven from 50 ohm through its own input follower and loaded by the
* stage that follows it in the chain, with the chain's wire loads between blocks.

* section 1 into section 2
vsource1p src1p 0 dc 1.05 ac 0.5
vsource1n src1n 0 dc 1.05 ac 0.5 180
rsource1p src1p in1p 50
rsource1n src1n in1n 50
xfollower1 in1p in1n s1ip s1in vbn vdd 0 kd_sf_in
xsection1 s1ip s1in s1op s1on tl0 tl1 tl2 tl3 tl4 tl5 vcm_core vdd 0 kd_allpass1
xnext1 s1op s1on n1p n1n tl0 tl1 tl2 tl3 tl4 tl5 vcm_core vdd 0 kd_allpass2
cw1ip s1ip 0 15f
cw1in s1in 0 15f
cw1op s1op 0 15f
cw1on s1on 0 15f

* section 2 into section 3
vsource2p src2p 0 dc 1.05 ac 0.5
vsource2n src2n 0 dc 1.05 ac 0.5 180
rsource2p src2p in2p 50
rsource2n src2n in2n 50
xfollower2 in2p in2n s2ip s2in vbn vdd 0 kd_sf_in
xsection2 s2ip s2in s2op s2on tl0 tl1 tl2 tl3 tl4 tl5 vcm_core vdd 0 kd_allpass2
xnext2 s2op s2on n2p n2n tl0 tl1 tl2 tl3 tl4 tl5 vcm_core vdd 0 kd_allpass3
cw2ip s2ip 0 15f
cw2in s2in 0 15f
cw2op s2op 0 15f
cw2on s2on 0 15f

* section 3 into the output follower and the chain's load
vsource3p src3p 0 dc 1.05 ac 0.5
vsource3n src3n 0 dc 1.05 ac 0.5 180
rsource3p src3p in3p 50
rsource3n src3n in3n 50
xfollower3 in3p in3n s3ip s3in vbn vdd 0 kd_sf_in
xsection3 s3ip s3in s3op s3on tl0 tl1 tl2 tl3 tl4 tl5 vcm_core vdd 0 kd_allpass3
xnext3 s3op s3on n3p n3n vbp vdd 0 kd_sf_out
cw3ip s3ip 0 15f
cw3in s3in 0 15f
cw3op s3op 0 15f
cw3on s3on 0 15f
cload3p n3p 0 1p
cload3n n3n 0 1p
rload3 n3p n3n 20k

* KLU gives wrong .noise results
.option sparse

.control
set num_threads=1
ac lin 21 20meg 30meg
let gain1 = (v(s1op)-v(s1on))/(v(s1ip)-v(s1in))
let follower1 = (v(s1ip)-v(s1in))/(v(in1p)-v(in1n))
let a1 = (v(xsection1.ap)-v(xsection1.an))/(v(s1ip)-v(s1in))
let b1 = (v(xsection1.bp)-v(xsection1.bn))/(v(s1ip)-v(s1in))
let gain2 = (v(s2op)-v(s2on))/(v(s2ip)-v(s2in))
let follower2 = (v(s2ip)-v(s2in))/(v(in2p)-v(in2n))
let a2 = (v(xsection2.ap)-v(xsection2.an))/(v(s2ip)-v(s2in))
let b2 = (v(xsection2.bp)-v(xsection2.bn))/(v(s2ip)-v(s2in))
let gain3 = (v(s3op)-v(s3on))/(v(s3ip)-v(s3in))
let follower3 = (v(s3ip)-v(s3in))/(v(in3p)-v(in3n))
let a3 = (v(xsection3.ap)-v(xsection3.an))/(v(s3ip)-v(s3in))
let b3 = (v(xsection3.bp)-v(xsection3.bn))/(v(s3ip)-v(s3in))
wrdata section1_ac.txt gain1 follower1 a1 b1
wrdata section2_ac.txt gain2 follower2 a2 b2
wrdata section3_ac.txt gain3 follower3 a3 b3

set filetype=ascii
noise v(s1op,s1on) vsource1p lin 1 25meg 25meg 1
setplot noise1
write section1_noise.raw
destroy all
noise v(s2op,s2on) vsource2p lin 1 25meg 25meg 1
setplot noise1
write section2_noise.raw
destroy all
noise v(s3op,s3on) vsource3p lin 1 25meg 25meg 1
setplot noise1
write section3_noise.raw
.endc
.end
