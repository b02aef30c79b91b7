* kohdelay hd3: third harmonic at 20 MHz and 200 mVppd differential output
.include trim/codes.spice
.include benches/chain.spice

vsourcep srcp 0 dc 1.05 ac 0.5 sin(1.05 0.05 20meg)
vsourcen srcn 0 dc 1.05 ac 0.5 180 sin(1.05 -0.05 20meg)

* KLU takes half the time of Sparse on the chain; the noise decks keep Sparse
.option klu

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn)

* set the drive for 200 mVppd at the output from the small-signal gain
ac lin 1 20meg 20meg
let gain = mag((v(outp)-v(outn))/(v(inp)-v(inn)))
let amplitude = 0.05/gain
echo "drive per side $&amplitude V"
alter @vsourcep[sin] = [ 1.05 $&amplitude 20meg ]
let negative = -amplitude
alter @vsourcen[sin] = [ 1.05 $&negative 20meg ]

* settle, then ten whole periods
tran 0.1n 800n 300n 0.1n
let vout = v(outp)-v(outn)
linearize vout
wrdata hd3.txt vout
.endc
.end
