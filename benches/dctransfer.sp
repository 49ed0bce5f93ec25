sibstream dc transfer, 32 cycles after reset then 256
.param trim_set=0
.include fixture.spice
* itl1 lets source stepping finish at slow_cold; rshunt puts 1 Gohm from every node to ground, 0.6 nA at
* the common mode, so that no node is held by leakage alone on a clock edge
.option itl1=1000 rshunt=1e9
.model sibstream_ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/sibstream_ctrl_cosim.vvp"] delay=100p
.tran 2n {t_analog_release+290*ts}
.meas tran vin_used param='vin_fs'
.meas tran vdd_used param='vdd'
.meas tran first_edge param='t_analog_release+ts/2+50p'
.meas tran period param='ts'
.control
* ngspice lowers trtol from 7 to 1 whenever a deck holds an XSPICE device, which costs 70% more time
* points; xtrtol keeps the truncation tolerance of the decks without one
set xtrtol=7
save v(bs) v(xdut.xmodulator.x1p) v(xdut.xmodulator.x1n) v(xdut.xmodulator.x2p) v(xdut.xmodulator.x2n) v(xdut.xmodulator.d0) v(xdut.xmodulator.d1) v(xdut.xmodulator.d2) v(xdut.xmodulator.d3) v(ovl) v(xdut.xmodulator.rst)
run
rusage all
wrdata dctransfer.txt v(bs) v(xdut.xmodulator.x1p) v(xdut.xmodulator.x1n) v(xdut.xmodulator.x2p) v(xdut.xmodulator.x2n) v(xdut.xmodulator.d0) v(xdut.xmodulator.d1) v(xdut.xmodulator.d2) v(xdut.xmodulator.d3) v(ovl) v(xdut.xmodulator.rst)
.endc
.end
