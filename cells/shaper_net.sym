v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 0 -80 0 {}
T {csa} -75 -10 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=csa dir=in}
L 4 80 -40 100 -40 {}
T {sum} 75 -50 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=sum dir=inout}
L 4 80 0 100 0 {}
T {ota} 75 -10 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=ota dir=inout}
L 4 80 40 100 40 {}
T {rc} 75 30 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=rc dir=out}
L 4 40 80 40 100 {}
T {vss} 45 56 0 0 0.2 0.2 {}
B 5 37.5 97.5 42.5 102.5 {name=vss dir=inout}
T {@symname} -80 88 0 0 0.3 0.3 {}
T {@name} -75 -105 0 0 0.2 0.2 {}
