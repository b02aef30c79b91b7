* kohdelay function: delay of a 25 MHz tone burst through the whole chain
.include trim/codes.spice
.include benches/chain.spice

* ten-cycle burst, 100 mVppd per side, gated with 1 ns edges
vgate gate 0 pulse(0 1 60n 1n 1n 399n 1)
bsourcep srcp 0 v = 1.05 + 0.05*v(gate)*sin(2*pi*25e6*(time-60n))
bsourcen srcn 0 v = 1.05 - 0.05*v(gate)*sin(2*pi*25e6*(time-60n))

* KLU takes half the time of Sparse on the chain; the noise decks keep Sparse
.option klu

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn)
tran 0.1n 560n 0 0.1n
let vin = v(inp)-v(inn)
let vout = v(outp)-v(outn)
linearize vin vout
wrdata burst.txt vin vout
.endc
.end
