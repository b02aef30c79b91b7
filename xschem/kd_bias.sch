v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kd_bias} -400 -1100 0 0 0.5 0.5 {}
C {ipin.sym} -300 -1000 0 0 {name=p1 lab=trim0}
C {ipin.sym} -300 -970 0 0 {name=p2 lab=trim1}
C {ipin.sym} -300 -940 0 0 {name=p3 lab=trim2}
C {ipin.sym} -300 -910 0 0 {name=p4 lab=trim3}
C {ipin.sym} -300 -880 0 0 {name=p5 lab=trim4}
C {ipin.sym} -300 -850 0 0 {name=p6 lab=vcm}
C {opin.sym} -300 -820 0 0 {name=p7 lab=tl0}
C {opin.sym} -300 -790 0 0 {name=p8 lab=tl1}
C {opin.sym} -300 -760 0 0 {name=p9 lab=tl2}
C {opin.sym} -300 -730 0 0 {name=p10 lab=tl3}
C {opin.sym} -300 -700 0 0 {name=p11 lab=tl4}
C {opin.sym} -300 -670 0 0 {name=p12 lab=tl5}
C {opin.sym} -300 -640 0 0 {name=p13 lab=vcm_core}
C {opin.sym} -300 -610 0 0 {name=p14 lab=vbn}
C {opin.sym} -300 -580 0 0 {name=p15 lab=vbp}
C {iopin.sym} -300 -550 0 0 {name=p16 lab=vdd}
C {iopin.sym} -300 -520 0 0 {name=p17 lab=vss}
T {constant-gm core} -400 -850 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -700 0 0 {name=MP3
W=112
L=14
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
N 20 -730 20 -750 {lab=vdd}
C {lab_pin.sym} 20 -750 1 1 {name=l1 sig_type=std_logic lab=vdd}
N -20 -700 -40 -700 {lab=pg}
C {lab_pin.sym} -40 -700 0 0 {name=l2 sig_type=std_logic lab=pg}
N 20 -670 20 -650 {lab=pg}
C {lab_pin.sym} 20 -650 3 1 {name=l3 sig_type=std_logic lab=pg}
N 20 -700 40 -700 {lab=vdd}
C {lab_pin.sym} 40 -700 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {core mirror, 8 x 14/14, large and long against offset} 150 -740 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -700 0 0 {name=MP4
W=112
L=14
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
N 520 -730 520 -750 {lab=vdd}
C {lab_pin.sym} 520 -750 1 1 {name=l5 sig_type=std_logic lab=vdd}
N 480 -700 460 -700 {lab=pg}
C {lab_pin.sym} 460 -700 0 0 {name=l6 sig_type=std_logic lab=pg}
N 520 -670 520 -650 {lab=ng}
C {lab_pin.sym} 520 -650 3 1 {name=l7 sig_type=std_logic lab=ng}
N 520 -700 540 -700 {lab=vdd}
C {lab_pin.sym} 540 -700 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {core mirror, 8 x 14/14, large and long against offset} 650 -740 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=MN2
W=168
L=14
nf=16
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
N 20 -430 20 -450 {lab=pg}
C {lab_pin.sym} 20 -450 1 1 {name=l9 sig_type=std_logic lab=pg}
N -20 -400 -40 -400 {lab=ng}
C {lab_pin.sym} -40 -400 0 0 {name=l10 sig_type=std_logic lab=ng}
N 20 -370 20 -350 {lab=rs}
C {lab_pin.sym} 20 -350 3 1 {name=l11 sig_type=std_logic lab=rs}
N 20 -400 40 -400 {lab=vss}
C {lab_pin.sym} 40 -400 0 1 {name=l12 sig_type=std_logic lab=vss}
T {core pair, K = 4, 16 fingers of MN1} 150 -440 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -400 0 0 {name=MN1
W=42
L=14
nf=4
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
N 520 -430 520 -450 {lab=ng}
C {lab_pin.sym} 520 -450 1 1 {name=l13 sig_type=std_logic lab=ng}
N 480 -400 460 -400 {lab=ng}
C {lab_pin.sym} 460 -400 0 0 {name=l14 sig_type=std_logic lab=ng}
N 520 -370 520 -350 {lab=vss}
C {lab_pin.sym} 520 -350 3 1 {name=l15 sig_type=std_logic lab=vss}
N 520 -400 540 -400 {lab=vss}
C {lab_pin.sym} 540 -400 0 1 {name=l16 sig_type=std_logic lab=vss}
T {core pair, 4 x 10.5/14, 5 uA a finger} 650 -440 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 -100 0 0 {name=RS
W=4
L=58.66
model=res_high_po
spiceprefix=X
mult=1}
N 0 -130 0 -150 {lab=rs}
C {lab_pin.sym} 0 -150 1 1 {name=l17 sig_type=std_logic lab=rs}
N 0 -70 0 -50 {lab=vss}
C {lab_pin.sym} 0 -50 3 1 {name=l18 sig_type=std_logic lab=vss}
N -20 -100 -40 -100 {lab=vss}
C {lab_pin.sym} -40 -100 0 0 {name=l19 sig_type=std_logic lab=vss}
T {about 4.9 kohm for 20 uA, wide against mismatch} 150 -140 0 0 0.25 0.25 {}
T {start-up} 1100 -850 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -700 0 0 {name=MS1
W=0.42
L=20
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
N 1020 -730 1020 -750 {lab=vdd}
C {lab_pin.sym} 1020 -750 1 1 {name=l20 sig_type=std_logic lab=vdd}
N 980 -700 960 -700 {lab=vss}
C {lab_pin.sym} 960 -700 0 0 {name=l21 sig_type=std_logic lab=vss}
N 1020 -670 1020 -650 {lab=start}
C {lab_pin.sym} 1020 -650 3 1 {name=l22 sig_type=std_logic lab=start}
N 1020 -700 1040 -700 {lab=vdd}
C {lab_pin.sym} 1040 -700 0 1 {name=l23 sig_type=std_logic lab=vdd}
T {weak pull-up, about 0.5 uA} 1150 -740 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -400 0 0 {name=MS2
W=1
L=1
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
N 1020 -430 1020 -450 {lab=start}
C {lab_pin.sym} 1020 -450 1 1 {name=l24 sig_type=std_logic lab=start}
N 980 -400 960 -400 {lab=ng}
C {lab_pin.sym} 960 -400 0 0 {name=l25 sig_type=std_logic lab=ng}
N 1020 -370 1020 -350 {lab=vss}
C {lab_pin.sym} 1020 -350 3 1 {name=l26 sig_type=std_logic lab=vss}
N 1020 -400 1040 -400 {lab=vss}
C {lab_pin.sym} 1040 -400 0 1 {name=l27 sig_type=std_logic lab=vss}
T {pulls start low once the core runs} 1150 -440 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -400 0 0 {name=MS3
W=1
L=0.5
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
N 1520 -430 1520 -450 {lab=pg}
C {lab_pin.sym} 1520 -450 1 1 {name=l28 sig_type=std_logic lab=pg}
N 1480 -400 1460 -400 {lab=start}
C {lab_pin.sym} 1460 -400 0 0 {name=l29 sig_type=std_logic lab=start}
N 1520 -370 1520 -350 {lab=vss}
C {lab_pin.sym} 1520 -350 3 1 {name=l30 sig_type=std_logic lab=vss}
N 1520 -400 1540 -400 {lab=vss}
C {lab_pin.sym} 1540 -400 0 1 {name=l31 sig_type=std_logic lab=vss}
T {pulls the mirror gate down at zero current} 1650 -440 0 0 0.25 0.25 {}
T {follower reference} 2600 -850 0 0 0.25 0.25 {}
T {The followers run near weak inversion, so they take their bias from a Vgs/R loop and not from
the constant-gm core. Its current moves by a few percent over the corners, where the core's
falls by a third at ss_cold and would starve the followers there.} 2400 -1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 -700 0 0 {name=MV3
W=8
L=2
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
N 2520 -730 2520 -750 {lab=vdd}
C {lab_pin.sym} 2520 -750 1 1 {name=l40 sig_type=std_logic lab=vdd}
N 2480 -700 2460 -700 {lab=vz}
C {lab_pin.sym} 2460 -700 0 0 {name=l41 sig_type=std_logic lab=vz}
N 2520 -670 2520 -650 {lab=vz}
C {lab_pin.sym} 2520 -650 3 1 {name=l42 sig_type=std_logic lab=vz}
N 2520 -700 2540 -700 {lab=vdd}
C {lab_pin.sym} 2540 -700 0 1 {name=l43 sig_type=std_logic lab=vdd}
T {loop mirror, lvt for headroom at 1.62 V} 2650 -740 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 -700 0 0 {name=MV4
W=8
L=2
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
N 3020 -730 3020 -750 {lab=vdd}
C {lab_pin.sym} 3020 -750 1 1 {name=l44 sig_type=std_logic lab=vdd}
N 2980 -700 2960 -700 {lab=vz}
C {lab_pin.sym} 2960 -700 0 0 {name=l45 sig_type=std_logic lab=vz}
N 3020 -670 3020 -650 {lab=vy}
C {lab_pin.sym} 3020 -650 3 1 {name=l46 sig_type=std_logic lab=vy}
N 3020 -700 3040 -700 {lab=vdd}
C {lab_pin.sym} 3040 -700 0 1 {name=l47 sig_type=std_logic lab=vdd}
T {loop mirror, lvt for headroom at 1.62 V} 3150 -740 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 -400 0 0 {name=MV2
W=20
L=0.5
nf=2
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
N 2520 -430 2520 -450 {lab=vz}
C {lab_pin.sym} 2520 -450 1 1 {name=l48 sig_type=std_logic lab=vz}
N 2480 -400 2460 -400 {lab=vy}
C {lab_pin.sym} 2460 -400 0 0 {name=l49 sig_type=std_logic lab=vy}
N 2520 -370 2520 -350 {lab=vx}
C {lab_pin.sym} 2520 -350 3 1 {name=l50 sig_type=std_logic lab=vx}
N 2520 -400 2540 -400 {lab=vss}
C {lab_pin.sym} 2540 -400 0 1 {name=l51 sig_type=std_logic lab=vss}
T {puts the MV1 gate voltage across RV} 2650 -440 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 -400 0 0 {name=MV1
W=20
L=2
nf=1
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
N 3020 -430 3020 -450 {lab=vy}
C {lab_pin.sym} 3020 -450 1 1 {name=l52 sig_type=std_logic lab=vy}
N 2980 -400 2960 -400 {lab=vx}
C {lab_pin.sym} 2960 -400 0 0 {name=l53 sig_type=std_logic lab=vx}
N 3020 -370 3020 -350 {lab=vss}
C {lab_pin.sym} 3020 -350 3 1 {name=l54 sig_type=std_logic lab=vss}
N 3020 -400 3040 -400 {lab=vss}
C {lab_pin.sym} 3040 -400 0 1 {name=l55 sig_type=std_logic lab=vss}
T {Vgs reference, wide so Vgs stays near Vth} 3150 -440 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 2500 -100 0 0 {name=RV
W=0.69
L=394
model=res_high_po
spiceprefix=X
mult=1}
N 2500 -130 2500 -150 {lab=vx}
C {lab_pin.sym} 2500 -150 1 1 {name=l56 sig_type=std_logic lab=vx}
N 2500 -70 2500 -50 {lab=vss}
C {lab_pin.sym} 2500 -50 3 1 {name=l57 sig_type=std_logic lab=vss}
N 2480 -100 2460 -100 {lab=vss}
C {lab_pin.sym} 2460 -100 0 0 {name=l58 sig_type=std_logic lab=vss}
T {2.5 uA from Vgs/R} 2650 -140 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -100 0 0 {name=MV5
W=0.5
L=10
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
N 3020 -130 3020 -150 {lab=vdd}
C {lab_pin.sym} 3020 -150 1 1 {name=l59 sig_type=std_logic lab=vdd}
N 2980 -100 2960 -100 {lab=pg}
C {lab_pin.sym} 2960 -100 0 0 {name=l60 sig_type=std_logic lab=pg}
N 3020 -70 3020 -50 {lab=vy}
C {lab_pin.sym} 3020 -50 3 1 {name=l61 sig_type=std_logic lab=vy}
N 3020 -100 3040 -100 {lab=vdd}
C {lab_pin.sym} 3040 -100 0 1 {name=l62 sig_type=std_logic lab=vdd}
T {about 0.25 uA from the core keeps the loop out of zero current} 3150 -140 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 200 0 0 {name=CV model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 3000 170 3000 150 {lab=vy}
C {lab_pin.sym} 3000 150 1 1 {name=l63 sig_type=std_logic lab=vy}
N 3000 230 3000 250 {lab=vss}
C {lab_pin.sym} 3000 250 3 1 {name=l64 sig_type=std_logic lab=vss}
T {dominant pole on the high-impedance node, the loop rings without it} 3150 160 0 0 0.25 0.25 {}
T {follower biases} 3600 -850 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 -700 0 0 {name=MP6
W=8
L=2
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
N 3520 -730 3520 -750 {lab=vdd}
C {lab_pin.sym} 3520 -750 1 1 {name=l65 sig_type=std_logic lab=vdd}
N 3480 -700 3460 -700 {lab=vz}
C {lab_pin.sym} 3460 -700 0 0 {name=l66 sig_type=std_logic lab=vz}
N 3520 -670 3520 -650 {lab=vbn}
C {lab_pin.sym} 3520 -650 3 1 {name=l67 sig_type=std_logic lab=vbn}
N 3520 -700 3540 -700 {lab=vdd}
C {lab_pin.sym} 3540 -700 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {2.5 uA, copy of MV3} 3650 -740 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -400 0 0 {name=MN6
W=2
L=2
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
N 3520 -430 3520 -450 {lab=vbn}
C {lab_pin.sym} 3520 -450 1 1 {name=l69 sig_type=std_logic lab=vbn}
N 3480 -400 3460 -400 {lab=vbn}
C {lab_pin.sym} 3460 -400 0 0 {name=l70 sig_type=std_logic lab=vbn}
N 3520 -370 3520 -350 {lab=vss}
C {lab_pin.sym} 3520 -350 3 1 {name=l71 sig_type=std_logic lab=vss}
N 3520 -400 3540 -400 {lab=vss}
C {lab_pin.sym} 3540 -400 0 1 {name=l72 sig_type=std_logic lab=vss}
T {vbn diode, one sink unit} 3650 -440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -700 0 0 {name=MP7
W=2
L=1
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
N 4020 -730 4020 -750 {lab=vdd}
C {lab_pin.sym} 4020 -750 1 1 {name=l73 sig_type=std_logic lab=vdd}
N 3980 -700 3960 -700 {lab=vbp}
C {lab_pin.sym} 3960 -700 0 0 {name=l74 sig_type=std_logic lab=vbp}
N 4020 -670 4020 -650 {lab=vbp}
C {lab_pin.sym} 4020 -650 3 1 {name=l75 sig_type=std_logic lab=vbp}
N 4020 -700 4040 -700 {lab=vdd}
C {lab_pin.sym} 4040 -700 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {vbp diode, one source unit} 4150 -740 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4000 -400 0 0 {name=MN7
W=20
L=2
nf=1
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
N 4020 -430 4020 -450 {lab=vbp}
C {lab_pin.sym} 4020 -450 1 1 {name=l77 sig_type=std_logic lab=vbp}
N 3980 -400 3960 -400 {lab=vx}
C {lab_pin.sym} 3960 -400 0 0 {name=l78 sig_type=std_logic lab=vx}
N 4020 -370 4020 -350 {lab=vss}
C {lab_pin.sym} 4020 -350 3 1 {name=l79 sig_type=std_logic lab=vss}
N 4020 -400 4040 -400 {lab=vss}
C {lab_pin.sym} 4040 -400 0 1 {name=l80 sig_type=std_logic lab=vss}
T {2.5 uA, copy of MV1} 4150 -440 0 0 0.25 0.25 {}
T {vcm_core replica} 4600 -850 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4500 -700 0 0 {name=MR1
W=10
L=0.25
nf=1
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
N 4520 -730 4520 -750 {lab=vdd}
C {lab_pin.sym} 4520 -750 1 1 {name=l81 sig_type=std_logic lab=vdd}
N 4480 -700 4460 -700 {lab=vcm}
C {lab_pin.sym} 4460 -700 0 0 {name=l82 sig_type=std_logic lab=vcm}
N 4520 -670 4520 -650 {lab=vcm_core}
C {lab_pin.sym} 4520 -650 3 1 {name=l83 sig_type=std_logic lab=vcm_core}
N 4520 -700 4540 -700 {lab=vcm_core}
C {lab_pin.sym} 4540 -700 0 1 {name=l84 sig_type=std_logic lab=vcm_core}
T {one finger of the input follower} 4650 -740 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 -400 0 0 {name=MR2
W=2
L=2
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
N 4520 -430 4520 -450 {lab=vcm_core}
C {lab_pin.sym} 4520 -450 1 1 {name=l85 sig_type=std_logic lab=vcm_core}
N 4480 -400 4460 -400 {lab=vbn}
C {lab_pin.sym} 4460 -400 0 0 {name=l86 sig_type=std_logic lab=vbn}
N 4520 -370 4520 -350 {lab=vss}
C {lab_pin.sym} 4520 -350 3 1 {name=l87 sig_type=std_logic lab=vss}
N 4520 -400 4540 -400 {lab=vss}
C {lab_pin.sym} 4540 -400 0 1 {name=l88 sig_type=std_logic lab=vss}
T {one sink unit, 2.5 uA} 4650 -440 0 0 0.25 0.25 {}
C {capa.sym} 4500 -100 0 0 {name=CJR
m=1
value=26f
footprint=1206
device="estimate"}
N 4500 -130 4500 -150 {lab=vcm_core}
C {lab_pin.sym} 4500 -150 1 1 {name=l89 sig_type=std_logic lab=vcm_core}
N 4500 -70 4500 -50 {lab=vdd}
C {lab_pin.sym} 4500 -50 3 1 {name=l90 sig_type=std_logic lab=vdd}
T {junction estimate, p-well to deep n-well, 49 um2 and 33 um} 4650 -140 0 0 0.25 0.25 {}
T {trim switches} -400 250 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MI0P
W=1
L=0.15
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
N 20 370 20 350 {lab=vdd}
C {lab_pin.sym} 20 350 1 1 {name=l91 sig_type=std_logic lab=vdd}
N -20 400 -40 400 {lab=trim0}
C {lab_pin.sym} -40 400 0 0 {name=l92 sig_type=std_logic lab=trim0}
N 20 430 20 450 {lab=trim0_b}
C {lab_pin.sym} 20 450 3 1 {name=l93 sig_type=std_logic lab=trim0_b}
N 20 400 40 400 {lab=vdd}
C {lab_pin.sym} 40 400 0 1 {name=l94 sig_type=std_logic lab=vdd}
T {inverter, minimum size, static} 150 360 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MI0N
W=0.42
L=0.15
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
N 20 670 20 650 {lab=trim0_b}
C {lab_pin.sym} 20 650 1 1 {name=l95 sig_type=std_logic lab=trim0_b}
N -20 700 -40 700 {lab=trim0}
C {lab_pin.sym} -40 700 0 0 {name=l96 sig_type=std_logic lab=trim0}
N 20 730 20 750 {lab=vss}
C {lab_pin.sym} 20 750 3 1 {name=l97 sig_type=std_logic lab=vss}
N 20 700 40 700 {lab=vss}
C {lab_pin.sym} 40 700 0 1 {name=l98 sig_type=std_logic lab=vss}
T {inverter, minimum size, static} 150 660 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 400 0 0 {name=MT0N
W=1
L=0.15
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
N 470 370 470 350 {lab=tl1}
C {lab_pin.sym} 470 350 1 1 {name=l99 sig_type=std_logic lab=tl1}
N 430 400 410 400 {lab=trim0}
C {lab_pin.sym} 410 400 0 0 {name=l100 sig_type=std_logic lab=trim0}
N 470 430 470 450 {lab=tl0}
C {lab_pin.sym} 470 450 3 1 {name=l101 sig_type=std_logic lab=tl0}
N 470 400 490 400 {lab=vss}
C {lab_pin.sym} 490 400 0 1 {name=l102 sig_type=std_logic lab=vss}
T {switch to the tail bias, DC only} 600 360 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 700 0 0 {name=MT0P
W=1
L=0.15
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
N 470 670 470 650 {lab=tl1}
C {lab_pin.sym} 470 650 1 1 {name=l103 sig_type=std_logic lab=tl1}
N 430 700 410 700 {lab=trim0_b}
C {lab_pin.sym} 410 700 0 0 {name=l104 sig_type=std_logic lab=trim0_b}
N 470 730 470 750 {lab=tl0}
C {lab_pin.sym} 470 750 3 1 {name=l105 sig_type=std_logic lab=tl0}
N 470 700 490 700 {lab=vdd}
C {lab_pin.sym} 490 700 0 1 {name=l106 sig_type=std_logic lab=vdd}
T {switch to the tail bias, DC only} 600 660 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 1000 0 0 {name=MU0
W=1
L=0.15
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
N 470 970 470 950 {lab=vdd}
C {lab_pin.sym} 470 950 1 1 {name=l107 sig_type=std_logic lab=vdd}
N 430 1000 410 1000 {lab=trim0}
C {lab_pin.sym} 410 1000 0 0 {name=l108 sig_type=std_logic lab=trim0}
N 470 1030 470 1050 {lab=tl1}
C {lab_pin.sym} 470 1050 3 1 {name=l109 sig_type=std_logic lab=tl1}
N 470 1000 490 1000 {lab=vdd}
C {lab_pin.sym} 490 1000 0 1 {name=l110 sig_type=std_logic lab=vdd}
T {holds the line at vdd when off, DC only} 600 960 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 400 0 0 {name=MI1P
W=1
L=0.15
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
N 920 370 920 350 {lab=vdd}
C {lab_pin.sym} 920 350 1 1 {name=l111 sig_type=std_logic lab=vdd}
N 880 400 860 400 {lab=trim1}
C {lab_pin.sym} 860 400 0 0 {name=l112 sig_type=std_logic lab=trim1}
N 920 430 920 450 {lab=trim1_b}
C {lab_pin.sym} 920 450 3 1 {name=l113 sig_type=std_logic lab=trim1_b}
N 920 400 940 400 {lab=vdd}
C {lab_pin.sym} 940 400 0 1 {name=l114 sig_type=std_logic lab=vdd}
T {inverter, minimum size, static} 1050 360 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 700 0 0 {name=MI1N
W=0.42
L=0.15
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
N 920 670 920 650 {lab=trim1_b}
C {lab_pin.sym} 920 650 1 1 {name=l115 sig_type=std_logic lab=trim1_b}
N 880 700 860 700 {lab=trim1}
C {lab_pin.sym} 860 700 0 0 {name=l116 sig_type=std_logic lab=trim1}
N 920 730 920 750 {lab=vss}
C {lab_pin.sym} 920 750 3 1 {name=l117 sig_type=std_logic lab=vss}
N 920 700 940 700 {lab=vss}
C {lab_pin.sym} 940 700 0 1 {name=l118 sig_type=std_logic lab=vss}
T {inverter, minimum size, static} 1050 660 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 400 0 0 {name=MT1N
W=1
L=0.15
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
N 1370 370 1370 350 {lab=tl2}
C {lab_pin.sym} 1370 350 1 1 {name=l119 sig_type=std_logic lab=tl2}
N 1330 400 1310 400 {lab=trim1}
C {lab_pin.sym} 1310 400 0 0 {name=l120 sig_type=std_logic lab=trim1}
N 1370 430 1370 450 {lab=tl0}
C {lab_pin.sym} 1370 450 3 1 {name=l121 sig_type=std_logic lab=tl0}
N 1370 400 1390 400 {lab=vss}
C {lab_pin.sym} 1390 400 0 1 {name=l122 sig_type=std_logic lab=vss}
T {switch to the tail bias, DC only} 1500 360 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1350 700 0 0 {name=MT1P
W=1
L=0.15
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
N 1370 670 1370 650 {lab=tl2}
C {lab_pin.sym} 1370 650 1 1 {name=l123 sig_type=std_logic lab=tl2}
N 1330 700 1310 700 {lab=trim1_b}
C {lab_pin.sym} 1310 700 0 0 {name=l124 sig_type=std_logic lab=trim1_b}
N 1370 730 1370 750 {lab=tl0}
C {lab_pin.sym} 1370 750 3 1 {name=l125 sig_type=std_logic lab=tl0}
N 1370 700 1390 700 {lab=vdd}
C {lab_pin.sym} 1390 700 0 1 {name=l126 sig_type=std_logic lab=vdd}
T {switch to the tail bias, DC only} 1500 660 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1350 1000 0 0 {name=MU1
W=1
L=0.15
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
N 1370 970 1370 950 {lab=vdd}
C {lab_pin.sym} 1370 950 1 1 {name=l127 sig_type=std_logic lab=vdd}
N 1330 1000 1310 1000 {lab=trim1}
C {lab_pin.sym} 1310 1000 0 0 {name=l128 sig_type=std_logic lab=trim1}
N 1370 1030 1370 1050 {lab=tl2}
C {lab_pin.sym} 1370 1050 3 1 {name=l129 sig_type=std_logic lab=tl2}
N 1370 1000 1390 1000 {lab=vdd}
C {lab_pin.sym} 1390 1000 0 1 {name=l130 sig_type=std_logic lab=vdd}
T {holds the line at vdd when off, DC only} 1500 960 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 400 0 0 {name=MI2P
W=1
L=0.15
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
N 1820 370 1820 350 {lab=vdd}
C {lab_pin.sym} 1820 350 1 1 {name=l131 sig_type=std_logic lab=vdd}
N 1780 400 1760 400 {lab=trim2}
C {lab_pin.sym} 1760 400 0 0 {name=l132 sig_type=std_logic lab=trim2}
N 1820 430 1820 450 {lab=trim2_b}
C {lab_pin.sym} 1820 450 3 1 {name=l133 sig_type=std_logic lab=trim2_b}
N 1820 400 1840 400 {lab=vdd}
C {lab_pin.sym} 1840 400 0 1 {name=l134 sig_type=std_logic lab=vdd}
T {inverter, minimum size, static} 1950 360 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 700 0 0 {name=MI2N
W=0.42
L=0.15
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
N 1820 670 1820 650 {lab=trim2_b}
C {lab_pin.sym} 1820 650 1 1 {name=l135 sig_type=std_logic lab=trim2_b}
N 1780 700 1760 700 {lab=trim2}
C {lab_pin.sym} 1760 700 0 0 {name=l136 sig_type=std_logic lab=trim2}
N 1820 730 1820 750 {lab=vss}
C {lab_pin.sym} 1820 750 3 1 {name=l137 sig_type=std_logic lab=vss}
N 1820 700 1840 700 {lab=vss}
C {lab_pin.sym} 1840 700 0 1 {name=l138 sig_type=std_logic lab=vss}
T {inverter, minimum size, static} 1950 660 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2250 400 0 0 {name=MT2N
W=1
L=0.15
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
N 2270 370 2270 350 {lab=tl3}
C {lab_pin.sym} 2270 350 1 1 {name=l139 sig_type=std_logic lab=tl3}
N 2230 400 2210 400 {lab=trim2}
C {lab_pin.sym} 2210 400 0 0 {name=l140 sig_type=std_logic lab=trim2}
N 2270 430 2270 450 {lab=tl0}
C {lab_pin.sym} 2270 450 3 1 {name=l141 sig_type=std_logic lab=tl0}
N 2270 400 2290 400 {lab=vss}
C {lab_pin.sym} 2290 400 0 1 {name=l142 sig_type=std_logic lab=vss}
T {switch to the tail bias, DC only} 2400 360 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2250 700 0 0 {name=MT2P
W=1
L=0.15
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
N 2270 670 2270 650 {lab=tl3}
C {lab_pin.sym} 2270 650 1 1 {name=l143 sig_type=std_logic lab=tl3}
N 2230 700 2210 700 {lab=trim2_b}
C {lab_pin.sym} 2210 700 0 0 {name=l144 sig_type=std_logic lab=trim2_b}
N 2270 730 2270 750 {lab=tl0}
C {lab_pin.sym} 2270 750 3 1 {name=l145 sig_type=std_logic lab=tl0}
N 2270 700 2290 700 {lab=vdd}
C {lab_pin.sym} 2290 700 0 1 {name=l146 sig_type=std_logic lab=vdd}
T {switch to the tail bias, DC only} 2400 660 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2250 1000 0 0 {name=MU2
W=1
L=0.15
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
N 2270 970 2270 950 {lab=vdd}
C {lab_pin.sym} 2270 950 1 1 {name=l147 sig_type=std_logic lab=vdd}
N 2230 1000 2210 1000 {lab=trim2}
C {lab_pin.sym} 2210 1000 0 0 {name=l148 sig_type=std_logic lab=trim2}
N 2270 1030 2270 1050 {lab=tl3}
C {lab_pin.sym} 2270 1050 3 1 {name=l149 sig_type=std_logic lab=tl3}
N 2270 1000 2290 1000 {lab=vdd}
C {lab_pin.sym} 2290 1000 0 1 {name=l150 sig_type=std_logic lab=vdd}
T {holds the line at vdd when off, DC only} 2400 960 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 400 0 0 {name=MI3P
W=1
L=0.15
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
N 2720 370 2720 350 {lab=vdd}
C {lab_pin.sym} 2720 350 1 1 {name=l151 sig_type=std_logic lab=vdd}
N 2680 400 2660 400 {lab=trim3}
C {lab_pin.sym} 2660 400 0 0 {name=l152 sig_type=std_logic lab=trim3}
N 2720 430 2720 450 {lab=trim3_b}
C {lab_pin.sym} 2720 450 3 1 {name=l153 sig_type=std_logic lab=trim3_b}
N 2720 400 2740 400 {lab=vdd}
C {lab_pin.sym} 2740 400 0 1 {name=l154 sig_type=std_logic lab=vdd}
T {inverter, minimum size, static} 2850 360 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 700 0 0 {name=MI3N
W=0.42
L=0.15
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
N 2720 670 2720 650 {lab=trim3_b}
C {lab_pin.sym} 2720 650 1 1 {name=l155 sig_type=std_logic lab=trim3_b}
N 2680 700 2660 700 {lab=trim3}
C {lab_pin.sym} 2660 700 0 0 {name=l156 sig_type=std_logic lab=trim3}
N 2720 730 2720 750 {lab=vss}
C {lab_pin.sym} 2720 750 3 1 {name=l157 sig_type=std_logic lab=vss}
N 2720 700 2740 700 {lab=vss}
C {lab_pin.sym} 2740 700 0 1 {name=l158 sig_type=std_logic lab=vss}
T {inverter, minimum size, static} 2850 660 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3150 400 0 0 {name=MT3N
W=1
L=0.15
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
N 3170 370 3170 350 {lab=tl4}
C {lab_pin.sym} 3170 350 1 1 {name=l159 sig_type=std_logic lab=tl4}
N 3130 400 3110 400 {lab=trim3}
C {lab_pin.sym} 3110 400 0 0 {name=l160 sig_type=std_logic lab=trim3}
N 3170 430 3170 450 {lab=tl0}
C {lab_pin.sym} 3170 450 3 1 {name=l161 sig_type=std_logic lab=tl0}
N 3170 400 3190 400 {lab=vss}
C {lab_pin.sym} 3190 400 0 1 {name=l162 sig_type=std_logic lab=vss}
T {switch to the tail bias, DC only} 3300 360 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3150 700 0 0 {name=MT3P
W=1
L=0.15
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
N 3170 670 3170 650 {lab=tl4}
C {lab_pin.sym} 3170 650 1 1 {name=l163 sig_type=std_logic lab=tl4}
N 3130 700 3110 700 {lab=trim3_b}
C {lab_pin.sym} 3110 700 0 0 {name=l164 sig_type=std_logic lab=trim3_b}
N 3170 730 3170 750 {lab=tl0}
C {lab_pin.sym} 3170 750 3 1 {name=l165 sig_type=std_logic lab=tl0}
N 3170 700 3190 700 {lab=vdd}
C {lab_pin.sym} 3190 700 0 1 {name=l166 sig_type=std_logic lab=vdd}
T {switch to the tail bias, DC only} 3300 660 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3150 1000 0 0 {name=MU3
W=1
L=0.15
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
N 3170 970 3170 950 {lab=vdd}
C {lab_pin.sym} 3170 950 1 1 {name=l167 sig_type=std_logic lab=vdd}
N 3130 1000 3110 1000 {lab=trim3}
C {lab_pin.sym} 3110 1000 0 0 {name=l168 sig_type=std_logic lab=trim3}
N 3170 1030 3170 1050 {lab=tl4}
C {lab_pin.sym} 3170 1050 3 1 {name=l169 sig_type=std_logic lab=tl4}
N 3170 1000 3190 1000 {lab=vdd}
C {lab_pin.sym} 3190 1000 0 1 {name=l170 sig_type=std_logic lab=vdd}
T {holds the line at vdd when off, DC only} 3300 960 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 400 0 0 {name=MI4P
W=1
L=0.15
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
N 3620 370 3620 350 {lab=vdd}
C {lab_pin.sym} 3620 350 1 1 {name=l171 sig_type=std_logic lab=vdd}
N 3580 400 3560 400 {lab=trim4}
C {lab_pin.sym} 3560 400 0 0 {name=l172 sig_type=std_logic lab=trim4}
N 3620 430 3620 450 {lab=trim4_b}
C {lab_pin.sym} 3620 450 3 1 {name=l173 sig_type=std_logic lab=trim4_b}
N 3620 400 3640 400 {lab=vdd}
C {lab_pin.sym} 3640 400 0 1 {name=l174 sig_type=std_logic lab=vdd}
T {inverter, minimum size, static} 3750 360 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 700 0 0 {name=MI4N
W=0.42
L=0.15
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
N 3620 670 3620 650 {lab=trim4_b}
C {lab_pin.sym} 3620 650 1 1 {name=l175 sig_type=std_logic lab=trim4_b}
N 3580 700 3560 700 {lab=trim4}
C {lab_pin.sym} 3560 700 0 0 {name=l176 sig_type=std_logic lab=trim4}
N 3620 730 3620 750 {lab=vss}
C {lab_pin.sym} 3620 750 3 1 {name=l177 sig_type=std_logic lab=vss}
N 3620 700 3640 700 {lab=vss}
C {lab_pin.sym} 3640 700 0 1 {name=l178 sig_type=std_logic lab=vss}
T {inverter, minimum size, static} 3750 660 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4050 400 0 0 {name=MT4N
W=1
L=0.15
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
N 4070 370 4070 350 {lab=tl5}
C {lab_pin.sym} 4070 350 1 1 {name=l179 sig_type=std_logic lab=tl5}
N 4030 400 4010 400 {lab=trim4}
C {lab_pin.sym} 4010 400 0 0 {name=l180 sig_type=std_logic lab=trim4}
N 4070 430 4070 450 {lab=tl0}
C {lab_pin.sym} 4070 450 3 1 {name=l181 sig_type=std_logic lab=tl0}
N 4070 400 4090 400 {lab=vss}
C {lab_pin.sym} 4090 400 0 1 {name=l182 sig_type=std_logic lab=vss}
T {switch to the tail bias, DC only} 4200 360 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 4050 700 0 0 {name=MT4P
W=1
L=0.15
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
N 4070 670 4070 650 {lab=tl5}
C {lab_pin.sym} 4070 650 1 1 {name=l183 sig_type=std_logic lab=tl5}
N 4030 700 4010 700 {lab=trim4_b}
C {lab_pin.sym} 4010 700 0 0 {name=l184 sig_type=std_logic lab=trim4_b}
N 4070 730 4070 750 {lab=tl0}
C {lab_pin.sym} 4070 750 3 1 {name=l185 sig_type=std_logic lab=tl0}
N 4070 700 4090 700 {lab=vdd}
C {lab_pin.sym} 4090 700 0 1 {name=l186 sig_type=std_logic lab=vdd}
T {switch to the tail bias, DC only} 4200 660 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 4050 1000 0 0 {name=MU4
W=1
L=0.15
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
N 4070 970 4070 950 {lab=vdd}
C {lab_pin.sym} 4070 950 1 1 {name=l187 sig_type=std_logic lab=vdd}
N 4030 1000 4010 1000 {lab=trim4}
C {lab_pin.sym} 4010 1000 0 0 {name=l188 sig_type=std_logic lab=trim4}
N 4070 1030 4070 1050 {lab=tl5}
C {lab_pin.sym} 4070 1050 3 1 {name=l189 sig_type=std_logic lab=tl5}
N 4070 1000 4090 1000 {lab=vdd}
C {lab_pin.sym} 4090 1000 0 1 {name=l190 sig_type=std_logic lab=vdd}
T {holds the line at vdd when off, DC only} 4200 960 0 0 0.25 0.25 {}

T {tail bias} 5300 -850 0 0 0.25 0.25 {}
T {The tail line is set so that 32 tail units carry vcm/RREF. RREF is the units' own 0.35 um strip,
so each unit's tail current times its degeneration holds at the ratio of two strips times 1.05 V
at every corner, and the trim slices move Gm. vcm is the external 1.05 V reference and draws
no current, since it only meets a gate.} 5200 -1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5200 -700 0 0 {name=MP5
W=64
L=2
nf=32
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
N 5220 -730 5220 -750 {lab=vdd}
C {lab_pin.sym} 5220 -750 1 1 {name=l301 sig_type=std_logic lab=vdd}
N 5180 -700 5160 -700 {lab=tl0}
C {lab_pin.sym} 5160 -700 0 0 {name=l302 sig_type=std_logic lab=tl0}
N 5220 -670 5220 -650 {lab=vr}
C {lab_pin.sym} 5220 -650 3 1 {name=l303 sig_type=std_logic lab=vr}
N 5220 -700 5240 -700 {lab=vdd}
C {lab_pin.sym} 5240 -700 0 1 {name=l304 sig_type=std_logic lab=vdd}
T {32 tail units, the units' W=2 L=2 a weight} 5350 -740 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 5200 -100 0 0 {name=RREF
W=0.35
L=103
model=res_high_po
spiceprefix=X
mult=4}
N 5200 -130 5200 -150 {lab=vr}
C {lab_pin.sym} 5200 -150 1 1 {name=l305 sig_type=std_logic lab=vr}
N 5200 -70 5200 -50 {lab=vss}
C {lab_pin.sym} 5200 -50 3 1 {name=l306 sig_type=std_logic lab=vss}
N 5180 -100 5160 -100 {lab=vss}
C {lab_pin.sym} 5160 -100 0 0 {name=l307 sig_type=std_logic lab=vss}
T {four unit strips in parallel, 26 kohm, 40 uA at 1.05 V} 5350 -140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 5700 -400 0 0 {name=MA1
W=2
L=8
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
N 5720 -430 5720 -450 {lab=tl0}
C {lab_pin.sym} 5720 -450 1 1 {name=l308 sig_type=std_logic lab=tl0}
N 5680 -400 5660 -400 {lab=vcm}
C {lab_pin.sym} 5660 -400 0 0 {name=l309 sig_type=std_logic lab=vcm}
N 5720 -370 5720 -350 {lab=atail}
C {lab_pin.sym} 5720 -350 3 1 {name=l310 sig_type=std_logic lab=atail}
N 5720 -400 5740 -400 {lab=vss}
C {lab_pin.sym} 5740 -400 0 1 {name=l311 sig_type=std_logic lab=vss}
T {amplifier pair, W=2 L=8, dense so its tail sits low enough to pull tl0 to 0.35 V at ss_cold} 5850 -440 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 6200 -400 0 0 {name=MA2
W=2
L=8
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
N 6220 -430 6220 -450 {lab=am}
C {lab_pin.sym} 6220 -450 1 1 {name=l312 sig_type=std_logic lab=am}
N 6180 -400 6160 -400 {lab=vr}
C {lab_pin.sym} 6160 -400 0 0 {name=l313 sig_type=std_logic lab=vr}
N 6220 -370 6220 -350 {lab=atail}
C {lab_pin.sym} 6220 -350 3 1 {name=l314 sig_type=std_logic lab=atail}
N 6220 -400 6240 -400 {lab=vss}
C {lab_pin.sym} 6240 -400 0 1 {name=l315 sig_type=std_logic lab=vss}
T {twin of MA1} 6350 -440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 6200 -700 0 0 {name=MA3
W=8
L=4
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
N 6220 -730 6220 -750 {lab=vdd}
C {lab_pin.sym} 6220 -750 1 1 {name=l316 sig_type=std_logic lab=vdd}
N 6180 -700 6160 -700 {lab=am}
C {lab_pin.sym} 6160 -700 0 0 {name=l317 sig_type=std_logic lab=am}
N 6220 -670 6220 -650 {lab=am}
C {lab_pin.sym} 6220 -650 3 1 {name=l318 sig_type=std_logic lab=am}
N 6220 -700 6240 -700 {lab=vdd}
C {lab_pin.sym} 6240 -700 0 1 {name=l319 sig_type=std_logic lab=vdd}
T {mirror, diode on the vr side} 6350 -740 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 5700 -700 0 0 {name=MA4
W=8
L=4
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
N 5720 -730 5720 -750 {lab=vdd}
C {lab_pin.sym} 5720 -750 1 1 {name=l320 sig_type=std_logic lab=vdd}
N 5680 -700 5660 -700 {lab=am}
C {lab_pin.sym} 5660 -700 0 0 {name=l321 sig_type=std_logic lab=am}
N 5720 -670 5720 -650 {lab=tl0}
C {lab_pin.sym} 5720 -650 3 1 {name=l322 sig_type=std_logic lab=tl0}
N 5720 -700 5740 -700 {lab=vdd}
C {lab_pin.sym} 5740 -700 0 1 {name=l323 sig_type=std_logic lab=vdd}
T {twin of MA3} 5850 -740 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 5700 -100 0 0 {name=MA5
W=10.5
L=14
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
N 5720 -130 5720 -150 {lab=atail}
C {lab_pin.sym} 5720 -150 1 1 {name=l324 sig_type=std_logic lab=atail}
N 5680 -100 5660 -100 {lab=ng}
C {lab_pin.sym} 5660 -100 0 0 {name=l325 sig_type=std_logic lab=ng}
N 5720 -70 5720 -50 {lab=vss}
C {lab_pin.sym} 5720 -50 3 1 {name=l326 sig_type=std_logic lab=vss}
N 5720 -100 5740 -100 {lab=vss}
C {lab_pin.sym} 5740 -100 0 1 {name=l327 sig_type=std_logic lab=vss}
T {5 uA, one finger of MN1} 5850 -140 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6200 -100 0 0 {name=CT model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 6200 -130 6200 -150 {lab=vdd}
C {lab_pin.sym} 6200 -150 1 1 {name=l328 sig_type=std_logic lab=vdd}
N 6200 -70 6200 -50 {lab=tl0}
C {lab_pin.sym} 6200 -50 3 1 {name=l329 sig_type=std_logic lab=tl0}
T {1.8 pF holds the loop's dominant pole on tl0 when few tails load it} 6350 -140 0 0 0.25 0.25 {}
