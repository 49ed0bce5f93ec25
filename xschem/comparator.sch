v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=inp}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=inn}
C {opin.sym} -400 -200 0 0 {name=p6 lab=q}
C {opin.sym} -400 -160 0 0 {name=p7 lab=qb}
C {ipin.sym} -400 -120 0 0 {name=p200 lab=rst}
T {junction areas are left at 0 so the kit's pre_layout subcircuits compute them} -400 -80 0 0 0.25 0.25 {}
T {strongarm stage} 0 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MPRL
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -370 2 1 {name=p8 sig_type=std_logic lab=ol}
C {lab_pin.sym} -20 -400 0 0 {name=p9 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 -430 2 1 {name=p10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -400 2 1 {name=p11 sig_type=std_logic lab=vdd}
T {precharge; 20 ns to settle, so near minimum width} 60 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=MPL
l=0.3u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 -370 2 1 {name=p12 sig_type=std_logic lab=ol}
C {lab_pin.sym} 280 -400 0 0 {name=p13 sig_type=std_logic lab=or}
C {lab_pin.sym} 320 -430 2 1 {name=p14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -400 2 1 {name=p15 sig_type=std_logic lab=vdd}
T {latch pmos; long l for gain and matching, half the nmos width} 360 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=MPR
l=0.3u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -370 2 1 {name=p16 sig_type=std_logic lab=or}
C {lab_pin.sym} 580 -400 0 0 {name=p17 sig_type=std_logic lab=ol}
C {lab_pin.sym} 620 -430 2 1 {name=p18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -400 2 1 {name=p19 sig_type=std_logic lab=vdd}
T {latch pull-up; mirror of MPL} 660 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -400 0 0 {name=MPRR
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 -370 2 1 {name=p20 sig_type=std_logic lab=or}
C {lab_pin.sym} 880 -400 0 0 {name=p21 sig_type=std_logic lab=clk}
C {lab_pin.sym} 920 -430 2 1 {name=p22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -400 2 1 {name=p23 sig_type=std_logic lab=vdd}
T {precharge; mirror of MPRL} 960 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=MNL
l=0.3u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -230 2 1 {name=p24 sig_type=std_logic lab=ol}
C {lab_pin.sym} 280 -200 0 0 {name=p25 sig_type=std_logic lab=or}
C {lab_pin.sym} 320 -170 2 1 {name=p26 sig_type=std_logic lab=dl}
C {lab_pin.sym} 320 -200 2 1 {name=p27 sig_type=std_logic lab=vss}
T {latch nmos; l 0.3u cuts its offset share, 1 mV resolves in 1.3 ns at slow_cold} 360 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=MNR
l=0.3u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -230 2 1 {name=p28 sig_type=std_logic lab=or}
C {lab_pin.sym} 580 -200 0 0 {name=p29 sig_type=std_logic lab=ol}
C {lab_pin.sym} 620 -170 2 1 {name=p30 sig_type=std_logic lab=dr}
C {lab_pin.sym} 620 -200 2 1 {name=p31 sig_type=std_logic lab=vss}
T {latch nmos; mirror of MNL} 660 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPDL
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -170 2 1 {name=p32 sig_type=std_logic lab=dl}
C {lab_pin.sym} -20 -200 0 0 {name=p33 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 -230 2 1 {name=p34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -200 2 1 {name=p35 sig_type=std_logic lab=vdd}
T {precharges dl so no charge is left from the last decision} 60 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=MPDR
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 -170 2 1 {name=p36 sig_type=std_logic lab=dr}
C {lab_pin.sym} 880 -200 0 0 {name=p37 sig_type=std_logic lab=clk}
C {lab_pin.sym} 920 -230 2 1 {name=p38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -200 2 1 {name=p39 sig_type=std_logic lab=vdd}
T {precharge; mirror of MPDL} 960 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MINP
l=0.4u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -30 2 1 {name=p40 sig_type=std_logic lab=dl}
C {lab_pin.sym} 280 0 0 0 {name=p41 sig_type=std_logic lab=inp}
C {lab_pin.sym} 320 30 2 1 {name=p42 sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 0 2 1 {name=p43 sig_type=std_logic lab=vss}
T {input pair; 1.6 um2 a device gives about 8 mV offset sigma, long l keeps clock-to-q above 180 ps at fast_hot} 360 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MINN
l=0.4u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -30 2 1 {name=p44 sig_type=std_logic lab=dr}
C {lab_pin.sym} 580 0 0 0 {name=p45 sig_type=std_logic lab=inn}
C {lab_pin.sym} 620 30 2 1 {name=p46 sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 0 2 1 {name=p47 sig_type=std_logic lab=vss}
T {input pair; mirror of MINP} 660 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 200 0 0 {name=MTAIL
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 470 170 2 1 {name=p48 sig_type=std_logic lab=tail}
C {lab_pin.sym} 430 200 0 0 {name=p49 sig_type=std_logic lab=clk}
C {lab_pin.sym} 470 230 2 1 {name=p50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 470 200 2 1 {name=p51 sig_type=std_logic lab=vss}
T {tail switch; 2u lets the 1 mV decision finish in time at slow_cold} 510 220 0 0 0.2 0.2 {}
T {nand sr latch; ol low sets q} 1200 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=MQP1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -370 2 1 {name=p52 sig_type=std_logic lab=q}
C {lab_pin.sym} 1180 -400 0 0 {name=p53 sig_type=std_logic lab=ol}
C {lab_pin.sym} 1220 -430 2 1 {name=p54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -400 2 1 {name=p55 sig_type=std_logic lab=vdd}
T {nand pull-up; drives about 25 fF of q load} 1260 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -400 0 0 {name=MQP2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 -370 2 1 {name=p56 sig_type=std_logic lab=q}
C {lab_pin.sym} 1480 -400 0 0 {name=p57 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1520 -430 2 1 {name=p58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 -400 2 1 {name=p59 sig_type=std_logic lab=vdd}
T {nand feedback pull-up; same as MQP1} 1560 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=MQN1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -230 2 1 {name=p60 sig_type=std_logic lab=q}
C {lab_pin.sym} 1180 -200 0 0 {name=p61 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1220 -170 2 1 {name=p62 sig_type=std_logic lab=qx}
C {lab_pin.sym} 1220 -200 2 1 {name=p63 sig_type=std_logic lab=vss}
T {nand feedback; equal rise and fall into q load} 1260 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MQN2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 2 1 {name=p64 sig_type=std_logic lab=qx}
C {lab_pin.sym} 1180 0 0 0 {name=p65 sig_type=std_logic lab=ol}
C {lab_pin.sym} 1220 30 2 1 {name=p66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 2 1 {name=p67 sig_type=std_logic lab=vss}
T {ol at the bottom of the stack: its gate load does not depend on the held state} 1260 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -400 0 0 {name=MQBP1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 -370 2 1 {name=p68 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1780 -400 0 0 {name=p69 sig_type=std_logic lab=or}
C {lab_pin.sym} 1820 -430 2 1 {name=p70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 -400 2 1 {name=p71 sig_type=std_logic lab=vdd}
T {mirror of MQP1} 1860 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -400 0 0 {name=MQBP2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 -370 2 1 {name=p72 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2080 -400 0 0 {name=p73 sig_type=std_logic lab=q}
C {lab_pin.sym} 2120 -430 2 1 {name=p74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 -400 2 1 {name=p75 sig_type=std_logic lab=vdd}
T {mirror of MQP2} 2160 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -200 0 0 {name=MQBN1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 -230 2 1 {name=p76 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1780 -200 0 0 {name=p77 sig_type=std_logic lab=q}
C {lab_pin.sym} 1820 -170 2 1 {name=p78 sig_type=std_logic lab=qbx}
C {lab_pin.sym} 1820 -200 2 1 {name=p79 sig_type=std_logic lab=vss}
T {mirror of MQN1} 1860 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MQBN2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 -30 2 1 {name=p80 sig_type=std_logic lab=qbx}
C {lab_pin.sym} 1780 0 0 0 {name=p81 sig_type=std_logic lab=or}
C {lab_pin.sym} 1820 30 2 1 {name=p82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 0 2 1 {name=p83 sig_type=std_logic lab=vss}
T {mirror of MQN2} 1860 20 0 0 0.2 0.2 {}
T {estimated wire loads} 0 360 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 450 0 0 {name=CWOL model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 420 2 1 {name=p84 sig_type=std_logic lab=ol}
C {lab_pin.sym} 0 480 2 1 {name=p85 sig_type=std_logic lab=vss}
T {2f: short net to the latch and one nand input} 30 470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 450 0 0 {name=CWOR model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 420 2 1 {name=p86 sig_type=std_logic lab=or}
C {lab_pin.sym} 300 480 2 1 {name=p87 sig_type=std_logic lab=vss}
T {2f: mirror of CWOL} 330 470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 450 0 0 {name=CWDL model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 420 2 1 {name=p88 sig_type=std_logic lab=dl}
C {lab_pin.sym} 600 480 2 1 {name=p89 sig_type=std_logic lab=vss}
T {1f: stack node between two devices} 630 470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 450 0 0 {name=CWDR model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 900 420 2 1 {name=p90 sig_type=std_logic lab=dr}
C {lab_pin.sym} 900 480 2 1 {name=p91 sig_type=std_logic lab=vss}
T {1f: mirror of CWDL} 930 470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 450 0 0 {name=CWQ model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 420 2 1 {name=p92 sig_type=std_logic lab=q}
C {lab_pin.sym} 1200 480 2 1 {name=p93 sig_type=std_logic lab=vss}
T {10f: q runs to the first flip-flop and two dac switch cells} 1230 470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 450 0 0 {name=CWQB model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1500 420 2 1 {name=p94 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1500 480 2 1 {name=p95 sig_type=std_logic lab=vss}
T {10f: same length as q to keep the latch symmetric} 1530 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MQR
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 170 2 1 {name=p201 sig_type=std_logic lab=q}
C {lab_pin.sym} 1180 200 0 0 {name=p202 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1220 230 2 1 {name=p203 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 200 2 1 {name=p204 sig_type=std_logic lab=vss}
T {clears q in reset so the latch has one dc state; overrides MQP1 when a decision lands during reset} 1260 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2700 450 0 0 {name=CWTAIL model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2700 420 2 1 {name=p205 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2700 480 2 1 {name=p206 sig_type=std_logic lab=vss}
T {tail wire between the input pair and the clocked device; without it the node floats on leakage in precharge} 2760 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2700 650 0 0 {name=CWQX model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2700 620 2 1 {name=p207 sig_type=std_logic lab=qx}
C {lab_pin.sym} 2700 680 2 1 {name=p208 sig_type=std_logic lab=vss}
T {1f: diffusion between the stacked devices} 2760 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3100 650 0 0 {name=CWQBX model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3100 620 2 1 {name=p209 sig_type=std_logic lab=qbx}
C {lab_pin.sym} 3100 680 2 1 {name=p210 sig_type=std_logic lab=vss}
T {1f: mirror of CWQX} 3160 640 0 0 0.2 0.2 {}
