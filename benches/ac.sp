* kohdelay ac: group delay, phase delay and gain, after trim
.include trim/codes.spice
.include benches/chain.spice

* differential drive, 1 V across the pair, common mode at the reference
vsourcep srcp 0 dc 1.05 ac 0.5
vsourcen srcn 0 dc 1.05 ac 0.5 180

* KLU takes half the time of Sparse on the chain; the noise decks keep Sparse
.option klu

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn)
* start near DC so the phase unwraps from the origin
ac lin 80 0.5meg 40meg
let vout = (v(outp)-v(outn))/(v(inp)-v(inn))
wrdata ac.txt vout
.endc
.end
