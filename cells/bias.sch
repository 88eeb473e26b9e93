v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Bias} -700 -560 0 0 0.6 0.6 {layer=4}
T {reference mirror} -80 -380 0 0 0.4 0.4 {layer=4}
T {10 uA from the bench, long L for
matching} 150 95 0 0 0.2 0.2 {}
T {PMOS reference for the current
outputs} 650 -25 0 0 0.2 0.2 {}
T {MF gate line} 1020 -380 0 0 0.4 0.4 {layer=4}
T {A replica of MF and its degeneration at 1/14.5 of the slice current. The
line is shared by the eight MF gates, whose noise from it adds in
phase. Gate leakage of the MF devices flows through the filter
resistor, so it is kept near 1 MOhm against a vbp shift with k.} 1020 -350 0 0 0.25 0.25 {}
T {14.5 times rs} 1220 -145 0 0 0.2 0.2 {}
T {1/14.5 of MF, 125 uA in MF} 1250 -25 0 0 0.2 0.2 {}
T {9 uA} 1250 95 0 0 0.2 0.2 {}
T {1 MOhm} 1720 -25 0 0 0.2 0.2 {}
T {thirty-three make 242 pF to vdd,
R C^2 held at 6e-14 s F} 2970 -25 0 0 0.2 0.2 {}
T {MCF cascode gate line} 3120 -380 0 0 0.4 0.4 {layer=4}
T {fold near vdd - 0.27 V, shares the
headroom of MF and MCF at slow_cold} 3350 -25 0 0 0.2 0.2 {}
T {5 uA} 3350 95 0 0 0.2 0.2 {}
T {1.1 MOhm} 3820 -25 0 0 0.2 0.2 {}
T {two make 15 pF} 4370 -25 0 0 0.2 0.2 {}
T {MCI cascode gate line} -80 420 0 0 0.4 0.4 {layer=4}
T {Two diodes in series copy MI and MCI at a higher density, so MI's
drain sits about 0.15 V above its gate at every corner.} -80 450 0 0 0.25 0.25 {}
T {3 uA} 150 655 0 0 0.2 0.2 {}
T {MI's density} 150 895 0 0 0.2 0.2 {}
T {5.4 MOhm, MCI gate noise reaches
the fold through MI's ro} 620 775 0 0 0.2 0.2 {}
T {eight make 59 pF} 1370 775 0 0 0.2 0.2 {}
T {ML gate line} 2120 420 0 0 0.4 0.4 {layer=4}
T {6 uA, ML at 25 uA for the
fold pole at slow_cold} 2350 775 0 0 0.2 0.2 {}
T {1/4 of ML} 2350 895 0 0 0.2 0.2 {}
T {6 MOhm} 2820 775 0 0 0.2 0.2 {}
T {six make 44 pF} 3470 775 0 0 0.2 0.2 {}
T {current outputs for the OTA, the buffer and rfb} -80 1220 0 0 0.4 0.4 {layer=4}
T {5 uA} 150 1575 0 0 0.2 0.2 {}
T {5 uA} 650 1575 0 0 0.2 0.2 {}
T {5 uA, one finger of mp0} 1150 1575 0 0 0.2 0.2 {}
T {shaper reference} 1520 1220 0 0 0.4 0.4 {layer=4}
T {The bench current flows through rref into mn0, so the iref pin sits
0.41 V above the mirror gates. vref is that pin voltage filtered to vss.
Nothing between vdd and vref carries a signal current, and the VGS of
mn0 follows the buffer follower's over process and temperature. Its
noise passes the OTA at a gain near 1.25 below the CR corner, so the line
is filtered near 180 Hz, below the 1 kHz edge of the noise band.} 1520 1250 0 0 0.25 0.25 {}
T {41 kOhm of rppd, nearly flat over temperature,
so out rests within 0.57 to 0.71 V at every
process, supply and temperature crossing} 1720 1455 0 0 0.2 0.2 {}
T {10 MOhm} 2220 1575 0 0 0.2 0.2 {}
T {twelve make 88 pF} 3770 1575 0 0 0.2 0.2 {}
N 0 120 70 120 {lab=vss}
N 0 90 0 60 {lab=ig}
N 0 150 0 180 {lab=vss}
N 500 0 570 0 {lab=vdd}
N 500 120 570 120 {lab=vss}
N 500 -30 500 -60 {lab=vdd}
N 500 30 500 60 {lab=pref}
N 500 60 500 90 {lab=pref}
N 500 150 500 180 {lab=vss}
N 1100 0 1170 0 {lab=vdd}
N 1100 120 1170 120 {lab=vss}
N 1100 -150 1100 -180 {lab=vdd}
N 1100 -90 1100 -60 {lab=fsrc}
N 1100 -60 1100 -30 {lab=fsrc}
N 1100 30 1100 60 {lab=fdio}
N 1100 60 1100 90 {lab=fdio}
N 1100 150 1100 180 {lab=vss}
N 1600 -30 1600 -60 {lab=fdio}
N 1600 30 1600 60 {lab=vbp}
N 2050 -30 2050 -60 {lab=vdd}
N 2150 -30 2150 -60 {lab=vdd}
N 2250 -30 2250 -60 {lab=vdd}
N 2350 -30 2350 -60 {lab=vdd}
N 2450 -30 2450 -60 {lab=vdd}
N 2550 -30 2550 -60 {lab=vdd}
N 2650 -30 2650 -60 {lab=vdd}
N 2750 -30 2750 -60 {lab=vdd}
N 2850 -30 2850 -60 {lab=vdd}
N 2010 -60 2850 -60 {lab=vdd}
N 2050 30 2050 60 {lab=vbp}
N 2150 30 2150 60 {lab=vbp}
N 2250 30 2250 60 {lab=vbp}
N 2350 30 2350 60 {lab=vbp}
N 2450 30 2450 60 {lab=vbp}
N 2550 30 2550 60 {lab=vbp}
N 2650 30 2650 60 {lab=vbp}
N 2750 30 2750 60 {lab=vbp}
N 2850 30 2850 60 {lab=vbp}
N 2010 60 2850 60 {lab=vbp}
N 3200 0 3270 0 {lab=vdd}
N 3200 120 3270 120 {lab=vss}
N 3200 -30 3200 -60 {lab=vdd}
N 3200 30 3200 60 {lab=cdio}
N 3200 60 3200 90 {lab=cdio}
N 3200 150 3200 180 {lab=vss}
N 3700 -30 3700 -60 {lab=cdio}
N 3700 30 3700 60 {lab=vcg}
N 4150 -30 4150 -60 {lab=vdd}
N 4250 -30 4250 -60 {lab=vdd}
N 4110 -60 4250 -60 {lab=vdd}
N 4150 30 4150 60 {lab=vcg}
N 4250 30 4250 60 {lab=vcg}
N 4110 60 4250 60 {lab=vcg}
N 0 680 70 680 {lab=vdd}
N 0 800 70 800 {lab=vss}
N 0 920 70 920 {lab=vss}
N 0 650 0 620 {lab=vdd}
N 0 710 0 740 {lab=ndtop}
N 0 740 0 770 {lab=ndtop}
N 0 830 0 860 {lab=ndmid}
N 0 860 0 890 {lab=ndmid}
N 0 950 0 980 {lab=vss}
N 500 770 500 740 {lab=ndtop}
N 500 830 500 860 {lab=vcn}
N 950 770 950 740 {lab=vcn}
N 1050 770 1050 740 {lab=vcn}
N 1150 770 1150 740 {lab=vcn}
N 1250 770 1250 740 {lab=vcn}
N 910 740 1250 740 {lab=vcn}
N 950 830 950 860 {lab=vss}
N 1050 830 1050 860 {lab=vss}
N 1150 830 1150 860 {lab=vss}
N 1250 830 1250 860 {lab=vss}
N 910 860 1250 860 {lab=vss}
N 2200 800 2270 800 {lab=vdd}
N 2200 920 2270 920 {lab=vss}
N 2200 770 2200 740 {lab=vdd}
N 2200 830 2200 860 {lab=ndio}
N 2200 860 2200 890 {lab=ndio}
N 2200 950 2200 980 {lab=vss}
N 2700 770 2700 740 {lab=ndio}
N 2700 830 2700 860 {lab=vbn}
N 3150 770 3150 740 {lab=vbn}
N 3250 770 3250 740 {lab=vbn}
N 3350 770 3350 740 {lab=vbn}
N 3110 740 3350 740 {lab=vbn}
N 3150 830 3150 860 {lab=vss}
N 3250 830 3250 860 {lab=vss}
N 3350 830 3350 860 {lab=vss}
N 3110 860 3350 860 {lab=vss}
N 0 1600 70 1600 {lab=vdd}
N 0 1570 0 1540 {lab=vdd}
N 0 1630 0 1660 {lab=ibo}
N 500 1600 570 1600 {lab=vdd}
N 500 1570 500 1540 {lab=vdd}
N 500 1630 500 1660 {lab=ibb}
N 1000 1600 1070 1600 {lab=vdd}
N 1000 1570 1000 1540 {lab=vdd}
N 1000 1630 1000 1660 {lab=ibr}
N 1600 1450 1600 1420 {lab=iref}
N 1600 1510 1600 1540 {lab=ig}
N 2100 1570 2100 1540 {lab=iref}
N 2100 1630 2100 1660 {lab=vref}
N 2550 1570 2550 1540 {lab=vss}
N 2650 1570 2650 1540 {lab=vss}
N 2750 1570 2750 1540 {lab=vss}
N 2850 1570 2850 1540 {lab=vss}
N 2950 1570 2950 1540 {lab=vss}
N 3050 1570 3050 1540 {lab=vss}
N 3150 1570 3150 1540 {lab=vss}
N 3250 1570 3250 1540 {lab=vss}
N 3350 1570 3350 1540 {lab=vss}
N 3450 1570 3450 1540 {lab=vss}
N 3550 1570 3550 1540 {lab=vss}
N 3650 1570 3650 1540 {lab=vss}
N 2510 1540 3650 1540 {lab=vss}
N 2550 1630 2550 1660 {lab=vref}
N 2650 1630 2650 1660 {lab=vref}
N 2750 1630 2750 1660 {lab=vref}
N 2850 1630 2850 1660 {lab=vref}
N 2950 1630 2950 1660 {lab=vref}
N 3050 1630 3050 1660 {lab=vref}
N 3150 1630 3150 1660 {lab=vref}
N 3250 1630 3250 1660 {lab=vref}
N 3350 1630 3350 1660 {lab=vref}
N 3450 1630 3450 1660 {lab=vref}
N 3550 1630 3550 1660 {lab=vref}
N 3650 1630 3650 1660 {lab=vref}
N 2510 1660 3650 1660 {lab=vref}
C {devices/ipin.sym} -700 -300 0 0 {name=p1 lab=iref}
C {devices/opin.sym} -700 -260 0 0 {name=p2 lab=vbp}
C {devices/opin.sym} -700 -220 0 0 {name=p3 lab=vcg}
C {devices/opin.sym} -700 -180 0 0 {name=p4 lab=vcn}
C {devices/opin.sym} -700 -140 0 0 {name=p5 lab=vbn}
C {devices/opin.sym} -700 -100 0 0 {name=p6 lab=ibo}
C {devices/opin.sym} -700 -60 0 0 {name=p7 lab=ibb}
C {devices/opin.sym} -700 -20 0 0 {name=p8 lab=ibr}
C {devices/opin.sym} -700 20 0 0 {name=p9 lab=vref}
C {devices/iopin.sym} -700 60 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -700 100 0 0 {name=p11 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 120 0 0 {name=mn0
l=2u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -40 120 0 0 {name=l1 sig_type=std_logic lab=ig}
C {devices/lab_pin.sym} 70 120 2 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 60 0 0 {name=l3 sig_type=std_logic lab=ig}
C {devices/lab_pin.sym} 0 180 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=mp0
l=2u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 460 0 0 0 {name=l5 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 570 0 2 0 {name=l6 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 120 0 0 {name=mn1
l=2u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 460 120 0 0 {name=l7 sig_type=std_logic lab=ig}
C {devices/lab_pin.sym} 570 120 2 0 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 -60 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 60 0 0 {name=l10 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 500 180 0 0 {name=l11 sig_type=std_logic lab=vss}
C {sg13g2_pr/rsil.sym} 1100 -120 0 0 {name=rsr
w=0.5u
l=392u
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 0 0 0 {name=mpr
l=0.75u
w=11u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l12 sig_type=std_logic lab=fdio}
C {devices/lab_pin.sym} 1170 0 2 0 {name=l13 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 120 0 0 {name=mn2
l=2u
w=9u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 120 0 0 {name=l14 sig_type=std_logic lab=ig}
C {devices/lab_pin.sym} 1170 120 2 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 -180 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 -60 0 0 {name=l17 sig_type=std_logic lab=fsrc}
C {devices/lab_pin.sym} 1100 60 0 0 {name=l18 sig_type=std_logic lab=fdio}
C {devices/lab_pin.sym} 1100 180 0 0 {name=l19 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 1600 0 0 0 {name=rfp
w=0.5u
l=368u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1600 -60 0 0 {name=l20 sig_type=std_logic lab=fdio}
C {devices/lab_pin.sym} 1600 60 0 0 {name=l21 sig_type=std_logic lab=vbp}
C {sg13g2_pr/cap_cmim.sym} 2050 0 2 1 {name=cfp1 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2150 0 2 1 {name=cfp2 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2250 0 2 1 {name=cfp3 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2350 0 2 1 {name=cfp4 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2450 0 2 1 {name=cfp5 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2550 0 2 1 {name=cfp6 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2650 0 2 1 {name=cfp7 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2750 0 2 1 {name=cfp8 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2850 0 2 1 {name=cfp9 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2010 -60 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2010 60 0 0 {name=l23 sig_type=std_logic lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} 3180 0 0 0 {name=mpc
l=2u
w=1.74u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3160 0 0 0 {name=l24 sig_type=std_logic lab=cdio}
C {devices/lab_pin.sym} 3270 0 2 0 {name=l25 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3180 120 0 0 {name=mn3
l=2u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3160 120 0 0 {name=l26 sig_type=std_logic lab=ig}
C {devices/lab_pin.sym} 3270 120 2 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3200 -60 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3200 60 0 0 {name=l29 sig_type=std_logic lab=cdio}
C {devices/lab_pin.sym} 3200 180 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 3700 0 0 0 {name=rfc
w=0.5u
l=400u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 3700 -60 0 0 {name=l31 sig_type=std_logic lab=cdio}
C {devices/lab_pin.sym} 3700 60 0 0 {name=l32 sig_type=std_logic lab=vcg}
C {sg13g2_pr/cap_cmim.sym} 4150 0 2 1 {name=cfc1 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4250 0 2 1 {name=cfc2 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 4110 -60 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4110 60 0 0 {name=l34 sig_type=std_logic lab=vcg}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 680 0 0 {name=mp5
l=2u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -40 680 0 0 {name=l35 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 70 680 2 0 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 800 0 0 {name=mcr
l=0.5u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -40 800 0 0 {name=l37 sig_type=std_logic lab=ndtop}
C {devices/lab_pin.sym} 70 800 2 0 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 920 0 0 {name=mir
l=0.5u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -40 920 0 0 {name=l39 sig_type=std_logic lab=ndmid}
C {devices/lab_pin.sym} 70 920 2 0 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 620 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 740 0 0 {name=l42 sig_type=std_logic lab=ndtop}
C {devices/lab_pin.sym} 0 860 0 0 {name=l43 sig_type=std_logic lab=ndmid}
C {devices/lab_pin.sym} 0 980 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 500 800 0 0 {name=rfcn
w=0.5u
l=2000u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 500 740 0 0 {name=l45 sig_type=std_logic lab=ndtop}
C {devices/lab_pin.sym} 500 860 0 0 {name=l46 sig_type=std_logic lab=vcn}
C {sg13g2_pr/cap_cmim.sym} 950 800 0 0 {name=cfcn1 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1050 800 0 0 {name=cfcn2 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1150 800 0 0 {name=cfcn3 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1250 800 0 0 {name=cfcn4 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 910 740 0 0 {name=l47 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 910 860 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 800 0 0 {name=mp1
l=2u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2160 800 0 0 {name=l49 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 2270 800 2 0 {name=l50 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 920 0 0 {name=mnl
l=6u
w=15u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2160 920 0 0 {name=l51 sig_type=std_logic lab=ndio}
C {devices/lab_pin.sym} 2270 920 2 0 {name=l52 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2200 740 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2200 860 0 0 {name=l54 sig_type=std_logic lab=ndio}
C {devices/lab_pin.sym} 2200 980 0 0 {name=l55 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 2700 800 0 0 {name=rfn
w=0.5u
l=2200u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2700 740 0 0 {name=l56 sig_type=std_logic lab=ndio}
C {devices/lab_pin.sym} 2700 860 0 0 {name=l57 sig_type=std_logic lab=vbn}
C {sg13g2_pr/cap_cmim.sym} 3150 800 0 0 {name=cfn1 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3250 800 0 0 {name=cfn2 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3350 800 0 0 {name=cfn3 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3110 740 0 0 {name=l58 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 3110 860 0 0 {name=l59 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 1600 0 0 {name=mp2
l=2u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -40 1600 0 0 {name=l60 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 70 1600 2 0 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 1540 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 1660 0 0 {name=l63 sig_type=std_logic lab=ibo}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1600 0 0 {name=mp3
l=2u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 460 1600 0 0 {name=l64 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 570 1600 2 0 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 1540 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 1660 0 0 {name=l67 sig_type=std_logic lab=ibb}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 1600 0 0 {name=mp4
l=2u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 960 1600 0 0 {name=l68 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 1070 1600 2 0 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 1540 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 1660 0 0 {name=l71 sig_type=std_logic lab=ibr}
C {sg13g2_pr/rppd.sym} 1600 1480 0 0 {name=rref
w=2u
l=316u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1600 1420 0 0 {name=l74 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1600 1540 0 0 {name=l75 sig_type=std_logic lab=ig}
C {sg13g2_pr/rhigh.sym} 2100 1600 0 0 {name=rfr
w=0.5u
l=3680u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2100 1540 0 0 {name=l77 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 2100 1660 0 0 {name=l78 sig_type=std_logic lab=vref}
C {sg13g2_pr/cap_cmim.sym} 2550 1600 2 1 {name=cfr1 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2650 1600 2 1 {name=cfr2 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2750 1600 2 1 {name=cfr3 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2850 1600 2 1 {name=cfr4 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2950 1600 2 1 {name=cfr5 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3050 1600 2 1 {name=cfr6 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3150 1600 2 1 {name=cfr7 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3250 1600 2 1 {name=cfr8 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3350 1600 2 1 {name=cfr9 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3450 1600 2 1 {name=cfr10 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3550 1600 2 1 {name=cfr11 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3650 1600 2 1 {name=cfr12 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2510 1540 0 0 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2510 1660 0 0 {name=l80 sig_type=std_logic lab=vref}
N 1850 170 1850 140 {lab=vdd}
N 1850 230 1850 260 {lab=vbp}
N 1950 170 1950 140 {lab=vdd}
N 1950 230 1950 260 {lab=vbp}
N 2050 170 2050 140 {lab=vdd}
N 2050 230 2050 260 {lab=vbp}
N 2150 170 2150 140 {lab=vdd}
N 2150 230 2150 260 {lab=vbp}
N 2250 170 2250 140 {lab=vdd}
N 2250 230 2250 260 {lab=vbp}
N 2350 170 2350 140 {lab=vdd}
N 2350 230 2350 260 {lab=vbp}
N 2450 170 2450 140 {lab=vdd}
N 2450 230 2450 260 {lab=vbp}
N 2550 170 2550 140 {lab=vdd}
N 2550 230 2550 260 {lab=vbp}
N 2650 170 2650 140 {lab=vdd}
N 2650 230 2650 260 {lab=vbp}
N 2750 170 2750 140 {lab=vdd}
N 2750 230 2750 260 {lab=vbp}
N 2850 170 2850 140 {lab=vdd}
N 2850 230 2850 260 {lab=vbp}
N 2950 170 2950 140 {lab=vdd}
N 2950 230 2950 260 {lab=vbp}
N 1810 140 2950 140 {lab=vdd}
N 1810 260 2950 260 {lab=vbp}
N 1850 310 1850 280 {lab=vdd}
N 1850 370 1850 400 {lab=vbp}
N 1950 310 1950 280 {lab=vdd}
N 1950 370 1950 400 {lab=vbp}
N 2050 310 2050 280 {lab=vdd}
N 2050 370 2050 400 {lab=vbp}
N 2150 310 2150 280 {lab=vdd}
N 2150 370 2150 400 {lab=vbp}
N 2250 310 2250 280 {lab=vdd}
N 2250 370 2250 400 {lab=vbp}
N 2350 310 2350 280 {lab=vdd}
N 2350 370 2350 400 {lab=vbp}
N 2450 310 2450 280 {lab=vdd}
N 2450 370 2450 400 {lab=vbp}
N 2550 310 2550 280 {lab=vdd}
N 2550 370 2550 400 {lab=vbp}
N 2650 310 2650 280 {lab=vdd}
N 2650 370 2650 400 {lab=vbp}
N 2750 310 2750 280 {lab=vdd}
N 2750 370 2750 400 {lab=vbp}
N 2850 310 2850 280 {lab=vdd}
N 2850 370 2850 400 {lab=vbp}
N 2950 310 2950 280 {lab=vdd}
N 2950 370 2950 400 {lab=vbp}
N 1810 280 2950 280 {lab=vdd}
N 1810 400 2950 400 {lab=vbp}
C {sg13g2_pr/cap_cmim.sym} 1850 200 2 1 {name=cfp10 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1950 200 2 1 {name=cfp11 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2050 200 2 1 {name=cfp12 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2150 200 2 1 {name=cfp13 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2250 200 2 1 {name=cfp14 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2350 200 2 1 {name=cfp15 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2450 200 2 1 {name=cfp16 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2550 200 2 1 {name=cfp17 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2650 200 2 1 {name=cfp18 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2750 200 2 1 {name=cfp19 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2850 200 2 1 {name=cfp20 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2950 200 2 1 {name=cfp21 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1810 140 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1810 260 0 0 {name=l101 sig_type=std_logic lab=vbp}
C {sg13g2_pr/cap_cmim.sym} 1850 340 2 1 {name=cfp22 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1950 340 2 1 {name=cfp23 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2050 340 2 1 {name=cfp24 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2150 340 2 1 {name=cfp25 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2250 340 2 1 {name=cfp26 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2350 340 2 1 {name=cfp27 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2450 340 2 1 {name=cfp28 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2550 340 2 1 {name=cfp29 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2650 340 2 1 {name=cfp30 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2750 340 2 1 {name=cfp31 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2850 340 2 1 {name=cfp32 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2950 340 2 1 {name=cfp33 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1810 280 0 0 {name=l102 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1810 400 0 0 {name=l103 sig_type=std_logic lab=vbp}
N 950 970 950 940 {lab=vcn}
N 950 1030 950 1060 {lab=vss}
N 1050 970 1050 940 {lab=vcn}
N 1050 1030 1050 1060 {lab=vss}
N 1150 970 1150 940 {lab=vcn}
N 1150 1030 1150 1060 {lab=vss}
N 1250 970 1250 940 {lab=vcn}
N 1250 1030 1250 1060 {lab=vss}
N 910 940 1250 940 {lab=vcn}
N 910 1060 1250 1060 {lab=vss}
N 3150 970 3150 940 {lab=vbn}
N 3150 1030 3150 1060 {lab=vss}
N 3250 970 3250 940 {lab=vbn}
N 3250 1030 3250 1060 {lab=vss}
N 3350 970 3350 940 {lab=vbn}
N 3350 1030 3350 1060 {lab=vss}
N 3110 940 3350 940 {lab=vbn}
N 3110 1060 3350 1060 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 950 1000 0 0 {name=cfcn5 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1050 1000 0 0 {name=cfcn6 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1150 1000 0 0 {name=cfcn7 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1250 1000 0 0 {name=cfcn8 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 910 940 0 0 {name=l104 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 910 1060 0 0 {name=l105 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3150 1000 0 0 {name=cfn4 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3250 1000 0 0 {name=cfn5 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3350 1000 0 0 {name=cfn6 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3110 940 0 0 {name=l106 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 3110 1060 0 0 {name=l107 sig_type=std_logic lab=vss}
