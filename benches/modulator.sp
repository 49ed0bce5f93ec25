sibstream sine at -6 dBFS, 2048 cycles
.param trim_set=0
.include fixture.spice
.param record=2048 signal_bin=11
.param amp_fs=0.5 fin={signal_bin/(record*ts)}
.tran 2n {t_release+(64+record+1)*ts}
.meas tran vdd_used param='vdd'
.meas tran first_edge param='(4.5+64)*ts+50p'
.meas tran period param='ts'
.meas tran record_used param='record'
.meas tran signal_bin_used param='signal_bin'
.meas tran phase_used param='phase_deg'
.control
save v(bs)
run
rusage all
wrdata modulator.txt v(bs)
.endc
.end
