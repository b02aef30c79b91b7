* kd_bias start-up from a supply ramp, loaded by the whole chain

.include trim/codes.spice
.include spice/kd_allpass1.spice
.include spice/kd_allpass2.spice
.include spice/kd_allpass3.spice
.include spice/kohdelay.spice

xdut inp inn outp outn vcm trim0 trim1 trim2 trim3 trim4 vdd 0 kohdelay

* supply and reference ramp, 0 to full in 100 us
vsupply supply 0 pwl(0 0 100u {vdd})
rsupply supply vdd 1
vreference vcm 0 pwl(0 0 100u 1.05)
rsourcep vcm inp 50
rsourcen vcm inn 50

* trim pins follow the ramp at CMOS levels
.param trim_bit0 = {trim_code - 2*floor(trim_code/2)}
.param trim_bit1 = {floor(trim_code/2) - 2*floor(trim_code/4)}
.param trim_bit2 = {floor(trim_code/4) - 2*floor(trim_code/8)}
.param trim_bit3 = {floor(trim_code/8) - 2*floor(trim_code/16)}
.param trim_bit4 = {floor(trim_code/16) - 2*floor(trim_code/32)}
btrim0 trim0 0 v = {trim_bit0}*v(vdd)
btrim1 trim1 0 v = {trim_bit1}*v(vdd)
btrim2 trim2 0 v = {trim_bit2}*v(vdd)
btrim3 trim3 0 v = {trim_bit3}*v(vdd)
btrim4 trim4 0 v = {trim_bit4}*v(vdd)

* next stage
cloadp outp 0 1p
cloadn outn 0 1p
rload outp outn 20k

* reference current: 16 tail units (20 uA at tt, the core's own current, by the
* ratio of the tail diode) with the drain held at the tl0 level, into an ammeter
xsense sense xdut.tl0 vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=32 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.16 nrd=0.0090625 nrs=0.0090625 sa=0 sb=0 sd=0 mult=1 m=1
vsense sense sense_level 0
esense sense_level 0 xdut.tl0 0 1

* KLU takes half the time of Sparse on the chain; the noise decks keep Sparse
.option klu

.control
set num_threads=1
save i(vsense) v(xdut.vcm_core) v(xdut.tl0)
tran 0.1u 150u uic
meas tran iref_a find i(vsense) at=150u
meas tran vcm_core_v find v(xdut.vcm_core) at=150u
meas tran tl0_v find v(xdut.tl0) at=150u
let iref_ua = 1e6*iref_a
print iref_ua vcm_core_v tl0_v
.endc
.end
