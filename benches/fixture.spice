* sibstream with its bench sources

.param ts=41.6667n
.param t_release={4*ts+3n}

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

* clock, 100 ps edges through 50 ohm
vclock clk_s 0 pulse(0 {vdd} {ts/2} 100p 100p {ts/2-100p} {ts})
rclock clk_s clk 50

* reset released between clock edges
vreset rst_s 0 pwl(0 0 {t_release} 0 {t_release+100p} {vdd})
rreset rst_s rst_n 50

* differential input through 50 ohm
vinp inp_s 0 dc {0.6+vin_fs/2} sin({0.6+vin_fs/2} {amp_fs/2} {fin} {t_release})
vinn inn_s 0 dc {0.6-vin_fs/2} sin({0.6-vin_fs/2} {-amp_fs/2} {fin} {t_release})
rinp inp_s inp 50
rinn inn_s inn 50

.include dut.spice
