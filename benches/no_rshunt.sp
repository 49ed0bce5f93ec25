sibstream without the node shunts, 32 cycles after reset then 64
.param trim_set=0
.include fixture.spice
.model sibstream_ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/sibstream_ctrl_cosim.vvp"] delay=100p

* no rshunt here, so that a node without a DC path stops the operating point
.option itl1=1000

.tran 2n {t_analog_release+97*ts}
.meas tran vin_used param='vin_fs'
.meas tran bs_avg avg v(bs) from={t_analog_release+33*ts} to={t_analog_release+97*ts}
.meas tran ones_fraction param='bs_avg/vdd'
.meas tran ovl_peak_v max v(ovl)
.control
set xtrtol=7
save v(bs) v(ovl)
run
rusage all
* batch mode repeats a run whose .meas reads a vector, and the second start of the logic's image fails
quit
.endc
.end
