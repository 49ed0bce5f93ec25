sibstream without the node shunts, 32 cycles after reset then 64
.param trim_set=0
.include fixture.spice
.model sibstream_ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/sibstream_ctrl_cosim.vvp"] delay=100p

* no rshunt here, so that a node without a DC path stops the operating point
.option itl1=1000

* without the shunts, Newton from the shared reset state falls into a second solution at slow_cold, with
* both OTAs' outputs at ground and their common-mode loops saturated; a guess at the bias mirrors avoids it
.nodeset v(ibias)={0.36+0.06*slow} v(xdut.xmodulator.ib1)={0.42+0.03*slow} v(xdut.xmodulator.ib2)={0.37+0.05*slow}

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
