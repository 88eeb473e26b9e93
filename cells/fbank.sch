v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Feedback capacitor bank} -500 -600 0 0 0.6 0.6 {layer=4}
T {fixed 1 pF, top plate on in} -80 -420 0 0 0.4 0.4 {layer=4}
T {1.00 pF with its edge} 120 -25 0 0 0.2 0.2 {}
T {group 0, 1 pF} 520 -420 0 0 0.4 0.4 {layer=4}
T {A group's switched plate goes to in when its bit is high and
to out when low, so an unused group adds no capacitance
between in and out.} 520 -390 0 0 0.25 0.25 {}
T {R x C near 0.2 ns} 1200 -25 0 0 0.2 0.2 {}
T {group 1, 2 pF} 1820 -420 0 0 0.4 0.4 {layer=4}
T {group 2, 4 pF} 3120 -420 0 0 0.4 0.4 {layer=4}
N 0 -30 0 -60 {lab=in}
N 0 30 0 60 {lab=out}
N 600 0 670 0 {lab=vdd}
N 600 120 670 120 {lab=vss}
N 600 -30 600 -60 {lab=vdd}
N 600 30 600 60 {lab=cb0}
N 600 60 600 90 {lab=cb0}
N 600 150 600 180 {lab=vss}
N 1050 0 1120 0 {lab=vss}
N 1050 -30 1050 -60 {lab=p0}
N 1050 30 1050 60 {lab=in}
N 1050 200 1120 200 {lab=vss}
N 1050 170 1050 140 {lab=p0}
N 1050 230 1050 260 {lab=out}
N 1050 400 1120 400 {lab=vdd}
N 1050 370 1050 340 {lab=out}
N 1050 430 1050 460 {lab=p0}
N 1450 -30 1450 -60 {lab=p0}
N 1410 -60 1450 -60 {lab=p0}
N 1450 30 1450 60 {lab=out}
N 1410 60 1450 60 {lab=out}
N 1900 0 1970 0 {lab=vdd}
N 1900 120 1970 120 {lab=vss}
N 1900 -30 1900 -60 {lab=vdd}
N 1900 30 1900 60 {lab=cb1}
N 1900 60 1900 90 {lab=cb1}
N 1900 150 1900 180 {lab=vss}
N 2350 0 2420 0 {lab=vss}
N 2350 -30 2350 -60 {lab=p1}
N 2350 30 2350 60 {lab=in}
N 2350 200 2420 200 {lab=vss}
N 2350 170 2350 140 {lab=p1}
N 2350 230 2350 260 {lab=out}
N 2350 400 2420 400 {lab=vdd}
N 2350 370 2350 340 {lab=out}
N 2350 430 2350 460 {lab=p1}
N 2750 -30 2750 -60 {lab=p1}
N 2850 -30 2850 -60 {lab=p1}
N 2710 -60 2850 -60 {lab=p1}
N 2750 30 2750 60 {lab=out}
N 2850 30 2850 60 {lab=out}
N 2710 60 2850 60 {lab=out}
N 3200 0 3270 0 {lab=vdd}
N 3200 120 3270 120 {lab=vss}
N 3200 -30 3200 -60 {lab=vdd}
N 3200 30 3200 60 {lab=cb2}
N 3200 60 3200 90 {lab=cb2}
N 3200 150 3200 180 {lab=vss}
N 3650 0 3720 0 {lab=vss}
N 3650 -30 3650 -60 {lab=p2}
N 3650 30 3650 60 {lab=in}
N 3650 200 3720 200 {lab=vss}
N 3650 170 3650 140 {lab=p2}
N 3650 230 3650 260 {lab=out}
N 3650 400 3720 400 {lab=vdd}
N 3650 370 3650 340 {lab=out}
N 3650 430 3650 460 {lab=p2}
N 4050 -30 4050 -60 {lab=p2}
N 4150 -30 4150 -60 {lab=p2}
N 4250 -30 4250 -60 {lab=p2}
N 4350 -30 4350 -60 {lab=p2}
N 4010 -60 4350 -60 {lab=p2}
N 4050 30 4050 60 {lab=out}
N 4150 30 4150 60 {lab=out}
N 4250 30 4250 60 {lab=out}
N 4350 30 4350 60 {lab=out}
N 4010 60 4350 60 {lab=out}
C {devices/iopin.sym} -500 -300 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -500 -260 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -500 -220 0 0 {name=p3 lab=cf0}
C {devices/ipin.sym} -500 -180 0 0 {name=p4 lab=cf1}
C {devices/ipin.sym} -500 -140 0 0 {name=p5 lab=cf2}
C {devices/iopin.sym} -500 -100 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -500 -60 0 0 {name=p7 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=c0 model=cap_cmim w=25.75u l=25.75u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -60 0 0 {name=l1 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 0 60 0 0 {name=l2 sig_type=std_logic lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 0 0 0 {name=ip0
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 560 0 0 0 {name=l3 sig_type=std_logic lab=cf0}
C {devices/lab_pin.sym} 670 0 2 0 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 120 0 0 {name=in0
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 560 120 0 0 {name=l5 sig_type=std_logic lab=cf0}
C {devices/lab_pin.sym} 670 120 2 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 -60 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 60 0 0 {name=l8 sig_type=std_logic lab=cb0}
C {devices/lab_pin.sym} 600 180 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1030 0 0 0 {name=si0
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1010 0 0 0 {name=l10 sig_type=std_logic lab=cf0}
C {devices/lab_pin.sym} 1120 0 2 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1050 -60 0 0 {name=l12 sig_type=std_logic lab=p0}
C {devices/lab_pin.sym} 1050 60 0 0 {name=l13 sig_type=std_logic lab=in}
C {sg13g2_pr/sg13_lv_nmos.sym} 1030 200 0 0 {name=son0
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1010 200 0 0 {name=l14 sig_type=std_logic lab=cb0}
C {devices/lab_pin.sym} 1120 200 2 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1050 140 0 0 {name=l16 sig_type=std_logic lab=p0}
C {devices/lab_pin.sym} 1050 260 0 0 {name=l17 sig_type=std_logic lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 1030 400 0 0 {name=sop0
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1010 400 0 0 {name=l18 sig_type=std_logic lab=cf0}
C {devices/lab_pin.sym} 1120 400 2 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1050 340 0 0 {name=l20 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1050 460 0 0 {name=l21 sig_type=std_logic lab=p0}
C {sg13g2_pr/cap_cmim.sym} 1450 0 0 0 {name=c1 model=cap_cmim w=25.75u l=25.75u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1410 -60 0 0 {name=l22 sig_type=std_logic lab=p0}
C {devices/lab_pin.sym} 1410 60 0 0 {name=l23 sig_type=std_logic lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 0 0 0 {name=ip1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1860 0 0 0 {name=l24 sig_type=std_logic lab=cf1}
C {devices/lab_pin.sym} 1970 0 2 0 {name=l25 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 120 0 0 {name=in1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1860 120 0 0 {name=l26 sig_type=std_logic lab=cf1}
C {devices/lab_pin.sym} 1970 120 2 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1900 -60 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1900 60 0 0 {name=l29 sig_type=std_logic lab=cb1}
C {devices/lab_pin.sym} 1900 180 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2330 0 0 0 {name=si1
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2310 0 0 0 {name=l31 sig_type=std_logic lab=cf1}
C {devices/lab_pin.sym} 2420 0 2 0 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2350 -60 0 0 {name=l33 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 2350 60 0 0 {name=l34 sig_type=std_logic lab=in}
C {sg13g2_pr/sg13_lv_nmos.sym} 2330 200 0 0 {name=son1
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2310 200 0 0 {name=l35 sig_type=std_logic lab=cb1}
C {devices/lab_pin.sym} 2420 200 2 0 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2350 140 0 0 {name=l37 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 2350 260 0 0 {name=l38 sig_type=std_logic lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 2330 400 0 0 {name=sop1
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2310 400 0 0 {name=l39 sig_type=std_logic lab=cf1}
C {devices/lab_pin.sym} 2420 400 2 0 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2350 340 0 0 {name=l41 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2350 460 0 0 {name=l42 sig_type=std_logic lab=p1}
C {sg13g2_pr/cap_cmim.sym} 2750 0 0 0 {name=c2 model=cap_cmim w=25.75u l=25.75u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2850 0 0 0 {name=c3 model=cap_cmim w=25.75u l=25.75u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2710 -60 0 0 {name=l43 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 2710 60 0 0 {name=l44 sig_type=std_logic lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 3180 0 0 0 {name=ip2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3160 0 0 0 {name=l45 sig_type=std_logic lab=cf2}
C {devices/lab_pin.sym} 3270 0 2 0 {name=l46 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3180 120 0 0 {name=in2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3160 120 0 0 {name=l47 sig_type=std_logic lab=cf2}
C {devices/lab_pin.sym} 3270 120 2 0 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3200 -60 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3200 60 0 0 {name=l50 sig_type=std_logic lab=cb2}
C {devices/lab_pin.sym} 3200 180 0 0 {name=l51 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3630 0 0 0 {name=si2
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3610 0 0 0 {name=l52 sig_type=std_logic lab=cf2}
C {devices/lab_pin.sym} 3720 0 2 0 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3650 -60 0 0 {name=l54 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 3650 60 0 0 {name=l55 sig_type=std_logic lab=in}
C {sg13g2_pr/sg13_lv_nmos.sym} 3630 200 0 0 {name=son2
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3610 200 0 0 {name=l56 sig_type=std_logic lab=cb2}
C {devices/lab_pin.sym} 3720 200 2 0 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3650 140 0 0 {name=l58 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 3650 260 0 0 {name=l59 sig_type=std_logic lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 3630 400 0 0 {name=sop2
l=0.13u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3610 400 0 0 {name=l60 sig_type=std_logic lab=cf2}
C {devices/lab_pin.sym} 3720 400 2 0 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3650 340 0 0 {name=l62 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 3650 460 0 0 {name=l63 sig_type=std_logic lab=p2}
C {sg13g2_pr/cap_cmim.sym} 4050 0 0 0 {name=c4 model=cap_cmim w=25.75u l=25.75u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4150 0 0 0 {name=c5 model=cap_cmim w=25.75u l=25.75u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4250 0 0 0 {name=c6 model=cap_cmim w=25.75u l=25.75u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4350 0 0 0 {name=c7 model=cap_cmim w=25.75u l=25.75u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 4010 -60 0 0 {name=l64 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 4010 60 0 0 {name=l65 sig_type=std_logic lab=out}
