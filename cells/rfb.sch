v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Feedback resistor} -500 -820 0 0 0.6 0.6 {layer=4}
T {gate replica} -80 -700 0 0 0.4 0.4 {layer=4}
T {xmb copies MI's current density, so node s sits at the
DC level of in and the chain below carries ib times
(W/L of the chain) over (W/L of xma), about 200 pA at
27 C.} -80 -670 0 0 0.25 0.25 {}
T {W/L 10 against the chain's 0.0015} 150 -25 0 0 0.2 0.2 {}
T {near MI's current density at 0.53 uA} 150 95 0 0 0.2 0.2 {}
T {feedback chain, source on in} 620 -700 0 0 0.4 0.4 {layer=4}
T {level shift} 1220 -700 0 0 0.4 0.4 {layer=4}
T {out sits 90 mV above the chain's upper end to keep ML
saturated at fast_hot.} 1220 -670 0 0 0.25 0.25 {}
T {9 kOhm, tracks the locked corners
within 3%} 1420 -25 0 0 0.2 0.2 {}
T {10 uA from the ML line} 1450 95 0 0 0.2 0.2 {}
N 0 0 70 0 {lab=vss}
N 0 120 70 120 {lab=vss}
N 0 -30 0 -60 {lab=ib}
N 0 30 0 60 {lab=s}
N 0 60 0 90 {lab=s}
N 0 150 0 180 {lab=vss}
N 700 -480 770 -480 {lab=vss}
N 700 -360 770 -360 {lab=vss}
N 700 -240 770 -240 {lab=vss}
N 700 -120 770 -120 {lab=vss}
N 700 0 770 0 {lab=vss}
N 700 120 770 120 {lab=vss}
N 700 240 770 240 {lab=vss}
N 700 360 770 360 {lab=vss}
N 700 480 770 480 {lab=vss}
N 700 600 770 600 {lab=vss}
N 700 -510 700 -540 {lab=ols}
N 700 -450 700 -420 {lab=n9}
N 700 -420 700 -390 {lab=n9}
N 700 -330 700 -300 {lab=n8}
N 700 -300 700 -270 {lab=n8}
N 700 -210 700 -180 {lab=n7}
N 700 -180 700 -150 {lab=n7}
N 700 -90 700 -60 {lab=n6}
N 700 -60 700 -30 {lab=n6}
N 700 30 700 60 {lab=n5}
N 700 60 700 90 {lab=n5}
N 700 150 700 180 {lab=n4}
N 700 180 700 210 {lab=n4}
N 700 270 700 300 {lab=n3}
N 700 300 700 330 {lab=n3}
N 700 390 700 420 {lab=n2}
N 700 420 700 450 {lab=n2}
N 700 510 700 540 {lab=n1}
N 700 540 700 570 {lab=n1}
N 700 630 700 660 {lab=in}
N 1300 120 1370 120 {lab=vss}
N 1300 -30 1300 -60 {lab=out}
N 1300 30 1300 60 {lab=ols}
N 1300 60 1300 90 {lab=ols}
N 1300 150 1300 180 {lab=vss}
C {devices/iopin.sym} -500 -400 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -500 -360 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -500 -320 0 0 {name=p3 lab=ib}
C {devices/ipin.sym} -500 -280 0 0 {name=p4 lab=vbn}
C {devices/iopin.sym} -500 -240 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -500 -200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 0 0 0 {name=ma
l=10u
w=100u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -40 0 0 0 {name=l1 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 70 0 2 0 {name=l2 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 120 0 0 {name=mb
l=0.5u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -40 120 0 0 {name=l3 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 70 120 2 0 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 -60 0 0 {name=l5 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 0 60 0 0 {name=l6 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 0 180 0 0 {name=l7 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -480 0 0 {name=r10
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 660 -480 0 0 {name=l8 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 770 -480 2 0 {name=l9 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -360 0 0 {name=r9
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 660 -360 0 0 {name=l10 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 770 -360 2 0 {name=l11 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -240 0 0 {name=r8
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 660 -240 0 0 {name=l12 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 770 -240 2 0 {name=l13 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -120 0 0 {name=r7
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 660 -120 0 0 {name=l14 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 770 -120 2 0 {name=l15 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 0 0 0 {name=r6
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 660 0 0 0 {name=l16 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 770 0 2 0 {name=l17 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 120 0 0 {name=r5
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 660 120 0 0 {name=l18 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 770 120 2 0 {name=l19 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 240 0 0 {name=r4
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 660 240 0 0 {name=l20 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 770 240 2 0 {name=l21 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 360 0 0 {name=r3
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 660 360 0 0 {name=l22 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 770 360 2 0 {name=l23 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 480 0 0 {name=r2
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 660 480 0 0 {name=l24 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 770 480 2 0 {name=l25 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 600 0 0 {name=r1
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 660 600 0 0 {name=l26 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 770 600 2 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 -540 0 0 {name=l28 sig_type=std_logic lab=ols}
C {devices/lab_pin.sym} 700 -420 0 0 {name=l29 sig_type=std_logic lab=n9}
C {devices/lab_pin.sym} 700 -300 0 0 {name=l30 sig_type=std_logic lab=n8}
C {devices/lab_pin.sym} 700 -180 0 0 {name=l31 sig_type=std_logic lab=n7}
C {devices/lab_pin.sym} 700 -60 0 0 {name=l32 sig_type=std_logic lab=n6}
C {devices/lab_pin.sym} 700 60 0 0 {name=l33 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 700 180 0 0 {name=l34 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 700 300 0 0 {name=l35 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 700 420 0 0 {name=l36 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 700 540 0 0 {name=l37 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 700 660 0 0 {name=l38 sig_type=std_logic lab=in}
C {sg13g2_pr/rsil.sym} 1300 0 0 0 {name=rls
w=0.5u
l=643u
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 120 0 0 {name=mls
l=6u
w=30u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 120 0 0 {name=l39 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1370 120 2 0 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 -60 0 0 {name=l41 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1300 60 0 0 {name=l42 sig_type=std_logic lab=ols}
C {devices/lab_pin.sym} 1300 180 0 0 {name=l43 sig_type=std_logic lab=vss}
