v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 260 {}
L 4 80 260 -80 260 {}
L 4 -80 260 -80 -120 {}
L 4 -100 -80 -80 -80 {}
T {in} -75 -90 0 0 0.2 0.2 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=in dir=inout}
L 4 80 0 100 0 {}
T {out} 75 -10 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=inout}
L 4 -100 -55 -80 -55 {}
T {ib} -75 -65 0 0 0.2 0.2 {}
B 5 -102.5 -57.5 -97.5 -52.5 {name=ib dir=in}
L 4 -100 -30 -80 -30 {}
T {vbn} -75 -40 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=vbn dir=in}
L 4 -100 -5 -80 -5 {}
T {en0} -75 -15 0 0 0.2 0.2 {}
B 5 -102.5 -7.5 -97.5 -2.5 {name=en0 dir=in}
L 4 -100 20 -80 20 {}
T {en1} -75 10 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=en1 dir=in}
L 4 -100 45 -80 45 {}
T {en2} -75 35 0 0 0.2 0.2 {}
B 5 -102.5 42.5 -97.5 47.5 {name=en2 dir=in}
L 4 -100 70 -80 70 {}
T {en3} -75 60 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=en3 dir=in}
L 4 -100 95 -80 95 {}
T {en4} -75 85 0 0 0.2 0.2 {}
B 5 -102.5 92.5 -97.5 97.5 {name=en4 dir=in}
L 4 -100 120 -80 120 {}
T {en5} -75 110 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=en5 dir=in}
L 4 -100 145 -80 145 {}
T {en6} -75 135 0 0 0.2 0.2 {}
B 5 -102.5 142.5 -97.5 147.5 {name=en6 dir=in}
L 4 -100 170 -80 170 {}
T {en7} -75 160 0 0 0.2 0.2 {}
B 5 -102.5 167.5 -97.5 172.5 {name=en7 dir=in}
L 4 -100 195 -80 195 {}
T {cf0} -75 185 0 0 0.2 0.2 {}
B 5 -102.5 192.5 -97.5 197.5 {name=cf0 dir=in}
L 4 -100 220 -80 220 {}
T {cf1} -75 210 0 0 0.2 0.2 {}
B 5 -102.5 217.5 -97.5 222.5 {name=cf1 dir=in}
L 4 -100 245 -80 245 {}
T {cf2} -75 235 0 0 0.2 0.2 {}
B 5 -102.5 242.5 -97.5 247.5 {name=cf2 dir=in}
L 4 40 -140 40 -120 {}
T {vdd} 45 -116 0 0 0.2 0.2 {}
B 5 37.5 -142.5 42.5 -137.5 {name=vdd dir=inout}
L 4 40 260 40 280 {}
T {vss} 45 236 0 0 0.2 0.2 {}
B 5 37.5 277.5 42.5 282.5 {name=vss dir=inout}
T {@symname} -80 268 0 0 0.3 0.3 {}
T {@name} -75 -145 0 0 0.2 0.2 {}
