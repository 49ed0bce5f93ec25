v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -700 -560 0 0 {name=p2 lab=vss}
C {ipin.sym} -700 -520 0 0 {name=p3 lab=ib}
C {ipin.sym} -700 -480 0 0 {name=p4 lab=vcm}
C {ipin.sym} -700 -440 0 0 {name=p5 lab=inp}
C {ipin.sym} -700 -400 0 0 {name=p6 lab=inn}
C {opin.sym} -700 -360 0 0 {name=p7 lab=outp}
C {opin.sym} -700 -320 0 0 {name=p8 lab=outn}
T {junction areas are left at 0 so the kit's pre_layout subcircuits compute them} -700 -200 0 0 0.25 0.25 {}
T {bias} 0 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -600 0 0 {name=MBN
l=4u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -630 2 1 {name=l9 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 -570 2 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 -600 0 0 {name=l11 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 -600 2 1 {name=l12 sig_type=std_logic lab=vss}
T {ib1 = 20 uA at 2 uA/um; every nmos mirror here has l=4u for output resistance} 90 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -600 0 0 {name=MTAIL
l=4u
w=170u
ng=34
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 -630 2 1 {name=l13 sig_type=std_logic lab=tail}
C {lab_pin.sym} 720 -570 2 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 -600 0 0 {name=l15 sig_type=std_logic lab=ib}
C {lab_pin.sym} 720 -600 2 1 {name=l16 sig_type=std_logic lab=vss}
T {tail 340 uA; l=4u so the tail conductance does not feed the input common mode into the common-mode loop} 790 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -600 0 0 {name=MNB
l=4u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -630 2 1 {name=l17 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1420 -570 2 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 -600 0 0 {name=l19 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1420 -600 2 1 {name=l20 sig_type=std_logic lab=vss}
T {20 uA into the pmos bias diode} 1490 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -600 0 0 {name=MPB
l=6u
w=60u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 -570 2 1 {name=l21 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2120 -630 2 1 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 -600 0 0 {name=l23 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2120 -600 2 1 {name=l24 sig_type=std_logic lab=vdd}
T {pmos bias diode, 22 uA, same l and finger as the loads} 2190 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MPC
l=6u
w=30u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -370 2 1 {name=l25 sig_type=std_logic lab=vc}
C {lab_pin.sym} 20 -430 2 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l27 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 -400 2 1 {name=l28 sig_type=std_logic lab=vdd}
T {11 uA into the cascode bias; four fingers of 7.5 um fit the load rows} 90 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -400 0 0 {name=MCD
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 -430 2 1 {name=l29 sig_type=std_logic lab=vc}
C {lab_pin.sym} 720 -370 2 1 {name=l30 sig_type=std_logic lab=vcs}
C {lab_pin.sym} 680 -400 0 0 {name=l31 sig_type=std_logic lab=vc}
C {lab_pin.sym} 720 -400 2 1 {name=l32 sig_type=std_logic lab=vss}
T {cascode bias diode at twice the cascodes' current density, so its vgs follows theirs over temperature and vc tracks the input common mode} 790 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 -400 0 0 {name=RCD
w=1e-6
l=40e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1400 -430 2 1 {name=l113 sig_type=std_logic lab=vcs}
C {lab_pin.sym} 1400 -370 2 1 {name=l114 sig_type=std_logic lab=tail}
T {0.11 V above the tail gives the input pair 0.15 to 0.19 V of drain voltage at every corner; the diode alone gave 0.12 V cold and 0.20 V hot} 1460 -420 0 0 0.2 0.2 {}
T {first stage} 0 -280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=M1P
l=1u
w=200u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -180 2 1 {name=l33 sig_type=std_logic lab=ap}
C {lab_pin.sym} 20 -120 2 1 {name=l34 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 -150 0 0 {name=l35 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 -150 2 1 {name=l36 sig_type=std_logic lab=vss}
T {input pair, 200 um^2 each for flicker noise and offset; l=1u keeps 150 uA in weak inversion} 90 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -150 0 0 {name=M3P
l=0.5u
w=100u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 -180 2 1 {name=l37 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 720 -120 2 1 {name=l38 sig_type=std_logic lab=ap}
C {lab_pin.sym} 680 -150 0 0 {name=l39 sig_type=std_logic lab=vc}
C {lab_pin.sym} 720 -150 2 1 {name=l40 sig_type=std_logic lab=vss}
T {cascode; short, so the pole at the input drain stays near 700 MHz} 790 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -150 0 0 {name=M4P
l=6u
w=360u
ng=36
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -120 2 1 {name=l41 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 1420 -180 2 1 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 -150 0 0 {name=l43 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1420 -150 2 1 {name=l44 sig_type=std_logic lab=vdd}
T {load, 130 uA; l=6u for flicker noise, and the width holds its saturation voltage near 0.25 V, below the vsg of M5 at 1.08 V and 125 C; gm about 0.4 gm1} 1490 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 50 0 0 {name=M1N
l=1u
w=200u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 20 2 1 {name=l45 sig_type=std_logic lab=an}
C {lab_pin.sym} 20 80 2 1 {name=l46 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 50 0 0 {name=l47 sig_type=std_logic lab=inn}
C {lab_pin.sym} 20 50 2 1 {name=l48 sig_type=std_logic lab=vss}
T {input pair, 200 um^2 each for flicker noise and offset; l=1u keeps 150 uA in weak inversion} 90 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 50 0 0 {name=M3N
l=0.5u
w=100u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 20 2 1 {name=l49 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 720 80 2 1 {name=l50 sig_type=std_logic lab=an}
C {lab_pin.sym} 680 50 0 0 {name=l51 sig_type=std_logic lab=vc}
C {lab_pin.sym} 720 50 2 1 {name=l52 sig_type=std_logic lab=vss}
T {cascode; short, so the pole at the input drain stays near 700 MHz} 790 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 50 0 0 {name=M4N
l=6u
w=360u
ng=36
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 80 2 1 {name=l53 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 1420 20 2 1 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 50 0 0 {name=l55 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1420 50 2 1 {name=l56 sig_type=std_logic lab=vdd}
T {load, 130 uA; l=6u for flicker noise, and the width holds its saturation voltage near 0.25 V, below the vsg of M5 at 1.08 V and 125 C; gm about 0.4 gm1} 1490 30 0 0 0.2 0.2 {}
T {second stage and compensation} 0 320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 450 0 0 {name=M5P
l=0.3u
w=400u
ng=40
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 480 2 1 {name=l57 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 420 2 1 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 450 0 0 {name=l59 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 20 450 2 1 {name=l60 sig_type=std_logic lab=vdd}
T {second stage, 450 uA; short and wide for a low vsg, which lifts o1 and leaves the cascode its saturation voltage at 1.08 V and 125 C} 90 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 450 0 0 {name=M6P
l=4u
w=200u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 420 2 1 {name=l61 sig_type=std_logic lab=outp}
C {lab_pin.sym} 720 480 2 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 450 0 0 {name=l63 sig_type=std_logic lab=ib}
C {lab_pin.sym} 720 450 2 1 {name=l64 sig_type=std_logic lab=vss}
T {second-stage sink, 450 uA; l=4u against the 9.5 kohm load of r12} 790 430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 450 0 0 {name=RZP
w=1e-6
l=1.28e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1400 420 2 1 {name=l65 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 1400 480 2 1 {name=l66 sig_type=std_logic lab=zp}
T {400 ohm nulling resistor; its zero sits near the second pole for 60 degrees at fast_hot} 1460 430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 450 0 0 {name=CCP
model=cap_cmim
w=21e-6
l=21e-6
m=4
spiceprefix=X
}
C {lab_pin.sym} 2100 420 2 1 {name=l67 sig_type=std_logic lab=zp}
C {lab_pin.sym} 2100 480 2 1 {name=l68 sig_type=std_logic lab=outp}
T {Miller capacitor, 2.65 pF, 100 MHz in the integrator loop at fast_hot; four 21 um squares, since the generator stops at 30 um} 2160 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 650 0 0 {name=M5N
l=0.3u
w=400u
ng=40
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 680 2 1 {name=l69 sig_type=std_logic lab=outn}
C {lab_pin.sym} 20 620 2 1 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 650 0 0 {name=l71 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 20 650 2 1 {name=l72 sig_type=std_logic lab=vdd}
T {second stage, 450 uA; short and wide for a low vsg, which lifts o1 and leaves the cascode its saturation voltage at 1.08 V and 125 C} 90 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 650 0 0 {name=M6N
l=4u
w=200u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 620 2 1 {name=l73 sig_type=std_logic lab=outn}
C {lab_pin.sym} 720 680 2 1 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 650 0 0 {name=l75 sig_type=std_logic lab=ib}
C {lab_pin.sym} 720 650 2 1 {name=l76 sig_type=std_logic lab=vss}
T {second-stage sink, 450 uA; l=4u against the 9.5 kohm load of r12} 790 630 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 650 0 0 {name=RZN
w=1e-6
l=1.28e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1400 620 2 1 {name=l77 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 1400 680 2 1 {name=l78 sig_type=std_logic lab=zn}
T {400 ohm nulling resistor; its zero sits near the second pole for 60 degrees at fast_hot} 1460 630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 650 0 0 {name=CCN
model=cap_cmim
w=21e-6
l=21e-6
m=4
spiceprefix=X
}
C {lab_pin.sym} 2100 620 2 1 {name=l79 sig_type=std_logic lab=zn}
C {lab_pin.sym} 2100 680 2 1 {name=l80 sig_type=std_logic lab=outn}
T {Miller capacitor, 2.65 pF, 100 MHz in the integrator loop at fast_hot; four 21 um squares, since the generator stops at 30 um} 2160 630 0 0 0.2 0.2 {}
T {common-mode feedback} 0 820 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 950 0 0 {name=RSP
w=1e-6
l=388.98e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 920 2 1 {name=l81 sig_type=std_logic lab=outp}
C {lab_pin.sym} 0 980 2 1 {name=l82 sig_type=std_logic lab=sense}
T {100 kohm sense, 1% of the output load} 60 930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 950 0 0 {name=CSP
model=cap_cmim
w=16e-6
l=16e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 700 920 2 1 {name=l83 sig_type=std_logic lab=sense}
C {lab_pin.sym} 700 980 2 1 {name=l84 sig_type=std_logic lab=outp}
T {0.39 pF across the sense resistor swamps the gate of MC1, which otherwise lags the common-mode loop near crossover} 760 930 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1150 0 0 {name=RSN
w=1e-6
l=388.98e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 1120 2 1 {name=l85 sig_type=std_logic lab=outn}
C {lab_pin.sym} 0 1180 2 1 {name=l86 sig_type=std_logic lab=sense}
T {100 kohm sense, 1% of the output load} 60 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 1150 0 0 {name=CSN
model=cap_cmim
w=16e-6
l=16e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 700 1120 2 1 {name=l87 sig_type=std_logic lab=sense}
C {lab_pin.sym} 700 1180 2 1 {name=l88 sig_type=std_logic lab=outn}
T {0.39 pF across the sense resistor swamps the gate of MC1, which otherwise lags the common-mode loop near crossover} 760 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 950 0 0 {name=MCT
l=4u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 920 2 1 {name=l89 sig_type=std_logic lab=ctail}
C {lab_pin.sym} 1420 980 2 1 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 950 0 0 {name=l91 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1420 950 2 1 {name=l92 sig_type=std_logic lab=vss}
T {40 uA tail of the common-mode amplifier} 1490 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 950 0 0 {name=MC1
l=1u
w=20u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 920 2 1 {name=l93 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 2120 980 2 1 {name=l94 sig_type=std_logic lab=ctail}
C {lab_pin.sym} 2080 950 0 0 {name=l95 sig_type=std_logic lab=sense}
C {lab_pin.sym} 2120 950 2 1 {name=l96 sig_type=std_logic lab=vss}
T {common-mode pair in weak inversion for gain; two fingers fit the 10 um rows} 2190 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1150 0 0 {name=MC2
l=1u
w=20u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 1120 2 1 {name=l97 sig_type=std_logic lab=cmd}
C {lab_pin.sym} 2120 1180 2 1 {name=l98 sig_type=std_logic lab=ctail}
C {lab_pin.sym} 2080 1150 0 0 {name=l99 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2120 1150 2 1 {name=l100 sig_type=std_logic lab=vss}
T {as MC1, takes vcm} 2190 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MCL1
l=1u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1430 2 1 {name=l101 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 20 1370 2 1 {name=l102 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1400 0 0 {name=l103 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 20 1400 2 1 {name=l104 sig_type=std_logic lab=vdd}
T {diode load at 2.5 uA/um, so cmc keeps its range at ss and 125 C; MINJ copies it four times} 90 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1400 0 0 {name=MCL2
l=1u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 1430 2 1 {name=l105 sig_type=std_logic lab=cmd}
C {lab_pin.sym} 720 1370 2 1 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 1400 0 0 {name=l107 sig_type=std_logic lab=cmd}
C {lab_pin.sym} 720 1400 2 1 {name=l108 sig_type=std_logic lab=vdd}
T {matches MCL1 so the pair is balanced} 790 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1400 0 0 {name=MINJ
l=1u
w=32u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 1430 2 1 {name=l109 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1420 1370 2 1 {name=l110 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 1400 0 0 {name=l111 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1420 1400 2 1 {name=l112 sig_type=std_logic lab=vdd}
T {common-mode control into the tail, so its noise stays common mode; l=1u keeps the cmc node fast} 1490 1380 0 0 0.2 0.2 {}
