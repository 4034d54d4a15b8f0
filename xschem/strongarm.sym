v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 100 {}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=inp dir=in}
T {inp} -95 -5 0 0 0.15 0.15 {}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=inn dir=in}
T {inn} -95 15 0 0 0.15 0.15 {}
L 4 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=refp dir=in}
T {refp} -95 35 0 0 0.15 0.15 {}
L 4 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=refn dir=in}
T {refn} -95 55 0 0 0.15 0.15 {}
L 4 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=clk dir=in}
T {clk} -95 75 0 0 0.15 0.15 {}
L 4 120 0 100 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=q dir=out}
T {q} 95 -5 0 1 0.15 0.15 {}
L 4 120 20 100 20 {}
B 5 117.5 17.5 122.5 22.5 {name=vdd dir=inout}
T {vdd} 95 15 0 1 0.15 0.15 {}
L 4 120 40 100 40 {}
B 5 117.5 37.5 122.5 42.5 {name=vss dir=inout}
T {vss} 95 35 0 1 0.15 0.15 {}
T {@symname} -95 -40 0 0 0.2 0.2 {}
T {@name} -95 105 0 0 0.2 0.2 {}
