v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Feedback resistor} -500 -820 0 0 0.6 0.6 {layer=4}
T {Written by cells/rfb_sch.py, so change the script, not this file.} -500 -760 0 0 0.25 0.25 {}
T {current reference} -80 -700 0 0 0.4 0.4 {layer=4}
T {ibr is mirrored to pg. xmpb sets the chain for k = 8, and each
slice that is off adds one leg, because an off slice's MI leaks
two to four times the gate current of an on slice out of in.} -80 -670 0 0 0.25 0.25 {}
T {5 uA from bias} 90 -25 0 0 0.2 0.2 {}
T {one of mnr's five fingers, 1 uA} 90 135 0 0 0.2 0.2 {}
T {four 1 um fingers, long for matching} 90 295 0 0 0.2 0.2 {}
T {0.8 uA into the replica at k = 8} 90 455 0 0 0.2 0.2 {}
T {one leg per slice, on while its en is low} 420 -700 0 0 0.4 0.4 {layer=4}
T {switch} 550 -505 0 0 0.2 0.2 {}
T {0.2 uA leg} 870 -505 0 0 0.2 0.2 {}
T {one leg per feedback group, on while its bit is high} 420 700 0 0 0.4 0.4 {layer=4}
T {An on group's switch leaks gate current into in, which the chain
carries in reverse. These legs keep the CSA baseline, and with it
ML's saturation, at fast_hot with CF = 8 pF.} 420 730 0 0 0.25 0.25 {}
T {inverter} 230 855 0 0 0.2 0.2 {}
T {0.5 uA, 1 pF group} 870 855 0 0 0.2 0.2 {}
T {1 uA, 2 pF group} 870 1155 0 0 0.2 0.2 {}
T {2 uA, 4 pF group} 870 1455 0 0 0.2 0.2 {}
T {gate replica} 1180 -700 0 0 0.4 0.4 {layer=4}
T {xma is 150 copies of a chain device side by side, and xmb is one
5 um finger of MI, at a quarter of MI's current density for k = 8.
The chain's current then follows ibr over MI's current at every corner.} 1180 -670 0 0 0.25 0.25 {}
T {0.15 um fingers like the chain} 1290 -25 0 0 0.2 0.2 {}
T {one MI finger} 1290 135 0 0 0.2 0.2 {}
T {feedback chain, source on in} 1700 -700 0 0 0.4 0.4 {layer=4}
T {W/L 0.0015 in all} 1810 -505 0 0 0.2 0.2 {}
T {level shift} 2300 -700 0 0 0.4 0.4 {layer=4}
T {out sits about 75 mV above the chain's upper end to keep ML
saturated at fast_hot. The sink current comes from out through
the slices that are on, so it is kept small against ML's 21 uA,
or one slice alone at k = 1 runs MF out of headroom.
mls sits near triode at fast_hot, and its drain conductance loads
out through rls. At k = 1 it lowered the CSA's open-loop gain and
the charge gain, so the sink is narrow and rls is large.} 2300 -670 0 0 0.25 0.25 {}
T {115 kOhm in 20 legs, 68 mV cold,
77 mV at tt and hot} 2400 -25 0 0 0.2 0.2 {}
T {0.67 uA from the ML line} 2470 140 0 0 0.2 0.2 {}
N 0 -30 0 -60 {lab=ib}
N 0 30 0 60 {lab=vss}
N 0 0 70 0 {lab=vss}
N 0 130 0 100 {lab=pg}
N 0 190 0 220 {lab=vss}
N 0 160 70 160 {lab=vss}
N 0 290 0 260 {lab=vdd}
N 0 350 0 380 {lab=pg}
N 0 320 70 320 {lab=vdd}
N 0 450 0 420 {lab=vdd}
N 0 510 0 540 {lab=g}
N 0 480 70 480 {lab=vdd}
N 460 -510 460 -540 {lab=vdd}
N 460 -450 460 -420 {lab=sw0}
N 460 -480 530 -480 {lab=vdd}
N 780 -510 780 -540 {lab=sw0}
N 780 -450 780 -420 {lab=g}
N 780 -480 850 -480 {lab=vdd}
N 460 -370 460 -400 {lab=vdd}
N 460 -310 460 -280 {lab=sw1}
N 460 -340 530 -340 {lab=vdd}
N 780 -370 780 -400 {lab=sw1}
N 780 -310 780 -280 {lab=g}
N 780 -340 850 -340 {lab=vdd}
N 460 -230 460 -260 {lab=vdd}
N 460 -170 460 -140 {lab=sw2}
N 460 -200 530 -200 {lab=vdd}
N 780 -230 780 -260 {lab=sw2}
N 780 -170 780 -140 {lab=g}
N 780 -200 850 -200 {lab=vdd}
N 460 -90 460 -120 {lab=vdd}
N 460 -30 460 0 {lab=sw3}
N 460 -60 530 -60 {lab=vdd}
N 780 -90 780 -120 {lab=sw3}
N 780 -30 780 0 {lab=g}
N 780 -60 850 -60 {lab=vdd}
N 460 50 460 20 {lab=vdd}
N 460 110 460 140 {lab=sw4}
N 460 80 530 80 {lab=vdd}
N 780 50 780 20 {lab=sw4}
N 780 110 780 140 {lab=g}
N 780 80 850 80 {lab=vdd}
N 460 190 460 160 {lab=vdd}
N 460 250 460 280 {lab=sw5}
N 460 220 530 220 {lab=vdd}
N 780 190 780 160 {lab=sw5}
N 780 250 780 280 {lab=g}
N 780 220 850 220 {lab=vdd}
N 460 330 460 300 {lab=vdd}
N 460 390 460 420 {lab=sw6}
N 460 360 530 360 {lab=vdd}
N 780 330 780 300 {lab=sw6}
N 780 390 780 420 {lab=g}
N 780 360 850 360 {lab=vdd}
N 460 470 460 440 {lab=vdd}
N 460 530 460 560 {lab=sw7}
N 460 500 530 500 {lab=vdd}
N 780 470 780 440 {lab=sw7}
N 780 530 780 560 {lab=g}
N 780 500 850 500 {lab=vdd}
N 140 850 140 820 {lab=vdd}
N 140 910 140 940 {lab=cfb0}
N 140 880 210 880 {lab=vdd}
N 140 990 140 960 {lab=cfb0}
N 140 1050 140 1080 {lab=vss}
N 140 1020 210 1020 {lab=vss}
N 460 850 460 820 {lab=vdd}
N 460 910 460 940 {lab=cs0}
N 460 880 530 880 {lab=vdd}
N 780 850 780 820 {lab=cs0}
N 780 910 780 940 {lab=g}
N 780 880 850 880 {lab=vdd}
N 140 1150 140 1120 {lab=vdd}
N 140 1210 140 1240 {lab=cfb1}
N 140 1180 210 1180 {lab=vdd}
N 140 1290 140 1260 {lab=cfb1}
N 140 1350 140 1380 {lab=vss}
N 140 1320 210 1320 {lab=vss}
N 460 1150 460 1120 {lab=vdd}
N 460 1210 460 1240 {lab=cs1}
N 460 1180 530 1180 {lab=vdd}
N 780 1150 780 1120 {lab=cs1}
N 780 1210 780 1240 {lab=g}
N 780 1180 850 1180 {lab=vdd}
N 140 1450 140 1420 {lab=vdd}
N 140 1510 140 1540 {lab=cfb2}
N 140 1480 210 1480 {lab=vdd}
N 140 1590 140 1560 {lab=cfb2}
N 140 1650 140 1680 {lab=vss}
N 140 1620 210 1620 {lab=vss}
N 460 1450 460 1420 {lab=vdd}
N 460 1510 460 1540 {lab=cs2}
N 460 1480 530 1480 {lab=vdd}
N 780 1450 780 1420 {lab=cs2}
N 780 1510 780 1540 {lab=g}
N 780 1480 850 1480 {lab=vdd}
N 1200 -30 1200 -60 {lab=g}
N 1200 30 1200 60 {lab=s}
N 1200 0 1270 0 {lab=vss}
N 1200 130 1200 100 {lab=s}
N 1200 190 1200 220 {lab=vss}
N 1200 160 1270 160 {lab=vss}
N 1720 -510 1720 -540 {lab=ols}
N 1720 -450 1720 -420 {lab=n9}
N 1720 -480 1790 -480 {lab=vss}
N 1720 -390 1720 -420 {lab=n9}
N 1720 -330 1720 -300 {lab=n8}
N 1720 -360 1790 -360 {lab=vss}
N 1720 -270 1720 -300 {lab=n8}
N 1720 -210 1720 -180 {lab=n7}
N 1720 -240 1790 -240 {lab=vss}
N 1720 -150 1720 -180 {lab=n7}
N 1720 -90 1720 -60 {lab=n6}
N 1720 -120 1790 -120 {lab=vss}
N 1720 -30 1720 -60 {lab=n6}
N 1720 30 1720 60 {lab=n5}
N 1720 0 1790 0 {lab=vss}
N 1720 90 1720 60 {lab=n5}
N 1720 150 1720 180 {lab=n4}
N 1720 120 1790 120 {lab=vss}
N 1720 210 1720 180 {lab=n4}
N 1720 270 1720 300 {lab=n3}
N 1720 240 1790 240 {lab=vss}
N 1720 330 1720 300 {lab=n3}
N 1720 390 1720 420 {lab=n2}
N 1720 360 1790 360 {lab=vss}
N 1720 450 1720 420 {lab=n2}
N 1720 510 1720 540 {lab=n1}
N 1720 480 1790 480 {lab=vss}
N 1720 570 1720 540 {lab=n1}
N 1720 630 1720 660 {lab=in}
N 1720 600 1790 600 {lab=vss}
N 2380 -30 2380 -60 {lab=out}
N 2380 30 2380 60 {lab=ols}
N 2380 90 2380 60 {lab=ols}
N 2380 150 2380 180 {lab=vss}
N 2380 120 2450 120 {lab=vss}
C {devices/iopin.sym} -500 -400 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -500 -360 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -500 -320 0 0 {name=p3 lab=ib}
C {devices/ipin.sym} -500 -280 0 0 {name=p4 lab=vbn}
C {devices/ipin.sym} -500 -240 0 0 {name=p5 lab=en0}
C {devices/ipin.sym} -500 -200 0 0 {name=p6 lab=en1}
C {devices/ipin.sym} -500 -160 0 0 {name=p7 lab=en2}
C {devices/ipin.sym} -500 -120 0 0 {name=p8 lab=en3}
C {devices/ipin.sym} -500 -80 0 0 {name=p9 lab=en4}
C {devices/ipin.sym} -500 -40 0 0 {name=p10 lab=en5}
C {devices/ipin.sym} -500 0 0 0 {name=p11 lab=en6}
C {devices/ipin.sym} -500 40 0 0 {name=p12 lab=en7}
C {devices/ipin.sym} -500 80 0 0 {name=p13 lab=cf0}
C {devices/ipin.sym} -500 120 0 0 {name=p14 lab=cf1}
C {devices/ipin.sym} -500 160 0 0 {name=p15 lab=cf2}
C {devices/iopin.sym} -500 200 0 0 {name=p16 lab=vdd}
C {devices/iopin.sym} -500 240 0 0 {name=p17 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 0 0 0 {name=mnr
l=4u
w=5u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -40 0 0 0 {name=l1 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 0 -60 0 0 {name=l2 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 0 60 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 70 0 2 0 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 160 0 0 {name=mns
l=4u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -40 160 0 0 {name=l5 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 0 100 0 0 {name=l6 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 0 220 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 70 160 2 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 320 0 0 {name=mpr
l=4u
w=4u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -40 320 0 0 {name=l9 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 0 260 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 380 0 0 {name=l11 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 70 320 2 0 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 480 0 0 {name=mpb
l=3u
w=2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -40 480 0 0 {name=l13 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 0 420 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 540 0 0 {name=l15 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 70 480 2 0 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -480 0 0 {name=msw0
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -480 0 0 {name=l17 sig_type=std_logic lab=en0}
C {devices/lab_pin.sym} 460 -540 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 460 -420 0 0 {name=l19 sig_type=std_logic lab=sw0}
C {devices/lab_pin.sym} 530 -480 2 0 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -480 0 0 {name=mu0
l=6u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 -480 0 0 {name=l21 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 780 -540 0 0 {name=l22 sig_type=std_logic lab=sw0}
C {devices/lab_pin.sym} 780 -420 0 0 {name=l23 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 850 -480 2 0 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -340 0 0 {name=msw1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -340 0 0 {name=l25 sig_type=std_logic lab=en1}
C {devices/lab_pin.sym} 460 -400 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 460 -280 0 0 {name=l27 sig_type=std_logic lab=sw1}
C {devices/lab_pin.sym} 530 -340 2 0 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -340 0 0 {name=mu1
l=6u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 -340 0 0 {name=l29 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l30 sig_type=std_logic lab=sw1}
C {devices/lab_pin.sym} 780 -280 0 0 {name=l31 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 850 -340 2 0 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -200 0 0 {name=msw2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l33 sig_type=std_logic lab=en2}
C {devices/lab_pin.sym} 460 -260 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 460 -140 0 0 {name=l35 sig_type=std_logic lab=sw2}
C {devices/lab_pin.sym} 530 -200 2 0 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -200 0 0 {name=mu2
l=6u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 -200 0 0 {name=l37 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 780 -260 0 0 {name=l38 sig_type=std_logic lab=sw2}
C {devices/lab_pin.sym} 780 -140 0 0 {name=l39 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 850 -200 2 0 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -60 0 0 {name=msw3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -60 0 0 {name=l41 sig_type=std_logic lab=en3}
C {devices/lab_pin.sym} 460 -120 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 460 0 0 0 {name=l43 sig_type=std_logic lab=sw3}
C {devices/lab_pin.sym} 530 -60 2 0 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -60 0 0 {name=mu3
l=6u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 -60 0 0 {name=l45 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 780 -120 0 0 {name=l46 sig_type=std_logic lab=sw3}
C {devices/lab_pin.sym} 780 0 0 0 {name=l47 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 850 -60 2 0 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 80 0 0 {name=msw4
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 80 0 0 {name=l49 sig_type=std_logic lab=en4}
C {devices/lab_pin.sym} 460 20 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 460 140 0 0 {name=l51 sig_type=std_logic lab=sw4}
C {devices/lab_pin.sym} 530 80 2 0 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 80 0 0 {name=mu4
l=6u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 80 0 0 {name=l53 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 780 20 0 0 {name=l54 sig_type=std_logic lab=sw4}
C {devices/lab_pin.sym} 780 140 0 0 {name=l55 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 850 80 2 0 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 220 0 0 {name=msw5
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 220 0 0 {name=l57 sig_type=std_logic lab=en5}
C {devices/lab_pin.sym} 460 160 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 460 280 0 0 {name=l59 sig_type=std_logic lab=sw5}
C {devices/lab_pin.sym} 530 220 2 0 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 220 0 0 {name=mu5
l=6u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 220 0 0 {name=l61 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 780 160 0 0 {name=l62 sig_type=std_logic lab=sw5}
C {devices/lab_pin.sym} 780 280 0 0 {name=l63 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 850 220 2 0 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 360 0 0 {name=msw6
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 360 0 0 {name=l65 sig_type=std_logic lab=en6}
C {devices/lab_pin.sym} 460 300 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 460 420 0 0 {name=l67 sig_type=std_logic lab=sw6}
C {devices/lab_pin.sym} 530 360 2 0 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 360 0 0 {name=mu6
l=6u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 360 0 0 {name=l69 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 780 300 0 0 {name=l70 sig_type=std_logic lab=sw6}
C {devices/lab_pin.sym} 780 420 0 0 {name=l71 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 850 360 2 0 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 500 0 0 {name=msw7
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 500 0 0 {name=l73 sig_type=std_logic lab=en7}
C {devices/lab_pin.sym} 460 440 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 460 560 0 0 {name=l75 sig_type=std_logic lab=sw7}
C {devices/lab_pin.sym} 530 500 2 0 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 500 0 0 {name=mu7
l=6u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 500 0 0 {name=l77 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 780 440 0 0 {name=l78 sig_type=std_logic lab=sw7}
C {devices/lab_pin.sym} 780 560 0 0 {name=l79 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 850 500 2 0 {name=l80 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 880 0 0 {name=mci0
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 100 880 0 0 {name=l81 sig_type=std_logic lab=cf0}
C {devices/lab_pin.sym} 140 820 0 0 {name=l82 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 140 940 0 0 {name=l83 sig_type=std_logic lab=cfb0}
C {devices/lab_pin.sym} 210 880 2 0 {name=l84 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 1020 0 0 {name=mcn0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 100 1020 0 0 {name=l85 sig_type=std_logic lab=cf0}
C {devices/lab_pin.sym} 140 960 0 0 {name=l86 sig_type=std_logic lab=cfb0}
C {devices/lab_pin.sym} 140 1080 0 0 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 210 1020 2 0 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 880 0 0 {name=mcs0
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 880 0 0 {name=l89 sig_type=std_logic lab=cfb0}
C {devices/lab_pin.sym} 460 820 0 0 {name=l90 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 460 940 0 0 {name=l91 sig_type=std_logic lab=cs0}
C {devices/lab_pin.sym} 530 880 2 0 {name=l92 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 880 0 0 {name=mcu0
l=5u
w=2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 880 0 0 {name=l93 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 780 820 0 0 {name=l94 sig_type=std_logic lab=cs0}
C {devices/lab_pin.sym} 780 940 0 0 {name=l95 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 850 880 2 0 {name=l96 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 1180 0 0 {name=mci1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 100 1180 0 0 {name=l97 sig_type=std_logic lab=cf1}
C {devices/lab_pin.sym} 140 1120 0 0 {name=l98 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 140 1240 0 0 {name=l99 sig_type=std_logic lab=cfb1}
C {devices/lab_pin.sym} 210 1180 2 0 {name=l100 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 1320 0 0 {name=mcn1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 100 1320 0 0 {name=l101 sig_type=std_logic lab=cf1}
C {devices/lab_pin.sym} 140 1260 0 0 {name=l102 sig_type=std_logic lab=cfb1}
C {devices/lab_pin.sym} 140 1380 0 0 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 210 1320 2 0 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1180 0 0 {name=mcs1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 1180 0 0 {name=l105 sig_type=std_logic lab=cfb1}
C {devices/lab_pin.sym} 460 1120 0 0 {name=l106 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 460 1240 0 0 {name=l107 sig_type=std_logic lab=cs1}
C {devices/lab_pin.sym} 530 1180 2 0 {name=l108 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 1180 0 0 {name=mcu1
l=5u
w=4u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 1180 0 0 {name=l109 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 780 1120 0 0 {name=l110 sig_type=std_logic lab=cs1}
C {devices/lab_pin.sym} 780 1240 0 0 {name=l111 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 850 1180 2 0 {name=l112 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 1480 0 0 {name=mci2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 100 1480 0 0 {name=l113 sig_type=std_logic lab=cf2}
C {devices/lab_pin.sym} 140 1420 0 0 {name=l114 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 140 1540 0 0 {name=l115 sig_type=std_logic lab=cfb2}
C {devices/lab_pin.sym} 210 1480 2 0 {name=l116 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 1620 0 0 {name=mcn2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 100 1620 0 0 {name=l117 sig_type=std_logic lab=cf2}
C {devices/lab_pin.sym} 140 1560 0 0 {name=l118 sig_type=std_logic lab=cfb2}
C {devices/lab_pin.sym} 140 1680 0 0 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 210 1620 2 0 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1480 0 0 {name=mcs2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 1480 0 0 {name=l121 sig_type=std_logic lab=cfb2}
C {devices/lab_pin.sym} 460 1420 0 0 {name=l122 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 460 1540 0 0 {name=l123 sig_type=std_logic lab=cs2}
C {devices/lab_pin.sym} 530 1480 2 0 {name=l124 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 1480 0 0 {name=mcu2
l=5u
w=8u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 1480 0 0 {name=l125 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 780 1420 0 0 {name=l126 sig_type=std_logic lab=cs2}
C {devices/lab_pin.sym} 780 1540 0 0 {name=l127 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 850 1480 2 0 {name=l128 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 0 0 0 {name=ma
l=10u
w=22.5u
ng=150
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l129 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 1200 -60 0 0 {name=l130 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 1200 60 0 0 {name=l131 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 1270 0 2 0 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 160 0 0 {name=mb
l=0.5u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 160 0 0 {name=l133 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 1200 100 0 0 {name=l134 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 1200 220 0 0 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1270 160 2 0 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -480 0 0 {name=r10
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 -480 0 0 {name=l137 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 1720 -540 0 0 {name=l138 sig_type=std_logic lab=ols}
C {devices/lab_pin.sym} 1720 -420 0 0 {name=l139 sig_type=std_logic lab=n9}
C {devices/lab_pin.sym} 1790 -480 2 0 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -360 0 0 {name=r9
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 -360 0 0 {name=l141 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 1720 -300 0 0 {name=l142 sig_type=std_logic lab=n8}
C {devices/lab_pin.sym} 1790 -360 2 0 {name=l143 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -240 0 0 {name=r8
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 -240 0 0 {name=l144 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 1720 -180 0 0 {name=l145 sig_type=std_logic lab=n7}
C {devices/lab_pin.sym} 1790 -240 2 0 {name=l146 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -120 0 0 {name=r7
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 -120 0 0 {name=l147 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 1720 -60 0 0 {name=l148 sig_type=std_logic lab=n6}
C {devices/lab_pin.sym} 1790 -120 2 0 {name=l149 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 0 0 0 {name=r6
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l150 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 1720 60 0 0 {name=l151 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 1790 0 2 0 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 120 0 0 {name=r5
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 120 0 0 {name=l153 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 1720 180 0 0 {name=l154 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 1790 120 2 0 {name=l155 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 240 0 0 {name=r4
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 240 0 0 {name=l156 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 1720 300 0 0 {name=l157 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 1790 240 2 0 {name=l158 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 360 0 0 {name=r3
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 360 0 0 {name=l159 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 1720 420 0 0 {name=l160 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1790 360 2 0 {name=l161 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 480 0 0 {name=r2
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 480 0 0 {name=l162 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 1720 540 0 0 {name=l163 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1790 480 2 0 {name=l164 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 600 0 0 {name=r1
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 600 0 0 {name=l165 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 1720 660 0 0 {name=l166 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 1790 600 2 0 {name=l167 sig_type=std_logic lab=vss}
C {sg13g2_pr/rsil.sym} 2380 0 0 0 {name=rls
w=0.5u
l=410u
model=rsil
body=vss
spiceprefix=X
b=19
m=1
}
C {devices/lab_pin.sym} 2380 -60 0 0 {name=l168 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2380 60 0 0 {name=l169 sig_type=std_logic lab=ols}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 120 0 0 {name=mls
l=6u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2340 120 0 0 {name=l170 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2380 180 0 0 {name=l171 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2450 120 2 0 {name=l172 sig_type=std_logic lab=vss}
