* kohdelay mismatch: group delay of one sample at the slow corner's trim code
.include trim/codes.spice
.include benches/chain.spice

vsourcep srcp 0 dc 1.05 ac 0.5
vsourcen srcn 0 dc 1.05 ac 0.5 180

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn)
ac lin 80 0.5meg 40meg
let vout = (v(outp)-v(outn))/(v(inp)-v(inn))
wrdata mismatch.txt vout
.endc
.end
