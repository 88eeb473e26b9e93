v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -180 80 -180 {}
L 4 80 -180 80 180 {}
L 4 80 180 -80 180 {}
L 4 -80 180 -80 -180 {}
L 4 -100 0 -80 0 {}
T {iref} -75 -10 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=iref dir=in}
L 4 80 -140 100 -140 {}
T {vbp} 75 -150 0 1 0.2 0.2 {}
B 5 97.5 -142.5 102.5 -137.5 {name=vbp dir=out}
L 4 80 -100 100 -100 {}
T {vcg} 75 -110 0 1 0.2 0.2 {}
B 5 97.5 -102.5 102.5 -97.5 {name=vcg dir=out}
L 4 80 -60 100 -60 {}
T {vcn} 75 -70 0 1 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=vcn dir=out}
L 4 80 -20 100 -20 {}
T {vbn} 75 -30 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=vbn dir=out}
L 4 80 20 100 20 {}
T {ibo} 75 10 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=ibo dir=out}
L 4 80 60 100 60 {}
T {ibb} 75 50 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=ibb dir=out}
L 4 80 100 100 100 {}
T {ibr} 75 90 0 1 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=ibr dir=out}
L 4 80 140 100 140 {}
T {vref} 75 130 0 1 0.2 0.2 {}
B 5 97.5 137.5 102.5 142.5 {name=vref dir=out}
L 4 40 -200 40 -180 {}
T {vdd} 45 -176 0 0 0.2 0.2 {}
B 5 37.5 -202.5 42.5 -197.5 {name=vdd dir=inout}
L 4 40 180 40 200 {}
T {vss} 45 156 0 0 0.2 0.2 {}
B 5 37.5 197.5 42.5 202.5 {name=vss dir=inout}
T {@symname} -80 188 0 0 0.3 0.3 {}
T {@name} -75 -205 0 0 0.2 0.2 {}
