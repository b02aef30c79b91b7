* kohdelay noise: input-referred density at 25 MHz
.include trim/codes.spice
.include benches/chain.spice

* balanced drive: vsourcep sets half the differential input, so the
* differential input-referred density is twice what ngspice refers to it
vsourcep srcp mid dc 0 ac 1
esourcen srcn mid srcp mid -1
vcommon mid 0 1.05

* KLU gives wrong .noise results
.option sparse

.control
set num_threads=1
noise v(outp,outn) vsourcep lin 3 24.5meg 25.5meg
setplot noise1
let vn_nv = 2*inoise_spectrum[1]*1e9
print vn_nv
.endc
.end
