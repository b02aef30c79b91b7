* kd_ota unit for the model: y parameters and noise at 25 MHz, cubic term at 20 MHz
.param amplitude = 0.17
.param fhd = 20meg

* inputs and held outputs at the core common mode
ecm cm 0 vcm_core 0 1
vinp inp cm dc 0 ac 0.5 sin(0 {amplitude/2} {fhd})
vinn inn cm dc 0 ac -0.5 sin(0 {-amplitude/2} {fhd})
vholdp outp cm dc 0 ac 0
vholdn outn cm dc 0 ac 0
hp sensep 0 vholdp 1
hn sensen 0 vholdn 1

* The held outputs leave the CM loop open, so an ideal loop sets vcmfb for no CM current
* in the holding sources, while kd_cmfb, sensing the core common mode, gives vbl.
bcm cmloop 0 v = 0.8 + 1e7*(i(vholdp) + i(vholdn))
rcm cmloop vcmfb 1meg
ccm vcmfb 0 1
xcmfb cm cm vcm_core vcmfb_open vbl tl0 tl1 tl2 tl3 tl4 tl5 vdd 0 kd_cmfb
copen vcmfb_open 0 100f

xdut inp inn outp outn vcmfb vbl tl0 tl1 tl2 tl3 tl4 tl5 vdd 0 kd_ota

.control
set num_threads=1
op

* driven inputs
ac lin 1 25meg 25meg
let y11_re = -real(i(vinp))
let y11_im = -imag(i(vinp))
let y21_re = -real(i(vholdp))
let y21_im = -imag(i(vholdp))
echo "y11_re = $&y11_re"
echo "y11_im = $&y11_im"
echo "y21_re = $&y21_re"
echo "y21_im = $&y21_im"

* per-side noise current, half the difference of the held currents
noise v(sensep, sensen) vinp lin 1 25meg 25meg
let noise_a2 = (onoise_spectrum/2)^2
echo "noise_a2 = $&noise_a2"

* driven outputs
alter vinp ac = 0
alter vinn ac = 0
alter vholdp ac = 0.5
alter vholdn ac = -0.5
ac lin 1 25meg 25meg
let y12_re = -real(i(vinp))
let y12_im = -imag(i(vinp))
let y22_re = -real(i(vholdp))
let y22_im = -imag(i(vholdp))
echo "y12_re = $&y12_re"
echo "y12_im = $&y12_im"
echo "y22_re = $&y22_re"
echo "y22_im = $&y22_im"

* output current over two periods after two, for the cubic term
tran 50p 200n 100n 50p
linearize
wrdata unit_tran.txt v(inp,inn) i(vholdp)-i(vholdn)
.endc
.end
