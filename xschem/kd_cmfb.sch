v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=outp}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=outn}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=vcm_core}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=vcmfb}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=tl0}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=tl1}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=tl2}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=tl3}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=tl4}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=tl5}
C {devices/iopin.sym} -400 400 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -400 440 0 0 {name=p12 lab=vss}
T {kd_cmfb common-mode feedback} -420 -80 0 0 0.4 0.4 {}
T {CM sense and reference} -40 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 -300 0 0 {name=RSP
W=0.35
L=240
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -330 0 1 {name=l13 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 0 -270 0 1 {name=l14 sig_type=std_logic lab=vsense}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l15 sig_type=std_logic lab=vss}
T {240 kohm stays above 200 kohm at res low} 60 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 300 -300 0 0 {name=RSN
W=0.35
L=240
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -330 0 1 {name=l16 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 300 -270 0 1 {name=l17 sig_type=std_logic lab=vsense}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l18 sig_type=std_logic lab=vss}
T {twin of RSP} 360 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 -300 0 0 {name=CBP model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 150 -330 0 1 {name=l19 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 150 -270 0 1 {name=l20 sig_type=std_logic lab=vsense}
T {32 fF bypass, small against the DM node} 210 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 -300 0 0 {name=CBN model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 450 -330 0 1 {name=l21 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 450 -270 0 1 {name=l22 sig_type=std_logic lab=vsense}
T {twin of CBP} 510 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 700 -300 0 0 {name=RREF
W=0.35
L=200
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 -330 0 1 {name=l23 sig_type=std_logic lab=vcm_core}
C {devices/lab_pin.sym} 700 -270 0 1 {name=l24 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l25 sig_type=std_logic lab=vss}
T {200 kohm and CREF filter vcm_core at 1.6 MHz} 760 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -300 0 0 {name=CREF model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -330 0 1 {name=l26 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 900 -270 0 1 {name=l27 sig_type=std_logic lab=vss}
T {0.5 pF} 960 -340 0 0 0.25 0.25 {}
T {tail and buffer slices on the OTA weights} -40 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 50 0 0 {name=MT0
L=6
W=30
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
C {devices/lab_pin.sym} 20 80 0 1 {name=l28 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 50 0 0 {name=l29 sig_type=std_logic lab=tl0}
C {devices/lab_pin.sym} 20 20 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 50 0 1 {name=l31 sig_type=std_logic lab=vdd}
T {W=1 L=6 a weight gives about 0.27 uA} 60 10 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=MB0
L=6
W=30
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
C {devices/lab_pin.sym} 20 280 0 1 {name=l32 sig_type=std_logic lab=sbuf}
C {devices/lab_pin.sym} -20 250 0 0 {name=l33 sig_type=std_logic lab=tl0}
C {devices/lab_pin.sym} 20 220 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 250 0 1 {name=l35 sig_type=std_logic lab=vdd}
T {follower bias, weight 30} 60 210 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 50 0 0 {name=MT1
L=6
W=1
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
C {devices/lab_pin.sym} 270 80 0 1 {name=l36 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 230 50 0 0 {name=l37 sig_type=std_logic lab=tl1}
C {devices/lab_pin.sym} 270 20 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 270 50 0 1 {name=l39 sig_type=std_logic lab=vdd}
T {weight 1 on tl1} 310 10 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 250 0 0 {name=MB1
L=6
W=1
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
C {devices/lab_pin.sym} 270 280 0 1 {name=l40 sig_type=std_logic lab=sbuf}
C {devices/lab_pin.sym} 230 250 0 0 {name=l41 sig_type=std_logic lab=tl1}
C {devices/lab_pin.sym} 270 220 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 270 250 0 1 {name=l43 sig_type=std_logic lab=vdd}
T {follower bias, weight 1} 310 210 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 50 0 0 {name=MT2
L=6
W=2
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
C {devices/lab_pin.sym} 520 80 0 1 {name=l44 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 480 50 0 0 {name=l45 sig_type=std_logic lab=tl2}
C {devices/lab_pin.sym} 520 20 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 50 0 1 {name=l47 sig_type=std_logic lab=vdd}
T {weight 2 on tl2} 560 10 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 250 0 0 {name=MB2
L=6
W=2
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
C {devices/lab_pin.sym} 520 280 0 1 {name=l48 sig_type=std_logic lab=sbuf}
C {devices/lab_pin.sym} 480 250 0 0 {name=l49 sig_type=std_logic lab=tl2}
C {devices/lab_pin.sym} 520 220 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 250 0 1 {name=l51 sig_type=std_logic lab=vdd}
T {follower bias, weight 2} 560 210 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 50 0 0 {name=MT3
L=6
W=4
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
C {devices/lab_pin.sym} 770 80 0 1 {name=l52 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 730 50 0 0 {name=l53 sig_type=std_logic lab=tl3}
C {devices/lab_pin.sym} 770 20 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 770 50 0 1 {name=l55 sig_type=std_logic lab=vdd}
T {weight 4 on tl3} 810 10 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 250 0 0 {name=MB3
L=6
W=4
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
C {devices/lab_pin.sym} 770 280 0 1 {name=l56 sig_type=std_logic lab=sbuf}
C {devices/lab_pin.sym} 730 250 0 0 {name=l57 sig_type=std_logic lab=tl3}
C {devices/lab_pin.sym} 770 220 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 770 250 0 1 {name=l59 sig_type=std_logic lab=vdd}
T {follower bias, weight 4} 810 210 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 50 0 0 {name=MT4
L=6
W=8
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
C {devices/lab_pin.sym} 1020 80 0 1 {name=l60 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 980 50 0 0 {name=l61 sig_type=std_logic lab=tl4}
C {devices/lab_pin.sym} 1020 20 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 50 0 1 {name=l63 sig_type=std_logic lab=vdd}
T {weight 8 on tl4} 1060 10 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 250 0 0 {name=MB4
L=6
W=8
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
C {devices/lab_pin.sym} 1020 280 0 1 {name=l64 sig_type=std_logic lab=sbuf}
C {devices/lab_pin.sym} 980 250 0 0 {name=l65 sig_type=std_logic lab=tl4}
C {devices/lab_pin.sym} 1020 220 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 250 0 1 {name=l67 sig_type=std_logic lab=vdd}
T {follower bias, weight 8} 1060 210 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 50 0 0 {name=MT5
L=6
W=16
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
C {devices/lab_pin.sym} 1270 80 0 1 {name=l68 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1230 50 0 0 {name=l69 sig_type=std_logic lab=tl5}
C {devices/lab_pin.sym} 1270 20 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1270 50 0 1 {name=l71 sig_type=std_logic lab=vdd}
T {weight 16 on tl5} 1310 10 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 250 0 0 {name=MB5
L=6
W=16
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
C {devices/lab_pin.sym} 1270 280 0 1 {name=l72 sig_type=std_logic lab=sbuf}
C {devices/lab_pin.sym} 1230 250 0 0 {name=l73 sig_type=std_logic lab=tl5}
C {devices/lab_pin.sym} 1270 220 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1270 250 0 1 {name=l75 sig_type=std_logic lab=vdd}
T {follower bias, weight 16} 1310 210 0 0 0.25 0.25 {}
T {error amplifier} -40 420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MAS
L=1
W=4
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
C {devices/lab_pin.sym} 20 630 0 1 {name=l76 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} -20 600 0 0 {name=l77 sig_type=std_logic lab=vsense}
C {devices/lab_pin.sym} 20 570 0 1 {name=l78 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 600 0 1 {name=l79 sig_type=std_logic lab=tail}
T {lvt pair in one n-well on tail, L=1 for offset} 60 560 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 600 0 0 {name=MAR
L=1
W=4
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
C {devices/lab_pin.sym} 420 630 0 1 {name=l80 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 380 600 0 0 {name=l81 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 420 570 0 1 {name=l82 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 420 600 0 1 {name=l83 sig_type=std_logic lab=tail}
T {reference side drives vcmfb} 460 560 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 850 0 0 {name=MND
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 820 0 1 {name=l84 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} -20 850 0 0 {name=l85 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 20 880 0 1 {name=l86 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 850 0 1 {name=l87 sig_type=std_logic lab=vss}
T {mirror on the sense side, so CM up drives vcmfb up} 60 810 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 850 0 0 {name=MNO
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 820 0 1 {name=l88 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 380 850 0 0 {name=l89 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 420 880 0 1 {name=l90 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 850 0 1 {name=l91 sig_type=std_logic lab=vss}
T {L=2 for output resistance} 460 810 0 0 0.25 0.25 {}
T {CM compensation} 800 420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 600 0 0 {name=MFS
L=0.5
W=4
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
C {devices/lab_pin.sym} 820 630 0 1 {name=l92 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 600 0 0 {name=l93 sig_type=std_logic lab=vsense}
C {devices/lab_pin.sym} 820 570 0 1 {name=l94 sig_type=std_logic lab=sbuf}
C {devices/lab_pin.sym} 820 600 0 1 {name=l95 sig_type=std_logic lab=sbuf}
T {follower of vsense in its own n-well} 860 560 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 600 0 0 {name=CC model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 570 0 1 {name=l96 sig_type=std_logic lab=sbuf}
C {devices/lab_pin.sym} 1100 630 0 1 {name=l97 sig_type=std_logic lab=vcmfb}
T {1.25 pF sets the loop crossover near 5 MHz} 1160 560 0 0 0.25 0.25 {}
T {CC feeds the sensed CM back to vcmfb from a follower, so the output nodes see only} 800 720 0 0 0.3 0.3 {}
T {the sense network and their DM path stays free of the compensation.} 800 760 0 0 0.3 0.3 {}
C {devices/capa.sym} 1400 600 0 0 {name=CWS
spice_ignore="tcleval([info exists ::kd_lvs])"
m=1
value=4f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1400 570 0 1 {name=l98 sig_type=std_logic lab=vsense}
C {devices/lab_pin.sym} 1400 630 0 1 {name=l99 sig_type=std_logic lab=vss}
T {estimated wire load} 1440 580 0 0 0.25 0.25 {}
C {devices/capa.sym} 1600 600 0 0 {name=CWB
spice_ignore="tcleval([info exists ::kd_lvs])"
m=1
value=4f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1600 570 0 1 {name=l100 sig_type=std_logic lab=sbuf}
C {devices/lab_pin.sym} 1600 630 0 1 {name=l101 sig_type=std_logic lab=vss}
T {estimated wire load} 1640 580 0 0 0.25 0.25 {}
C {devices/capa.sym} 1800 600 0 0 {name=CWF
spice_ignore="tcleval([info exists ::kd_lvs])"
m=1
value=4f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1800 570 0 1 {name=l102 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 1800 630 0 1 {name=l103 sig_type=std_logic lab=vss}
T {estimated wire load} 1840 580 0 0 0.25 0.25 {}
C {devices/capa.sym} 2000 600 0 0 {name=CWT
spice_ignore="tcleval([info exists ::kd_lvs])"
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 2000 570 0 1 {name=l104 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2000 630 0 1 {name=l105 sig_type=std_logic lab=vss}
T {estimated wire load} 2040 580 0 0 0.25 0.25 {}
