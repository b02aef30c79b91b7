* kohdelay power: supply power with no signal, from a transient
.include trim/codes.spice
.include benches/chain.spice

vsourcep srcp 0 1.05
vsourcen srcn 0 1.05

* KLU takes half the time of Sparse on the chain; the noise decks keep Sparse
.option klu

.control
set num_threads=1
save i(vsupply) v(vdd)
tran 1n 2u
let supply = -i(vsupply)*v(vdd)
meas tran supply_w avg supply from=1u to=2u
let power_mw = supply_w*1000
print power_mw
.endc
.end
