sibstream sine at -6 dBFS, 2048 cycles
.param trim_set=0
.include fixture.spice
* itl1 lets source stepping finish at slow_cold; rshunt puts 1 Gohm from every node to ground, 0.6 nA at
* the common mode, so that no node is held by leakage alone on a clock edge
.option itl1=1000 rshunt=1e9
.model sibstream_ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/sibstream_ctrl_cosim.vvp"] delay=100p
.param record=2048 signal_bin=11
.param amp_fs=0.5 fin={signal_bin/(record*ts)}
.tran 2n {t_analog_release+(64+record+1)*ts}
.meas tran vdd_used param='vdd'
.meas tran first_edge param='t_analog_release+(0.5+64)*ts+50p'
.meas tran period param='ts'
.meas tran record_used param='record'
.meas tran signal_bin_used param='signal_bin'
.meas tran phase_used param='phase_deg'
.control
* xtrtol keeps the truncation tolerance that ngspice lowers to 1 for a deck with an XSPICE device
set xtrtol=7
save v(bs)
run
rusage all
wrdata modulator.txt v(bs)
.endc
.end
