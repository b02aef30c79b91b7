v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 100 -20 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -20 {}
T {@symname} 0 -45 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 85 0 0 0.25 0.25 {hcenter=true}
B 5 -122.5 -2.5 -117.5 2.5 {name=inp dir=in}
L 4 -120 0 -100 0 {}
T {inp} -95 -7 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=inn dir=in}
L 4 -120 20 -100 20 {}
T {inn} -95 13 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=outp dir=out}
L 4 120 0 100 0 {}
T {outp} 95 -7 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=outn dir=out}
L 4 120 20 100 20 {}
T {outn} 95 13 0 1 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=vbn dir=in}
L 4 -120 40 -100 40 {}
T {vbn} -95 33 0 0 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=vdd dir=inout}
L 4 120 40 100 40 {}
T {vdd} 95 33 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=vss dir=inout}
L 4 120 60 100 60 {}
T {vss} 95 53 0 1 0.2 0.2 {}
