v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -520 0 0 {name=p3 lab=vrefp}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=vrefn}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=d}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=en}
C {ipin.sym} -400 -360 0 0 {name=p7 lab=enb}
C {opin.sym} -400 -320 0 0 {name=p8 lab=ap}
C {opin.sym} -400 -280 0 0 {name=p9 lab=an}
T {junction areas are left at 0 so the kit's pre_layout subcircuits compute them} -400 -900 0 0 0.25 0.25 {}
T {each side is an inverter between vrefp and vrefn followed by a transmission gate on the shared enable, so xa and xb are always driven and never leave the reference range} -400 -860 0 0 0.25 0.25 {}
T {the data inverters switch while the clock is high and the gates are open; every pulse edge then comes from en and enb, which all cells share} -400 -820 0 0 0.25 0.25 {}
T {the short closes as the gates open, so the charge left on ap and an goes across the pair instead of into the summing nodes} -400 -780 0 0 0.25 0.25 {}
T {data buffers} 0 -510 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MPD1
l=0.13u
w=4.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -370 2 1 {name=l100 sig_type=std_logic lab=db}
C {lab_pin.sym} -20 -400 0 0 {name=l101 sig_type=std_logic lab=d}
C {lab_pin.sym} 20 -430 2 1 {name=l102 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -400 2 1 {name=l103 sig_type=std_logic lab=vdd}
T {fast edges on the reference inverters, whose shoot-through from vrefp to vrefn lasts as long as their gate edge} 90 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -400 0 0 {name=MND1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 -370 2 1 {name=l104 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 -400 0 0 {name=l105 sig_type=std_logic lab=d}
C {lab_pin.sym} 580 -430 2 1 {name=l106 sig_type=std_logic lab=db}
C {lab_pin.sym} 580 -400 2 1 {name=l107 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -400 0 0 {name=MPD2
l=0.13u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1140 -370 2 1 {name=l108 sig_type=std_logic lab=dd}
C {lab_pin.sym} 1100 -400 0 0 {name=l109 sig_type=std_logic lab=db}
C {lab_pin.sym} 1140 -430 2 1 {name=l110 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 -400 2 1 {name=l111 sig_type=std_logic lab=vdd}
T {drives the b side inverter, 66 um of gate, in about 0.1 ns} 1210 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -230 0 0 {name=MND2
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -200 2 1 {name=l112 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 -230 0 0 {name=l113 sig_type=std_logic lab=db}
C {lab_pin.sym} 20 -260 2 1 {name=l114 sig_type=std_logic lab=dd}
C {lab_pin.sym} 20 -230 2 1 {name=l115 sig_type=std_logic lab=vss}
T {reference inverters} 0 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 110 0 0 {name=MPA
l=0.13u
w=48u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 140 2 1 {name=l116 sig_type=std_logic lab=xa}
C {lab_pin.sym} -20 110 0 0 {name=l117 sig_type=std_logic lab=db}
C {lab_pin.sym} 20 80 2 1 {name=l118 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 20 110 2 1 {name=l119 sig_type=std_logic lab=vdd}
T {57 ohm from vrefp at Vsg 1 V; its well sits on vdd, so the drain junction stays reversed when the opening gate kicks xa past vrefp} 90 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 110 0 0 {name=MNA
l=0.13u
w=18u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 140 2 1 {name=l120 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 540 110 0 0 {name=l121 sig_type=std_logic lab=db}
C {lab_pin.sym} 580 80 2 1 {name=l122 sig_type=std_logic lab=xa}
C {lab_pin.sym} 580 110 2 1 {name=l123 sig_type=std_logic lab=vss}
T {57 ohm from vrefn at Vgs 1 V} 650 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 110 0 0 {name=MPB
l=0.13u
w=48u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1140 140 2 1 {name=l124 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1100 110 0 0 {name=l125 sig_type=std_logic lab=dd}
C {lab_pin.sym} 1140 80 2 1 {name=l126 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 1140 110 2 1 {name=l127 sig_type=std_logic lab=vdd}
T {as MPA} 1210 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 280 0 0 {name=MNB
l=0.13u
w=18u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 310 2 1 {name=l128 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} -20 280 0 0 {name=l129 sig_type=std_logic lab=dd}
C {lab_pin.sym} 20 250 2 1 {name=l130 sig_type=std_logic lab=xb}
C {lab_pin.sym} 20 280 2 1 {name=l131 sig_type=std_logic lab=vss}
T {as MNA} 90 270 0 0 0.2 0.2 {}
T {enable gates} 0 510 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 620 0 0 {name=MPTA
l=0.13u
w=40u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 650 2 1 {name=l132 sig_type=std_logic lab=ap}
C {lab_pin.sym} -20 620 0 0 {name=l133 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 590 2 1 {name=l134 sig_type=std_logic lab=xa}
C {lab_pin.sym} 20 620 2 1 {name=l135 sig_type=std_logic lab=vdd}
T {carries vrefp with Vsg near 1 V} 90 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 620 0 0 {name=MNTA
l=0.13u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 650 2 1 {name=l136 sig_type=std_logic lab=xa}
C {lab_pin.sym} 540 620 0 0 {name=l137 sig_type=std_logic lab=en}
C {lab_pin.sym} 580 590 2 1 {name=l138 sig_type=std_logic lab=ap}
C {lab_pin.sym} 580 620 2 1 {name=l139 sig_type=std_logic lab=vss}
T {carries vrefn with Vgs near 1 V} 650 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 620 0 0 {name=MPTB
l=0.13u
w=40u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1140 650 2 1 {name=l140 sig_type=std_logic lab=an}
C {lab_pin.sym} 1100 620 0 0 {name=l141 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1140 590 2 1 {name=l142 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1140 620 2 1 {name=l143 sig_type=std_logic lab=vdd}
T {as MPTA} 1210 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 790 0 0 {name=MNTB
l=0.13u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 820 2 1 {name=l144 sig_type=std_logic lab=xb}
C {lab_pin.sym} -20 790 0 0 {name=l145 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 760 2 1 {name=l146 sig_type=std_logic lab=an}
C {lab_pin.sym} 20 790 2 1 {name=l147 sig_type=std_logic lab=vss}
T {as MNTA} 90 780 0 0 0.2 0.2 {}
T {short while idle} 0 1020 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1130 0 0 {name=MNSH
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1160 2 1 {name=l148 sig_type=std_logic lab=an}
C {lab_pin.sym} -20 1130 0 0 {name=l149 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 1100 2 1 {name=l150 sig_type=std_logic lab=ap}
C {lab_pin.sym} 20 1130 2 1 {name=l151 sig_type=std_logic lab=vss}
T {8 um only: the short overlaps the opening gates for a few tens of ps, and a 16 um one pulled milliamperes from vrefp to vrefn at every edge} 90 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1130 0 0 {name=MPSH
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 1160 2 1 {name=l152 sig_type=std_logic lab=ap}
C {lab_pin.sym} 540 1130 0 0 {name=l153 sig_type=std_logic lab=en}
C {lab_pin.sym} 580 1100 2 1 {name=l154 sig_type=std_logic lab=an}
C {lab_pin.sym} 580 1130 2 1 {name=l155 sig_type=std_logic lab=vdd}
T {ap and an sit near 0.6 V, so both halves conduct; the pulse comes out 0.1 to 0.3 ns long, a gain of +0.5% at slow_cold} 650 1120 0 0 0.2 0.2 {}
T {wire loads} 0 1360 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 1470 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 1440 2 1 {name=l156 sig_type=std_logic lab=ap}
C {lab_pin.sym} 0 1500 2 1 {name=l157 sig_type=std_logic lab=vss}
T {inside the cell} 20 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 560 1470 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 560 1440 2 1 {name=l158 sig_type=std_logic lab=an}
C {lab_pin.sym} 560 1500 2 1 {name=l159 sig_type=std_logic lab=vss}
T {inside the cell} 580 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1120 1470 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1120 1440 2 1 {name=l160 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1120 1500 2 1 {name=l161 sig_type=std_logic lab=vss}
T {inverter to gate} 1140 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1640 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 1610 2 1 {name=l162 sig_type=std_logic lab=xb}
C {lab_pin.sym} 0 1670 2 1 {name=l163 sig_type=std_logic lab=vss}
T {inverter to gate} 20 1630 0 0 0.2 0.2 {}
