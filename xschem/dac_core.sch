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
T {one rppd of the summed length stands for each resistor here; the drawn core splits them into 3.2 kohm units (5 for rin, 8 for a tap) in common centroid} -400 -800 0 0 0.25 0.25 {}
T {R = 256.9 ohm/um * l + 70 ohm at w = 1 um; every resistor is its own instance so each varies on its own under mismatch} -400 -770 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 -600 0 0 {name=RINP
w=1e-6
l=62.01e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 -630 2 1 {name=l14 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 -570 2 1 {name=l15 sig_type=std_logic lab=sp}
T {rin 16 kohm} 90 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 -600 0 0 {name=RINN
w=1e-6
l=62.01e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 560 -630 2 1 {name=l16 sig_type=std_logic lab=inn}
C {lab_pin.sym} 560 -570 2 1 {name=l17 sig_type=std_logic lab=sn}
T {rin 16 kohm} 650 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -430 0 0 {name=RT0P
w=1e-6
l=99.38e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 -460 2 1 {name=l18 sig_type=std_logic lab=t0p}
C {lab_pin.sym} 0 -400 2 1 {name=l19 sig_type=std_logic lab=sp}
T {tap 0, 25.6 kohm} 90 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 -430 0 0 {name=RT0N
w=1e-6
l=99.38e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 560 -460 2 1 {name=l20 sig_type=std_logic lab=t0n}
C {lab_pin.sym} 560 -400 2 1 {name=l21 sig_type=std_logic lab=sn}
T {tap 0, 25.6 kohm} 650 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -260 0 0 {name=RT1P
w=1e-6
l=99.38e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 -290 2 1 {name=l22 sig_type=std_logic lab=t1p}
C {lab_pin.sym} 0 -230 2 1 {name=l23 sig_type=std_logic lab=sp}
T {tap 1, 25.6 kohm} 90 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 -260 0 0 {name=RT1N
w=1e-6
l=99.38e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 560 -290 2 1 {name=l24 sig_type=std_logic lab=t1n}
C {lab_pin.sym} 560 -230 2 1 {name=l25 sig_type=std_logic lab=sn}
T {tap 1, 25.6 kohm} 650 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -90 0 0 {name=RT2P
w=1e-6
l=99.38e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 -120 2 1 {name=l26 sig_type=std_logic lab=t2p}
C {lab_pin.sym} 0 -60 2 1 {name=l27 sig_type=std_logic lab=sp}
T {tap 2, 25.6 kohm} 90 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 -90 0 0 {name=RT2N
w=1e-6
l=99.38e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 560 -120 2 1 {name=l28 sig_type=std_logic lab=t2n}
C {lab_pin.sym} 560 -60 2 1 {name=l29 sig_type=std_logic lab=sn}
T {tap 2, 25.6 kohm} 650 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 80 0 0 {name=RT3P
w=1e-6
l=99.38e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 50 2 1 {name=l30 sig_type=std_logic lab=t3p}
C {lab_pin.sym} 0 110 2 1 {name=l31 sig_type=std_logic lab=sp}
T {tap 3, 25.6 kohm} 90 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 80 0 0 {name=RT3N
w=1e-6
l=99.38e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 560 50 2 1 {name=l32 sig_type=std_logic lab=t3n}
C {lab_pin.sym} 560 110 2 1 {name=l33 sig_type=std_logic lab=sn}
T {tap 3, 25.6 kohm} 650 70 0 0 0.2 0.2 {}
