* follower y parameters at 25 MHz, the DUT placed by the deck between inp inn and outp outn
* The outputs are held through 1 F so that the follower sets its own operating point.
vholdp heldp 0 dc 0 ac 0
vholdn heldn 0 dc 0 ac 0
choldp outp heldp 1
choldn outn heldn 1
hp sensep 0 vholdp 1
hn sensen 0 vholdn 1

.control
set num_threads=1
op
ac lin 1 25meg 25meg
let y11_re = -real(i(vinp))
let y11_im = -imag(i(vinp))
let y21_re = -real(i(vholdp))
let y21_im = -imag(i(vholdp))
echo "y11_re = $&y11_re"
echo "y11_im = $&y11_im"
echo "y21_re = $&y21_re"
echo "y21_im = $&y21_im"
noise v(sensep, sensen) vinp lin 1 25meg 25meg
let noise_a2 = (onoise_spectrum/2)^2
echo "noise_a2 = $&noise_a2"
destroy all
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
.endc
.end
