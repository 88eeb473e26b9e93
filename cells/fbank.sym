v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 -100 -60 -80 -60 {}
T {in} -75 -70 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=in dir=inout}
L 4 80 0 100 0 {}
T {out} 75 -10 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=inout}
L 4 -100 -20 -80 -20 {}
T {cf0} -75 -30 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=cf0 dir=in}
L 4 -100 20 -80 20 {}
T {cf1} -75 10 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=cf1 dir=in}
L 4 -100 60 -80 60 {}
T {cf2} -75 50 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=cf2 dir=in}
L 4 40 -120 40 -100 {}
T {vdd} 45 -96 0 0 0.2 0.2 {}
B 5 37.5 -122.5 42.5 -117.5 {name=vdd dir=inout}
L 4 40 100 40 120 {}
T {vss} 45 76 0 0 0.2 0.2 {}
B 5 37.5 117.5 42.5 122.5 {name=vss dir=inout}
T {@symname} -80 108 0 0 0.3 0.3 {}
T {@name} -75 -125 0 0 0.2 0.2 {}
