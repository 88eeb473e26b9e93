v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -140 80 -140 {}
L 4 80 -140 80 140 {}
L 4 80 140 -80 140 {}
L 4 -80 140 -80 -140 {}
L 4 -100 -100 -80 -100 {}
T {in} -75 -110 0 0 0.2 0.2 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=in dir=in}
L 4 80 0 100 0 {}
T {out} 75 -10 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
L 4 -100 -60 -80 -60 {}
T {vbp} -75 -70 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vbp dir=in}
L 4 -100 -20 -80 -20 {}
T {vcg} -75 -30 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vcg dir=in}
L 4 -100 20 -80 20 {}
T {vcn} -75 10 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vcn dir=in}
L 4 -100 60 -80 60 {}
T {vbn} -75 50 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=vbn dir=in}
L 4 -100 100 -80 100 {}
T {en} -75 90 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=en dir=in}
L 4 40 -160 40 -140 {}
T {vdd} 45 -136 0 0 0.2 0.2 {}
B 5 37.5 -162.5 42.5 -157.5 {name=vdd dir=inout}
L 4 40 140 40 160 {}
T {vss} 45 116 0 0 0.2 0.2 {}
B 5 37.5 157.5 42.5 162.5 {name=vss dir=inout}
T {@symname} -80 148 0 0 0.3 0.3 {}
T {@name} -75 -165 0 0 0.2 0.2 {}
