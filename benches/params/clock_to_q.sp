comparator clock-to-q for 1 mV inputs

.include "@HEADER@"
.include "@NETLIST@"
.param ts=41.6667n big=0.2 small=1m

* supplies
vdut vddc 0 {vdd}
vload vddl 0 {vdd}
vgnd vss 0 0

* clock through 50 ohm, 100 ps edges, rising edge k at ts/2 + k ts
vclk clks 0 pulse(0 {vdd} {ts/2} 100p 100p {ts/2-100p} {ts})
rclk clks clk 50

* differential input around 0.6 V, stepped 10 ns after each rising edge
* edge:   0     1     2     3     4     5
* input:  -big  +1m   -1m   +big  -1m   +1m
vinp inps 0 pwl(0 {0.6-big/2}
+ {ts/2+10n} {0.6-big/2} {ts/2+10.1n} {0.6+small/2}
+ {ts/2+ts+10n} {0.6+small/2} {ts/2+ts+10.1n} {0.6-small/2}
+ {ts/2+2*ts+10n} {0.6-small/2} {ts/2+2*ts+10.1n} {0.6+big/2}
+ {ts/2+3*ts+10n} {0.6+big/2} {ts/2+3*ts+10.1n} {0.6-small/2}
+ {ts/2+4*ts+10n} {0.6-small/2} {ts/2+4*ts+10.1n} {0.6+small/2})
vinn inns 0 pwl(0 {0.6+big/2}
+ {ts/2+10n} {0.6+big/2} {ts/2+10.1n} {0.6-small/2}
+ {ts/2+ts+10n} {0.6-small/2} {ts/2+ts+10.1n} {0.6+small/2}
+ {ts/2+2*ts+10n} {0.6+small/2} {ts/2+2*ts+10.1n} {0.6-big/2}
+ {ts/2+3*ts+10n} {0.6-big/2} {ts/2+3*ts+10.1n} {0.6+small/2}
+ {ts/2+4*ts+10n} {0.6+small/2} {ts/2+4*ts+10.1n} {0.6-small/2})

* output resistance of the second integrator's OTA at the comparator's edge rate
rinp inps inp 1k
rinn inns inn 1k

xdut vddc vss clk inp inn q qb vss comparator

* load on q: first flip-flop's d input, two dac switch d inputs and an inverter; qb drives one inverter
xl1n ql1 q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xl1p ql1 q vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xl2n ql2 q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xl2p ql2 q vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xl3n ql3 q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xl3p ql3 q vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xl4n ql4 q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xl4p ql4 q vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xl5n qbl qb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xl5p qbl qb vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(q) v(vddc)
tran 20p 270n
wrdata clock_to_q.txt v(clk) v(q) v(vddc)
.endc
.end
