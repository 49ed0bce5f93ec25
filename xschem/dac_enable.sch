v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=ph}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=rstb}
C {opin.sym} -400 -440 0 0 {name=p5 lab=en}
C {opin.sym} -400 -400 0 0 {name=p6 lab=enb}
T {junction areas are left at 0 so the kit's pre_layout subcircuits compute them} -400 -900 0 0 0.25 0.25 {}
T {one enable for the switch cells of all four taps, so every pulse edge falls at the same instant; rstb low holds every pair shorted} -400 -860 0 0 0.25 0.25 {}
T {nand} 0 -510 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MPE1
l=0.13u
w=34u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -370 2 1 {name=l100 sig_type=std_logic lab=enb}
C {lab_pin.sym} -20 -400 0 0 {name=l101 sig_type=std_logic lab=ph}
C {lab_pin.sym} 20 -430 2 1 {name=l102 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -400 2 1 {name=l103 sig_type=std_logic lab=vdd}
T {enb carries about 400 fF of gates; rises as fast as it falls} 90 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -400 0 0 {name=MPE2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 -370 2 1 {name=l104 sig_type=std_logic lab=enb}
C {lab_pin.sym} 540 -400 0 0 {name=l105 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 580 -430 2 1 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -400 2 1 {name=l107 sig_type=std_logic lab=vdd}
T {only holds enb high in reset} 650 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -400 0 0 {name=MNE1
l=0.13u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1140 -370 2 1 {name=l108 sig_type=std_logic lab=ex}
C {lab_pin.sym} 1100 -400 0 0 {name=l109 sig_type=std_logic lab=ph}
C {lab_pin.sym} 1140 -430 2 1 {name=l110 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1140 -400 2 1 {name=l111 sig_type=std_logic lab=vss}
T {series pair, twice the width of a single pull-down} 1210 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -230 0 0 {name=MNE2
l=0.13u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -200 2 1 {name=l112 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 -230 0 0 {name=l113 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 20 -260 2 1 {name=l114 sig_type=std_logic lab=ex}
C {lab_pin.sym} 20 -230 2 1 {name=l115 sig_type=std_logic lab=vss}
T {inverter} 0 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 110 0 0 {name=MPI
l=0.13u
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 140 2 1 {name=l116 sig_type=std_logic lab=en}
C {lab_pin.sym} -20 110 0 0 {name=l117 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 80 2 1 {name=l118 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 110 2 1 {name=l119 sig_type=std_logic lab=vdd}
T {en carries about 200 fF of gates} 90 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 110 0 0 {name=MNI
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 140 2 1 {name=l120 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 110 0 0 {name=l121 sig_type=std_logic lab=enb}
C {lab_pin.sym} 580 80 2 1 {name=l122 sig_type=std_logic lab=en}
C {lab_pin.sym} 580 110 2 1 {name=l123 sig_type=std_logic lab=vss}
T {wire loads} 0 340 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 450 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 420 2 1 {name=l124 sig_type=std_logic lab=enb}
C {lab_pin.sym} 0 480 2 1 {name=l125 sig_type=std_logic lab=vss}
T {enable run along the four cells} 20 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 560 450 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 560 420 2 1 {name=l126 sig_type=std_logic lab=en}
C {lab_pin.sym} 560 480 2 1 {name=l127 sig_type=std_logic lab=vss}
T {enable run along the four cells} 580 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1120 450 0 0 {name=CW3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1120 420 2 1 {name=l128 sig_type=std_logic lab=ex}
C {lab_pin.sym} 1120 480 2 1 {name=l129 sig_type=std_logic lab=vss}
