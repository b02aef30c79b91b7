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
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=vbl}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=tl0}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=tl1}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=tl2}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=tl3}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=tl4}
C {devices/ipin.sym} -400 400 0 0 {name=p11 lab=tl5}
C {devices/iopin.sym} -400 440 0 0 {name=p12 lab=vdd}
C {devices/iopin.sym} -400 480 0 0 {name=p13 lab=vss}
T {kd_cmfb common-mode feedback} -420 -80 0 0 0.4 0.4 {}
T {CM sense and reference} -40 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 -300 0 0 {name=RSP
W=0.35
L=240
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -330 0 1 {name=l1 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 0 -270 0 1 {name=l2 sig_type=std_logic lab=vsense}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l3 sig_type=std_logic lab=vss}
T {240 kohm stays above 200 kohm at res low} 60 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 300 -300 0 0 {name=RSN
W=0.35
L=240
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -330 0 1 {name=l4 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 300 -270 0 1 {name=l5 sig_type=std_logic lab=vsense}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l6 sig_type=std_logic lab=vss}
T {twin of RSP} 360 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -300 0 0 {name=CBP model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -330 0 1 {name=l7 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 600 -270 0 1 {name=l8 sig_type=std_logic lab=vsense}
T {32 fF bypass keeps vsense on the CM past crossover} 660 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -300 0 0 {name=CBN model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -330 0 1 {name=l9 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 900 -270 0 1 {name=l10 sig_type=std_logic lab=vsense}
T {twin of CBP} 960 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1200 -300 0 0 {name=RREF
W=0.35
L=200
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 -330 0 1 {name=l11 sig_type=std_logic lab=vcm_core}
C {devices/lab_pin.sym} 1200 -270 0 1 {name=l12 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l13 sig_type=std_logic lab=vss}
T {200 kohm and CREF filter vcm_core at 1.6 MHz} 1260 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -300 0 0 {name=CREF model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -330 0 1 {name=l14 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1500 -270 0 1 {name=l15 sig_type=std_logic lab=vss}
T {0.5 pF} 1560 -340 0 0 0.25 0.25 {}
T {vbl: one side of a unit at quarter scale, slice by slice on the same tail lines} -40 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MRT0a
L=2
W=12
nf=6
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
C {devices/lab_pin.sym} 20 230 0 1 {name=l16 sig_type=std_logic lab=rtail0}
C {devices/lab_pin.sym} 20 170 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 200 0 0 {name=l18 sig_type=std_logic lab=tl0}
C {devices/lab_pin.sym} 20 200 0 1 {name=l19 sig_type=std_logic lab=vdd}
T {6 of the 24 fingers of 2 um in a unit's slice 0} 60 160 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=MRI0
L=0.5
W=2.52
nf=6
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
C {devices/lab_pin.sym} 20 430 0 1 {name=l24 sig_type=std_logic lab=vbl}
C {devices/lab_pin.sym} 20 370 0 1 {name=l25 sig_type=std_logic lab=rtail0}
C {devices/lab_pin.sym} -20 400 0 0 {name=l26 sig_type=std_logic lab=vcm_core}
C {devices/lab_pin.sym} 20 400 0 1 {name=l27 sig_type=std_logic lab=vdd}
T {input at the unit's current density, gate on vcm_core, n-well on vdd like the unit} 60 360 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MRT1a
L=4
W=0.5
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
C {devices/lab_pin.sym} 620 230 0 1 {name=l28 sig_type=std_logic lab=rtail1}
C {devices/lab_pin.sym} 620 170 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 200 0 0 {name=l30 sig_type=std_logic lab=tl1}
C {devices/lab_pin.sym} 620 200 0 1 {name=l31 sig_type=std_logic lab=vdd}
T {weight 1: a quarter finger, 0.5 um at L=4} 660 160 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 400 0 0 {name=MRI1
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
C {devices/lab_pin.sym} 620 430 0 1 {name=l32 sig_type=std_logic lab=vbl}
C {devices/lab_pin.sym} 620 370 0 1 {name=l33 sig_type=std_logic lab=rtail1}
C {devices/lab_pin.sym} 580 400 0 0 {name=l34 sig_type=std_logic lab=vcm_core}
C {devices/lab_pin.sym} 620 400 0 1 {name=l35 sig_type=std_logic lab=vdd}
T {input of slice 1} 660 360 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=MRT2a
L=2
W=0.5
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
C {devices/lab_pin.sym} 920 230 0 1 {name=l36 sig_type=std_logic lab=rtail2}
C {devices/lab_pin.sym} 920 170 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 200 0 0 {name=l38 sig_type=std_logic lab=tl2}
C {devices/lab_pin.sym} 920 200 0 1 {name=l39 sig_type=std_logic lab=vdd}
T {weight 2: half a finger, 0.5 um} 960 160 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 400 0 0 {name=MRI2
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
C {devices/lab_pin.sym} 920 430 0 1 {name=l40 sig_type=std_logic lab=vbl}
C {devices/lab_pin.sym} 920 370 0 1 {name=l41 sig_type=std_logic lab=rtail2}
C {devices/lab_pin.sym} 880 400 0 0 {name=l42 sig_type=std_logic lab=vcm_core}
C {devices/lab_pin.sym} 920 400 0 1 {name=l43 sig_type=std_logic lab=vdd}
T {input of slice 2} 960 360 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=MRT3a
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
C {devices/lab_pin.sym} 1220 230 0 1 {name=l44 sig_type=std_logic lab=rtail3}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l46 sig_type=std_logic lab=tl3}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l47 sig_type=std_logic lab=vdd}
T {weight 4: one finger} 1260 160 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 400 0 0 {name=MRI3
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
C {devices/lab_pin.sym} 1220 430 0 1 {name=l48 sig_type=std_logic lab=vbl}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l49 sig_type=std_logic lab=rtail3}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l50 sig_type=std_logic lab=vcm_core}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l51 sig_type=std_logic lab=vdd}
T {input of slice 3} 1260 360 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 200 0 0 {name=MRT4a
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
C {devices/lab_pin.sym} 1520 230 0 1 {name=l52 sig_type=std_logic lab=rtail4}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l54 sig_type=std_logic lab=tl4}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l55 sig_type=std_logic lab=vdd}
T {weight 8: two fingers} 1560 160 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 400 0 0 {name=MRI4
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
C {devices/lab_pin.sym} 1520 430 0 1 {name=l56 sig_type=std_logic lab=vbl}
C {devices/lab_pin.sym} 1520 370 0 1 {name=l57 sig_type=std_logic lab=rtail4}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l58 sig_type=std_logic lab=vcm_core}
C {devices/lab_pin.sym} 1520 400 0 1 {name=l59 sig_type=std_logic lab=vdd}
T {input of slice 4} 1560 360 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=MRT5a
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
C {devices/lab_pin.sym} 1820 230 0 1 {name=l60 sig_type=std_logic lab=rtail5}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l62 sig_type=std_logic lab=tl5}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l63 sig_type=std_logic lab=vdd}
T {weight 16: four fingers} 1860 160 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 400 0 0 {name=MRI5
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
C {devices/lab_pin.sym} 1820 430 0 1 {name=l64 sig_type=std_logic lab=vbl}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l65 sig_type=std_logic lab=rtail5}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l66 sig_type=std_logic lab=vcm_core}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l67 sig_type=std_logic lab=vdd}
T {input of slice 5} 1860 360 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 650 0 0 {name=MRL
L=1
W=4.5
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
C {devices/lab_pin.sym} 20 620 0 1 {name=l68 sig_type=std_logic lab=vbl}
C {devices/lab_pin.sym} 20 680 0 1 {name=l69 sig_type=std_logic lab=rdeg1}
C {devices/lab_pin.sym} -20 650 0 0 {name=l70 sig_type=std_logic lab=vbl}
C {devices/lab_pin.sym} 20 650 0 1 {name=l71 sig_type=std_logic lab=vss}
T {W=4.5 L=1, a quarter of the unit's W=20 less 10 % for the cancelling pair's current into the outputs, diode on vbl} 60 610 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 850 0 0 {name=RRD0
W=2.85
L=28.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 820 0 1 {name=l72 sig_type=std_logic lab=rdeg1}
C {devices/lab_pin.sym} 0 880 0 1 {name=l73 sig_type=std_logic lab=rdeg2}
C {devices/lab_pin.sym} -20 850 0 0 {name=l74 sig_type=std_logic lab=vss}
T {four of the unit's RLP in series} 60 810 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 300 850 0 0 {name=RRD1
W=2.85
L=28.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 820 0 1 {name=l75 sig_type=std_logic lab=rdeg2}
C {devices/lab_pin.sym} 300 880 0 1 {name=l76 sig_type=std_logic lab=rdeg3}
C {devices/lab_pin.sym} 280 850 0 0 {name=l77 sig_type=std_logic lab=vss}
T {in series} 360 810 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 600 850 0 0 {name=RRD2
W=2.85
L=28.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 820 0 1 {name=l78 sig_type=std_logic lab=rdeg3}
C {devices/lab_pin.sym} 600 880 0 1 {name=l79 sig_type=std_logic lab=rdeg4}
C {devices/lab_pin.sym} 580 850 0 0 {name=l80 sig_type=std_logic lab=vss}
T {in series} 660 810 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 900 850 0 0 {name=RRD3
W=2.85
L=28.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 820 0 1 {name=l81 sig_type=std_logic lab=rdeg4}
C {devices/lab_pin.sym} 900 880 0 1 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 850 0 0 {name=l83 sig_type=std_logic lab=vss}
T {in series} 960 810 0 0 0.25 0.25 {}
T {vcmfb: a copy of the replica, fed by the error amplifier and trimmed by the integrator} -40 1040 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MBT0a
L=2
W=12
nf=6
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
C {devices/lab_pin.sym} 20 1230 0 1 {name=l84 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l86 sig_type=std_logic lab=tl0}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l87 sig_type=std_logic lab=vdd}
T {copy of MRT0a} 60 1160 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=MBT1a
L=4
W=0.5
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
C {devices/lab_pin.sym} 620 1230 0 1 {name=l92 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l94 sig_type=std_logic lab=tl1}
C {devices/lab_pin.sym} 620 1200 0 1 {name=l95 sig_type=std_logic lab=vdd}
T {copy of MRT1a} 660 1160 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1200 0 0 {name=MBT2a
L=2
W=0.5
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
C {devices/lab_pin.sym} 920 1230 0 1 {name=l96 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 920 1170 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l98 sig_type=std_logic lab=tl2}
C {devices/lab_pin.sym} 920 1200 0 1 {name=l99 sig_type=std_logic lab=vdd}
T {copy of MRT2a} 960 1160 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=MBT3a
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
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l100 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l102 sig_type=std_logic lab=tl3}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l103 sig_type=std_logic lab=vdd}
T {copy of MRT3a} 1260 1160 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1200 0 0 {name=MBT4a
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
C {devices/lab_pin.sym} 1520 1230 0 1 {name=l104 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 1520 1170 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l106 sig_type=std_logic lab=tl4}
C {devices/lab_pin.sym} 1520 1200 0 1 {name=l107 sig_type=std_logic lab=vdd}
T {copy of MRT4a} 1560 1160 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1200 0 0 {name=MBT5a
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
C {devices/lab_pin.sym} 1820 1230 0 1 {name=l108 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 1820 1170 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l110 sig_type=std_logic lab=tl5}
C {devices/lab_pin.sym} 1820 1200 0 1 {name=l111 sig_type=std_logic lab=vdd}
T {copy of MRT5a} 1860 1160 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1450 0 0 {name=MD
L=1
W=4.5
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
C {devices/lab_pin.sym} 20 1420 0 1 {name=l112 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 20 1480 0 1 {name=l113 sig_type=std_logic lab=ddeg1}
C {devices/lab_pin.sym} -20 1450 0 0 {name=l114 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 20 1450 0 1 {name=l115 sig_type=std_logic lab=vss}
T {copy of MRL, so vcmfb meets vbl with the amplifier balanced} 60 1410 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 1650 0 0 {name=RDD0
W=2.85
L=28.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 1620 0 1 {name=l116 sig_type=std_logic lab=ddeg1}
C {devices/lab_pin.sym} 0 1680 0 1 {name=l117 sig_type=std_logic lab=ddeg2}
C {devices/lab_pin.sym} -20 1650 0 0 {name=l118 sig_type=std_logic lab=vss}
T {copy of RRD0} 60 1610 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 300 1650 0 0 {name=RDD1
W=2.85
L=28.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 1620 0 1 {name=l119 sig_type=std_logic lab=ddeg2}
C {devices/lab_pin.sym} 300 1680 0 1 {name=l120 sig_type=std_logic lab=ddeg3}
C {devices/lab_pin.sym} 280 1650 0 0 {name=l121 sig_type=std_logic lab=vss}
T {copy of RRD1} 360 1610 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 600 1650 0 0 {name=RDD2
W=2.85
L=28.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 1620 0 1 {name=l122 sig_type=std_logic lab=ddeg3}
C {devices/lab_pin.sym} 600 1680 0 1 {name=l123 sig_type=std_logic lab=ddeg4}
C {devices/lab_pin.sym} 580 1650 0 0 {name=l124 sig_type=std_logic lab=vss}
T {copy of RRD2} 660 1610 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 900 1650 0 0 {name=RDD3
W=2.85
L=28.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 1620 0 1 {name=l125 sig_type=std_logic lab=ddeg4}
C {devices/lab_pin.sym} 900 1680 0 1 {name=l126 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 1650 0 0 {name=l127 sig_type=std_logic lab=vss}
T {copy of RRD3} 960 1610 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1900 0 0 {name=MBS0
L=10
W=12.0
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
C {devices/lab_pin.sym} 20 1930 0 1 {name=l128 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 20 1870 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1900 0 0 {name=l130 sig_type=std_logic lab=tl0}
C {devices/lab_pin.sym} 20 1900 0 1 {name=l131 sig_type=std_logic lab=vdd}
T {surplus of about 13 % of a quarter, which MX takes back} 60 1860 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1900 0 0 {name=MBS1
L=10
W=0.5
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
C {devices/lab_pin.sym} 320 1930 0 1 {name=l132 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 320 1870 0 1 {name=l133 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 1900 0 0 {name=l134 sig_type=std_logic lab=tl1}
C {devices/lab_pin.sym} 320 1900 0 1 {name=l135 sig_type=std_logic lab=vdd}
T {surplus, weight 1} 360 1860 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1900 0 0 {name=MBS2
L=10
W=1.0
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
C {devices/lab_pin.sym} 620 1930 0 1 {name=l136 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 620 1870 0 1 {name=l137 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 1900 0 0 {name=l138 sig_type=std_logic lab=tl2}
C {devices/lab_pin.sym} 620 1900 0 1 {name=l139 sig_type=std_logic lab=vdd}
T {surplus, weight 2} 660 1860 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1900 0 0 {name=MBS3
L=10
W=2.0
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
C {devices/lab_pin.sym} 920 1930 0 1 {name=l140 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 920 1870 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 1900 0 0 {name=l142 sig_type=std_logic lab=tl3}
C {devices/lab_pin.sym} 920 1900 0 1 {name=l143 sig_type=std_logic lab=vdd}
T {surplus, weight 4} 960 1860 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1900 0 0 {name=MBS4
L=10
W=4.0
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
C {devices/lab_pin.sym} 1220 1930 0 1 {name=l144 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 1220 1870 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 1900 0 0 {name=l146 sig_type=std_logic lab=tl4}
C {devices/lab_pin.sym} 1220 1900 0 1 {name=l147 sig_type=std_logic lab=vdd}
T {surplus, weight 8} 1260 1860 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1900 0 0 {name=MBS5
L=10
W=8.0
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
C {devices/lab_pin.sym} 1520 1930 0 1 {name=l148 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 1520 1870 0 1 {name=l149 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 1900 0 0 {name=l150 sig_type=std_logic lab=tl5}
C {devices/lab_pin.sym} 1520 1900 0 1 {name=l151 sig_type=std_logic lab=vdd}
T {surplus, weight 16} 1560 1860 0 0 0.25 0.25 {}
T {error amplifier} -40 2140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2300 0 0 {name=MET0
L=10
W=18.0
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
C {devices/lab_pin.sym} 20 2330 0 1 {name=l152 sig_type=std_logic lab=etail}
C {devices/lab_pin.sym} 20 2270 0 1 {name=l153 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 2300 0 0 {name=l154 sig_type=std_logic lab=tl0}
C {devices/lab_pin.sym} 20 2300 0 1 {name=l155 sig_type=std_logic lab=vdd}
T {W=0.75 L=10 a weight on the tail lines, so the gain follows the code} 60 2260 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2300 0 0 {name=MET1
L=10
W=0.75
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
C {devices/lab_pin.sym} 320 2330 0 1 {name=l156 sig_type=std_logic lab=etail}
C {devices/lab_pin.sym} 320 2270 0 1 {name=l157 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 2300 0 0 {name=l158 sig_type=std_logic lab=tl1}
C {devices/lab_pin.sym} 320 2300 0 1 {name=l159 sig_type=std_logic lab=vdd}
T {weight 1} 360 2260 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2300 0 0 {name=MET2
L=10
W=1.5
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
C {devices/lab_pin.sym} 620 2330 0 1 {name=l160 sig_type=std_logic lab=etail}
C {devices/lab_pin.sym} 620 2270 0 1 {name=l161 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 2300 0 0 {name=l162 sig_type=std_logic lab=tl2}
C {devices/lab_pin.sym} 620 2300 0 1 {name=l163 sig_type=std_logic lab=vdd}
T {weight 2} 660 2260 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 2300 0 0 {name=MET3
L=10
W=3.0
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
C {devices/lab_pin.sym} 920 2330 0 1 {name=l164 sig_type=std_logic lab=etail}
C {devices/lab_pin.sym} 920 2270 0 1 {name=l165 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 2300 0 0 {name=l166 sig_type=std_logic lab=tl3}
C {devices/lab_pin.sym} 920 2300 0 1 {name=l167 sig_type=std_logic lab=vdd}
T {weight 4} 960 2260 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2300 0 0 {name=MET4
L=10
W=6.0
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
C {devices/lab_pin.sym} 1220 2330 0 1 {name=l168 sig_type=std_logic lab=etail}
C {devices/lab_pin.sym} 1220 2270 0 1 {name=l169 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 2300 0 0 {name=l170 sig_type=std_logic lab=tl4}
C {devices/lab_pin.sym} 1220 2300 0 1 {name=l171 sig_type=std_logic lab=vdd}
T {weight 8} 1260 2260 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2300 0 0 {name=MET5
L=10
W=12.0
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
C {devices/lab_pin.sym} 1520 2330 0 1 {name=l172 sig_type=std_logic lab=etail}
C {devices/lab_pin.sym} 1520 2270 0 1 {name=l173 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 2300 0 0 {name=l174 sig_type=std_logic lab=tl5}
C {devices/lab_pin.sym} 1520 2300 0 1 {name=l175 sig_type=std_logic lab=vdd}
T {weight 16} 1560 2260 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2550 0 0 {name=MAS
L=1
W=8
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
C {devices/lab_pin.sym} 20 2580 0 1 {name=l176 sig_type=std_logic lab=es}
C {devices/lab_pin.sym} 20 2520 0 1 {name=l177 sig_type=std_logic lab=etail}
C {devices/lab_pin.sym} -20 2550 0 0 {name=l178 sig_type=std_logic lab=vsense}
C {devices/lab_pin.sym} 20 2550 0 1 {name=l179 sig_type=std_logic lab=etail}
T {lvt pair in weak inversion, one n-well on etail} 60 2510 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 2550 0 0 {name=MAR
L=1
W=8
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
C {devices/lab_pin.sym} 320 2580 0 1 {name=l180 sig_type=std_logic lab=er}
C {devices/lab_pin.sym} 320 2520 0 1 {name=l181 sig_type=std_logic lab=etail}
C {devices/lab_pin.sym} 280 2550 0 0 {name=l182 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 320 2550 0 1 {name=l183 sig_type=std_logic lab=etail}
T {twin of MAS} 360 2510 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2800 0 0 {name=MNE1
L=0.5
W=1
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
C {devices/lab_pin.sym} 20 2770 0 1 {name=l184 sig_type=std_logic lab=es}
C {devices/lab_pin.sym} 20 2830 0 1 {name=l185 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 2800 0 0 {name=l186 sig_type=std_logic lab=es}
C {devices/lab_pin.sym} 20 2800 0 1 {name=l187 sig_type=std_logic lab=vss}
T {short mirrors keep their poles above 200 MHz} 60 2760 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2800 0 0 {name=MNE2
L=0.5
W=1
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
C {devices/lab_pin.sym} 320 2770 0 1 {name=l188 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 320 2830 0 1 {name=l189 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 2800 0 0 {name=l190 sig_type=std_logic lab=es}
C {devices/lab_pin.sym} 320 2800 0 1 {name=l191 sig_type=std_logic lab=vss}
T {sense side pulled out of vcmfb} 360 2760 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2800 0 0 {name=MNE3
L=0.5
W=1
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
C {devices/lab_pin.sym} 620 2770 0 1 {name=l192 sig_type=std_logic lab=er}
C {devices/lab_pin.sym} 620 2830 0 1 {name=l193 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 2800 0 0 {name=l194 sig_type=std_logic lab=er}
C {devices/lab_pin.sym} 620 2800 0 1 {name=l195 sig_type=std_logic lab=vss}
T {twin of MNE1} 660 2760 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2800 0 0 {name=MNE4
L=0.5
W=1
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
C {devices/lab_pin.sym} 920 2770 0 1 {name=l196 sig_type=std_logic lab=pm}
C {devices/lab_pin.sym} 920 2830 0 1 {name=l197 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 2800 0 0 {name=l198 sig_type=std_logic lab=er}
C {devices/lab_pin.sym} 920 2800 0 1 {name=l199 sig_type=std_logic lab=vss}
T {twin of MNE2} 960 2760 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 3050 0 0 {name=MPE1
L=0.5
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
C {devices/lab_pin.sym} 620 3080 0 1 {name=l200 sig_type=std_logic lab=pm}
C {devices/lab_pin.sym} 620 3020 0 1 {name=l201 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 3050 0 0 {name=l202 sig_type=std_logic lab=pm}
C {devices/lab_pin.sym} 620 3050 0 1 {name=l203 sig_type=std_logic lab=vdd}
T {reference side turned up} 660 3010 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 3050 0 0 {name=MPE2
L=0.5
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
C {devices/lab_pin.sym} 920 3080 0 1 {name=l204 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 920 3020 0 1 {name=l205 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 3050 0 0 {name=l206 sig_type=std_logic lab=pm}
C {devices/lab_pin.sym} 920 3050 0 1 {name=l207 sig_type=std_logic lab=vdd}
T {and pushed into vcmfb} 960 3010 0 0 0.25 0.25 {}
T {The mirrors fold both halves onto vcmfb because vcmfb (0.8 to 1.25 V) can sit above etail.} -40 3200 0 0 0.3 0.3 {}
T {A rise of the node's CM lowers MAS's current and raises MAR's, so vcmfb rises.} -40 3240 0 0 0.3 0.3 {}
T {integrator} -40 3340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3500 0 0 {name=MIT
L=20
W=0.42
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
C {devices/lab_pin.sym} 20 3530 0 1 {name=l208 sig_type=std_logic lab=itail}
C {devices/lab_pin.sym} 20 3470 0 1 {name=l209 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 3500 0 0 {name=l210 sig_type=std_logic lab=tl0}
C {devices/lab_pin.sym} 20 3500 0 1 {name=l211 sig_type=std_logic lab=vdd}
T {about 60 nA from tl0} 60 3460 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3750 0 0 {name=MIS
L=2
W=1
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
C {devices/lab_pin.sym} 20 3780 0 1 {name=l212 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 20 3720 0 1 {name=l213 sig_type=std_logic lab=itail}
C {devices/lab_pin.sym} -20 3750 0 0 {name=l214 sig_type=std_logic lab=vsense}
C {devices/lab_pin.sym} 20 3750 0 1 {name=l215 sig_type=std_logic lab=itail}
T {lvt pair on itail} 60 3710 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 3750 0 0 {name=MIR
L=2
W=1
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
C {devices/lab_pin.sym} 320 3780 0 1 {name=l216 sig_type=std_logic lab=imir}
C {devices/lab_pin.sym} 320 3720 0 1 {name=l217 sig_type=std_logic lab=itail}
C {devices/lab_pin.sym} 280 3750 0 0 {name=l218 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 320 3750 0 1 {name=l219 sig_type=std_logic lab=itail}
T {twin of MIS} 360 3710 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 4000 0 0 {name=MNI1
L=16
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
C {devices/lab_pin.sym} 320 3970 0 1 {name=l220 sig_type=std_logic lab=imir}
C {devices/lab_pin.sym} 320 4030 0 1 {name=l221 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 4000 0 0 {name=l222 sig_type=std_logic lab=imir}
C {devices/lab_pin.sym} 320 4000 0 1 {name=l223 sig_type=std_logic lab=vss}
T {L=16 holds imir near vint, for low offset} 360 3960 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4000 0 0 {name=MNI2
L=16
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
C {devices/lab_pin.sym} 20 3970 0 1 {name=l224 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 20 4030 0 1 {name=l225 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 4000 0 0 {name=l226 sig_type=std_logic lab=imir}
C {devices/lab_pin.sym} 20 4000 0 1 {name=l227 sig_type=std_logic lab=vss}
T {twin of MNI1} 60 3960 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 3750 0 0 {name=CI model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 3720 0 1 {name=l228 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 600 3780 0 1 {name=l229 sig_type=std_logic lab=vss}
T {2 pF puts the integrator zero near 30 kHz} 660 3710 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 3750 0 0 {name=MX
L=1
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
C {devices/lab_pin.sym} 920 3720 0 1 {name=l230 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 920 3780 0 1 {name=l231 sig_type=std_logic lab=xdeg}
C {devices/lab_pin.sym} 880 3750 0 0 {name=l232 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 920 3750 0 1 {name=l233 sig_type=std_logic lab=vss}
T {takes the surplus back from vcmfb} 960 3710 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 900 4000 0 0 {name=RX
W=0.35
L=60
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 3970 0 1 {name=l234 sig_type=std_logic lab=xdeg}
C {devices/lab_pin.sym} 900 4030 0 1 {name=l235 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 4000 0 0 {name=l236 sig_type=std_logic lab=vss}
T {61 kohm keeps MX's transconductance low} 960 3960 0 0 0.25 0.25 {}
T {The replica leaves the node a few per cent of a quarter off. The integrator trims that through MX,} -40 4150 0 0 0.3 0.3 {}
T {so the node's CM sits within the integrator's offset of vcm_core. Its zero lies far below every crossover.} -40 4190 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 4400 0 0 {name=CWS
spice_ignore="tcleval([info exists ::kd_lvs])"
m=1
value=4f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 4370 0 1 {name=l237 sig_type=std_logic lab=vsense}
C {devices/lab_pin.sym} 0 4430 0 1 {name=l238 sig_type=std_logic lab=vss}
T {estimated wire load} 40 4380 0 0 0.25 0.25 {}
C {devices/capa.sym} 300 4400 0 0 {name=CWF
spice_ignore="tcleval([info exists ::kd_lvs])"
m=1
value=4f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 300 4370 0 1 {name=l239 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 300 4430 0 1 {name=l240 sig_type=std_logic lab=vss}
T {estimated wire load} 340 4380 0 0 0.25 0.25 {}
C {devices/capa.sym} 600 4400 0 0 {name=CWV
spice_ignore="tcleval([info exists ::kd_lvs])"
m=1
value=4f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 4370 0 1 {name=l241 sig_type=std_logic lab=vbl}
C {devices/lab_pin.sym} 600 4430 0 1 {name=l242 sig_type=std_logic lab=vss}
T {estimated wire load} 640 4380 0 0 0.25 0.25 {}
T {The replica assumes kd_ota's tails of W=2 L=2 a weight, lvt inputs of 0.42 a weight at L=0.5 with the n-well on vdd, loads W=15 and 5 at L=1,} -40 4520 0 0 0.3 0.3 {}
T {and RLP of W=2.85 L=28.5. When those change, MRT, MRI, MRL and RRD change with them, and MBT, MD and RDD follow.} -40 4560 0 0 0.3 0.3 {}
