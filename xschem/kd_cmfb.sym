v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=outp dir=in}
L 4 -80 -20.0 -60 -20.0 {}
T {outp} -55 -26.0 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=outn dir=in}
L 4 -80 0.0 -60 0.0 {}
T {outn} -55 -6.0 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vcm_core dir=in}
L 4 -80 20.0 -60 20.0 {}
T {vcm_core} -55 14.0 0 0 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=vcmfb dir=out}
L 4 60 -20.0 80 -20.0 {}
T {vcmfb} 55 -26.0 0 1 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=vbl dir=out}
L 4 60 0.0 80 0.0 {}
T {vbl} 55 -6.0 0 1 0.2 0.2 {}
B 5 -42.5 -62.5 -37.5 -57.5 {name=tl0 dir=in}
L 4 -40 -60.0 -40 -40.0 {}
T {tl0} -38 -36.0 1 0 0.15 0.15 {}
B 5 -22.5 -62.5 -17.5 -57.5 {name=tl1 dir=in}
L 4 -20 -60.0 -20 -40.0 {}
T {tl1} -18 -36.0 1 0 0.15 0.15 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=tl2 dir=in}
L 4 0 -60.0 0 -40.0 {}
T {tl2} 2 -36.0 1 0 0.15 0.15 {}
B 5 17.5 -62.5 22.5 -57.5 {name=tl3 dir=in}
L 4 20 -60.0 20 -40.0 {}
T {tl3} 22 -36.0 1 0 0.15 0.15 {}
B 5 37.5 -62.5 42.5 -57.5 {name=tl4 dir=in}
L 4 40 -60.0 40 -40.0 {}
T {tl4} 42 -36.0 1 0 0.15 0.15 {}
B 5 57.5 -62.5 62.5 -57.5 {name=tl5 dir=in}
L 4 60 -60.0 60 -40.0 {}
T {tl5} 62 -36.0 1 0 0.15 0.15 {}
B 5 -12.5 57.5 -7.5 62.5 {name=vdd dir=inout}
L 4 -10 40.0 -10 60.0 {}
T {vdd} -8 36.0 3 1 0.15 0.15 {}
B 5 7.5 57.5 12.5 62.5 {name=vss dir=inout}
L 4 10 40.0 10 60.0 {}
T {vss} 12 36.0 3 1 0.15 0.15 {}
P 4 5 -60 -40.0 60 -40.0 60 40.0 -60 40.0 -60 -40.0 {}
T {@symname} 0 65.0 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -85.0 0 0 0.25 0.25 {hcenter=true}
