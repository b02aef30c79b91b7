* kohdelay with its bench supply, reference, trim pins and output load
* The deck defines trim_code (from trim/codes.spice or a search) and drives srcp and srcn.

.include spice/kd_allpass1.spice
.include spice/kd_allpass2.spice
.include spice/kd_allpass3.spice
.include spice/kohdelay.spice

xdut inp inn outp outn vcm trim0 trim1 trim2 trim3 trim4 vdd 0 kohdelay

* supply and reference
vsupply vdd 0 {vdd}
vreference vcm 0 1.05

* 50 ohm source per side
rsourcep srcp inp 50
rsourcen srcn inn 50

* trim pins at CMOS levels
.param trim_bit0 = {trim_code - 2*floor(trim_code/2)}
.param trim_bit1 = {floor(trim_code/2) - 2*floor(trim_code/4)}
.param trim_bit2 = {floor(trim_code/4) - 2*floor(trim_code/8)}
.param trim_bit3 = {floor(trim_code/8) - 2*floor(trim_code/16)}
.param trim_bit4 = {floor(trim_code/16) - 2*floor(trim_code/32)}
vtrim0 trim0 0 {vdd*trim_bit0}
vtrim1 trim1 0 {vdd*trim_bit1}
vtrim2 trim2 0 {vdd*trim_bit2}
vtrim3 trim3 0 {vdd*trim_bit3}
vtrim4 trim4 0 {vdd*trim_bit4}

* next stage: 1 pF per side and 20 kohm differential
cloadp outp 0 1p
cloadn outn 0 1p
rload outp outn 20k
