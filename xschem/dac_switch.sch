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
C {ipin.sym} -400 -400 0 0 {name=p6 lab=ph}
C {ipin.sym} -400 -360 0 0 {name=p7 lab=phb}
C {ipin.sym} -400 -320 0 0 {name=p8 lab=rstb}
C {opin.sym} -400 -280 0 0 {name=p9 lab=ap}
C {opin.sym} -400 -240 0 0 {name=p10 lab=an}
T {junction areas are left at 0 so the kit's pre_layout subcircuits compute them} -400 -900 0 0 0.25 0.25 {}
T {each output reaches a reference through a data switch (set while the clock is high) and a phase switch (en, enb); the phase switches sit at ap and an so the data switches add no load there} -400 -860 0 0 0.25 0.25 {}
T {the short shares en and enb with the phase switches; with ap and an near 0.6 V it opens near 1 V on enb and 0.2 V on en, while the phase switches need about 0.55 V and 0.6 V, so they close only after the short has opened} -400 -830 0 0 0.25 0.25 {}
T {when the pulse ends the short turns on as the phase switches open (ap and an still sit at the references); the overlap draws at most 0.1 mA for about 10 ps at fast_hot} -400 -800 0 0 0.25 0.25 {}
T {phb is not used: the enable is formed from ph and rstb} -400 -770 0 0 0.25 0.25 {}
T {enable} 0 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -470 0 0 {name=MPE1
l=0.13u
w=8.5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -440 2 1 {name=l11 sig_type=std_logic lab=enb}
C {lab_pin.sym} -20 -470 0 0 {name=l12 sig_type=std_logic lab=ph}
C {lab_pin.sym} 20 -500 2 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -470 2 1 {name=l14 sig_type=std_logic lab=vdd}
T {drives enb, about 120 fF of phase-switch gates; sized so enb rises as fast as it falls} 90 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -470 0 0 {name=MPE2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 -440 2 1 {name=l15 sig_type=std_logic lab=enb}
C {lab_pin.sym} 540 -470 0 0 {name=l16 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 580 -500 2 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -470 2 1 {name=l18 sig_type=std_logic lab=vdd}
T {holds enb high in reset, static} 650 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1120 -470 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1120 -500 2 1 {name=l19 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1120 -440 2 1 {name=l20 sig_type=std_logic lab=vss}
T {wire load, gates of four phase switches and the short} 1210 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MNE1
l=0.13u
w=5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -330 2 1 {name=l21 sig_type=std_logic lab=enb}
C {lab_pin.sym} -20 -300 0 0 {name=l22 sig_type=std_logic lab=ph}
C {lab_pin.sym} 20 -270 2 1 {name=l23 sig_type=std_logic lab=ex}
C {lab_pin.sym} 20 -300 2 1 {name=l24 sig_type=std_logic lab=vss}
T {series pull-down of enb} 90 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -300 0 0 {name=MNE2
l=0.13u
w=5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 -330 2 1 {name=l25 sig_type=std_logic lab=ex}
C {lab_pin.sym} 540 -300 0 0 {name=l26 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 580 -270 2 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 -300 2 1 {name=l28 sig_type=std_logic lab=vss}
T {series pull-down of enb} 650 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1120 -300 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1120 -330 2 1 {name=l29 sig_type=std_logic lab=en}
C {lab_pin.sym} 1120 -270 2 1 {name=l30 sig_type=std_logic lab=vss}
T {wire load, gates of two nmos phase switches} 1210 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -130 0 0 {name=MPI
l=0.13u
w=5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -100 2 1 {name=l31 sig_type=std_logic lab=en}
C {lab_pin.sym} -20 -130 0 0 {name=l32 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 -160 2 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -130 2 1 {name=l34 sig_type=std_logic lab=vdd}
T {drives en, about 65 fF; ratio set for equal rise and fall} 90 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -130 0 0 {name=MNI
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 -160 2 1 {name=l35 sig_type=std_logic lab=en}
C {lab_pin.sym} 540 -130 0 0 {name=l36 sig_type=std_logic lab=enb}
C {lab_pin.sym} 580 -100 2 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 -130 2 1 {name=l38 sig_type=std_logic lab=vss}
T {en pull-down} 650 -140 0 0 0.2 0.2 {}
T {data buffers} 0 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 210 0 0 {name=MPD1
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 240 2 1 {name=l39 sig_type=std_logic lab=db}
C {lab_pin.sym} -20 210 0 0 {name=l40 sig_type=std_logic lab=d}
C {lab_pin.sym} 20 180 2 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 210 2 1 {name=l42 sig_type=std_logic lab=vdd}
T {small load on the comparator latch; slow edges are harmless while the clock is high} 90 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 210 0 0 {name=MND1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 180 2 1 {name=l43 sig_type=std_logic lab=db}
C {lab_pin.sym} 540 210 0 0 {name=l44 sig_type=std_logic lab=d}
C {lab_pin.sym} 580 240 2 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 210 2 1 {name=l46 sig_type=std_logic lab=vss}
T {input inverter} 650 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 380 0 0 {name=MPD2
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 410 2 1 {name=l47 sig_type=std_logic lab=dd}
C {lab_pin.sym} -20 380 0 0 {name=l48 sig_type=std_logic lab=db}
C {lab_pin.sym} 20 350 2 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 380 2 1 {name=l50 sig_type=std_logic lab=vdd}
T {drives the an-side data switches, about 80 fF} 90 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 380 0 0 {name=MND2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 350 2 1 {name=l51 sig_type=std_logic lab=dd}
C {lab_pin.sym} 540 380 0 0 {name=l52 sig_type=std_logic lab=db}
C {lab_pin.sym} 580 410 2 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 380 2 1 {name=l54 sig_type=std_logic lab=vss}
T {second inverter} 650 370 0 0 0.2 0.2 {}
T {data switches} 0 510 0 0 0.3 0.3 {}
T {the PMOS data switches sit in an n-well of their own on vrefp; with the well on vdd, ngspice stopped at clock edges with trouble at vrefp} 0 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 720 0 0 {name=MPDA
l=0.13u
w=48u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 750 2 1 {name=l55 sig_type=std_logic lab=xpa}
C {lab_pin.sym} -20 720 0 0 {name=l56 sig_type=std_logic lab=db}
C {lab_pin.sym} 20 690 2 1 {name=l57 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 20 720 2 1 {name=l58 sig_type=std_logic lab=vrefp}
T {vrefp to ap for d = 1; 57 ohm, Vsg 1 V} 90 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 720 0 0 {name=MNDA
l=0.13u
w=18u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 690 2 1 {name=l59 sig_type=std_logic lab=xna}
C {lab_pin.sym} 540 720 0 0 {name=l60 sig_type=std_logic lab=db}
C {lab_pin.sym} 580 750 2 1 {name=l61 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 580 720 2 1 {name=l62 sig_type=std_logic lab=vss}
T {vrefn to ap for d = 0; 52 ohm, Vgs 1 V} 650 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 890 0 0 {name=MPDN
l=0.13u
w=48u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 920 2 1 {name=l63 sig_type=std_logic lab=xpn}
C {lab_pin.sym} -20 890 0 0 {name=l64 sig_type=std_logic lab=dd}
C {lab_pin.sym} 20 860 2 1 {name=l65 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 20 890 2 1 {name=l66 sig_type=std_logic lab=vrefp}
T {vrefp to an for d = 0; as MPDA} 90 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 890 0 0 {name=MNDN
l=0.13u
w=18u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 860 2 1 {name=l67 sig_type=std_logic lab=xnn}
C {lab_pin.sym} 540 890 0 0 {name=l68 sig_type=std_logic lab=dd}
C {lab_pin.sym} 580 920 2 1 {name=l69 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 580 890 2 1 {name=l70 sig_type=std_logic lab=vss}
T {vrefn to an for d = 1; as MNDA} 650 880 0 0 0.2 0.2 {}
T {phase switches} 0 1020 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1230 0 0 {name=MPPA
l=0.13u
w=40u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1260 2 1 {name=l71 sig_type=std_logic lab=ap}
C {lab_pin.sym} -20 1230 0 0 {name=l72 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 1200 2 1 {name=l73 sig_type=std_logic lab=xpa}
C {lab_pin.sym} 20 1230 2 1 {name=l74 sig_type=std_logic lab=vdd}
T {68 ohm; the path to vrefp stays near 125 ohm, 0.5% of a tap} 90 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1230 0 0 {name=MNPA
l=0.13u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 1200 2 1 {name=l75 sig_type=std_logic lab=ap}
C {lab_pin.sym} 540 1230 0 0 {name=l76 sig_type=std_logic lab=en}
C {lab_pin.sym} 580 1260 2 1 {name=l77 sig_type=std_logic lab=xna}
C {lab_pin.sym} 580 1230 2 1 {name=l78 sig_type=std_logic lab=vss}
T {59 ohm; the path to vrefn stays near 110 ohm} 650 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MPPN
l=0.13u
w=40u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1430 2 1 {name=l79 sig_type=std_logic lab=an}
C {lab_pin.sym} -20 1400 0 0 {name=l80 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 1370 2 1 {name=l81 sig_type=std_logic lab=xpn}
C {lab_pin.sym} 20 1400 2 1 {name=l82 sig_type=std_logic lab=vdd}
T {as MPPA} 90 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1400 0 0 {name=MNPN
l=0.13u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 1370 2 1 {name=l83 sig_type=std_logic lab=an}
C {lab_pin.sym} 540 1400 0 0 {name=l84 sig_type=std_logic lab=en}
C {lab_pin.sym} 580 1430 2 1 {name=l85 sig_type=std_logic lab=xnn}
C {lab_pin.sym} 580 1400 2 1 {name=l86 sig_type=std_logic lab=vss}
T {as MNPA} 650 1390 0 0 0.2 0.2 {}
T {short} 0 1530 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1740 0 0 {name=MNSH
l=0.13u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1710 2 1 {name=l87 sig_type=std_logic lab=ap}
C {lab_pin.sym} -20 1740 0 0 {name=l88 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 1770 2 1 {name=l89 sig_type=std_logic lab=an}
C {lab_pin.sym} 20 1740 2 1 {name=l90 sig_type=std_logic lab=vss}
T {pulls ap and an together as the phase switches open; 12 um made the pulse 17 ps longer at slow_cold} 90 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1740 0 0 {name=MPSH
l=0.13u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 1770 2 1 {name=l91 sig_type=std_logic lab=ap}
C {lab_pin.sym} 540 1740 0 0 {name=l92 sig_type=std_logic lab=en}
C {lab_pin.sym} 580 1710 2 1 {name=l93 sig_type=std_logic lab=an}
C {lab_pin.sym} 580 1740 2 1 {name=l94 sig_type=std_logic lab=vdd}
T {pmos half of the short; together they settle ap and an within the 50 ps budget at slow_cold} 650 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1910 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 1880 2 1 {name=l95 sig_type=std_logic lab=ap}
C {lab_pin.sym} 0 1940 2 1 {name=l96 sig_type=std_logic lab=vss}
T {wire load inside the cell} 90 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 560 1910 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 560 1880 2 1 {name=l97 sig_type=std_logic lab=an}
C {lab_pin.sym} 560 1940 2 1 {name=l98 sig_type=std_logic lab=vss}
T {wire load inside the cell} 650 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 2110 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 400 2080 2 1 {name=lw0a sig_type=std_logic lab=xpa}
C {lab_pin.sym} 400 2140 2 1 {name=lw0b sig_type=std_logic lab=vss}
T {3 fF, the short link between the data and phase switches} 420 2100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 2110 0 0 {name=CW6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 700 2080 2 1 {name=lw1a sig_type=std_logic lab=xpn}
C {lab_pin.sym} 700 2140 2 1 {name=lw1b sig_type=std_logic lab=vss}
T {3 fF, the short link between the data and phase switches} 720 2100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 2110 0 0 {name=CW7 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1000 2080 2 1 {name=lw2a sig_type=std_logic lab=xna}
C {lab_pin.sym} 1000 2140 2 1 {name=lw2b sig_type=std_logic lab=vss}
T {3 fF, the short link between the data and phase switches} 1020 2100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 2110 0 0 {name=CW8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1300 2080 2 1 {name=lw3a sig_type=std_logic lab=xnn}
C {lab_pin.sym} 1300 2140 2 1 {name=lw3b sig_type=std_logic lab=vss}
T {3 fF, the short link between the data and phase switches} 1320 2100 0 0 0.2 0.2 {}
