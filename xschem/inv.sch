v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=a}
C {opin.sym} -400 -560 0 0 {name=p2 lab=y}
C {iopin.sym} -400 -520 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=vss}
T {junction areas are left at 0 so the kit's pre_layout subcircuits compute them} -400 -760 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -560 0 0 {name=MP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -530 2 1 {name=l5 sig_type=std_logic lab=y}
C {lab_pin.sym} -20 -560 0 0 {name=l6 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 -590 2 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -560 2 1 {name=l8 sig_type=std_logic lab=vdd}
T {twice the nmos width for about equal edges} 90 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -390 0 0 {name=MN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -420 2 1 {name=l9 sig_type=std_logic lab=y}
C {lab_pin.sym} -20 -390 0 0 {name=l10 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 -360 2 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -390 2 1 {name=l12 sig_type=std_logic lab=vss}
T {general use; wider drive by parallel instances} 90 -400 0 0 0.2 0.2 {}
