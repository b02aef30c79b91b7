* kohdelay noise density: input-referred density from 1 to 40 MHz, for the datasheet plot
.include trim/codes.spice
.include benches/chain.spice

* balanced drive as in the noise bench: vsourcep sets half the differential input,
* so the differential input-referred density is twice what ngspice refers to it
vsourcep srcp mid dc 0 ac 1
esourcen srcn mid srcp mid -1
vcommon mid 0 1.05

* KLU gives wrong .noise results
.option sparse

.control
set num_threads=1
* 25 MHz on the noise bench's own grid: plots noise1 (density) and noise2 (integrated)
noise v(outp,outn) vsourcep lin 3 24.5meg 25.5meg
setplot noise1
let vn_25_nv = 2*inoise_spectrum[1]*1e9
print vn_25_nv
* the sweep, 20 points a decade, which does not hit 25 MHz: plots noise3 and noise4
noise v(outp,outn) vsourcep dec 20 1meg 40meg
setplot noise3
* differential input-referred density in V/rtHz against frequency in Hz
let vn = 2*inoise_spectrum
wrdata noise_density.txt vn
.endc
.end
