v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kd_sf_out} -400 -1100 0 0 0.5 0.5 {}
C {ipin.sym} -300 -1000 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -970 0 0 {name=p2 lab=inn}
C {opin.sym} -300 -940 0 0 {name=p3 lab=outp}
C {opin.sym} -300 -910 0 0 {name=p4 lab=outn}
C {ipin.sym} -300 -880 0 0 {name=p5 lab=vbp}
C {iopin.sym} -300 -850 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 -820 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -700 0 0 {name=MSP
W=192
L=1
nf=96
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 20 -730 20 -750 {lab=vdd}
C {lab_pin.sym} 20 -750 1 1 {name=l1 sig_type=std_logic lab=vdd}
N -20 -700 -40 -700 {lab=vbp}
C {lab_pin.sym} -40 -700 0 0 {name=l2 sig_type=std_logic lab=vbp}
N 20 -670 20 -650 {lab=outp}
C {lab_pin.sym} 20 -650 3 1 {name=l3 sig_type=std_logic lab=outp}
N 20 -700 40 -700 {lab=vdd}
C {lab_pin.sym} 40 -700 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {source, 96 units of the vbp diode} 150 -740 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=MFP
W=640
L=1
nf=64
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 20 -430 20 -450 {lab=outp}
C {lab_pin.sym} 20 -450 1 1 {name=l5 sig_type=std_logic lab=outp}
N -20 -400 -40 -400 {lab=inp}
C {lab_pin.sym} -40 -400 0 0 {name=l6 sig_type=std_logic lab=inp}
N 20 -370 20 -350 {lab=vss}
C {lab_pin.sym} 20 -350 3 1 {name=l7 sig_type=std_logic lab=vss}
N 20 -400 40 -400 {lab=outp}
C {lab_pin.sym} 40 -400 0 1 {name=l8 sig_type=std_logic lab=outp}
T {follower in its own n-well, wide for gm against the 10 kohm half load} 150 -440 0 0 0.25 0.25 {}
C {capa.sym} 0 -100 0 0 {name=CJP
m=1
value=230f
footprint=1206
device="estimate"}
N 0 -130 0 -150 {lab=outp}
C {lab_pin.sym} 0 -150 1 1 {name=l9 sig_type=std_logic lab=outp}
N 0 -70 0 -50 {lab=vss}
C {lab_pin.sym} 0 -50 3 1 {name=l10 sig_type=std_logic lab=vss}
T {junction estimate, n-well to substrate, 1250 um2 and 223 um} 150 -140 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -700 0 0 {name=MSN
W=192
L=1
nf=96
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 520 -730 520 -750 {lab=vdd}
C {lab_pin.sym} 520 -750 1 1 {name=l11 sig_type=std_logic lab=vdd}
N 480 -700 460 -700 {lab=vbp}
C {lab_pin.sym} 460 -700 0 0 {name=l12 sig_type=std_logic lab=vbp}
N 520 -670 520 -650 {lab=outn}
C {lab_pin.sym} 520 -650 3 1 {name=l13 sig_type=std_logic lab=outn}
N 520 -700 540 -700 {lab=vdd}
C {lab_pin.sym} 540 -700 0 1 {name=l14 sig_type=std_logic lab=vdd}
T {source, 96 units of the vbp diode} 650 -740 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -400 0 0 {name=MFN
W=640
L=1
nf=64
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 520 -430 520 -450 {lab=outn}
C {lab_pin.sym} 520 -450 1 1 {name=l15 sig_type=std_logic lab=outn}
N 480 -400 460 -400 {lab=inn}
C {lab_pin.sym} 460 -400 0 0 {name=l16 sig_type=std_logic lab=inn}
N 520 -370 520 -350 {lab=vss}
C {lab_pin.sym} 520 -350 3 1 {name=l17 sig_type=std_logic lab=vss}
N 520 -400 540 -400 {lab=outn}
C {lab_pin.sym} 540 -400 0 1 {name=l18 sig_type=std_logic lab=outn}
T {follower in its own n-well, wide for gm against the 10 kohm half load} 650 -440 0 0 0.25 0.25 {}
C {capa.sym} 500 -100 0 0 {name=CJN
m=1
value=230f
footprint=1206
device="estimate"}
N 500 -130 500 -150 {lab=outn}
C {lab_pin.sym} 500 -150 1 1 {name=l19 sig_type=std_logic lab=outn}
N 500 -70 500 -50 {lab=vss}
C {lab_pin.sym} 500 -50 3 1 {name=l20 sig_type=std_logic lab=vss}
T {junction estimate, n-well to substrate, 1250 um2 and 223 um} 650 -140 0 0 0.25 0.25 {}
