v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
T {in} -75 -30 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=in dir=in}
L 4 80 0 100 0 {}
T {out} 75 -10 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
L 4 -100 20 -80 20 {}
T {ib} -75 10 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=ib dir=in}
L 4 40 -80 40 -60 {}
T {vdd} 45 -56 0 0 0.2 0.2 {}
B 5 37.5 -82.5 42.5 -77.5 {name=vdd dir=inout}
L 4 40 60 40 80 {}
T {vss} 45 36 0 0 0.2 0.2 {}
B 5 37.5 77.5 42.5 82.5 {name=vss dir=inout}
T {@symname} -80 68 0 0 0.3 0.3 {}
T {@name} -75 -85 0 0 0.2 0.2 {}
