v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=clk}
C {opin.sym} -400 -480 0 0 {name=p4 lab=ck}
C {opin.sym} -400 -440 0 0 {name=p5 lab=ckb}
T {junction areas are left at 0 so the kit's pre_layout subcircuits compute them} -400 -760 0 0 0.25 0.25 {}
T {ckb takes one stage and ck two, so ck follows ckb by 30 to 75 ps and the taps change after the pulse has ended} -400 -720 0 0 0.25 0.25 {}
T {p/n ratio 2.3 in every stage keeps rise and fall delays equal, which holds the rtz pulse at ts/2} -400 -690 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -560 0 0 {name=MPB
l=0.13u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -530 2 1 {name=l6 sig_type=std_logic lab=ckb}
C {lab_pin.sym} -20 -560 0 0 {name=l7 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 -590 2 1 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -560 2 1 {name=l9 sig_type=std_logic lab=vdd}
T {ckb drives the enable nand of 8 switch cells, about 160 fF; fast edges keep the rtz pulse width steady over corners} 90 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -560 0 0 {name=MNB
l=0.13u
w=7u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 -590 2 1 {name=l10 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 540 -560 0 0 {name=l11 sig_type=std_logic lab=clk}
C {lab_pin.sym} 580 -530 2 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 -560 2 1 {name=l13 sig_type=std_logic lab=vss}
T {ckb pull-down; ratio set for equal rise and fall delay} 650 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -390 0 0 {name=MP1
l=0.13u
w=2.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -360 2 1 {name=l14 sig_type=std_logic lab=ckn}
C {lab_pin.sym} -20 -390 0 0 {name=l15 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 -420 2 1 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -390 2 1 {name=l17 sig_type=std_logic lab=vdd}
T {first stage of ck; small load on clk} 90 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -390 0 0 {name=MN1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 -420 2 1 {name=l18 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 540 -390 0 0 {name=l19 sig_type=std_logic lab=clk}
C {lab_pin.sym} 580 -360 2 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 -390 2 1 {name=l21 sig_type=std_logic lab=vss}
T {first stage of ck} 650 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -220 0 0 {name=MP2
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -190 2 1 {name=l22 sig_type=std_logic lab=ck}
C {lab_pin.sym} -20 -220 0 0 {name=l23 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 20 -250 2 1 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -220 2 1 {name=l25 sig_type=std_logic lab=vdd}
T {ck drives comparator, 3 flip-flops and 30 fF of spine} 90 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -220 0 0 {name=MN2
l=0.13u
w=2.5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 -250 2 1 {name=l26 sig_type=std_logic lab=ck}
C {lab_pin.sym} 540 -220 0 0 {name=l27 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 580 -190 2 1 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 -220 2 1 {name=l29 sig_type=std_logic lab=vss}
T {ck pull-down} 650 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 -50 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 -80 2 1 {name=l30 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 0 -20 2 1 {name=l31 sig_type=std_logic lab=vss}
T {wire load, short local net} 90 -60 0 0 0.2 0.2 {}
