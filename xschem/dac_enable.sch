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
C {opin.sym} -400 -360 0 0 {name=p7 lab=sh}
C {opin.sym} -400 -320 0 0 {name=p8 lab=shb}
T {junction areas are left at 0 so the kit's pre_layout subcircuits compute them} -400 -900 0 0 0.25 0.25 {}
T {one enable for the switch cells of all four taps, so every pulse edge falls at the same instant; rstb low holds every pair shorted} -400 -860 0 0 0.25 0.25 {}
T {sh and shb drive the shorts; the gates close only after shb has risen, and sh rises only after en has fallen, so a short never conducts while a gate still connects vrefp or vrefn} -400 -820 0 0 0.25 0.25 {}
T {nand of ph, rstb and shb} 0 -510 0 0 0.3 0.3 {}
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
T {enb carries about 350 fF of gates; rises as fast as it falls} 90 -410 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 1140 -430 2 1 {name=l110 sig_type=std_logic lab=enstack}
C {lab_pin.sym} 1140 -400 2 1 {name=l111 sig_type=std_logic lab=vss}
T {series stack, over twice the width of a single pull-down} 1210 -410 0 0 0.2 0.2 {}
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
T {en carries about 190 fF of gates} 90 100 0 0 0.2 0.2 {}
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
T {short drive, an and-or-invert gate: sh = not (enlate or (ph and rstb))} 0 680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 790 0 0 {name=MNS1
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 820 2 1 {name=l200 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 790 0 0 {name=l201 sig_type=std_logic lab=enlate}
C {lab_pin.sym} 20 760 2 1 {name=l202 sig_type=std_logic lab=sh}
C {lab_pin.sym} 20 790 2 1 {name=l203 sig_type=std_logic lab=vss}
T {holds sh low through the pulse, after the stack has pulled it down} 90 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 790 0 0 {name=MNS2
l=0.13u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 820 2 1 {name=l204 sig_type=std_logic lab=nstack}
C {lab_pin.sym} 540 790 0 0 {name=l205 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 580 760 2 1 {name=l206 sig_type=std_logic lab=sh}
C {lab_pin.sym} 580 790 2 1 {name=l207 sig_type=std_logic lab=vss}
T {series pair; sh falls first on the rising ph and starts the pulse} 650 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 790 0 0 {name=MNS3
l=0.13u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1140 820 2 1 {name=l208 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 790 0 0 {name=l209 sig_type=std_logic lab=ph}
C {lab_pin.sym} 1140 760 2 1 {name=l210 sig_type=std_logic lab=nstack}
C {lab_pin.sym} 1140 790 2 1 {name=l211 sig_type=std_logic lab=vss}
T {as MNS2; rstb sits on top, so nstack is held at vss in reset} 1210 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=MPS1
l=0.13u
w=32u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 990 2 1 {name=l212 sig_type=std_logic lab=sh}
C {lab_pin.sym} -20 960 0 0 {name=l213 sig_type=std_logic lab=enlate}
C {lab_pin.sym} 20 930 2 1 {name=l214 sig_type=std_logic lab=pstack}
C {lab_pin.sym} 20 960 2 1 {name=l215 sig_type=std_logic lab=vdd}
T {sh rises on the delayed en, ending the pulse, into about 150 fF; series pair} 90 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 960 0 0 {name=MPS2
l=0.13u
w=32u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 990 2 1 {name=l216 sig_type=std_logic lab=pstack}
C {lab_pin.sym} 540 960 0 0 {name=l217 sig_type=std_logic lab=ph}
C {lab_pin.sym} 580 930 2 1 {name=l218 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 960 2 1 {name=l219 sig_type=std_logic lab=vdd}
T {as MPS1; already on when en falls} 650 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 960 0 0 {name=MPS3
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1140 990 2 1 {name=l220 sig_type=std_logic lab=pstack}
C {lab_pin.sym} 1100 960 0 0 {name=l221 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1140 930 2 1 {name=l222 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 960 2 1 {name=l223 sig_type=std_logic lab=vdd}
T {only holds the short on in reset} 1210 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1130 0 0 {name=MPH
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1160 2 1 {name=l224 sig_type=std_logic lab=shb}
C {lab_pin.sym} -20 1130 0 0 {name=l225 sig_type=std_logic lab=sh}
C {lab_pin.sym} 20 1100 2 1 {name=l226 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1130 2 1 {name=l227 sig_type=std_logic lab=vdd}
T {weak on purpose: shb carries about 150 fF, and its slow rise delays the pulse start most at slow_cold, where the short also settles slowest} 90 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1130 0 0 {name=MNH
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 1160 2 1 {name=l228 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1130 0 0 {name=l229 sig_type=std_logic lab=sh}
C {lab_pin.sym} 580 1100 2 1 {name=l230 sig_type=std_logic lab=shb}
C {lab_pin.sym} 580 1130 2 1 {name=l231 sig_type=std_logic lab=vss}
T {as MNI} 650 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1300 0 0 {name=CW4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 1270 2 1 {name=l232 sig_type=std_logic lab=sh}
C {lab_pin.sym} 0 1330 2 1 {name=l233 sig_type=std_logic lab=vss}
T {short gates along the four cells} 20 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 560 1300 0 0 {name=CW5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 560 1270 2 1 {name=l235 sig_type=std_logic lab=shb}
C {lab_pin.sym} 560 1330 2 1 {name=l236 sig_type=std_logic lab=vss}
T {short gates along the four cells} 580 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1120 1300 0 0 {name=CW6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1120 1270 2 1 {name=l238 sig_type=std_logic lab=nstack}
C {lab_pin.sym} 1120 1330 2 1 {name=l239 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1680 1300 0 0 {name=CW7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1680 1270 2 1 {name=l240 sig_type=std_logic lab=pstack}
C {lab_pin.sym} 1680 1330 2 1 {name=l241 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -400 0 0 {name=MNE3
l=0.13u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1700 -370 2 1 {name=l300 sig_type=std_logic lab=enstack}
C {lab_pin.sym} 1660 -400 0 0 {name=l301 sig_type=std_logic lab=shb}
C {lab_pin.sym} 1700 -430 2 1 {name=l302 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1700 -400 2 1 {name=l303 sig_type=std_logic lab=vss}
T {as MNE1; shb arrives last, so it sits next to enb} 1770 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -230 0 0 {name=MPE3
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1700 -200 2 1 {name=l304 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1660 -230 0 0 {name=l305 sig_type=std_logic lab=shb}
C {lab_pin.sym} 1700 -260 2 1 {name=l306 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 -230 2 1 {name=l307 sig_type=std_logic lab=vdd}
T {only holds enb high while the shorts conduct} 1770 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 450 0 0 {name=CW8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1680 420 2 1 {name=l308 sig_type=std_logic lab=enstack}
C {lab_pin.sym} 1680 480 2 1 {name=l309 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1680 790 0 0 {name=RL
w=1e-6
l=10.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1680 760 2 1 {name=l320 sig_type=std_logic lab=en}
C {lab_pin.sym} 1680 820 2 1 {name=l321 sig_type=std_logic lab=enlate}
T {2.7 kohm into about 40 fF of gates holds the short off for about 60 ps more at every corner, which sets the pulse width against half a period} 1740 770 0 0 0.2 0.2 {}
