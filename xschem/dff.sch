v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=ck}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=d}
C {opin.sym} -400 -400 0 0 {name=p6 lab=q}
T {junction areas are left at 0 so the kit's pre_layout subcircuits compute them} -400 -800 0 0 0.25 0.25 {}
T {master passes while ck is low, slave while ck is high; there is no clear, because the comparator's latch holds d0 at 0 in reset and three clock edges then empty the tap line} -400 -760 0 0 0.25 0.25 {}
T {local clock} 0 -600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -390 0 0 {name=MPC
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -360 2 1 {name=l8 sig_type=std_logic lab=ckn}
C {lab_pin.sym} -20 -390 0 0 {name=l9 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 -420 2 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -390 2 1 {name=l11 sig_type=std_logic lab=vdd}
T {local inverted clock, 4 tg gates} 90 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -390 0 0 {name=MNC
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 -420 2 1 {name=l12 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 540 -390 0 0 {name=l13 sig_type=std_logic lab=ck}
C {lab_pin.sym} 580 -360 2 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 -390 2 1 {name=l15 sig_type=std_logic lab=vss}
T {local inverted clock} 650 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1120 -390 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1120 -420 2 1 {name=l16 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 1120 -360 2 1 {name=l17 sig_type=std_logic lab=vss}
T {wire load, clock runs across the cell} 1210 -400 0 0 0.2 0.2 {}
T {master} 0 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -50 0 0 {name=MN1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -80 2 1 {name=l18 sig_type=std_logic lab=d}
C {lab_pin.sym} -20 -50 0 0 {name=l19 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 20 -20 2 1 {name=l20 sig_type=std_logic lab=m1}
C {lab_pin.sym} 20 -50 2 1 {name=l21 sig_type=std_logic lab=vss}
T {input gate; small load on the latch that drives d} 90 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -50 0 0 {name=MP1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 -20 2 1 {name=l22 sig_type=std_logic lab=d}
C {lab_pin.sym} 540 -50 0 0 {name=l23 sig_type=std_logic lab=ck}
C {lab_pin.sym} 580 -80 2 1 {name=l24 sig_type=std_logic lab=m1}
C {lab_pin.sym} 580 -50 2 1 {name=l25 sig_type=std_logic lab=vdd}
T {input gate, p half} 650 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1120 -50 0 0 {name=CW2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1120 -80 2 1 {name=l26 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1120 -20 2 1 {name=l27 sig_type=std_logic lab=vss}
T {wire load} 1210 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=MPM1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 150 2 1 {name=l28 sig_type=std_logic lab=m2}
C {lab_pin.sym} -20 120 0 0 {name=l29 sig_type=std_logic lab=m1}
C {lab_pin.sym} 20 90 2 1 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 120 2 1 {name=l31 sig_type=std_logic lab=vdd}
T {master inverter} 90 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1120 120 0 0 {name=CW3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1120 90 2 1 {name=l36 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1120 150 2 1 {name=l37 sig_type=std_logic lab=vss}
T {wire load} 1210 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 290 0 0 {name=MNM1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 260 2 1 {name=l38 sig_type=std_logic lab=m2}
C {lab_pin.sym} -20 290 0 0 {name=l39 sig_type=std_logic lab=m1}
C {lab_pin.sym} 20 320 2 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 290 2 1 {name=l41 sig_type=std_logic lab=vss}
T {master inverter} 90 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 460 0 0 {name=MPF
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 490 2 1 {name=l46 sig_type=std_logic lab=m3}
C {lab_pin.sym} -20 460 0 0 {name=l47 sig_type=std_logic lab=m2}
C {lab_pin.sym} 20 430 2 1 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 460 2 1 {name=l49 sig_type=std_logic lab=vdd}
T {weak keeper, only holds m1} 90 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 460 0 0 {name=MNF
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 430 2 1 {name=l50 sig_type=std_logic lab=m3}
C {lab_pin.sym} 540 460 0 0 {name=l51 sig_type=std_logic lab=m2}
C {lab_pin.sym} 580 490 2 1 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 460 2 1 {name=l53 sig_type=std_logic lab=vss}
T {weak keeper, minimum width} 650 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 630 0 0 {name=MN2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 600 2 1 {name=l54 sig_type=std_logic lab=m3}
C {lab_pin.sym} -20 630 0 0 {name=l55 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 660 2 1 {name=l56 sig_type=std_logic lab=m1}
C {lab_pin.sym} 20 630 2 1 {name=l57 sig_type=std_logic lab=vss}
T {keeper gate, minimum so d overrides it quickly} 90 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 630 0 0 {name=MP2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 660 2 1 {name=l58 sig_type=std_logic lab=m3}
C {lab_pin.sym} 540 630 0 0 {name=l59 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 580 600 2 1 {name=l60 sig_type=std_logic lab=m1}
C {lab_pin.sym} 580 630 2 1 {name=l61 sig_type=std_logic lab=vdd}
T {keeper gate, minimum} 650 620 0 0 0.2 0.2 {}
T {slave} 0 760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 970 0 0 {name=MN3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 940 2 1 {name=l62 sig_type=std_logic lab=m2}
C {lab_pin.sym} -20 970 0 0 {name=l63 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 1000 2 1 {name=l64 sig_type=std_logic lab=s1}
C {lab_pin.sym} 20 970 2 1 {name=l65 sig_type=std_logic lab=vss}
T {slave gate, drives s1 and the q inverter} 90 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 970 0 0 {name=MP3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 1000 2 1 {name=l66 sig_type=std_logic lab=m2}
C {lab_pin.sym} 540 970 0 0 {name=l67 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 580 940 2 1 {name=l68 sig_type=std_logic lab=s1}
C {lab_pin.sym} 580 970 2 1 {name=l69 sig_type=std_logic lab=vdd}
T {slave gate, p half} 650 960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1120 970 0 0 {name=CW4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1120 940 2 1 {name=l70 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1120 1000 2 1 {name=l71 sig_type=std_logic lab=vss}
T {wire load} 1210 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1140 0 0 {name=MPS
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1170 2 1 {name=l72 sig_type=std_logic lab=s2}
C {lab_pin.sym} -20 1140 0 0 {name=l73 sig_type=std_logic lab=s1}
C {lab_pin.sym} 20 1110 2 1 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1140 2 1 {name=l75 sig_type=std_logic lab=vdd}
T {slave forward inverter, drives the keeper} 90 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1140 0 0 {name=MNS
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 1110 2 1 {name=l76 sig_type=std_logic lab=s2}
C {lab_pin.sym} 540 1140 0 0 {name=l77 sig_type=std_logic lab=s1}
C {lab_pin.sym} 580 1170 2 1 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 1140 2 1 {name=l79 sig_type=std_logic lab=vss}
T {slave forward inverter} 650 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1310 0 0 {name=MPS1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1340 2 1 {name=l80 sig_type=std_logic lab=s3}
C {lab_pin.sym} -20 1310 0 0 {name=l81 sig_type=std_logic lab=s2}
C {lab_pin.sym} 20 1280 2 1 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1310 2 1 {name=l83 sig_type=std_logic lab=vdd}
T {slave keeper inverter, weak} 90 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1480 0 0 {name=MNS1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1450 2 1 {name=l88 sig_type=std_logic lab=s3}
C {lab_pin.sym} -20 1480 0 0 {name=l89 sig_type=std_logic lab=s2}
C {lab_pin.sym} 20 1510 2 1 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1480 2 1 {name=l91 sig_type=std_logic lab=vss}
T {slave keeper inverter, weak} 90 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1650 0 0 {name=MN4
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1620 2 1 {name=l96 sig_type=std_logic lab=s3}
C {lab_pin.sym} -20 1650 0 0 {name=l97 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 20 1680 2 1 {name=l98 sig_type=std_logic lab=s1}
C {lab_pin.sym} 20 1650 2 1 {name=l99 sig_type=std_logic lab=vss}
T {keeper gate, minimum} 90 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1650 0 0 {name=MP4
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 1680 2 1 {name=l100 sig_type=std_logic lab=s3}
C {lab_pin.sym} 540 1650 0 0 {name=l101 sig_type=std_logic lab=ck}
C {lab_pin.sym} 580 1620 2 1 {name=l102 sig_type=std_logic lab=s1}
C {lab_pin.sym} 580 1650 2 1 {name=l103 sig_type=std_logic lab=vdd}
T {keeper gate, minimum} 650 1640 0 0 0.2 0.2 {}
T {outputs} 0 1780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1990 0 0 {name=MPQ
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 2020 2 1 {name=l104 sig_type=std_logic lab=q}
C {lab_pin.sym} -20 1990 0 0 {name=l105 sig_type=std_logic lab=s1}
C {lab_pin.sym} 20 1960 2 1 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1990 2 1 {name=l107 sig_type=std_logic lab=vdd}
T {q drives the next flip-flop and two switch cells, about 15 fF} 90 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1990 0 0 {name=MNQ
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 1960 2 1 {name=l108 sig_type=std_logic lab=q}
C {lab_pin.sym} 540 1990 0 0 {name=l109 sig_type=std_logic lab=s1}
C {lab_pin.sym} 580 2020 2 1 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 1990 2 1 {name=l111 sig_type=std_logic lab=vss}
T {q pull-down} 650 1980 0 0 0.2 0.2 {}
