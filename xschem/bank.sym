v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 240 {}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=b0 dir=in}
T {b0} -95 -5 0 0 0.15 0.15 {}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=b1 dir=in}
T {b1} -95 15 0 0 0.15 0.15 {}
L 4 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=b2 dir=in}
T {b2} -95 35 0 0 0.15 0.15 {}
L 4 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=b3 dir=in}
T {b3} -95 55 0 0 0.15 0.15 {}
L 4 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=b4 dir=in}
T {b4} -95 75 0 0 0.15 0.15 {}
L 4 -120 100 -100 100 {}
B 5 -122.5 97.5 -117.5 102.5 {name=b5 dir=in}
T {b5} -95 95 0 0 0.15 0.15 {}
L 4 -120 120 -100 120 {}
B 5 -122.5 117.5 -117.5 122.5 {name=bb0 dir=in}
T {bb0} -95 115 0 0 0.15 0.15 {}
L 4 -120 140 -100 140 {}
B 5 -122.5 137.5 -117.5 142.5 {name=bb1 dir=in}
T {bb1} -95 135 0 0 0.15 0.15 {}
L 4 -120 160 -100 160 {}
B 5 -122.5 157.5 -117.5 162.5 {name=bb2 dir=in}
T {bb2} -95 155 0 0 0.15 0.15 {}
L 4 -120 180 -100 180 {}
B 5 -122.5 177.5 -117.5 182.5 {name=bb3 dir=in}
T {bb3} -95 175 0 0 0.15 0.15 {}
L 4 -120 200 -100 200 {}
B 5 -122.5 197.5 -117.5 202.5 {name=bb4 dir=in}
T {bb4} -95 195 0 0 0.15 0.15 {}
L 4 -120 220 -100 220 {}
B 5 -122.5 217.5 -117.5 222.5 {name=bb5 dir=in}
T {bb5} -95 215 0 0 0.15 0.15 {}
L 4 120 0 100 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=node dir=out}
T {node} 95 -5 0 1 0.15 0.15 {}
L 4 120 20 100 20 {}
B 5 117.5 17.5 122.5 22.5 {name=vdd dir=inout}
T {vdd} 95 15 0 1 0.15 0.15 {}
L 4 120 40 100 40 {}
B 5 117.5 37.5 122.5 42.5 {name=vss dir=inout}
T {vss} 95 35 0 1 0.15 0.15 {}
T {@symname} -95 -40 0 0 0.2 0.2 {}
T {@name} -95 245 0 0 0.2 0.2 {}
