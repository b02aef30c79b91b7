* kd_cmfb sense for the model: load and noise on a section node at 25 MHz
ecm cm 0 vcm_core 0 1
vnodep nodep cm dc 0 ac 0.5
vnoden noden cm dc 0 ac -0.5
hp sensep 0 vnodep 1
hn sensen 0 vnoden 1

* its outputs drive one unit's worth of gates
xcmfb nodep noden vcm_core vcmfb vbl tl0 tl1 tl2 tl3 tl4 tl5 vdd 0 kd_cmfb
cvcmfb vcmfb 0 50f
cvbl vbl 0 50f

.control
set num_threads=1
op
ac lin 1 25meg 25meg
let y_re = -real(i(vnodep))
let y_im = -imag(i(vnodep))
echo "y_re = $&y_re"
echo "y_im = $&y_im"
noise v(sensep, sensen) vnodep lin 1 25meg 25meg
let noise_a2 = (onoise_spectrum/2)^2
echo "noise_a2 = $&noise_a2"
.endc
.end
