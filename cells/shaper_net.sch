v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Shaper network} -500 -600 0 0 0.6 0.6 {layer=4}
T {C1, 26.2 pF} -80 -300 0 0 0.4 0.4 {layer=4}
T {C1 and C2 use one 2.62 pF unit, 10 to 7, so G1 = 1.43 holds
over process. One slice alone drives C1 at k = 1, where a slow CSA
rise takes gain off the shaped peak, and R2 noise grows as C1 falls.
26 pF keeps ENC near 230 e- at fast_hot.} -80 -270 0 0 0.25 0.25 {}
T {unit cap} 960 -25 0 0 0.2 0.2 {}
T {C2, 18.3 pF} 1220 -300 0 0 0.4 0.4 {layer=4}
T {unit cap} 2020 -25 0 0 0.2 0.2 {}
T {R2, CR time constant 2.25 us} 2320 -300 0 0 0.4 0.4 {layer=4}
T {122 kOhm meander, 40 legs} 2520 -25 0 0 0.2 0.2 {}
T {first RC, 230 ns} 3020 -300 0 0 0.4 0.4 {layer=4}
T {1.92 kOhm} 3220 -25 0 0 0.2 0.2 {}
T {20 pF, six make C3 = 120 pF} 4020 -25 0 0 0.2 0.2 {}
N 0 -30 0 -60 {lab=csa}
N 100 -30 100 -60 {lab=csa}
N 200 -30 200 -60 {lab=csa}
N 300 -30 300 -60 {lab=csa}
N 400 -30 400 -60 {lab=csa}
N 500 -30 500 -60 {lab=csa}
N 600 -30 600 -60 {lab=csa}
N 700 -30 700 -60 {lab=csa}
N 800 -30 800 -60 {lab=csa}
N 900 -30 900 -60 {lab=csa}
N -40 -60 900 -60 {lab=csa}
N 0 30 0 60 {lab=sum}
N 100 30 100 60 {lab=sum}
N 200 30 200 60 {lab=sum}
N 300 30 300 60 {lab=sum}
N 400 30 400 60 {lab=sum}
N 500 30 500 60 {lab=sum}
N 600 30 600 60 {lab=sum}
N 700 30 700 60 {lab=sum}
N 800 30 800 60 {lab=sum}
N 900 30 900 60 {lab=sum}
N -40 60 900 60 {lab=sum}
N 1300 -30 1300 -60 {lab=sum}
N 1400 -30 1400 -60 {lab=sum}
N 1500 -30 1500 -60 {lab=sum}
N 1600 -30 1600 -60 {lab=sum}
N 1700 -30 1700 -60 {lab=sum}
N 1800 -30 1800 -60 {lab=sum}
N 1900 -30 1900 -60 {lab=sum}
N 1260 -60 1900 -60 {lab=sum}
N 1300 30 1300 60 {lab=ota}
N 1400 30 1400 60 {lab=ota}
N 1500 30 1500 60 {lab=ota}
N 1600 30 1600 60 {lab=ota}
N 1700 30 1700 60 {lab=ota}
N 1800 30 1800 60 {lab=ota}
N 1900 30 1900 60 {lab=ota}
N 1260 60 1900 60 {lab=ota}
N 2400 -30 2400 -60 {lab=sum}
N 2400 30 2400 60 {lab=ota}
N 3100 -30 3100 -60 {lab=ota}
N 3100 30 3100 60 {lab=rc}
N 3400 -30 3400 -60 {lab=rc}
N 3500 -30 3500 -60 {lab=rc}
N 3600 -30 3600 -60 {lab=rc}
N 3700 -30 3700 -60 {lab=rc}
N 3800 -30 3800 -60 {lab=rc}
N 3900 -30 3900 -60 {lab=rc}
N 3360 -60 3900 -60 {lab=rc}
N 3400 30 3400 60 {lab=vss}
N 3500 30 3500 60 {lab=vss}
N 3600 30 3600 60 {lab=vss}
N 3700 30 3700 60 {lab=vss}
N 3800 30 3800 60 {lab=vss}
N 3900 30 3900 60 {lab=vss}
N 3360 60 3900 60 {lab=vss}
C {devices/ipin.sym} -500 -300 0 0 {name=p1 lab=csa}
C {devices/iopin.sym} -500 -260 0 0 {name=p2 lab=sum}
C {devices/iopin.sym} -500 -220 0 0 {name=p3 lab=ota}
C {devices/opin.sym} -500 -180 0 0 {name=p4 lab=rc}
C {devices/iopin.sym} -500 -140 0 0 {name=p5 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=c1a model=cap_cmim w=41.75u l=41.75u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 100 0 0 0 {name=c1b model=cap_cmim w=41.75u l=41.75u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=c1c model=cap_cmim w=41.75u l=41.75u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=c1d model=cap_cmim w=41.75u l=41.75u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=c1e model=cap_cmim w=41.75u l=41.75u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=c1f model=cap_cmim w=41.75u l=41.75u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=c1g model=cap_cmim w=41.75u l=41.75u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=c1h model=cap_cmim w=41.75u l=41.75u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=c1i model=cap_cmim w=41.75u l=41.75u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=c1j model=cap_cmim w=41.75u l=41.75u m=1 spiceprefix=X}
C {devices/lab_pin.sym} -40 -60 0 0 {name=l1 sig_type=std_logic lab=csa}
C {devices/lab_pin.sym} -40 60 0 0 {name=l2 sig_type=std_logic lab=sum}
C {sg13g2_pr/cap_cmim.sym} 1300 0 0 0 {name=c2a model=cap_cmim w=41.75u l=41.75u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=c2b model=cap_cmim w=41.75u l=41.75u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=c2c model=cap_cmim w=41.75u l=41.75u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=c2d model=cap_cmim w=41.75u l=41.75u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1700 0 0 0 {name=c2e model=cap_cmim w=41.75u l=41.75u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=c2f model=cap_cmim w=41.75u l=41.75u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1900 0 0 0 {name=c2g model=cap_cmim w=41.75u l=41.75u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -60 0 0 {name=l3 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 1260 60 0 0 {name=l4 sig_type=std_logic lab=ota}
C {sg13g2_pr/rsil.sym} 2400 0 0 0 {name=r2
w=0.5u
l=222u
model=rsil
body=vss
spiceprefix=X
b=39
m=1
}
C {devices/lab_pin.sym} 2400 -60 0 0 {name=l5 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 2400 60 0 0 {name=l6 sig_type=std_logic lab=ota}
C {sg13g2_pr/rsil.sym} 3100 0 0 0 {name=r3
w=0.5u
l=140u
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 3100 -60 0 0 {name=l7 sig_type=std_logic lab=ota}
C {devices/lab_pin.sym} 3100 60 0 0 {name=l8 sig_type=std_logic lab=rc}
C {sg13g2_pr/cap_cmim.sym} 3400 0 0 0 {name=c3a model=cap_cmim w=115.4u l=115.4u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3500 0 0 0 {name=c3b model=cap_cmim w=115.4u l=115.4u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3600 0 0 0 {name=c3c model=cap_cmim w=115.4u l=115.4u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3700 0 0 0 {name=c3d model=cap_cmim w=115.4u l=115.4u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3800 0 0 0 {name=c3e model=cap_cmim w=115.4u l=115.4u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3900 0 0 0 {name=c3f model=cap_cmim w=115.4u l=115.4u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3360 -60 0 0 {name=l9 sig_type=std_logic lab=rc}
C {devices/lab_pin.sym} 3360 60 0 0 {name=l10 sig_type=std_logic lab=vss}
