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
L 4 100 -20 100 220 {}
L 4 100 220 -100 220 {}
L 4 -100 220 -100 -20 {}
T {@symname} 0 -45 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 225 0 0 0.25 0.25 {hcenter=true}
B 5 -122.5 -2.5 -117.5 2.5 {name=trim0 dir=in}
L 4 -120 0 -100 0 {}
T {trim0} -95 -7 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=trim1 dir=in}
L 4 -120 20 -100 20 {}
T {trim1} -95 13 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=trim2 dir=in}
L 4 -120 40 -100 40 {}
T {trim2} -95 33 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=trim3 dir=in}
L 4 -120 60 -100 60 {}
T {trim3} -95 53 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=trim4 dir=in}
L 4 -120 80 -100 80 {}
T {trim4} -95 73 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=vcm dir=in}
L 4 -120 100 -100 100 {}
T {vcm} -95 93 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=tl0 dir=out}
L 4 120 0 100 0 {}
T {tl0} 95 -7 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=tl1 dir=out}
L 4 120 20 100 20 {}
T {tl1} 95 13 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=tl2 dir=out}
L 4 120 40 100 40 {}
T {tl2} 95 33 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=tl3 dir=out}
L 4 120 60 100 60 {}
T {tl3} 95 53 0 1 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=tl4 dir=out}
L 4 120 80 100 80 {}
T {tl4} 95 73 0 1 0.2 0.2 {}
B 5 117.5 97.5 122.5 102.5 {name=tl5 dir=out}
L 4 120 100 100 100 {}
T {tl5} 95 93 0 1 0.2 0.2 {}
B 5 117.5 117.5 122.5 122.5 {name=vcm_core dir=out}
L 4 120 120 100 120 {}
T {vcm_core} 95 113 0 1 0.2 0.2 {}
B 5 117.5 137.5 122.5 142.5 {name=vbn dir=out}
L 4 120 140 100 140 {}
T {vbn} 95 133 0 1 0.2 0.2 {}
B 5 117.5 157.5 122.5 162.5 {name=vbp dir=out}
L 4 120 160 100 160 {}
T {vbp} 95 153 0 1 0.2 0.2 {}
B 5 117.5 177.5 122.5 182.5 {name=vdd dir=inout}
L 4 120 180 100 180 {}
T {vdd} 95 173 0 1 0.2 0.2 {}
B 5 117.5 197.5 122.5 202.5 {name=vss dir=inout}
L 4 120 200 100 200 {}
T {vss} 95 193 0 1 0.2 0.2 {}
