v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -600 0 0 {name=p1 lab=a}
C {iopin.sym} -700 -560 0 0 {name=p2 lab=b}
C {ipin.sym} -700 -520 0 0 {name=p3 lab=en}
C {ipin.sym} -700 -480 0 0 {name=p4 lab=enb}
C {iopin.sym} -700 -440 0 0 {name=p5 lab=vdd}
C {iopin.sym} -700 -400 0 0 {name=p6 lab=vss}
T {junction areas are left at 0 so the kit's pre_layout subcircuits compute them} -700 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -600 0 0 {name=MN
l=0.13u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -630 2 1 {name=l7 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 -570 2 1 {name=l8 sig_type=std_logic lab=b}
C {lab_pin.sym} -20 -600 0 0 {name=l9 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 -600 2 1 {name=l10 sig_type=std_logic lab=vss}
T {near 0.6 V the nmos keeps only 0.48 V of gate drive at 1.08 V, so 20 um takes the low side} 90 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -350 0 0 {name=MP
l=0.13u
w=60u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -320 2 1 {name=l11 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 -380 2 1 {name=l12 sig_type=std_logic lab=b}
C {lab_pin.sym} -20 -350 0 0 {name=l13 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 -350 2 1 {name=l14 sig_type=std_logic lab=vdd}
T {the pmos carries the switch at slow_cold, 1.1 kohm for the unit at 0.6 V; instances scale it with m} 90 -370 0 0 0.2 0.2 {}
