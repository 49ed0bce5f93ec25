v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -700 -560 0 0 {name=p2 lab=vss}
C {ipin.sym} -700 -520 0 0 {name=p3 lab=ibias}
C {ipin.sym} -700 -480 0 0 {name=p4 lab=vrefp}
C {ipin.sym} -700 -440 0 0 {name=p5 lab=vrefn}
C {opin.sym} -700 -400 0 0 {name=p6 lab=ib1}
C {opin.sym} -700 -360 0 0 {name=p7 lab=ib2}
C {opin.sym} -700 -320 0 0 {name=p8 lab=vcm}
T {junction areas are left at 0 so the kit's pre_layout subcircuits compute them} -700 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -600 0 0 {name=MN
l=2u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -630 2 1 {name=l9 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -570 2 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 -600 0 0 {name=l11 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -600 2 1 {name=l12 sig_type=std_logic lab=vss}
T {takes the 10 uA pin current at 2 uA/um} 90 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -600 0 0 {name=MN2
l=2u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 -630 2 1 {name=l13 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 720 -570 2 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 -600 0 0 {name=l15 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 720 -600 2 1 {name=l16 sig_type=std_logic lab=vss}
T {copies 10 uA into the pmos diode} 790 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -350 0 0 {name=MP
l=4u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -320 2 1 {name=l17 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 -380 2 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -350 0 0 {name=l19 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 -350 2 1 {name=l20 sig_type=std_logic lab=vdd}
T {pmos diode at 1 uA/um; l=4u for matching and output resistance} 90 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -350 0 0 {name=MP1
l=4u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 -320 2 1 {name=l21 sig_type=std_logic lab=ib1}
C {lab_pin.sym} 720 -380 2 1 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 -350 0 0 {name=l23 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 720 -350 2 1 {name=l24 sig_type=std_logic lab=vdd}
T {20 uA into the first OTA} 790 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -350 0 0 {name=MP2
l=4u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -320 2 1 {name=l25 sig_type=std_logic lab=ib2}
C {lab_pin.sym} 1420 -380 2 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 -350 0 0 {name=l27 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1420 -350 2 1 {name=l28 sig_type=std_logic lab=vdd}
T {10 uA into the second OTA} 1490 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -50 0 0 {name=R1
w=1e-6
l=388.98e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 -80 2 1 {name=l29 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 0 -20 2 1 {name=l30 sig_type=std_logic lab=vcm}
T {100 kohm, draws 4 uA from the references} 60 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -50 0 0 {name=R2
w=1e-6
l=388.98e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 700 -80 2 1 {name=l31 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 700 -20 2 1 {name=l32 sig_type=std_logic lab=vrefn}
T {equal to R1, so vcm sits at 0.6 V} 760 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -50 0 0 {name=C1
model=cap_cmim
w=25.76e-6
l=25.76e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1400 -80 2 1 {name=l33 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1400 -20 2 1 {name=l34 sig_type=std_logic lab=vss}
T {1 pF filters vcm at 3 MHz, so one OTA's common-mode loop does not disturb the other} 1460 -70 0 0 0.2 0.2 {}
