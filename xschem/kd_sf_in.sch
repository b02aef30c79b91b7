v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kd_sf_in} -400 -1100 0 0 0.5 0.5 {}
C {ipin.sym} -300 -1000 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -970 0 0 {name=p2 lab=inn}
C {opin.sym} -300 -940 0 0 {name=p3 lab=outp}
C {opin.sym} -300 -910 0 0 {name=p4 lab=outn}
C {ipin.sym} -300 -880 0 0 {name=p5 lab=vbn}
C {iopin.sym} -300 -850 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 -820 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -700 0 0 {name=MFP
W=400
L=0.25
nf=40
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 20 -730 20 -750 {lab=vdd}
C {lab_pin.sym} 20 -750 1 1 {name=l1 sig_type=std_logic lab=vdd}
N -20 -700 -40 -700 {lab=inp}
C {lab_pin.sym} -40 -700 0 0 {name=l2 sig_type=std_logic lab=inp}
N 20 -670 20 -650 {lab=outp}
C {lab_pin.sym} 20 -650 3 1 {name=l3 sig_type=std_logic lab=outp}
N 20 -700 40 -700 {lab=outp}
C {lab_pin.sym} 40 -700 0 1 {name=l4 sig_type=std_logic lab=outp}
T {follower, 40 fingers at the replica's density} 150 -740 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=MSP
W=80
L=2
nf=40
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 20 -430 20 -450 {lab=outp}
C {lab_pin.sym} 20 -450 1 1 {name=l5 sig_type=std_logic lab=outp}
N -20 -400 -40 -400 {lab=vbn}
C {lab_pin.sym} -40 -400 0 0 {name=l6 sig_type=std_logic lab=vbn}
N 20 -370 20 -350 {lab=vss}
C {lab_pin.sym} 20 -350 3 1 {name=l7 sig_type=std_logic lab=vss}
N 20 -400 40 -400 {lab=vss}
C {lab_pin.sym} 40 -400 0 1 {name=l8 sig_type=std_logic lab=vss}
T {sink, 40 units of the vbn diode} 150 -440 0 0 0.25 0.25 {}
C {capa.sym} 0 -100 0 0 {name=CJP
m=1
value=155f
footprint=1206
device="estimate"}
N 0 -130 0 -150 {lab=outp}
C {lab_pin.sym} 0 -150 1 1 {name=l9 sig_type=std_logic lab=outp}
N 0 -70 0 -50 {lab=vdd}
C {lab_pin.sym} 0 -50 3 1 {name=l10 sig_type=std_logic lab=vdd}
T {junction estimate, p-well to deep n-well, 417 um2 and 91 um} 150 -140 0 0 0.25 0.25 {}
C {capa.sym} 0 200 0 0 {name=CWP
m=1
value=10f
footprint=1206
device="estimate"}
N 0 170 0 150 {lab=outp}
C {lab_pin.sym} 0 150 1 1 {name=l11 sig_type=std_logic lab=outp}
N 0 230 0 250 {lab=vss}
C {lab_pin.sym} 0 250 3 1 {name=l12 sig_type=std_logic lab=vss}
T {estimated wire load, follower to sink} 150 160 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -700 0 0 {name=MFN
W=400
L=0.25
nf=40
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 520 -730 520 -750 {lab=vdd}
C {lab_pin.sym} 520 -750 1 1 {name=l13 sig_type=std_logic lab=vdd}
N 480 -700 460 -700 {lab=inn}
C {lab_pin.sym} 460 -700 0 0 {name=l14 sig_type=std_logic lab=inn}
N 520 -670 520 -650 {lab=outn}
C {lab_pin.sym} 520 -650 3 1 {name=l15 sig_type=std_logic lab=outn}
N 520 -700 540 -700 {lab=outn}
C {lab_pin.sym} 540 -700 0 1 {name=l16 sig_type=std_logic lab=outn}
T {follower, 40 fingers at the replica's density} 650 -740 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -400 0 0 {name=MSN
W=80
L=2
nf=40
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 520 -430 520 -450 {lab=outn}
C {lab_pin.sym} 520 -450 1 1 {name=l17 sig_type=std_logic lab=outn}
N 480 -400 460 -400 {lab=vbn}
C {lab_pin.sym} 460 -400 0 0 {name=l18 sig_type=std_logic lab=vbn}
N 520 -370 520 -350 {lab=vss}
C {lab_pin.sym} 520 -350 3 1 {name=l19 sig_type=std_logic lab=vss}
N 520 -400 540 -400 {lab=vss}
C {lab_pin.sym} 540 -400 0 1 {name=l20 sig_type=std_logic lab=vss}
T {sink, 40 units of the vbn diode} 650 -440 0 0 0.25 0.25 {}
C {capa.sym} 500 -100 0 0 {name=CJN
m=1
value=155f
footprint=1206
device="estimate"}
N 500 -130 500 -150 {lab=outn}
C {lab_pin.sym} 500 -150 1 1 {name=l21 sig_type=std_logic lab=outn}
N 500 -70 500 -50 {lab=vdd}
C {lab_pin.sym} 500 -50 3 1 {name=l22 sig_type=std_logic lab=vdd}
T {junction estimate, p-well to deep n-well, 417 um2 and 91 um} 650 -140 0 0 0.25 0.25 {}
C {capa.sym} 500 200 0 0 {name=CWN
m=1
value=10f
footprint=1206
device="estimate"}
N 500 170 500 150 {lab=outn}
C {lab_pin.sym} 500 150 1 1 {name=l23 sig_type=std_logic lab=outn}
N 500 230 500 250 {lab=vss}
C {lab_pin.sym} 500 250 3 1 {name=l24 sig_type=std_logic lab=vss}
T {estimated wire load, follower to sink} 650 160 0 0 0.25 0.25 {}
