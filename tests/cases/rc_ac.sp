* rc lowpass, 1 kohm and 1 nF per side, for the wrdata ac format
vsourcep inp 0 dc 0 ac 0.5
vsourcen inn 0 dc 0 ac 0.5 180
rp inp outp 1k
cp outp 0 1n
rn inn outn 1k
cn outn 0 1n
.control
set num_threads=1
ac lin 80 0.5meg 40meg
let vout = (v(outp)-v(outn))/(v(inp)-v(inn))
wrdata rc_ac.txt vout
.endc
.end
