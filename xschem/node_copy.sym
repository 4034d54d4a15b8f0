v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 80 {}
L 4 120 0 100 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=p dir=out}
T {p} 95 -5 0 1 0.15 0.15 {}
L 4 120 20 100 20 {}
B 5 117.5 17.5 122.5 22.5 {name=n dir=out}
T {n} 95 15 0 1 0.15 0.15 {}
L 4 120 40 100 40 {}
B 5 117.5 37.5 122.5 42.5 {name=vdd dir=inout}
T {vdd} 95 35 0 1 0.15 0.15 {}
L 4 120 60 100 60 {}
B 5 117.5 57.5 122.5 62.5 {name=vss dir=inout}
T {vss} 95 55 0 1 0.15 0.15 {}
T {@symname} -95 -40 0 0 0.2 0.2 {}
T {@name} -95 85 0 0 0.2 0.2 {}
