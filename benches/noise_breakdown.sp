* kohdelay noise breakdown: every device's share of the output noise at 25 MHz
.include trim/codes.spice
.include benches/chain.spice

* balanced drive as in the noise bench
vsourcep srcp mid dc 0 ac 1
esourcen srcn mid srcp mid -1
vcommon mid 0 1.05

* KLU gives wrong .noise results
.option sparse

.control
set num_threads=1
noise v(outp,outn) vsourcep lin 1 25meg 25meg 1
setplot noise1
set filetype=ascii
write breakdown.raw
.endc
.end
