v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -160 80 -160 {}
L 4 80 -160 80 160 {}
L 4 80 160 -80 160 {}
L 4 -80 160 -80 -160 {}
L 4 80 0 100 0 {}
T {vcg} 75 -10 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=vcg dir=inout}
L 4 -100 -120 -80 -120 {}
T {en1} -75 -130 0 0 0.2 0.2 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=en1 dir=in}
L 4 -100 -80 -80 -80 {}
T {en2} -75 -90 0 0 0.2 0.2 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=en2 dir=in}
L 4 -100 -40 -80 -40 {}
T {en3} -75 -50 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=en3 dir=in}
L 4 -100 0 -80 0 {}
T {en4} -75 -10 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=en4 dir=in}
L 4 -100 40 -80 40 {}
T {en5} -75 30 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=en5 dir=in}
L 4 -100 80 -80 80 {}
T {en6} -75 70 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=en6 dir=in}
L 4 -100 120 -80 120 {}
T {en7} -75 110 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=en7 dir=in}
L 4 40 160 40 180 {}
T {vss} 45 136 0 0 0.2 0.2 {}
B 5 37.5 177.5 42.5 182.5 {name=vss dir=inout}
T {@symname} -80 168 0 0 0.3 0.3 {}
T {@name} -75 -185 0 0 0.2 0.2 {}
