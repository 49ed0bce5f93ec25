v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vss}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=inp}
C {iopin.sym} -400 -520 0 0 {name=p3 lab=inn}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=sp}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=sn}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=t0p}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=t0n}
C {iopin.sym} -400 -320 0 0 {name=p8 lab=t1p}
C {iopin.sym} -400 -280 0 0 {name=p9 lab=t1n}
C {iopin.sym} -400 -240 0 0 {name=p10 lab=t2p}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=t2n}
C {iopin.sym} -400 -160 0 0 {name=p12 lab=t3p}
C {iopin.sym} -400 -120 0 0 {name=p13 lab=t3n}
T {3.2 kohm units of 4 um by 49.11 um, wide enough that the worst of 8 mismatch draws keeps the four taps within 0.2%: 5 in series make rin (16 kohm) and 8 make a tap (25.6 kohm), so every resistor is built from one matched unit} -400 -800 0 0 0.25 0.25 {}
T {each unit is its own instance so that it takes its own mismatch draw} -400 -770 0 0 0.25 0.25 {}
T {rin} 20 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -600 0 0 {name=RINP1
w=4e-6
l=49.11e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 0 -570 0 -550 {}
C {sg13g2_pr/rppd.sym} 0 -520 0 0 {name=RINP2
w=4e-6
l=49.11e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 0 -490 0 -470 {}
C {sg13g2_pr/rppd.sym} 0 -440 0 0 {name=RINP3
w=4e-6
l=49.11e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 0 -410 0 -390 {}
C {sg13g2_pr/rppd.sym} 0 -360 0 0 {name=RINP4
w=4e-6
l=49.11e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 0 -330 0 -310 {}
C {sg13g2_pr/rppd.sym} 0 -280 0 0 {name=RINP5
w=4e-6
l=49.11e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 -630 2 1 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 -250 2 1 {name=l2 sig_type=std_logic lab=sp}
T {rin} 220 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -600 0 0 {name=RINN1
w=4e-6
l=49.11e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 200 -570 200 -550 {}
C {sg13g2_pr/rppd.sym} 200 -520 0 0 {name=RINN2
w=4e-6
l=49.11e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 200 -490 200 -470 {}
C {sg13g2_pr/rppd.sym} 200 -440 0 0 {name=RINN3
w=4e-6
l=49.11e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 200 -410 200 -390 {}
C {sg13g2_pr/rppd.sym} 200 -360 0 0 {name=RINN4
w=4e-6
l=49.11e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 200 -330 200 -310 {}
C {sg13g2_pr/rppd.sym} 200 -280 0 0 {name=RINN5
w=4e-6
l=49.11e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 -630 2 1 {name=l3 sig_type=std_logic lab=inn}
C {lab_pin.sym} 200 -250 2 1 {name=l4 sig_type=std_logic lab=sn}
T {tap 0} 420 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -600 0 0 {name=RT0P1
w=4e-6
l=49.11e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 400 -570 400 -550 {}
C {sg13g2_pr/rppd.sym} 400 -520 0 0 {name=RT0P2
w=4e-6
l=49.11e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 400 -490 400 -470 {}
C {sg13g2_pr/rppd.sym} 400 -440 0 0 {name=RT0P3
w=4e-6
l=49.11e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 400 -410 400 -390 {}
C {sg13g2_pr/rppd.sym} 400 -360 0 0 {name=RT0P4
w=4e-6
l=49.11e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 400 -330 400 -310 {}
C {sg13g2_pr/rppd.sym} 400 -280 0 0 {name=RT0P5
w=4e-6
l=49.11e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 400 -250 400 -230 {}
C {sg13g2_pr/rppd.sym} 400 -200 0 0 {name=RT0P6
w=4e-6
l=49.11e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 400 -170 400 -150 {}
C {sg13g2_pr/rppd.sym} 400 -120 0 0 {name=RT0P7
w=4e-6
l=49.11e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 400 -90 400 -70 {}
C {sg13g2_pr/rppd.sym} 400 -40 0 0 {name=RT0P8
w=4e-6
l=49.11e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 -630 2 1 {name=l5 sig_type=std_logic lab=t0p}
C {lab_pin.sym} 400 -10 2 1 {name=l6 sig_type=std_logic lab=sp}
T {tap 0} 620 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -600 0 0 {name=RT0N1
w=4e-6
l=49.11e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 600 -570 600 -550 {}
C {sg13g2_pr/rppd.sym} 600 -520 0 0 {name=RT0N2
w=4e-6
l=49.11e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 600 -490 600 -470 {}
C {sg13g2_pr/rppd.sym} 600 -440 0 0 {name=RT0N3
w=4e-6
l=49.11e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 600 -410 600 -390 {}
C {sg13g2_pr/rppd.sym} 600 -360 0 0 {name=RT0N4
w=4e-6
l=49.11e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 600 -330 600 -310 {}
C {sg13g2_pr/rppd.sym} 600 -280 0 0 {name=RT0N5
w=4e-6
l=49.11e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 600 -250 600 -230 {}
C {sg13g2_pr/rppd.sym} 600 -200 0 0 {name=RT0N6
w=4e-6
l=49.11e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 600 -170 600 -150 {}
C {sg13g2_pr/rppd.sym} 600 -120 0 0 {name=RT0N7
w=4e-6
l=49.11e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 600 -90 600 -70 {}
C {sg13g2_pr/rppd.sym} 600 -40 0 0 {name=RT0N8
w=4e-6
l=49.11e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 -630 2 1 {name=l7 sig_type=std_logic lab=t0n}
C {lab_pin.sym} 600 -10 2 1 {name=l8 sig_type=std_logic lab=sn}
T {tap 1} 820 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 -600 0 0 {name=RT1P1
w=4e-6
l=49.11e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 800 -570 800 -550 {}
C {sg13g2_pr/rppd.sym} 800 -520 0 0 {name=RT1P2
w=4e-6
l=49.11e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 800 -490 800 -470 {}
C {sg13g2_pr/rppd.sym} 800 -440 0 0 {name=RT1P3
w=4e-6
l=49.11e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 800 -410 800 -390 {}
C {sg13g2_pr/rppd.sym} 800 -360 0 0 {name=RT1P4
w=4e-6
l=49.11e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 800 -330 800 -310 {}
C {sg13g2_pr/rppd.sym} 800 -280 0 0 {name=RT1P5
w=4e-6
l=49.11e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 800 -250 800 -230 {}
C {sg13g2_pr/rppd.sym} 800 -200 0 0 {name=RT1P6
w=4e-6
l=49.11e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 800 -170 800 -150 {}
C {sg13g2_pr/rppd.sym} 800 -120 0 0 {name=RT1P7
w=4e-6
l=49.11e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 800 -90 800 -70 {}
C {sg13g2_pr/rppd.sym} 800 -40 0 0 {name=RT1P8
w=4e-6
l=49.11e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 800 -630 2 1 {name=l9 sig_type=std_logic lab=t1p}
C {lab_pin.sym} 800 -10 2 1 {name=l10 sig_type=std_logic lab=sp}
T {tap 1} 1020 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 -600 0 0 {name=RT1N1
w=4e-6
l=49.11e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1000 -570 1000 -550 {}
C {sg13g2_pr/rppd.sym} 1000 -520 0 0 {name=RT1N2
w=4e-6
l=49.11e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1000 -490 1000 -470 {}
C {sg13g2_pr/rppd.sym} 1000 -440 0 0 {name=RT1N3
w=4e-6
l=49.11e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1000 -410 1000 -390 {}
C {sg13g2_pr/rppd.sym} 1000 -360 0 0 {name=RT1N4
w=4e-6
l=49.11e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1000 -330 1000 -310 {}
C {sg13g2_pr/rppd.sym} 1000 -280 0 0 {name=RT1N5
w=4e-6
l=49.11e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1000 -250 1000 -230 {}
C {sg13g2_pr/rppd.sym} 1000 -200 0 0 {name=RT1N6
w=4e-6
l=49.11e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1000 -170 1000 -150 {}
C {sg13g2_pr/rppd.sym} 1000 -120 0 0 {name=RT1N7
w=4e-6
l=49.11e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1000 -90 1000 -70 {}
C {sg13g2_pr/rppd.sym} 1000 -40 0 0 {name=RT1N8
w=4e-6
l=49.11e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1000 -630 2 1 {name=l11 sig_type=std_logic lab=t1n}
C {lab_pin.sym} 1000 -10 2 1 {name=l12 sig_type=std_logic lab=sn}
T {tap 2} 1220 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 -600 0 0 {name=RT2P1
w=4e-6
l=49.11e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1200 -570 1200 -550 {}
C {sg13g2_pr/rppd.sym} 1200 -520 0 0 {name=RT2P2
w=4e-6
l=49.11e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1200 -490 1200 -470 {}
C {sg13g2_pr/rppd.sym} 1200 -440 0 0 {name=RT2P3
w=4e-6
l=49.11e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1200 -410 1200 -390 {}
C {sg13g2_pr/rppd.sym} 1200 -360 0 0 {name=RT2P4
w=4e-6
l=49.11e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1200 -330 1200 -310 {}
C {sg13g2_pr/rppd.sym} 1200 -280 0 0 {name=RT2P5
w=4e-6
l=49.11e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1200 -250 1200 -230 {}
C {sg13g2_pr/rppd.sym} 1200 -200 0 0 {name=RT2P6
w=4e-6
l=49.11e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1200 -170 1200 -150 {}
C {sg13g2_pr/rppd.sym} 1200 -120 0 0 {name=RT2P7
w=4e-6
l=49.11e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1200 -90 1200 -70 {}
C {sg13g2_pr/rppd.sym} 1200 -40 0 0 {name=RT2P8
w=4e-6
l=49.11e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1200 -630 2 1 {name=l13 sig_type=std_logic lab=t2p}
C {lab_pin.sym} 1200 -10 2 1 {name=l14 sig_type=std_logic lab=sp}
T {tap 2} 1420 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 -600 0 0 {name=RT2N1
w=4e-6
l=49.11e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1400 -570 1400 -550 {}
C {sg13g2_pr/rppd.sym} 1400 -520 0 0 {name=RT2N2
w=4e-6
l=49.11e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1400 -490 1400 -470 {}
C {sg13g2_pr/rppd.sym} 1400 -440 0 0 {name=RT2N3
w=4e-6
l=49.11e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1400 -410 1400 -390 {}
C {sg13g2_pr/rppd.sym} 1400 -360 0 0 {name=RT2N4
w=4e-6
l=49.11e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1400 -330 1400 -310 {}
C {sg13g2_pr/rppd.sym} 1400 -280 0 0 {name=RT2N5
w=4e-6
l=49.11e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1400 -250 1400 -230 {}
C {sg13g2_pr/rppd.sym} 1400 -200 0 0 {name=RT2N6
w=4e-6
l=49.11e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1400 -170 1400 -150 {}
C {sg13g2_pr/rppd.sym} 1400 -120 0 0 {name=RT2N7
w=4e-6
l=49.11e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1400 -90 1400 -70 {}
C {sg13g2_pr/rppd.sym} 1400 -40 0 0 {name=RT2N8
w=4e-6
l=49.11e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1400 -630 2 1 {name=l15 sig_type=std_logic lab=t2n}
C {lab_pin.sym} 1400 -10 2 1 {name=l16 sig_type=std_logic lab=sn}
T {tap 3} 1620 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 -600 0 0 {name=RT3P1
w=4e-6
l=49.11e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1600 -570 1600 -550 {}
C {sg13g2_pr/rppd.sym} 1600 -520 0 0 {name=RT3P2
w=4e-6
l=49.11e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1600 -490 1600 -470 {}
C {sg13g2_pr/rppd.sym} 1600 -440 0 0 {name=RT3P3
w=4e-6
l=49.11e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1600 -410 1600 -390 {}
C {sg13g2_pr/rppd.sym} 1600 -360 0 0 {name=RT3P4
w=4e-6
l=49.11e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1600 -330 1600 -310 {}
C {sg13g2_pr/rppd.sym} 1600 -280 0 0 {name=RT3P5
w=4e-6
l=49.11e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1600 -250 1600 -230 {}
C {sg13g2_pr/rppd.sym} 1600 -200 0 0 {name=RT3P6
w=4e-6
l=49.11e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1600 -170 1600 -150 {}
C {sg13g2_pr/rppd.sym} 1600 -120 0 0 {name=RT3P7
w=4e-6
l=49.11e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1600 -90 1600 -70 {}
C {sg13g2_pr/rppd.sym} 1600 -40 0 0 {name=RT3P8
w=4e-6
l=49.11e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1600 -630 2 1 {name=l17 sig_type=std_logic lab=t3p}
C {lab_pin.sym} 1600 -10 2 1 {name=l18 sig_type=std_logic lab=sp}
T {tap 3} 1820 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 -600 0 0 {name=RT3N1
w=4e-6
l=49.11e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1800 -570 1800 -550 {}
C {sg13g2_pr/rppd.sym} 1800 -520 0 0 {name=RT3N2
w=4e-6
l=49.11e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1800 -490 1800 -470 {}
C {sg13g2_pr/rppd.sym} 1800 -440 0 0 {name=RT3N3
w=4e-6
l=49.11e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1800 -410 1800 -390 {}
C {sg13g2_pr/rppd.sym} 1800 -360 0 0 {name=RT3N4
w=4e-6
l=49.11e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1800 -330 1800 -310 {}
C {sg13g2_pr/rppd.sym} 1800 -280 0 0 {name=RT3N5
w=4e-6
l=49.11e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1800 -250 1800 -230 {}
C {sg13g2_pr/rppd.sym} 1800 -200 0 0 {name=RT3N6
w=4e-6
l=49.11e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1800 -170 1800 -150 {}
C {sg13g2_pr/rppd.sym} 1800 -120 0 0 {name=RT3N7
w=4e-6
l=49.11e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1800 -90 1800 -70 {}
C {sg13g2_pr/rppd.sym} 1800 -40 0 0 {name=RT3N8
w=4e-6
l=49.11e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1800 -630 2 1 {name=l19 sig_type=std_logic lab=t3n}
C {lab_pin.sym} 1800 -10 2 1 {name=l20 sig_type=std_logic lab=sn}
