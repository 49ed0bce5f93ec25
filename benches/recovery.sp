sibstream overload at 1.0 FS and recovery at 0.5 FS, control logic in the loop
.param trim_set=0
.param ts=41.6667n record=360
.param t_release={4*ts+3n} vin_cm=0.6 vin_overload=1.0 vin_fs=0.5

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

* clock, 200 ps edges through 50 ohm, a repeating pwl that wraps in the low phase
vclock clk_s 0 pwl(0 0 {ts/4} 0 {ts/2} 0 {ts/2+200p} {vdd} {ts} {vdd} {ts+200p} 0 {1.25*ts} 0) r={ts/4}
rclock clk_s clk 50

* reset released between clock edges
vreset rst_s 0 pwl(0 0 {t_release} 0 {t_release+100p} {vdd})
rreset rst_s rst_n 50

* differential input through 50 ohm, 1.0 FS until ovl rises and 0.5 FS after
* the step follows the ovl edge, so it falls inside the overload reset at every corner
.param vin_step={vin_fs-vin_overload}
binp inp_s 0 v=vin_cm+(vin_overload+vin_step*min(max(v(ovl)/vdd, 0), 1))/2
binn inn_s 0 v=vin_cm-(vin_overload+vin_step*min(max(v(ovl)/vdd, 0), 1))/2
rinp inp_s inp 50
rinn inn_s inn 50

* trim codes
.include ../spice/trim.spice
vt10 trim1_0 0 {vdd*(trim1_code-2*floor(trim1_code/2))}
vt11 trim1_1 0 {vdd*(floor(trim1_code/2)-2*floor(trim1_code/4))}
vt12 trim1_2 0 {vdd*floor(trim1_code/4)}
vt20 trim2_0 0 {vdd*(trim2_code-2*floor(trim2_code/2))}
vt21 trim2_1 0 {vdd*(floor(trim2_code/2)-2*floor(trim2_code/4))}
vt22 trim2_2 0 {vdd*floor(trim2_code/4)}

* device under test, the logic from its synthesised netlist
.include ../spice/loop.spice
.include ../spice/sibstream.spice
.include ../spice/integrator.spice
.include ../spice/fir_dac.spice
.include ../spice/comp_dac.spice
.include ../spice/sibstream_ovl.spice
.model sibstream_ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/sibstream_ctrl_cosim.vvp"] delay=100p
xdut vdd vss inp inn vrefp vrefn ibias clk rst_n trim1_0 trim1_1 trim1_2 trim2_0 trim2_1 trim2_2 bs ovl sibstream_ovl
cload bs 0 10f
covl ovl 0 10f

.include reset_state_ovl.spice
.option itl1=1000 rshunt=1e9

.tran 2n {t_release+record*ts}
.meas tran vin_used param='vin_fs'
.meas tran vin_overload_used param='vin_overload'
.meas tran vdd_used param='vdd'
.meas tran first_edge param='4.5*ts+50p'
.meas tran period param='ts'
.control
* ngspice lowers trtol from 7 to 1 whenever a deck holds an XSPICE device, which cost 70% more time
* points here; xtrtol keeps the truncation tolerance of the other whole-circuit benches
set xtrtol=7
save v(bs) v(xdut.xmodulator.rst) v(ovl) v(xdut.xmodulator.x1p) v(xdut.xmodulator.x1n) v(xdut.xmodulator.x2p) v(xdut.xmodulator.x2n)
run
rusage all
wrdata recovery.txt v(bs) v(xdut.xmodulator.rst) v(ovl) v(xdut.xmodulator.x1p) v(xdut.xmodulator.x1n) v(xdut.xmodulator.x2p) v(xdut.xmodulator.x2n)
.endc
.end
