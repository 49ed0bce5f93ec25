* sibstream with its bench sources

.param ts=41.6667n
.param t_release={4*ts+3n} vin_cm=0.6

* rst_n rises in the low phase before the rising edge at 4.5 ts. The logic synchronises it over two edges
* and releases int_rst eight edges later, at 13.5 ts, and the top's reset latch passes the release on the
* falling edge at 14 ts, so the first decision of the record falls on the rising edge at 14.5 ts
.param t_analog_release={14*ts}

* supply, references with their decoupling, and bias
vsupply vdd 0 {vdd}
vground vss 0 0
vrefp_src vrefp_s 0 1.0
vrefn_src vrefn_s 0 0.2
rrefp vrefp_s vrefp 10
rrefn vrefn_s vrefn 10
crefp vrefp 0 100p
crefn vrefn 0 100p
vbias_supply vbias_s 0 {vdd}
ibias_src vbias_s ibias 10u

* clock, 200 ps edges through 50 ohm
* a repeating pwl whose period wraps in the middle of the low phase. ngspice's pulse source counts
* whole periods with floor() and at some rising edges rounds down, drops the end-of-rise breakpoint
* and crosses the whole edge in one 200 ps step, where newton can diverge for good
vclock clk_s 0 pwl(0 0 {ts/4} 0 {ts/2} 0 {ts/2+200p} {vdd} {ts} {vdd} {ts+200p} 0 {1.25*ts} 0) r={ts/4}
rclock clk_s clk 50

* reset released between clock edges
vreset rst_s 0 pwl(0 0 {t_release} 0 {t_release+100p} {vdd})
rreset rst_s rst_n 50

* differential input through 50 ohm, the sine starting at the analog release
vinp inp_s 0 dc {vin_cm+vin_fs/2} sin({vin_cm+vin_fs/2} {amp_fs/2} {fin} {t_analog_release} 0 {phase_deg})
vinn inn_s 0 dc {vin_cm-vin_fs/2} sin({vin_cm-vin_fs/2} {-amp_fs/2} {fin} {t_analog_release} 0 {phase_deg})
rinp inp_s inp 50
rinn inn_s inn 50

.include dut.spice
.include reset_state_ovl.spice
