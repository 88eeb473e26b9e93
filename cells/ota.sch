v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Shaper OTA} -500 -600 0 0 0.6 0.6 {layer=4}
T {input pair} -80 60 0 0 0.4 0.4 {layer=4}
T {mirror load} 320 -420 0 0 0.4 0.4 {layer=4}
T {The load must stay in weak inversion. Its VSG sets the drain
of the input pair, which has only about 0.1 V above the tail
at 1.14 V and -20 C.} 320 -390 0 0 0.25 0.25 {}
T {low VSG, large area against 1/f} 550 -25 0 0 0.2 0.2 {}
T {large area against 1/f, weak
inversion} 550 95 0 0 0.2 0.2 {}
T {low VSG, large area against 1/f} 1150 -25 0 0 0.2 0.2 {}
T {large area against 1/f, weak
inversion} 1150 95 0 0 0.2 0.2 {}
T {bias and tail} -80 520 0 0 0.4 0.4 {layer=4}
T {diode for the 5 uA bias input} 150 335 0 0 0.2 0.2 {}
T {tail, 300 uA} 850 335 0 0 0.2 0.2 {}
T {class AB drive of the sink} 1420 -420 0 0 0.4 0.4 {layer=4}
T {The summing node step asks for several hundred uA
into C2 and R3, so the sink gate follows the first
stage through xcab. Keep xmr in the tens of MOhm
to hold the boost over the pulse and to filter the
bias noise.} 1420 -390 0 0 0.25 0.25 {}
T {2 pF coupling} 1620 95 0 0 0.2 0.2 {}
T {pseudo-resistor near threshold,
about 30 MOhm} 1650 335 0 0 0.2 0.2 {}
T {compensation} 1840 -200 0 0 0.4 0.4 {layer=4}
T {triode nulling device, about 0.9 kOhm,
nine fingers of mzr} 2020 -25 0 0 0.2 0.2 {}
T {Miller cap, half of 18 pF} 2120 215 0 0 0.2 0.2 {}
T {nulling bias} 1840 520 0 0 0.4 0.4 {layer=4}
T {mz sees the VSG of mzr, and mr5 runs at the current density
of m5, so mz's channel conductance follows gm of m5 over
process, supply and temperature. A fixed resistor that was
right at the sign-off corners left 50 degrees at fast, hot,
1.26 V with slow passives. mzr runs near weak inversion, because
the stack of mr5 and mzr must leave mzs saturated at ss, 1.14 V
and -20 C.} 1840 550 0 0 0.25 0.25 {}
T {m5 at 1/10} 2050 695 0 0 0.2 0.2 {}
T {one finger of mz, 6 to 7 times the density of m5} 2050 815 0 0 0.2 0.2 {}
T {copy of the bias input} 2050 935 0 0 0.2 0.2 {}
T {output level shift} -80 700 0 0 0.4 0.4 {layer=4}
T {rx holds the summing node at vref and lifts the output by vref R2/rx,
so the input pair sits 0.17 V lower than the output rest level and keeps
its drain margin at 1.14 V.} -80 730 0 0 0.25 0.25 {}
T {four times R2 of the shaper network,
same segments, G = 1.25} 120 875 0 0 0.2 0.2 {}
N 1900 720 1900 780 {lab=rep}
N 1900 840 1900 900 {lab=rz}
N 1900 960 1900 990 {lab=vss}
N 1900 690 1970 690 {lab=vdd}
N 1900 810 1970 810 {lab=vdd}
N 1900 930 1970 930 {lab=vss}
T {output stage} 2420 -420 0 0 0.4 0.4 {layer=4}
T {weak inversion, saturated with
0.19 V across} 2650 -25 0 0 0.2 0.2 {}
T {sink, 52 uA at rest} 2650 95 0 0 0.2 0.2 {}
N 400 0 470 0 {lab=vdd}
N 400 120 470 120 {lab=vss}
N 400 -30 400 -60 {lab=vdd}
N 400 30 400 60 {lab=da}
N 400 60 400 90 {lab=da}
N 400 150 400 180 {lab=tail}
N 1000 0 1070 0 {lab=vdd}
N 1000 120 1070 120 {lab=vss}
N 1000 -30 1000 -60 {lab=vdd}
N 1000 30 1000 60 {lab=fb}
N 1000 60 1000 90 {lab=fb}
N 1000 150 1000 180 {lab=tail}
N 0 360 70 360 {lab=vss}
N 0 330 0 300 {lab=ib}
N 0 390 0 420 {lab=vss}
N 700 360 770 360 {lab=vss}
N 700 330 700 300 {lab=tail}
N 700 390 700 420 {lab=vss}
N 1500 90 1500 60 {lab=fb}
N 1500 150 1500 180 {lab=gn}
N 1500 360 1570 360 {lab=ib}
N 1500 330 1500 300 {lab=ib}
N 1500 390 1500 420 {lab=gn}
N 1900 -30 1900 -60 {lab=fb}
N 1900 0 1950 0 {lab=vdd}
N 1900 30 1900 60 {lab=cz}
N 1900 210 1900 180 {lab=cz}
N 2000 210 2000 180 {lab=cz}
N 1860 180 2000 180 {lab=cz}
N 1900 270 1900 300 {lab=out}
N 2000 270 2000 300 {lab=out}
N 1860 300 2000 300 {lab=out}
N 2500 0 2570 0 {lab=vdd}
N 2500 120 2570 120 {lab=vss}
N 2500 -30 2500 -60 {lab=vdd}
N 2500 30 2500 60 {lab=out}
N 2500 60 2500 90 {lab=out}
N 2500 150 2500 180 {lab=vss}
C {devices/ipin.sym} -500 -300 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -500 -260 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -500 -220 0 0 {name=p3 lab=out}
C {devices/ipin.sym} -500 -180 0 0 {name=p4 lab=ib}
C {devices/iopin.sym} -500 -140 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -500 -100 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 0 0 0 {name=m3
l=1u
w=2000u
ng=200
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 360 0 0 0 {name=l1 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 470 0 2 0 {name=l2 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 120 0 0 {name=m1
l=2u
w=1330u
ng=133
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 360 120 0 0 {name=l3 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 470 120 2 0 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 -60 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 60 0 0 {name=l6 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 400 180 0 0 {name=l7 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 0 0 0 {name=m4
l=1u
w=2000u
ng=200
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 960 0 0 0 {name=l8 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 1070 0 2 0 {name=l9 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 120 0 0 {name=m2
l=2u
w=1330u
ng=133
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 960 120 0 0 {name=l10 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1070 120 2 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 -60 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 60 0 0 {name=l13 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 1000 180 0 0 {name=l14 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 360 0 0 {name=mb
l=2u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -40 360 0 0 {name=l15 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 70 360 2 0 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 300 0 0 {name=l17 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 0 420 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 360 0 0 {name=mt
l=2u
w=430u
ng=86
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 660 360 0 0 {name=l19 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 770 360 2 0 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 300 0 0 {name=l21 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 700 420 0 0 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 120 0 0 {name=cab model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 60 0 0 {name=l23 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 1500 180 0 0 {name=l24 sig_type=std_logic lab=gn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 360 0 0 {name=mr
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 360 0 0 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1570 360 2 0 {name=l26 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1500 300 0 0 {name=l27 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1500 420 0 0 {name=l28 sig_type=std_logic lab=gn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 0 0 0 {name=mz
l=0.5u
w=90u
ng=9
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1860 0 0 0 {name=l40 sig_type=std_logic lab=rz}
C {devices/lab_pin.sym} 1950 0 2 0 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1900 -60 0 0 {name=l29 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 1900 60 0 0 {name=l30 sig_type=std_logic lab=cz}
C {sg13g2_pr/cap_cmim.sym} 1900 240 0 0 {name=cca model=cap_cmim w=77.5u l=77.5u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2000 240 0 0 {name=ccb model=cap_cmim w=77.5u l=77.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1860 180 0 0 {name=l31 sig_type=std_logic lab=cz}
C {devices/lab_pin.sym} 1860 300 0 0 {name=l32 sig_type=std_logic lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 0 0 0 {name=m5
l=0.5u
w=600u
ng=60
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2460 0 0 0 {name=l33 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 2570 0 2 0 {name=l34 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 120 0 0 {name=m6
l=2u
w=70u
ng=14
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2460 120 0 0 {name=l35 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 2570 120 2 0 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2500 -60 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2500 60 0 0 {name=l38 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2500 180 0 0 {name=l39 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 690 0 0 {name=mr5
l=0.5u
w=60u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1860 690 0 0 {name=l42 sig_type=std_logic lab=rep}
C {devices/lab_pin.sym} 1970 690 2 0 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1900 660 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1900 750 0 0 {name=l45 sig_type=std_logic lab=rep}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 810 0 0 {name=mzr
l=0.5u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1860 810 0 0 {name=l46 sig_type=std_logic lab=rz}
C {devices/lab_pin.sym} 1970 810 2 0 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1900 870 0 0 {name=l48 sig_type=std_logic lab=rz}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 930 0 0 {name=mzs
l=2u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1860 930 0 0 {name=l49 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1970 930 2 0 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1900 990 0 0 {name=l51 sig_type=std_logic lab=vss}
N 0 850 0 820 {lab=inn}
N 0 910 0 940 {lab=vss}
C {sg13g2_pr/rsil.sym} 0 880 0 0 {name=rx
w=0.5u
l=888u
model=rsil
body=vss
spiceprefix=X
b=39
m=1
}
C {devices/lab_pin.sym} 0 820 0 0 {name=l60 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 0 940 0 0 {name=l61 sig_type=std_logic lab=vss}
T {supply rejection} 3000 -420 0 0 0.4 0.4 {layer=4}
T {da follows vdd, and the gate-drain capacitance of xm1 carries it into the
summing node. xcpa, xrpa and xcpb put a matching share of vdd onto inp,
high-passed at the summing node's corner, (R2 || rx)(C1 + C2). The share
follows Cgd of xm1 over C1 + C2, so resize xcpb and xcpa with C1 and C2.
Sized for C1 + C2 of 44.5 pF.} 3000 -390 0 0 0.25 0.25 {}
T {13 pF to vss, xm4 then delivers the
Miller current as vdd moves} 3020 -25 0 0 0.2 0.2 {}
N 3000 -30 3000 -60 {lab=da}
N 3000 30 3000 60 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3000 0 0 0 {name=cmd model=cap_cmim w=93u l=93u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 -60 0 0 {name=l62 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 3000 60 0 0 {name=l63 sig_type=std_logic lab=vss}
T {18 pF} 3320 -25 0 0 0.2 0.2 {}
N 3300 -30 3300 -60 {lab=vdd}
N 3300 30 3300 60 {lab=tap}
C {sg13g2_pr/cap_cmim.sym} 3300 0 0 0 {name=cpa model=cap_cmim w=109.6u l=109.6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3300 -60 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3300 60 0 0 {name=l65 sig_type=std_logic lab=tap}
T {210 kOhm, 4.2 us with xcpa and xcpb} 3620 -25 0 0 0.2 0.2 {}
N 3600 -30 3600 -60 {lab=tap}
N 3600 30 3600 60 {lab=vss}
C {sg13g2_pr/rhigh.sym} 3600 0 0 0 {name=rpa 
w=0.5u
l=77u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 3600 -60 0 0 {name=l66 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 3600 60 0 0 {name=l67 sig_type=std_logic lab=vss}
T {2 pF} 3920 -25 0 0 0.2 0.2 {}
N 3900 -30 3900 -60 {lab=tap}
N 3900 30 3900 60 {lab=inp}
C {sg13g2_pr/cap_cmim.sym} 3900 0 0 0 {name=cpb model=cap_cmim w=36.42u l=36.42u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3900 -60 0 0 {name=l68 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 3900 60 0 0 {name=l69 sig_type=std_logic lab=inp}
