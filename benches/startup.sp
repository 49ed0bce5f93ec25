sibstream start-up from a supply ramp
.param trim_set=0
.param ts=41.6667n ramp=1u t_release=1.5u

* the logic releases int_rst on the tenth rising edge after rst_n, at 45.5 ts, the reset latch passes it
* at 46 ts, and the record runs 165 cycles past that. The bits are counted from the first edge of the
* ramp, so that the settling time is taken from the start of the supply
.param record=210

* supply, references and bias ramped together from zero
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vground vss 0 0
vrefp_src vrefp_s 0 pwl(0 0 {ramp} 1.0)
vrefn_src vrefn_s 0 pwl(0 0 {ramp} 0.2)
rrefp vrefp_s vrefp 10
rrefn vrefn_s vrefn 10
crefp vrefp 0 100p
crefn vrefn 0 100p
vbias_supply vbias_s 0 pwl(0 0 {ramp} {vdd})
ibias_src vbias_s ibias 10u

* clock running from the start, its swing following the supply
* a repeating pwl rather than a pulse, so that every rising edge keeps its end-of-rise breakpoint
vclock_phase clk_phase 0 pwl(0 0 {ts/4} 0 {ts/2} 0 {ts/2+100p} 1 {ts} 1 {ts+100p} 0 {1.25*ts} 0) r={ts/4}
bclock clk_s 0 v=v(clk_phase)*v(vdd)
rclock clk_s clk 50

* reset held until the supply is up
vreset_phase rst_phase 0 pwl(0 0 {t_release} 0 {t_release+100p} 1)
breset rst_s 0 v=v(rst_phase)*v(vdd)
rreset rst_s rst_n 50

* dc input, its common mode ramped with the references
vinp inp_s 0 pwl(0 0 {ramp} {0.6+vin_fs/2})
vinn inn_s 0 pwl(0 0 {ramp} {0.6-vin_fs/2})
rinp inp_s inp 50
rinn inn_s inn 50

.include dut.spice
.model sibstream_ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/sibstream_ctrl_cosim.vvp"] delay=100p
.option rshunt=1e9
.param vin_fs=0.4
.tran 2n {(record+1)*ts}
.meas tran vin_used param='vin_fs'
.meas tran vdd_used param='vdd'
.meas tran first_edge param='0.5*ts+50p'
.meas tran period param='ts'
.meas tran record_used param='record'
.control
* xtrtol keeps the truncation tolerance that ngspice lowers to 1 for a deck with an XSPICE device
set xtrtol=7
save v(bs) v(xdut.xmodulator.x1p) v(xdut.xmodulator.x1n) v(xdut.xmodulator.x2p) v(xdut.xmodulator.x2n) v(ovl)
run
rusage all
wrdata startup.txt v(bs) v(xdut.xmodulator.x1p) v(xdut.xmodulator.x1n) v(xdut.xmodulator.x2p) v(xdut.xmodulator.x2n) v(ovl)
.endc
.end
