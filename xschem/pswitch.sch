v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=a}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=b}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=gb}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=vdd}
T {junction areas are left at 0 so the kit's pre_layout subcircuits compute them} -400 -900 0 0 0.25 0.25 {}
T {switch} 0 -510 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MP
l=0.13u
w=7.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -370 2 1 {name=l100 sig_type=std_logic lab=b}
C {lab_pin.sym} -20 -400 0 0 {name=l101 sig_type=std_logic lab=gb}
C {lab_pin.sym} 20 -430 2 1 {name=l102 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 -400 2 1 {name=l103 sig_type=std_logic lab=vdd}
T {one unit; wider switches are parallel instances} 90 -410 0 0 0.2 0.2 {}
