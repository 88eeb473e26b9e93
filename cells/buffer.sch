v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Shaper output buffer} -500 -700 0 0 0.6 0.6 {layer=4}
T {sink, 40 times the bias input} -80 -420 0 0 0.4 0.4 {layer=4}
T {diode for the 5 uA bias input} 150 -25 0 0 0.2 0.2 {}
T {16 kOhm, 40 times xrs} 120 95 0 0 0.2 0.2 {}
T {sink gate filter} 520 -420 0 0 0.4 0.4 {layer=4}
T {Noise on the sink gate passes to out at every frequency below
the last pole, so the filter corner is held near 50 Hz.
The pseudo-resistors stay below 150 MOhm to keep the gate
leakage of xms from moving the bias by more than a few mV.} 520 -390 0 0 0.25 0.25 {}
T {pseudo-resistor near threshold,
about 30 MOhm} 750 -25 0 0 0.2 0.2 {}
T {pseudo-resistor near threshold,
about 30 MOhm} 750 95 0 0 0.2 0.2 {}
T {start-up diode, off once the gate
has charged} 1250 -25 0 0 0.2 0.2 {}
T {15 pF, three make 45 pF} 1920 -25 0 0 0.2 0.2 {}
T {follower} 2220 -420 0 0 0.4 0.4 {layer=4}
T {weak inversion, VGS 0.26 V at 220 uA} 2450 -145 0 0 0.2 0.2 {}
T {weak inversion, saturated down to
0.2 V} 2450 -25 0 0 0.2 0.2 {}
T {400 Ohm, cuts the gate noise gain
to about 0.2} 2420 95 0 0 0.2 0.2 {}
T {last RC, with the 10 pF chip load} 2820 -420 0 0 0.4 0.4 {layer=4}
T {1.46 kOhm, R4 (Cout + 10 pF) = 234 ns} 3020 -25 0 0 0.2 0.2 {}
T {18.75 pF, eight make Cout = 150 pF} 4020 -25 0 0 0.2 0.2 {}
N 0 0 70 0 {lab=vss}
N 0 -30 0 -60 {lab=ib}
N 0 30 0 60 {lab=degd}
N 0 60 0 90 {lab=degd}
N 0 150 0 180 {lab=vss}
N 600 0 670 0 {lab=ib}
N 600 120 670 120 {lab=ib}
N 600 -30 600 -60 {lab=ib}
N 600 30 600 60 {lab=mid}
N 600 60 600 90 {lab=mid}
N 600 150 600 180 {lab=gs}
N 1100 0 1170 0 {lab=ib}
N 1100 -30 1100 -60 {lab=ib}
N 1100 30 1100 60 {lab=gs}
N 1600 -30 1600 -60 {lab=gs}
N 1700 -30 1700 -60 {lab=gs}
N 1800 -30 1800 -60 {lab=gs}
N 1560 -60 1800 -60 {lab=gs}
N 1600 30 1600 60 {lab=vss}
N 1700 30 1700 60 {lab=vss}
N 1800 30 1800 60 {lab=vss}
N 1560 60 1800 60 {lab=vss}
N 2300 -120 2370 -120 {lab=vss}
N 2300 0 2370 0 {lab=vss}
N 2300 -150 2300 -180 {lab=vdd}
N 2300 -90 2300 -60 {lab=src}
N 2300 -60 2300 -30 {lab=src}
N 2300 30 2300 60 {lab=deg}
N 2300 60 2300 90 {lab=deg}
N 2300 150 2300 180 {lab=vss}
N 2900 -30 2900 -60 {lab=src}
N 2900 30 2900 60 {lab=out}
N 3200 -30 3200 -60 {lab=out}
N 3300 -30 3300 -60 {lab=out}
N 3400 -30 3400 -60 {lab=out}
N 3500 -30 3500 -60 {lab=out}
N 3600 -30 3600 -60 {lab=out}
N 3160 -60 3900 -60 {lab=out}
N 3700 -30 3700 -60 {lab=out}
N 3700 30 3700 60 {lab=vss}
N 3800 -30 3800 -60 {lab=out}
N 3800 30 3800 60 {lab=vss}
N 3900 -30 3900 -60 {lab=out}
N 3900 30 3900 60 {lab=vss}
N 3200 30 3200 60 {lab=vss}
N 3300 30 3300 60 {lab=vss}
N 3400 30 3400 60 {lab=vss}
N 3500 30 3500 60 {lab=vss}
N 3600 30 3600 60 {lab=vss}
N 3160 60 3900 60 {lab=vss}
C {devices/ipin.sym} -500 -300 0 0 {name=p1 lab=in}
C {devices/opin.sym} -500 -260 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -500 -220 0 0 {name=p3 lab=ib}
C {devices/iopin.sym} -500 -180 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -500 -140 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 0 0 0 {name=md
l=1u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -40 0 0 0 {name=l1 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 70 0 2 0 {name=l2 sig_type=std_logic lab=vss}
C {sg13g2_pr/rsil.sym} 0 120 0 0 {name=rd
w=0.5u
l=238u
model=rsil
body=vss
spiceprefix=X
b=4
m=1
}
C {devices/lab_pin.sym} 0 -60 0 0 {name=l3 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 0 60 0 0 {name=l4 sig_type=std_logic lab=degd}
C {devices/lab_pin.sym} 0 180 0 0 {name=l5 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 0 0 0 {name=mra
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 560 0 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 670 0 2 0 {name=l7 sig_type=std_logic lab=ib}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 120 0 0 {name=mrb
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 560 120 0 0 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 670 120 2 0 {name=l9 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 600 -60 0 0 {name=l10 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 600 60 0 0 {name=l11 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 600 180 0 0 {name=l12 sig_type=std_logic lab=gs}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 0 0 0 {name=msu
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l13 sig_type=std_logic lab=gs}
C {devices/lab_pin.sym} 1170 0 2 0 {name=l14 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1100 -60 0 0 {name=l15 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1100 60 0 0 {name=l16 sig_type=std_logic lab=gs}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=cfa model=cap_cmim w=100u l=100u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1700 0 0 0 {name=cfb model=cap_cmim w=100u l=100u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=cfc model=cap_cmim w=100u l=100u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 -60 0 0 {name=l17 sig_type=std_logic lab=gs}
C {devices/lab_pin.sym} 1560 60 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 -120 0 0 {name=mf
l=1u
w=1200u
ng=120
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2260 -120 0 0 {name=l19 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 2370 -120 2 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 0 0 0 {name=ms
l=1u
w=400u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2260 0 0 0 {name=l21 sig_type=std_logic lab=gs}
C {devices/lab_pin.sym} 2370 0 2 0 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/rsil.sym} 2300 120 0 0 {name=rs
w=2u
l=115u
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2300 -180 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2300 -60 0 0 {name=l24 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} 2300 60 0 0 {name=l25 sig_type=std_logic lab=deg}
C {devices/lab_pin.sym} 2300 180 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/rsil.sym} 2900 0 0 0 {name=r4
w=0.5u
l=106u
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2900 -60 0 0 {name=l27 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} 2900 60 0 0 {name=l28 sig_type=std_logic lab=out}
C {sg13g2_pr/cap_cmim.sym} 3200 0 0 0 {name=coa model=cap_cmim w=111.8u l=111.8u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3300 0 0 0 {name=cob model=cap_cmim w=111.8u l=111.8u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3400 0 0 0 {name=coc model=cap_cmim w=111.8u l=111.8u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3500 0 0 0 {name=cod model=cap_cmim w=111.8u l=111.8u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3600 0 0 0 {name=coe model=cap_cmim w=111.8u l=111.8u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3700 0 0 0 {name=cof model=cap_cmim w=111.8u l=111.8u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3800 0 0 0 {name=cog model=cap_cmim w=111.8u l=111.8u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3900 0 0 0 {name=coh model=cap_cmim w=111.8u l=111.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3160 -60 0 0 {name=l29 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 3160 60 0 0 {name=l30 sig_type=std_logic lab=vss}
T {sized from gds of xmf over the degenerated
gm of xms, so xms takes the follower's
current change when vdd moves} 2020 -25 0 0 0.2 0.2 {}
N 2000 -30 2000 -60 {lab=vdd}
N 2000 30 2000 60 {lab=gs}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=cfv model=cap_cmim w=68u l=68u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -60 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2000 60 0 0 {name=l32 sig_type=std_logic lab=gs}
