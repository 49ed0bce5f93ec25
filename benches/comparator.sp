comparator: clock-to-q, decisions and supply current at 24 MHz

.param ts = 41.6667n
.param big = 0.5
.param small = 1m
.param rsrc = 1k
.csparam ts = {ts}
.csparam small = {small}

* supplies
vdut vddc 0 {vdd}
vload vddl 0 {vdd}
vgnd vss 0 0

* clock through 50 ohm, 100 ps edges, first rising edge at ts/2
vclk clks 0 pulse(0 {vdd} {ts/2} 100p 100p {ts/2-100p} {ts})
rclk clks clk 50

* differential input around 0.6 V, stepped 10 ns after each rising edge
* cycle:  0     1     2     3     4     5     6     7     8
* input:  -big  +1m   -1m   +big  -1m   +1m   -big  +1m   -1m
vinp inps 0 pwl(0 {0.6-big/2}
+ {ts/2+10n} {0.6-big/2} {ts/2+10.1n} {0.6+small/2}
+ {ts/2+ts+10n} {0.6+small/2} {ts/2+ts+10.1n} {0.6-small/2}
+ {ts/2+2*ts+10n} {0.6-small/2} {ts/2+2*ts+10.1n} {0.6+big/2}
+ {ts/2+3*ts+10n} {0.6+big/2} {ts/2+3*ts+10.1n} {0.6-small/2}
+ {ts/2+4*ts+10n} {0.6-small/2} {ts/2+4*ts+10.1n} {0.6+small/2}
+ {ts/2+5*ts+10n} {0.6+small/2} {ts/2+5*ts+10.1n} {0.6-big/2}
+ {ts/2+6*ts+10n} {0.6-big/2} {ts/2+6*ts+10.1n} {0.6+small/2}
+ {ts/2+7*ts+10n} {0.6+small/2} {ts/2+7*ts+10.1n} {0.6-small/2})
vinn inns 0 pwl(0 {0.6+big/2}
+ {ts/2+10n} {0.6+big/2} {ts/2+10.1n} {0.6-small/2}
+ {ts/2+ts+10n} {0.6-small/2} {ts/2+ts+10.1n} {0.6+small/2}
+ {ts/2+2*ts+10n} {0.6+small/2} {ts/2+2*ts+10.1n} {0.6-big/2}
+ {ts/2+3*ts+10n} {0.6-big/2} {ts/2+3*ts+10.1n} {0.6+small/2}
+ {ts/2+4*ts+10n} {0.6+small/2} {ts/2+4*ts+10.1n} {0.6-small/2}
+ {ts/2+5*ts+10n} {0.6-small/2} {ts/2+5*ts+10.1n} {0.6+big/2}
+ {ts/2+6*ts+10n} {0.6+big/2} {ts/2+6*ts+10.1n} {0.6-small/2}
+ {ts/2+7*ts+10n} {0.6-small/2} {ts/2+7*ts+10.1n} {0.6+small/2})

* output resistance of the second integrator's ota at the comparator's edge rate
rinp inps inp {rsrc}
rinn inns inn {rsrc}

xdut vddc vss clk inp inn q qb vss comparator

* load on q: first flip-flop's d input, two dac switch d inputs and an inverter
xl1n ql1 q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xl1p ql1 q vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xl2n ql2 q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xl2p ql2 q vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xl3n ql3 q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xl3p ql3 q vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xl4n ql4 q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xl4p ql4 q vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
* qb drives one inverter
xl5n qbl qb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xl5p qbl qb vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1

.control
save clk q inp inn vddc vdut#branch
tran 20p 400n

* edge k comes at ts/2 + k ts; q is read 2 ns before the next edge
meas tran vsup find v(vddc) at=1n
let half = vsup/2
let dd = v(inp) - v(inn)

* q after edges 1 to 8 should read 1 0 1 0 1 0 1 0
let errors = 0
let delay = 0
let tcq_min = 1
let kickback = 0
let k = 1
while k < 9
  let tw = ts/2 + k*ts - 1n
  let tr = tw + ts - 1n
  let tk = tw + 9n
  meas tran tcq_$&k trig v(clk) val=$&half td=$&tw rise=1 targ v(q) val=$&half td=$&tw cross=1
  meas tran qend_$&k find v(q) at=$&tr
  let want = k - 2*floor(k/2)
  let errors = errors + abs((qend_$&k gt half) - want)
  if k eq 3 or k eq 6
    let tcq_min = min(tcq_min, tcq_$&k)
  else
    let delay = max(delay, tcq_$&k)
    meas tran dmax_$&k max dd from=$&tw to=$&tk
    meas tran dmin_$&k min dd from=$&tw to=$&tk
    let ref = small*(2*want - 1)
    let kickback = max(kickback, max(dmax_$&k - ref, ref - dmin_$&k))
  end
  let k = k + 1
end

* mean supply current over edges 1 to 8
let ta = ts/2 + ts - 1n
let tb = ta + 8*ts
meas tran qdd integ vdut#branch from=$&ta to=$&tb

let delay_ns = 1e9*delay
let tcq_min_ns = 1e9*tcq_min
let kickback_mv = 1e3*kickback
let idd_ua = -1e6*qdd/(8*ts)
echo "delay_ns = $&delay_ns"
echo "tcq_min_ns = $&tcq_min_ns"
echo "errors = $&errors"
echo "kickback_mv = $&kickback_mv"
echo "idd_ua = $&idd_ua"
.endc

.end
