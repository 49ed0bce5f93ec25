comparator threshold after a decision of either sign

* each trial decides a 0.2 V input of sign prior at the first edge and then the level under test at the
* second edge; the level is bisected between -4 and 4 mV, and every trial is printed
.include "@HEADER@"
.include "@NETLIST@"
.param ts=41.6667n big=0.2 prior=@PRIOR@
.csparam prior = {prior}

* supplies
vdut vddc 0 {vdd}
vload vddl 0 {vdd}
vgnd vss 0 0

* clock through 50 ohm, 100 ps edges, rising edges at ts/2 and 3 ts/2
vclk clks 0 pulse(0 {vdd} {ts/2} 100p 100p {ts/2-100p} {ts})
rclk clks clk 50

* prior decision, then the common mode alone 10 ns after the first edge; the level sources add the test input
vinp inps levp pwl(0 {0.6+prior*big/2} {ts/2+10n} {0.6+prior*big/2} {ts/2+10.1n} 0.6)
vinn inns levn pwl(0 {0.6-prior*big/2} {ts/2+10n} {0.6-prior*big/2} {ts/2+10.1n} 0.6)
vlevp levp 0 dc 0
vlevn levn 0 dc 0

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
let low = -4e-3
let high = 4e-3
let trial = 0
while trial < 11
  if trial eq 0
    let level = low
  end
  if trial eq 1
    let level = high
  end
  if trial gt 1
    let level = (low + high)/2
  end
  let sidep = level/2
  let siden = -level/2
  alter vlevp dc = $&sidep
  alter vlevn dc = $&siden
  tran 20p 67.5n
  let last = length(v(q)) - 1
  let decided = v(q)[last]/v(vddc)[last]
  echo "trial = $&prior $&level $&decided"
  if trial gt 1
    if decided gt 0.5
      let high = level
    else
      let low = level
    end
  end
  destroy
  let trial = trial + 1
end
.endc
.end
