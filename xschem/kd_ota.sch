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
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=vbl}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=tl0}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=tl1}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=tl2}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=tl3}
C {devices/ipin.sym} -400 400 0 0 {name=p11 lab=tl4}
C {devices/ipin.sym} -400 440 0 0 {name=p12 lab=tl5}
C {devices/iopin.sym} -400 480 0 0 {name=p13 lab=vdd}
C {devices/iopin.sym} -400 520 0 0 {name=p14 lab=vss}
T {kd_ota unit transconductor} -420 -80 0 0 0.4 0.4 {}
T {slice 0, weight 24, on tl0} -40 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MTP0
L=2
W=48
nf=24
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
C {devices/lab_pin.sym} 20 -330 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=tl0}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l3 sig_type=std_logic lab=tailp0}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {tail W=2 L=2 a weight, copies the tail units of kd_bias} 60 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 -300 0 0 {name=MTN0
L=2
W=48
nf=24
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
C {devices/lab_pin.sym} 140 -330 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 100 -300 0 0 {name=l6 sig_type=std_logic lab=tl0}
C {devices/lab_pin.sym} 140 -270 0 1 {name=l7 sig_type=std_logic lab=tailn0}
C {devices/lab_pin.sym} 140 -300 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {twin of MTP0} 180 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MINP0
L=0.5
W=10.08
nf=24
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l9 sig_type=std_logic lab=tailp0}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l11 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 20 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {lvt W=0.42 L=0.5 a weight, short and dense for low capacitance, n-well on vdd} 60 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 0 0 0 {name=MINN0
L=0.5
W=10.08
nf=24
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
C {devices/lab_pin.sym} 140 -30 0 1 {name=l13 sig_type=std_logic lab=tailn0}
C {devices/lab_pin.sym} 100 0 0 0 {name=l14 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 140 30 0 1 {name=l15 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 140 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {twin of MINP0} 180 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 60 300 0 0 {name=RD0
W=0.35
L=95
model=res_high_po
spiceprefix=X
mult=24}
C {devices/lab_pin.sym} 60 270 0 1 {name=l17 sig_type=std_logic lab=tailp0}
C {devices/lab_pin.sym} 60 330 0 1 {name=l18 sig_type=std_logic lab=tailn0}
C {devices/lab_pin.sym} 40 300 0 0 {name=l19 sig_type=std_logic lab=vss}
T {one 96 kohm strip a weight, mult=weight} 120 260 0 0 0.25 0.25 {}
T {slice 1, weight 1, on tl1} 260 -460 0 0 0.3 0.3 {}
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
C {devices/lab_pin.sym} 320 -330 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l21 sig_type=std_logic lab=tl1}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l22 sig_type=std_logic lab=tailp1}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l23 sig_type=std_logic lab=vdd}
T {W=2 L=2 a weight} 360 -340 0 0 0.25 0.25 {}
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
C {devices/lab_pin.sym} 440 -330 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 -300 0 0 {name=l25 sig_type=std_logic lab=tl1}
C {devices/lab_pin.sym} 440 -270 0 1 {name=l26 sig_type=std_logic lab=tailn1}
C {devices/lab_pin.sym} 440 -300 0 1 {name=l27 sig_type=std_logic lab=vdd}
T {twin of MTP1} 480 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=MINP1
L=0.5
W=0.42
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
C {devices/lab_pin.sym} 320 -30 0 1 {name=l28 sig_type=std_logic lab=tailp1}
C {devices/lab_pin.sym} 280 0 0 0 {name=l29 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 320 30 0 1 {name=l30 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 320 0 0 1 {name=l31 sig_type=std_logic lab=vdd}
T {W=0.42 L=0.5 a weight} 360 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 0 0 0 {name=MINN1
L=0.5
W=0.42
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
C {devices/lab_pin.sym} 440 -30 0 1 {name=l32 sig_type=std_logic lab=tailn1}
C {devices/lab_pin.sym} 400 0 0 0 {name=l33 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 440 30 0 1 {name=l34 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 440 0 0 1 {name=l35 sig_type=std_logic lab=vdd}
T {twin of MINP1} 480 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 360 300 0 0 {name=RD1
W=0.35
L=95
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 360 270 0 1 {name=l36 sig_type=std_logic lab=tailp1}
C {devices/lab_pin.sym} 360 330 0 1 {name=l37 sig_type=std_logic lab=tailn1}
C {devices/lab_pin.sym} 340 300 0 0 {name=l38 sig_type=std_logic lab=vss}
T {one strip a weight} 420 260 0 0 0.25 0.25 {}
T {slice 2, weight 2, on tl2} 560 -460 0 0 0.3 0.3 {}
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
C {devices/lab_pin.sym} 620 -330 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l40 sig_type=std_logic lab=tl2}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l41 sig_type=std_logic lab=tailp2}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {W=2 L=2 a weight} 660 -340 0 0 0.25 0.25 {}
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
C {devices/lab_pin.sym} 740 -330 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 -300 0 0 {name=l44 sig_type=std_logic lab=tl2}
C {devices/lab_pin.sym} 740 -270 0 1 {name=l45 sig_type=std_logic lab=tailn2}
C {devices/lab_pin.sym} 740 -300 0 1 {name=l46 sig_type=std_logic lab=vdd}
T {twin of MTP2} 780 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MINP2
L=0.5
W=0.84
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
C {devices/lab_pin.sym} 620 -30 0 1 {name=l47 sig_type=std_logic lab=tailp2}
C {devices/lab_pin.sym} 580 0 0 0 {name=l48 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 620 30 0 1 {name=l49 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 620 0 0 1 {name=l50 sig_type=std_logic lab=vdd}
T {W=0.42 L=0.5 a weight} 660 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 0 0 0 {name=MINN2
L=0.5
W=0.84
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
C {devices/lab_pin.sym} 740 -30 0 1 {name=l51 sig_type=std_logic lab=tailn2}
C {devices/lab_pin.sym} 700 0 0 0 {name=l52 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 740 30 0 1 {name=l53 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 740 0 0 1 {name=l54 sig_type=std_logic lab=vdd}
T {twin of MINP2} 780 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 660 300 0 0 {name=RD2
W=0.35
L=95
model=res_high_po
spiceprefix=X
mult=2}
C {devices/lab_pin.sym} 660 270 0 1 {name=l55 sig_type=std_logic lab=tailp2}
C {devices/lab_pin.sym} 660 330 0 1 {name=l56 sig_type=std_logic lab=tailn2}
C {devices/lab_pin.sym} 640 300 0 0 {name=l57 sig_type=std_logic lab=vss}
T {one strip a weight} 720 260 0 0 0.25 0.25 {}
T {slice 3, weight 4, on tl3} 860 -460 0 0 0.3 0.3 {}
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
C {devices/lab_pin.sym} 920 -330 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l59 sig_type=std_logic lab=tl3}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l60 sig_type=std_logic lab=tailp3}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l61 sig_type=std_logic lab=vdd}
T {W=2 L=2 a weight} 960 -340 0 0 0.25 0.25 {}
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
C {devices/lab_pin.sym} 1040 -330 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 -300 0 0 {name=l63 sig_type=std_logic lab=tl3}
C {devices/lab_pin.sym} 1040 -270 0 1 {name=l64 sig_type=std_logic lab=tailn3}
C {devices/lab_pin.sym} 1040 -300 0 1 {name=l65 sig_type=std_logic lab=vdd}
T {twin of MTP3} 1080 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=MINP3
L=0.5
W=1.68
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
C {devices/lab_pin.sym} 920 -30 0 1 {name=l66 sig_type=std_logic lab=tailp3}
C {devices/lab_pin.sym} 880 0 0 0 {name=l67 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 920 30 0 1 {name=l68 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 920 0 0 1 {name=l69 sig_type=std_logic lab=vdd}
T {W=0.42 L=0.5 a weight} 960 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 0 0 0 {name=MINN3
L=0.5
W=1.68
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
C {devices/lab_pin.sym} 1040 -30 0 1 {name=l70 sig_type=std_logic lab=tailn3}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l71 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1040 30 0 1 {name=l72 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1040 0 0 1 {name=l73 sig_type=std_logic lab=vdd}
T {twin of MINP3} 1080 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 960 300 0 0 {name=RD3
W=0.35
L=95
model=res_high_po
spiceprefix=X
mult=4}
C {devices/lab_pin.sym} 960 270 0 1 {name=l74 sig_type=std_logic lab=tailp3}
C {devices/lab_pin.sym} 960 330 0 1 {name=l75 sig_type=std_logic lab=tailn3}
C {devices/lab_pin.sym} 940 300 0 0 {name=l76 sig_type=std_logic lab=vss}
T {one strip a weight} 1020 260 0 0 0.25 0.25 {}
T {slice 4, weight 8, on tl4} 1160 -460 0 0 0.3 0.3 {}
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
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l78 sig_type=std_logic lab=tl4}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l79 sig_type=std_logic lab=tailp4}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {W=2 L=2 a weight} 1260 -340 0 0 0.25 0.25 {}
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
C {devices/lab_pin.sym} 1340 -330 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 -300 0 0 {name=l82 sig_type=std_logic lab=tl4}
C {devices/lab_pin.sym} 1340 -270 0 1 {name=l83 sig_type=std_logic lab=tailn4}
C {devices/lab_pin.sym} 1340 -300 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {twin of MTP4} 1380 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MINP4
L=0.5
W=3.36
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
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l85 sig_type=std_logic lab=tailp4}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l86 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l87 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {W=0.42 L=0.5 a weight} 1260 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 0 0 0 {name=MINN4
L=0.5
W=3.36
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
C {devices/lab_pin.sym} 1340 -30 0 1 {name=l89 sig_type=std_logic lab=tailn4}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l90 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1340 30 0 1 {name=l91 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1340 0 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {twin of MINP4} 1380 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1260 300 0 0 {name=RD4
W=0.35
L=95
model=res_high_po
spiceprefix=X
mult=8}
C {devices/lab_pin.sym} 1260 270 0 1 {name=l93 sig_type=std_logic lab=tailp4}
C {devices/lab_pin.sym} 1260 330 0 1 {name=l94 sig_type=std_logic lab=tailn4}
C {devices/lab_pin.sym} 1240 300 0 0 {name=l95 sig_type=std_logic lab=vss}
T {one strip a weight} 1320 260 0 0 0.25 0.25 {}
T {slice 5, weight 16, on tl5} 1460 -460 0 0 0.3 0.3 {}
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
C {devices/lab_pin.sym} 1520 -330 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l97 sig_type=std_logic lab=tl5}
C {devices/lab_pin.sym} 1520 -270 0 1 {name=l98 sig_type=std_logic lab=tailp5}
C {devices/lab_pin.sym} 1520 -300 0 1 {name=l99 sig_type=std_logic lab=vdd}
T {W=2 L=2 a weight} 1560 -340 0 0 0.25 0.25 {}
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
C {devices/lab_pin.sym} 1640 -330 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1600 -300 0 0 {name=l101 sig_type=std_logic lab=tl5}
C {devices/lab_pin.sym} 1640 -270 0 1 {name=l102 sig_type=std_logic lab=tailn5}
C {devices/lab_pin.sym} 1640 -300 0 1 {name=l103 sig_type=std_logic lab=vdd}
T {twin of MTP5} 1680 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=MINP5
L=0.5
W=6.72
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
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l104 sig_type=std_logic lab=tailp5}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l105 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l106 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l107 sig_type=std_logic lab=vdd}
T {W=0.42 L=0.5 a weight} 1560 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1620 0 0 0 {name=MINN5
L=0.5
W=6.72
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
C {devices/lab_pin.sym} 1640 -30 0 1 {name=l108 sig_type=std_logic lab=tailn5}
C {devices/lab_pin.sym} 1600 0 0 0 {name=l109 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1640 30 0 1 {name=l110 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1640 0 0 1 {name=l111 sig_type=std_logic lab=vdd}
T {twin of MINP5} 1680 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1560 300 0 0 {name=RD5
W=0.35
L=95
model=res_high_po
spiceprefix=X
mult=16}
C {devices/lab_pin.sym} 1560 270 0 1 {name=l112 sig_type=std_logic lab=tailp5}
C {devices/lab_pin.sym} 1560 330 0 1 {name=l113 sig_type=std_logic lab=tailn5}
C {devices/lab_pin.sym} 1540 300 0 0 {name=l114 sig_type=std_logic lab=vss}
T {one strip a weight} 1620 260 0 0 0.25 0.25 {}
T {Each slice is one input device a side with one finger a weight, one tail a side and one degeneration resistor of one strip a weight.} -40 400 0 0 0.3 0.3 {}
T {Every slice therefore runs at the same density, and Gm follows 24 + code with fixed overdrive, degeneration and linearity.} -40 440 0 0 0.3 0.3 {}
T {The inputs share one n-well on vdd. The body effect raises their Vsg most at ff_hot, where it keeps them out of triode.} -40 480 0 0 0.3 0.3 {}
T {MXP and MXN cancel the inputs' drain conductance (6 to 12 % of Gm a side). Their tail copies a load finger, so it follows the code.} -40 520 0 0 0.3 0.3 {}
T {There is no cascode. The inputs' gates and drains both sit at vcm_core, and no pin gives a gate bias that tracks it.} -40 560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1450 0 0 {name=MXS
L=1
W=0.42
nf=1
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
C {devices/lab_pin.sym} 1220 1420 0 1 {name=l115 sig_type=std_logic lab=xd}
C {devices/lab_pin.sym} 1180 1450 0 0 {name=l116 sig_type=std_logic lab=vbl}
C {devices/lab_pin.sym} 1220 1480 0 1 {name=l117 sig_type=std_logic lab=degp}
C {devices/lab_pin.sym} 1220 1450 0 1 {name=l118 sig_type=std_logic lab=vss}
T {one load finger a side, its current follows 24 + code} 1260 1410 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1450 0 0 {name=MXSN
L=1
W=0.42
nf=1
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
C {devices/lab_pin.sym} 1620 1420 0 1 {name=l119 sig_type=std_logic lab=xd}
C {devices/lab_pin.sym} 1580 1450 0 0 {name=l120 sig_type=std_logic lab=vbl}
C {devices/lab_pin.sym} 1620 1480 0 1 {name=l121 sig_type=std_logic lab=degn}
C {devices/lab_pin.sym} 1620 1450 0 1 {name=l122 sig_type=std_logic lab=vss}
T {twin of MXS} 1660 1410 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1150 0 0 {name=MXD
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
C {devices/lab_pin.sym} 1220 1120 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 1150 0 0 {name=l124 sig_type=std_logic lab=xd}
C {devices/lab_pin.sym} 1220 1180 0 1 {name=l125 sig_type=std_logic lab=xd}
C {devices/lab_pin.sym} 1220 1150 0 1 {name=l126 sig_type=std_logic lab=vdd}
T {mirror diode, W=2 for the two MXS} 1260 1110 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1150 0 0 {name=MXT
L=2
W=1.85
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
C {devices/lab_pin.sym} 1620 1120 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 1150 0 0 {name=l128 sig_type=std_logic lab=xd}
C {devices/lab_pin.sym} 1620 1180 0 1 {name=l129 sig_type=std_logic lab=xs}
C {devices/lab_pin.sym} 1620 1150 0 1 {name=l130 sig_type=std_logic lab=vdd}
T {1.85 times the diode, sets the cancelling pair tail} 1660 1110 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1300 0 0 {name=MXP
L=0.5
W=4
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
C {devices/lab_pin.sym} 1620 1270 0 1 {name=l131 sig_type=std_logic lab=xs}
C {devices/lab_pin.sym} 1580 1300 0 0 {name=l132 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1620 1330 0 1 {name=l133 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1620 1300 0 1 {name=l134 sig_type=std_logic lab=xs}
T {W=4 L=0.5 cross-coupled, in moderate inversion} 1660 1260 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1300 0 0 {name=MXN
L=0.5
W=4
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
C {devices/lab_pin.sym} 2020 1270 0 1 {name=l135 sig_type=std_logic lab=xs}
C {devices/lab_pin.sym} 1980 1300 0 0 {name=l136 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2020 1330 0 1 {name=l137 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2020 1300 0 1 {name=l138 sig_type=std_logic lab=xs}
T {twin of MXP} 2060 1260 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 750 0 0 {name=MLP
L=1
W=15
nf=3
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
C {devices/lab_pin.sym} 20 720 0 1 {name=l139 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -20 750 0 0 {name=l140 sig_type=std_logic lab=vbl}
C {devices/lab_pin.sym} 20 780 0 1 {name=l141 sig_type=std_logic lab=degp}
C {devices/lab_pin.sym} 20 750 0 1 {name=l142 sig_type=std_logic lab=vss}
T {W=15 L=1, three quarters of the side current on vbl} 60 710 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 750 0 0 {name=MLN
L=1
W=15
nf=3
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
C {devices/lab_pin.sym} 420 720 0 1 {name=l143 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 380 750 0 0 {name=l144 sig_type=std_logic lab=vbl}
C {devices/lab_pin.sym} 420 780 0 1 {name=l145 sig_type=std_logic lab=degn}
C {devices/lab_pin.sym} 420 750 0 1 {name=l146 sig_type=std_logic lab=vss}
T {twin of MLP} 460 710 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 850 0 0 {name=MCP
L=1
W=5
nf=1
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
C {devices/lab_pin.sym} 20 820 0 1 {name=l147 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -20 850 0 0 {name=l148 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 20 880 0 1 {name=l149 sig_type=std_logic lab=degp}
C {devices/lab_pin.sym} 20 850 0 1 {name=l150 sig_type=std_logic lab=vss}
T {W=5 L=1, the quarter that kd_cmfb steers} 60 810 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 850 0 0 {name=MCN
L=1
W=5
nf=1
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
C {devices/lab_pin.sym} 420 820 0 1 {name=l151 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 380 850 0 0 {name=l152 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 420 880 0 1 {name=l153 sig_type=std_logic lab=degn}
C {devices/lab_pin.sym} 420 850 0 1 {name=l154 sig_type=std_logic lab=vss}
T {twin of MCP} 460 810 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 20 950 0 0 {name=RLP
W=2.85
L=28.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 20 920 0 1 {name=l155 sig_type=std_logic lab=degp}
C {devices/lab_pin.sym} 20 980 0 1 {name=l156 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 950 0 0 {name=l157 sig_type=std_logic lab=vss}
T {3.5 kohm, 0.2 V at 55 uA, held low for code 31 at ss_cold} 80 910 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 420 950 0 0 {name=RLN
W=2.85
L=28.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 420 920 0 1 {name=l158 sig_type=std_logic lab=degn}
C {devices/lab_pin.sym} 420 980 0 1 {name=l159 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 950 0 0 {name=l160 sig_type=std_logic lab=vss}
T {twin of RLP} 480 910 0 0 0.25 0.25 {}
C {devices/capa.sym} 900 750 0 0 {name=CWOP
spice_ignore="tcleval([info exists ::kd_lvs])"
m=1
value=12f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 900 720 0 1 {name=l161 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 900 780 0 1 {name=l162 sig_type=std_logic lab=vss}
T {estimated wire load} 940 730 0 0 0.25 0.25 {}
C {devices/capa.sym} 1100 750 0 0 {name=CWON
spice_ignore="tcleval([info exists ::kd_lvs])"
m=1
value=12f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1100 720 0 1 {name=l163 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1100 780 0 1 {name=l164 sig_type=std_logic lab=vss}
T {estimated wire load} 1140 730 0 0 0.25 0.25 {}
C {devices/capa.sym} 1300 750 0 0 {name=CWIP
spice_ignore="tcleval([info exists ::kd_lvs])"
m=1
value=8f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1300 720 0 1 {name=l165 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1300 780 0 1 {name=l166 sig_type=std_logic lab=vss}
T {estimated wire load} 1340 730 0 0 0.25 0.25 {}
C {devices/capa.sym} 1500 750 0 0 {name=CWIN
spice_ignore="tcleval([info exists ::kd_lvs])"
m=1
value=8f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 720 0 1 {name=l167 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1500 780 0 1 {name=l168 sig_type=std_logic lab=vss}
T {estimated wire load} 1540 730 0 0 0.25 0.25 {}
C {devices/capa.sym} 1700 750 0 0 {name=CWF
spice_ignore="tcleval([info exists ::kd_lvs])"
m=1
value=4f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1700 720 0 1 {name=l169 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 1700 780 0 1 {name=l170 sig_type=std_logic lab=vss}
T {estimated wire load} 1740 730 0 0 0.25 0.25 {}
