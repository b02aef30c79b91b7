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
C {devices/lab_pin.sym} 20 -270 0 1 {name=l101 sig_type=std_logic lab=tailp0}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l102 sig_type=std_logic lab=tl0}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l104 sig_type=std_logic lab=vdd}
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
C {devices/lab_pin.sym} 140 -270 0 1 {name=l105 sig_type=std_logic lab=tailn0}
C {devices/lab_pin.sym} 100 -300 0 0 {name=l106 sig_type=std_logic lab=tl0}
C {devices/lab_pin.sym} 140 -330 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 140 -300 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {twin of MTP0} 180 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MINP0
L=1
W=18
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
C {devices/lab_pin.sym} 20 30 0 1 {name=l109 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l110 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l111 sig_type=std_logic lab=tailp0}
C {devices/lab_pin.sym} 20 0 0 1 {name=l112 sig_type=std_logic lab=tailp0}
T {lvt W=0.6 L=1 a weight in its own n-well on its source, L=1 for drain resistance} 60 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 0 0 0 {name=MINN0
L=1
W=18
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
C {devices/lab_pin.sym} 140 30 0 1 {name=l113 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 100 0 0 0 {name=l114 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 140 -30 0 1 {name=l115 sig_type=std_logic lab=tailn0}
C {devices/lab_pin.sym} 140 0 0 1 {name=l116 sig_type=std_logic lab=tailn0}
T {twin of MINP0} 180 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 60 300 0 0 {name=RD0[29:0]
W=0.35
L=87
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 60 270 0 1 {name=l117 sig_type=std_logic lab=tailp0}
C {devices/lab_pin.sym} 60 330 0 1 {name=l118 sig_type=std_logic lab=tailn0}
C {devices/lab_pin.sym} 40 300 0 0 {name=l119 sig_type=std_logic lab=vss}
T {30 strips of 88 kohm in parallel} 120 260 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 150 0 0 {name=MXP0
L=1
W=0.8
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
C {devices/lab_pin.sym} 20 180 0 1 {name=l120 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -20 150 0 0 {name=l121 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 20 120 0 1 {name=l122 sig_type=std_logic lab=tailp0}
C {devices/lab_pin.sym} 20 150 0 1 {name=l123 sig_type=std_logic lab=tailp0}
T {one more input finger, W=0.8, driven from the opposite output} 60 110 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 150 0 0 {name=MXN0
L=1
W=0.8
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
C {devices/lab_pin.sym} 140 180 0 1 {name=l124 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 100 150 0 0 {name=l125 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 140 120 0 1 {name=l126 sig_type=std_logic lab=tailn0}
C {devices/lab_pin.sym} 140 150 0 1 {name=l127 sig_type=std_logic lab=tailn0}
T {twin of MXP0} 180 110 0 0 0.25 0.25 {}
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
C {devices/lab_pin.sym} 320 -270 0 1 {name=l128 sig_type=std_logic lab=tailp1}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l129 sig_type=std_logic lab=tl1}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l130 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l131 sig_type=std_logic lab=vdd}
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
C {devices/lab_pin.sym} 440 -270 0 1 {name=l132 sig_type=std_logic lab=tailn1}
C {devices/lab_pin.sym} 400 -300 0 0 {name=l133 sig_type=std_logic lab=tl1}
C {devices/lab_pin.sym} 440 -330 0 1 {name=l134 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 -300 0 1 {name=l135 sig_type=std_logic lab=vdd}
T {twin of MTP1} 480 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=MINP1
L=1
W=0.6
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
C {devices/lab_pin.sym} 320 30 0 1 {name=l136 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 280 0 0 0 {name=l137 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l138 sig_type=std_logic lab=tailp1}
C {devices/lab_pin.sym} 320 0 0 1 {name=l139 sig_type=std_logic lab=tailp1}
T {lvt W=0.6 L=1 a weight in its own n-well on its source, L=1 for drain resistance} 360 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 0 0 0 {name=MINN1
L=1
W=0.6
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
C {devices/lab_pin.sym} 440 30 0 1 {name=l140 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 400 0 0 0 {name=l141 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l142 sig_type=std_logic lab=tailn1}
C {devices/lab_pin.sym} 440 0 0 1 {name=l143 sig_type=std_logic lab=tailn1}
C {sky130_fd_pr/res_high_po.sym} 360 300 0 0 {name=RD1
W=0.35
L=87
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 360 270 0 1 {name=l144 sig_type=std_logic lab=tailp1}
C {devices/lab_pin.sym} 360 330 0 1 {name=l145 sig_type=std_logic lab=tailn1}
C {devices/lab_pin.sym} 340 300 0 0 {name=l146 sig_type=std_logic lab=vss}
T {one strip of 88 kohm} 420 260 0 0 0.25 0.25 {}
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
C {devices/lab_pin.sym} 620 -270 0 1 {name=l147 sig_type=std_logic lab=tailp2}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l148 sig_type=std_logic lab=tl2}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l149 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l150 sig_type=std_logic lab=vdd}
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
C {devices/lab_pin.sym} 740 -270 0 1 {name=l151 sig_type=std_logic lab=tailn2}
C {devices/lab_pin.sym} 700 -300 0 0 {name=l152 sig_type=std_logic lab=tl2}
C {devices/lab_pin.sym} 740 -330 0 1 {name=l153 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 -300 0 1 {name=l154 sig_type=std_logic lab=vdd}
T {twin of MTP2} 780 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MINP2
L=1
W=1.2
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
C {devices/lab_pin.sym} 620 30 0 1 {name=l155 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 580 0 0 0 {name=l156 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l157 sig_type=std_logic lab=tailp2}
C {devices/lab_pin.sym} 620 0 0 1 {name=l158 sig_type=std_logic lab=tailp2}
T {lvt W=0.6 L=1 a weight in its own n-well on its source, L=1 for drain resistance} 660 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 0 0 0 {name=MINN2
L=1
W=1.2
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
C {devices/lab_pin.sym} 740 30 0 1 {name=l159 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 700 0 0 0 {name=l160 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l161 sig_type=std_logic lab=tailn2}
C {devices/lab_pin.sym} 740 0 0 1 {name=l162 sig_type=std_logic lab=tailn2}
C {sky130_fd_pr/res_high_po.sym} 660 300 0 0 {name=RD2[1:0]
W=0.35
L=87
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 660 270 0 1 {name=l163 sig_type=std_logic lab=tailp2}
C {devices/lab_pin.sym} 660 330 0 1 {name=l164 sig_type=std_logic lab=tailn2}
C {devices/lab_pin.sym} 640 300 0 0 {name=l165 sig_type=std_logic lab=vss}
T {2 strips of 88 kohm in parallel} 720 260 0 0 0.25 0.25 {}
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
C {devices/lab_pin.sym} 920 -270 0 1 {name=l166 sig_type=std_logic lab=tailp3}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l167 sig_type=std_logic lab=tl3}
C {devices/lab_pin.sym} 920 -330 0 1 {name=l168 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l169 sig_type=std_logic lab=vdd}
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
C {devices/lab_pin.sym} 1040 -270 0 1 {name=l170 sig_type=std_logic lab=tailn3}
C {devices/lab_pin.sym} 1000 -300 0 0 {name=l171 sig_type=std_logic lab=tl3}
C {devices/lab_pin.sym} 1040 -330 0 1 {name=l172 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1040 -300 0 1 {name=l173 sig_type=std_logic lab=vdd}
T {twin of MTP3} 1080 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=MINP3
L=1
W=2.4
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
C {devices/lab_pin.sym} 920 30 0 1 {name=l174 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 880 0 0 0 {name=l175 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l176 sig_type=std_logic lab=tailp3}
C {devices/lab_pin.sym} 920 0 0 1 {name=l177 sig_type=std_logic lab=tailp3}
T {lvt W=0.6 L=1 a weight in its own n-well on its source, L=1 for drain resistance} 960 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 0 0 0 {name=MINN3
L=1
W=2.4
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
C {devices/lab_pin.sym} 1040 30 0 1 {name=l178 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l179 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1040 -30 0 1 {name=l180 sig_type=std_logic lab=tailn3}
C {devices/lab_pin.sym} 1040 0 0 1 {name=l181 sig_type=std_logic lab=tailn3}
C {sky130_fd_pr/res_high_po.sym} 960 300 0 0 {name=RD3[3:0]
W=0.35
L=87
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 960 270 0 1 {name=l182 sig_type=std_logic lab=tailp3}
C {devices/lab_pin.sym} 960 330 0 1 {name=l183 sig_type=std_logic lab=tailn3}
C {devices/lab_pin.sym} 940 300 0 0 {name=l184 sig_type=std_logic lab=vss}
T {4 strips of 88 kohm in parallel} 1020 260 0 0 0.25 0.25 {}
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
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l185 sig_type=std_logic lab=tailp4}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l186 sig_type=std_logic lab=tl4}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l187 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l188 sig_type=std_logic lab=vdd}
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
C {devices/lab_pin.sym} 1340 -270 0 1 {name=l189 sig_type=std_logic lab=tailn4}
C {devices/lab_pin.sym} 1300 -300 0 0 {name=l190 sig_type=std_logic lab=tl4}
C {devices/lab_pin.sym} 1340 -330 0 1 {name=l191 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1340 -300 0 1 {name=l192 sig_type=std_logic lab=vdd}
T {twin of MTP4} 1380 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MINP4
L=1
W=4.8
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
C {devices/lab_pin.sym} 1220 30 0 1 {name=l193 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l194 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l195 sig_type=std_logic lab=tailp4}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l196 sig_type=std_logic lab=tailp4}
T {lvt W=0.6 L=1 a weight in its own n-well on its source, L=1 for drain resistance} 1260 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 0 0 0 {name=MINN4
L=1
W=4.8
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
C {devices/lab_pin.sym} 1340 30 0 1 {name=l197 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l198 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1340 -30 0 1 {name=l199 sig_type=std_logic lab=tailn4}
C {devices/lab_pin.sym} 1340 0 0 1 {name=l200 sig_type=std_logic lab=tailn4}
C {sky130_fd_pr/res_high_po.sym} 1260 300 0 0 {name=RD4[7:0]
W=0.35
L=87
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1260 270 0 1 {name=l201 sig_type=std_logic lab=tailp4}
C {devices/lab_pin.sym} 1260 330 0 1 {name=l202 sig_type=std_logic lab=tailn4}
C {devices/lab_pin.sym} 1240 300 0 0 {name=l203 sig_type=std_logic lab=vss}
T {8 strips of 88 kohm in parallel} 1320 260 0 0 0.25 0.25 {}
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
C {devices/lab_pin.sym} 1520 -270 0 1 {name=l204 sig_type=std_logic lab=tailp5}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l205 sig_type=std_logic lab=tl5}
C {devices/lab_pin.sym} 1520 -330 0 1 {name=l206 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 -300 0 1 {name=l207 sig_type=std_logic lab=vdd}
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
C {devices/lab_pin.sym} 1640 -270 0 1 {name=l208 sig_type=std_logic lab=tailn5}
C {devices/lab_pin.sym} 1600 -300 0 0 {name=l209 sig_type=std_logic lab=tl5}
C {devices/lab_pin.sym} 1640 -330 0 1 {name=l210 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1640 -300 0 1 {name=l211 sig_type=std_logic lab=vdd}
T {twin of MTP5} 1680 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=MINP5
L=1
W=9.6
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
C {devices/lab_pin.sym} 1520 30 0 1 {name=l212 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l213 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l214 sig_type=std_logic lab=tailp5}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l215 sig_type=std_logic lab=tailp5}
T {lvt W=0.6 L=1 a weight in its own n-well on its source, L=1 for drain resistance} 1560 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1620 0 0 0 {name=MINN5
L=1
W=9.6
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
C {devices/lab_pin.sym} 1640 30 0 1 {name=l216 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1600 0 0 0 {name=l217 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1640 -30 0 1 {name=l218 sig_type=std_logic lab=tailn5}
C {devices/lab_pin.sym} 1640 0 0 1 {name=l219 sig_type=std_logic lab=tailn5}
C {sky130_fd_pr/res_high_po.sym} 1560 300 0 0 {name=RD5[15:0]
W=0.35
L=87
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1560 270 0 1 {name=l220 sig_type=std_logic lab=tailp5}
C {devices/lab_pin.sym} 1560 330 0 1 {name=l221 sig_type=std_logic lab=tailn5}
C {devices/lab_pin.sym} 1540 300 0 0 {name=l222 sig_type=std_logic lab=vss}
T {16 strips of 88 kohm in parallel} 1620 260 0 0 0.25 0.25 {}
T {Each slice is repeated by weight, so Gm follows 30 + code at a fixed current density.} -40 400 0 0 0.3 0.3 {}
T {Each weight is one W=0.35 L=87 strip of the kit's narrowest res_high_po, so the ratios hold exactly and every slice draws the same way.} -40 440 0 0 0.3 0.3 {}
T {88 kohm a weight (2.0 kohm at code 14) holds HD3 at -45.5 dBc for 340 mVppd at tt with the inputs near gm/Id = 6.5.} -40 480 0 0 0.3 0.3 {}
T {MXP0 and MXN0 share the slice 0 sources, so they take the output difference as a small extra input of the opposite sign.} -40 520 0 0 0.3 0.3 {}
T {The negative conductance, about 6 % of Gm a side at code 14, cancels most of the inputs' and loads' drain conductance.} -40 560 0 0 0.3 0.3 {}
T {There are no cascodes. Inputs and outputs sit at the same vcm_core, and an lvt input plus a cascode needs more than its Vsg of 0.5 V at ff_hot.} -40 600 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 750 0 0 {name=MLP
L=2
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
C {devices/lab_pin.sym} 20 720 0 1 {name=l223 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -20 750 0 0 {name=l224 sig_type=std_logic lab=vbl}
C {devices/lab_pin.sym} 20 780 0 1 {name=l225 sig_type=std_logic lab=degp}
C {devices/lab_pin.sym} 20 750 0 1 {name=l226 sig_type=std_logic lab=vss}
T {W=30 L=2 carries three quarters of the side current on vbl, L=2 for drain resistance} 60 710 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 750 0 0 {name=MLN
L=2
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
C {devices/lab_pin.sym} 420 720 0 1 {name=l227 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 380 750 0 0 {name=l228 sig_type=std_logic lab=vbl}
C {devices/lab_pin.sym} 420 780 0 1 {name=l229 sig_type=std_logic lab=degn}
C {devices/lab_pin.sym} 420 750 0 1 {name=l230 sig_type=std_logic lab=vss}
T {twin of MLP} 460 710 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 850 0 0 {name=MCP
L=2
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
C {devices/lab_pin.sym} 20 820 0 1 {name=l231 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -20 850 0 0 {name=l232 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 20 880 0 1 {name=l233 sig_type=std_logic lab=degp}
C {devices/lab_pin.sym} 20 850 0 1 {name=l234 sig_type=std_logic lab=vss}
T {W=10 L=2 quarter steered by kd_cmfb, small gate keeps vcmfb fast} 60 810 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 850 0 0 {name=MCN
L=2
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
C {devices/lab_pin.sym} 420 820 0 1 {name=l235 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 380 850 0 0 {name=l236 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 420 880 0 1 {name=l237 sig_type=std_logic lab=degn}
C {devices/lab_pin.sym} 420 850 0 1 {name=l238 sig_type=std_logic lab=vss}
T {twin of MCP} 460 810 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 20 950 0 0 {name=RLP
W=2.85
L=28.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 20 920 0 1 {name=l239 sig_type=std_logic lab=degp}
C {devices/lab_pin.sym} 20 980 0 1 {name=l240 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 950 0 0 {name=l241 sig_type=std_logic lab=vss}
T {3.5 kohm drops 0.19 V at 55 uA, so the loads add about 1 to the noise factor} 80 910 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 420 950 0 0 {name=RLN
W=2.85
L=28.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 420 920 0 1 {name=l242 sig_type=std_logic lab=degn}
C {devices/lab_pin.sym} 420 980 0 1 {name=l243 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 950 0 0 {name=l244 sig_type=std_logic lab=vss}
T {twin of RLP} 480 910 0 0 0.25 0.25 {}
T {The loads are not sliced. vbl from the replica in kd_cmfb follows the tails, and vcmfb trims the rest.} -40 1070 0 0 0.3 0.3 {}
C {devices/capa.sym} 900 750 0 0 {name=CWOP
spice_ignore="tcleval([info exists ::kd_lvs])"
m=1
value=12f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 900 720 0 1 {name=l245 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 900 780 0 1 {name=l246 sig_type=std_logic lab=vss}
T {estimated wire load} 940 730 0 0 0.25 0.25 {}
C {devices/capa.sym} 1100 750 0 0 {name=CWON
spice_ignore="tcleval([info exists ::kd_lvs])"
m=1
value=12f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1100 720 0 1 {name=l247 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1100 780 0 1 {name=l248 sig_type=std_logic lab=vss}
T {estimated wire load} 1140 730 0 0 0.25 0.25 {}
C {devices/capa.sym} 1300 750 0 0 {name=CWIP
spice_ignore="tcleval([info exists ::kd_lvs])"
m=1
value=8f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1300 720 0 1 {name=l249 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1300 780 0 1 {name=l250 sig_type=std_logic lab=vss}
T {estimated wire load} 1340 730 0 0 0.25 0.25 {}
C {devices/capa.sym} 1500 750 0 0 {name=CWIN
spice_ignore="tcleval([info exists ::kd_lvs])"
m=1
value=8f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 720 0 1 {name=l251 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1500 780 0 1 {name=l252 sig_type=std_logic lab=vss}
T {estimated wire load} 1540 730 0 0 0.25 0.25 {}
C {devices/capa.sym} 1700 750 0 0 {name=CWF
spice_ignore="tcleval([info exists ::kd_lvs])"
m=1
value=4f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1700 720 0 1 {name=l253 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 1700 780 0 1 {name=l254 sig_type=std_logic lab=vss}
T {estimated wire load} 1740 730 0 0 0.25 0.25 {}
