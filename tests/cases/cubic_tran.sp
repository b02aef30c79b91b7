* cubic stage, v - 0.2 v^3 per side, driven at 20 MHz and 0.1 V peak a side
vsourcep inp 0 dc 0 sin(0 0.1 20meg)
vsourcen inn 0 dc 0 sin(0 -0.1 20meg)
bp outp 0 v = v(inp) - 0.2*v(inp)^3
bn outn 0 v = v(inn) - 0.2*v(inn)^3
.control
set num_threads=1
tran 0.05n 500n 300n 0.05n
let vout = v(outp)-v(outn)
linearize vout
wrdata cubic_tran.txt vout
.endc
.end
