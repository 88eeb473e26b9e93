v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {MCF gate line balance} -500 -600 0 0 0.6 0.6 {layer=4}
T {The vcg filter returns to vdd, so the fold follows vdd and MI's drain
moves through MCI. MI's gate-drain capacitance carries that into in, in
proportion to the slices that are on. Each slice from 1 to 7 switches a
unit from vcg to vss, so vcg follows vdd less as k rises and the current
change of MF takes the opposite share. At k = 1 the line keeps its full
share of vdd, where the MI term is small.} -80 -470 0 0 0.25 0.25 {}
T {about 0.55 pF, 3.8 pF at k = 8 against
the 14.7 pF to vdd in bias. Bottom plate
on the switch, as in ccomp.} 40 -25 0 0 0.2 0.2 {}
T {as in ccomp, its resistance is negligible
against the 16 us line filter} 40 215 0 0 0.2 0.2 {}
C {devices/iopin.sym} -500 -300 0 0 {name=p1 lab=vcg}
C {devices/ipin.sym} -500 -260 0 0 {name=p2 lab=en1}
C {devices/ipin.sym} -500 -220 0 0 {name=p3 lab=en2}
C {devices/ipin.sym} -500 -180 0 0 {name=p4 lab=en3}
C {devices/ipin.sym} -500 -140 0 0 {name=p5 lab=en4}
C {devices/ipin.sym} -500 -100 0 0 {name=p6 lab=en5}
C {devices/ipin.sym} -500 -60 0 0 {name=p7 lab=en6}
C {devices/ipin.sym} -500 -20 0 0 {name=p8 lab=en7}
C {devices/iopin.sym} -500 20 0 0 {name=p9 lab=vss}
N 600 -30 600 -60 {lab=vcg}
N 600 30 600 60 {lab=b1}
N 600 200 670 200 {lab=vss}
N 600 170 600 140 {lab=b1}
N 600 230 600 260 {lab=vss}
N 900 -30 900 -60 {lab=vcg}
N 900 30 900 60 {lab=b2}
N 900 200 970 200 {lab=vss}
N 900 170 900 140 {lab=b2}
N 900 230 900 260 {lab=vss}
N 1200 -30 1200 -60 {lab=vcg}
N 1200 30 1200 60 {lab=b3}
N 1200 200 1270 200 {lab=vss}
N 1200 170 1200 140 {lab=b3}
N 1200 230 1200 260 {lab=vss}
N 1500 -30 1500 -60 {lab=vcg}
N 1500 30 1500 60 {lab=b4}
N 1500 200 1570 200 {lab=vss}
N 1500 170 1500 140 {lab=b4}
N 1500 230 1500 260 {lab=vss}
N 1800 -30 1800 -60 {lab=vcg}
N 1800 30 1800 60 {lab=b5}
N 1800 200 1870 200 {lab=vss}
N 1800 170 1800 140 {lab=b5}
N 1800 230 1800 260 {lab=vss}
N 2100 -30 2100 -60 {lab=vcg}
N 2100 30 2100 60 {lab=b6}
N 2100 200 2170 200 {lab=vss}
N 2100 170 2100 140 {lab=b6}
N 2100 230 2100 260 {lab=vss}
N 2400 -30 2400 -60 {lab=vcg}
N 2400 30 2400 60 {lab=b7}
N 2400 200 2470 200 {lab=vss}
N 2400 170 2400 140 {lab=b7}
N 2400 230 2400 260 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=c1 model=cap_cmim w=18.7u l=18.7u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -60 0 0 {name=l1 sig_type=std_logic lab=vcg}
C {devices/lab_pin.sym} 600 60 0 0 {name=l2 sig_type=std_logic lab=b1}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 200 0 0 {name=s1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 560 200 0 0 {name=l3 sig_type=std_logic lab=en1}
C {devices/lab_pin.sym} 670 200 2 0 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 140 0 0 {name=l5 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 600 260 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=c2 model=cap_cmim w=18.7u l=18.7u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -60 0 0 {name=l7 sig_type=std_logic lab=vcg}
C {devices/lab_pin.sym} 900 60 0 0 {name=l8 sig_type=std_logic lab=b2}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 200 0 0 {name=s2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 200 0 0 {name=l9 sig_type=std_logic lab=en2}
C {devices/lab_pin.sym} 970 200 2 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 140 0 0 {name=l11 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 900 260 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=c3 model=cap_cmim w=18.7u l=18.7u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -60 0 0 {name=l13 sig_type=std_logic lab=vcg}
C {devices/lab_pin.sym} 1200 60 0 0 {name=l14 sig_type=std_logic lab=b3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 200 0 0 {name=s3
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 200 0 0 {name=l15 sig_type=std_logic lab=en3}
C {devices/lab_pin.sym} 1270 200 2 0 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1200 140 0 0 {name=l17 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 1200 260 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=c4 model=cap_cmim w=18.7u l=18.7u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -60 0 0 {name=l19 sig_type=std_logic lab=vcg}
C {devices/lab_pin.sym} 1500 60 0 0 {name=l20 sig_type=std_logic lab=b4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 200 0 0 {name=s4
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 200 0 0 {name=l21 sig_type=std_logic lab=en4}
C {devices/lab_pin.sym} 1570 200 2 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 140 0 0 {name=l23 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 1500 260 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=c5 model=cap_cmim w=18.7u l=18.7u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -60 0 0 {name=l25 sig_type=std_logic lab=vcg}
C {devices/lab_pin.sym} 1800 60 0 0 {name=l26 sig_type=std_logic lab=b5}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 200 0 0 {name=s5
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1760 200 0 0 {name=l27 sig_type=std_logic lab=en5}
C {devices/lab_pin.sym} 1870 200 2 0 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1800 140 0 0 {name=l29 sig_type=std_logic lab=b5}
C {devices/lab_pin.sym} 1800 260 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2100 0 0 0 {name=c6 model=cap_cmim w=18.7u l=18.7u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -60 0 0 {name=l31 sig_type=std_logic lab=vcg}
C {devices/lab_pin.sym} 2100 60 0 0 {name=l32 sig_type=std_logic lab=b6}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 200 0 0 {name=s6
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2060 200 0 0 {name=l33 sig_type=std_logic lab=en6}
C {devices/lab_pin.sym} 2170 200 2 0 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2100 140 0 0 {name=l35 sig_type=std_logic lab=b6}
C {devices/lab_pin.sym} 2100 260 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2400 0 0 0 {name=c7 model=cap_cmim w=18.7u l=18.7u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -60 0 0 {name=l37 sig_type=std_logic lab=vcg}
C {devices/lab_pin.sym} 2400 60 0 0 {name=l38 sig_type=std_logic lab=b7}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 200 0 0 {name=s7
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2360 200 0 0 {name=l39 sig_type=std_logic lab=en7}
C {devices/lab_pin.sym} 2470 200 2 0 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2400 140 0 0 {name=l41 sig_type=std_logic lab=b7}
C {devices/lab_pin.sym} 2400 260 0 0 {name=l42 sig_type=std_logic lab=vss}
