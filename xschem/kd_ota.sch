v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=vcmfb}
C {devices/ipin.sym} -400 520 0 0 {name=p14 lab=vbl}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=tl0}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=tl1}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=tl2}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=tl3}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=tl4}
C {devices/ipin.sym} -400 400 0 0 {name=p11 lab=tl5}
C {devices/iopin.sym} -400 440 0 0 {name=p12 lab=vdd}
C {devices/iopin.sym} -400 480 0 0 {name=p13 lab=vss}
T {kd_ota unit transconductor} -420 -80 0 0 0.4 0.4 {}
T {slice 0 of weight 30 on tl0} -40 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MTP0
L=2
W=60
nf=30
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
C {devices/lab_pin.sym} 20 -270 0 1 {name=l14 sig_type=std_logic lab=tailp0}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l15 sig_type=std_logic lab=tl0}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l17 sig_type=std_logic lab=vdd}
T {tail W=2 L=2 a weight, mirrors the bias diode unit} 60 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 -300 0 0 {name=MTN0
L=2
W=60
nf=30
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
C {devices/lab_pin.sym} 140 -270 0 1 {name=l18 sig_type=std_logic lab=tailn0}
C {devices/lab_pin.sym} 100 -300 0 0 {name=l19 sig_type=std_logic lab=tl0}
C {devices/lab_pin.sym} 140 -330 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 140 -300 0 1 {name=l21 sig_type=std_logic lab=vdd}
T {twin of MTP0} 180 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MINP0
L=1
W=15
nf=30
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
C {devices/lab_pin.sym} 20 30 0 1 {name=l22 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l23 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l24 sig_type=std_logic lab=tailp0}
C {devices/lab_pin.sym} 20 0 0 1 {name=l25 sig_type=std_logic lab=tailp0}
T {lvt W=0.5 L=1 a weight, own n-well on its source, short for low input capacitance} 60 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 0 0 0 {name=MINN0
L=1
W=15
nf=30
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
C {devices/lab_pin.sym} 140 30 0 1 {name=l26 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 100 0 0 0 {name=l27 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 140 -30 0 1 {name=l28 sig_type=std_logic lab=tailn0}
C {devices/lab_pin.sym} 140 0 0 1 {name=l29 sig_type=std_logic lab=tailn0}
T {twin of MINP0} 180 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 60 300 0 0 {name=RD0[29:0]
W=0.35
L=110
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 60 270 0 1 {name=l30 sig_type=std_logic lab=tailp0}
C {devices/lab_pin.sym} 60 330 0 1 {name=l31 sig_type=std_logic lab=tailn0}
C {devices/lab_pin.sym} 40 300 0 0 {name=l32 sig_type=std_logic lab=vss}
T {30 x 110 kohm in parallel} 120 260 0 0 0.25 0.25 {}
T {slice 1 of weight 1 on tl1} 260 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=MTP1
L=2
W=2
nf=1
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
C {devices/lab_pin.sym} 320 -270 0 1 {name=l33 sig_type=std_logic lab=tailp1}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l34 sig_type=std_logic lab=tl1}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {tail W=2 L=2 a weight, mirrors the bias diode unit} 360 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -300 0 0 {name=MTN1
L=2
W=2
nf=1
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
C {devices/lab_pin.sym} 440 -270 0 1 {name=l37 sig_type=std_logic lab=tailn1}
C {devices/lab_pin.sym} 400 -300 0 0 {name=l38 sig_type=std_logic lab=tl1}
C {devices/lab_pin.sym} 440 -330 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 -300 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {twin of MTP1} 480 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=MINP1
L=1
W=0.5
nf=1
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
C {devices/lab_pin.sym} 320 30 0 1 {name=l41 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 280 0 0 0 {name=l42 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l43 sig_type=std_logic lab=tailp1}
C {devices/lab_pin.sym} 320 0 0 1 {name=l44 sig_type=std_logic lab=tailp1}
T {lvt W=0.5 L=1 a weight, own n-well on its source, short for low input capacitance} 360 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 0 0 0 {name=MINN1
L=1
W=0.5
nf=1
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
C {devices/lab_pin.sym} 440 30 0 1 {name=l45 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 400 0 0 0 {name=l46 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l47 sig_type=std_logic lab=tailn1}
C {devices/lab_pin.sym} 440 0 0 1 {name=l48 sig_type=std_logic lab=tailn1}
T {twin of MINP1} 480 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 360 300 0 0 {name=RD1
W=0.35
L=110
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 360 270 0 1 {name=l49 sig_type=std_logic lab=tailp1}
C {devices/lab_pin.sym} 360 330 0 1 {name=l50 sig_type=std_logic lab=tailn1}
C {devices/lab_pin.sym} 340 300 0 0 {name=l51 sig_type=std_logic lab=vss}
T {1 x 110 kohm in parallel} 420 260 0 0 0.25 0.25 {}
T {slice 2 of weight 2 on tl2} 560 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MTP2
L=2
W=4
nf=2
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
C {devices/lab_pin.sym} 620 -270 0 1 {name=l52 sig_type=std_logic lab=tailp2}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l53 sig_type=std_logic lab=tl2}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l55 sig_type=std_logic lab=vdd}
T {tail W=2 L=2 a weight, mirrors the bias diode unit} 660 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 -300 0 0 {name=MTN2
L=2
W=4
nf=2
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
C {devices/lab_pin.sym} 740 -270 0 1 {name=l56 sig_type=std_logic lab=tailn2}
C {devices/lab_pin.sym} 700 -300 0 0 {name=l57 sig_type=std_logic lab=tl2}
C {devices/lab_pin.sym} 740 -330 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 -300 0 1 {name=l59 sig_type=std_logic lab=vdd}
T {twin of MTP2} 780 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MINP2
L=1
W=1
nf=2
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
C {devices/lab_pin.sym} 620 30 0 1 {name=l60 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 580 0 0 0 {name=l61 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l62 sig_type=std_logic lab=tailp2}
C {devices/lab_pin.sym} 620 0 0 1 {name=l63 sig_type=std_logic lab=tailp2}
T {lvt W=0.5 L=1 a weight, own n-well on its source, short for low input capacitance} 660 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 0 0 0 {name=MINN2
L=1
W=1
nf=2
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
C {devices/lab_pin.sym} 740 30 0 1 {name=l64 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 700 0 0 0 {name=l65 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l66 sig_type=std_logic lab=tailn2}
C {devices/lab_pin.sym} 740 0 0 1 {name=l67 sig_type=std_logic lab=tailn2}
T {twin of MINP2} 780 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 660 300 0 0 {name=RD2[1:0]
W=0.35
L=110
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 660 270 0 1 {name=l68 sig_type=std_logic lab=tailp2}
C {devices/lab_pin.sym} 660 330 0 1 {name=l69 sig_type=std_logic lab=tailn2}
C {devices/lab_pin.sym} 640 300 0 0 {name=l70 sig_type=std_logic lab=vss}
T {2 x 110 kohm in parallel} 720 260 0 0 0.25 0.25 {}
T {slice 3 of weight 4 on tl3} 860 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=MTP3
L=2
W=8
nf=4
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
C {devices/lab_pin.sym} 920 -270 0 1 {name=l71 sig_type=std_logic lab=tailp3}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l72 sig_type=std_logic lab=tl3}
C {devices/lab_pin.sym} 920 -330 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l74 sig_type=std_logic lab=vdd}
T {tail W=2 L=2 a weight, mirrors the bias diode unit} 960 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -300 0 0 {name=MTN3
L=2
W=8
nf=4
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
C {devices/lab_pin.sym} 1040 -270 0 1 {name=l75 sig_type=std_logic lab=tailn3}
C {devices/lab_pin.sym} 1000 -300 0 0 {name=l76 sig_type=std_logic lab=tl3}
C {devices/lab_pin.sym} 1040 -330 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1040 -300 0 1 {name=l78 sig_type=std_logic lab=vdd}
T {twin of MTP3} 1080 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=MINP3
L=1
W=2
nf=4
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
C {devices/lab_pin.sym} 920 30 0 1 {name=l79 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 880 0 0 0 {name=l80 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l81 sig_type=std_logic lab=tailp3}
C {devices/lab_pin.sym} 920 0 0 1 {name=l82 sig_type=std_logic lab=tailp3}
T {lvt W=0.5 L=1 a weight, own n-well on its source, short for low input capacitance} 960 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 0 0 0 {name=MINN3
L=1
W=2
nf=4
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
C {devices/lab_pin.sym} 1040 30 0 1 {name=l83 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l84 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1040 -30 0 1 {name=l85 sig_type=std_logic lab=tailn3}
C {devices/lab_pin.sym} 1040 0 0 1 {name=l86 sig_type=std_logic lab=tailn3}
T {twin of MINP3} 1080 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 960 300 0 0 {name=RD3[3:0]
W=0.35
L=110
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 960 270 0 1 {name=l87 sig_type=std_logic lab=tailp3}
C {devices/lab_pin.sym} 960 330 0 1 {name=l88 sig_type=std_logic lab=tailn3}
C {devices/lab_pin.sym} 940 300 0 0 {name=l89 sig_type=std_logic lab=vss}
T {4 x 110 kohm in parallel} 1020 260 0 0 0.25 0.25 {}
T {slice 4 of weight 8 on tl4} 1160 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=MTP4
L=2
W=16
nf=8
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
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l90 sig_type=std_logic lab=tailp4}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l91 sig_type=std_logic lab=tl4}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l93 sig_type=std_logic lab=vdd}
T {tail W=2 L=2 a weight, mirrors the bias diode unit} 1260 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -300 0 0 {name=MTN4
L=2
W=16
nf=8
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
C {devices/lab_pin.sym} 1340 -270 0 1 {name=l94 sig_type=std_logic lab=tailn4}
C {devices/lab_pin.sym} 1300 -300 0 0 {name=l95 sig_type=std_logic lab=tl4}
C {devices/lab_pin.sym} 1340 -330 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1340 -300 0 1 {name=l97 sig_type=std_logic lab=vdd}
T {twin of MTP4} 1380 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MINP4
L=1
W=4
nf=8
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
C {devices/lab_pin.sym} 1220 30 0 1 {name=l98 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l99 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l100 sig_type=std_logic lab=tailp4}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l101 sig_type=std_logic lab=tailp4}
T {lvt W=0.5 L=1 a weight, own n-well on its source, short for low input capacitance} 1260 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 0 0 0 {name=MINN4
L=1
W=4
nf=8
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
C {devices/lab_pin.sym} 1340 30 0 1 {name=l102 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l103 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1340 -30 0 1 {name=l104 sig_type=std_logic lab=tailn4}
C {devices/lab_pin.sym} 1340 0 0 1 {name=l105 sig_type=std_logic lab=tailn4}
T {twin of MINP4} 1380 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1260 300 0 0 {name=RD4[7:0]
W=0.35
L=110
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1260 270 0 1 {name=l106 sig_type=std_logic lab=tailp4}
C {devices/lab_pin.sym} 1260 330 0 1 {name=l107 sig_type=std_logic lab=tailn4}
C {devices/lab_pin.sym} 1240 300 0 0 {name=l108 sig_type=std_logic lab=vss}
T {8 x 110 kohm in parallel} 1320 260 0 0 0.25 0.25 {}
T {slice 5 of weight 16 on tl5} 1460 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -300 0 0 {name=MTP5
L=2
W=32
nf=16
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
C {devices/lab_pin.sym} 1520 -270 0 1 {name=l109 sig_type=std_logic lab=tailp5}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l110 sig_type=std_logic lab=tl5}
C {devices/lab_pin.sym} 1520 -330 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 -300 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {tail W=2 L=2 a weight, mirrors the bias diode unit} 1560 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1620 -300 0 0 {name=MTN5
L=2
W=32
nf=16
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
C {devices/lab_pin.sym} 1640 -270 0 1 {name=l113 sig_type=std_logic lab=tailn5}
C {devices/lab_pin.sym} 1600 -300 0 0 {name=l114 sig_type=std_logic lab=tl5}
C {devices/lab_pin.sym} 1640 -330 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1640 -300 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {twin of MTP5} 1680 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=MINP5
L=1
W=8
nf=16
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
C {devices/lab_pin.sym} 1520 30 0 1 {name=l117 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l118 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l119 sig_type=std_logic lab=tailp5}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l120 sig_type=std_logic lab=tailp5}
T {lvt W=0.5 L=1 a weight, own n-well on its source, short for low input capacitance} 1560 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1620 0 0 0 {name=MINN5
L=1
W=8
nf=16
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
C {devices/lab_pin.sym} 1640 30 0 1 {name=l121 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1600 0 0 0 {name=l122 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1640 -30 0 1 {name=l123 sig_type=std_logic lab=tailn5}
C {devices/lab_pin.sym} 1640 0 0 1 {name=l124 sig_type=std_logic lab=tailn5}
T {twin of MINP5} 1680 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1560 300 0 0 {name=RD5[15:0]
W=0.35
L=110
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1560 270 0 1 {name=l125 sig_type=std_logic lab=tailp5}
C {devices/lab_pin.sym} 1560 330 0 1 {name=l126 sig_type=std_logic lab=tailn5}
C {devices/lab_pin.sym} 1540 300 0 0 {name=l127 sig_type=std_logic lab=vss}
T {16 x 110 kohm in parallel} 1620 260 0 0 0.25 0.25 {}
T {Degeneration of 110 kohm a weight (2.5 kohm at code 14) holds HD3 near -48 dBc at 340 mVppd with W=0.5 L=1 inputs.} -40 420 0 0 0.3 0.3 {}
T {Each slice is repeated by weight so that Gm follows 30 + code at a fixed current density.} -40 460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MLP
L=1
W=30
nf=6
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
C {devices/lab_pin.sym} 20 670 0 1 {name=l200 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -20 700 0 0 {name=l201 sig_type=std_logic lab=vbl}
C {devices/lab_pin.sym} 20 730 0 1 {name=l202 sig_type=std_logic lab=degp}
C {devices/lab_pin.sym} 20 700 0 1 {name=l203 sig_type=std_logic lab=vss}
T {W=30 L=1 carries three quarters of the side current on the fixed bias vbl} 60 660 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 700 0 0 {name=MLN
L=1
W=30
nf=6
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
C {devices/lab_pin.sym} 420 670 0 1 {name=l210 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 380 700 0 0 {name=l211 sig_type=std_logic lab=vbl}
C {devices/lab_pin.sym} 420 730 0 1 {name=l212 sig_type=std_logic lab=degn}
C {devices/lab_pin.sym} 420 700 0 1 {name=l213 sig_type=std_logic lab=vss}
T {twin of MLP} 460 660 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MCP
L=1
W=10
nf=2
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
C {devices/lab_pin.sym} 20 770 0 1 {name=l220 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -20 800 0 0 {name=l221 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 20 830 0 1 {name=l222 sig_type=std_logic lab=degp}
C {devices/lab_pin.sym} 20 800 0 1 {name=l223 sig_type=std_logic lab=vss}
T {W=10 L=1 quarter steered by kd_cmfb, small gate keeps vcmfb fast} 60 760 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MCN
L=1
W=10
nf=2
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
C {devices/lab_pin.sym} 420 770 0 1 {name=l230 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 380 800 0 0 {name=l231 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 420 830 0 1 {name=l232 sig_type=std_logic lab=degn}
C {devices/lab_pin.sym} 420 800 0 1 {name=l233 sig_type=std_logic lab=vss}
T {twin of MCP} 460 760 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 20 900 0 0 {name=RLP
W=2
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 20 870 0 1 {name=l136 sig_type=std_logic lab=degp}
C {devices/lab_pin.sym} 20 930 0 1 {name=l137 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 900 0 0 {name=l138 sig_type=std_logic lab=vss}
T {1.8 kohm drops 0.1 V at 55 uA and cuts load noise} 80 860 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 420 900 0 0 {name=RLN
W=2
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 420 870 0 1 {name=l139 sig_type=std_logic lab=degn}
C {devices/lab_pin.sym} 420 930 0 1 {name=l140 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 900 0 0 {name=l141 sig_type=std_logic lab=vss}
T {twin of RLP} 480 860 0 0 0.25 0.25 {}
T {The loads are not sliced. vbl from the replica in kd_cmfb follows the tails, and vcmfb trims the rest.} -40 1020 0 0 0.3 0.3 {}
C {devices/capa.sym} 900 700 0 0 {name=CWOP
spice_ignore="tcleval([info exists ::kd_lvs])"
m=1
value=12f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 900 670 0 1 {name=l142 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 900 730 0 1 {name=l143 sig_type=std_logic lab=vss}
T {estimated wire load} 940 680 0 0 0.25 0.25 {}
C {devices/capa.sym} 1100 700 0 0 {name=CWON
spice_ignore="tcleval([info exists ::kd_lvs])"
m=1
value=12f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1100 670 0 1 {name=l144 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1100 730 0 1 {name=l145 sig_type=std_logic lab=vss}
T {estimated wire load} 1140 680 0 0 0.25 0.25 {}
C {devices/capa.sym} 1300 700 0 0 {name=CWIP
spice_ignore="tcleval([info exists ::kd_lvs])"
m=1
value=8f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1300 670 0 1 {name=l146 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1300 730 0 1 {name=l147 sig_type=std_logic lab=vss}
T {estimated wire load} 1340 680 0 0 0.25 0.25 {}
C {devices/capa.sym} 1500 700 0 0 {name=CWIN
spice_ignore="tcleval([info exists ::kd_lvs])"
m=1
value=8f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 670 0 1 {name=l148 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1500 730 0 1 {name=l149 sig_type=std_logic lab=vss}
T {estimated wire load} 1540 680 0 0 0.25 0.25 {}
C {devices/capa.sym} 1700 700 0 0 {name=CWF
spice_ignore="tcleval([info exists ::kd_lvs])"
m=1
value=4f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1700 670 0 1 {name=l150 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 1700 730 0 1 {name=l151 sig_type=std_logic lab=vss}
T {estimated wire load} 1740 680 0 0 0.25 0.25 {}
