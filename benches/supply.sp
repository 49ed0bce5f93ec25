sibstream supply current while converting
.param trim_set=0
.include fixture.spice
.model sibstream_ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/sibstream_ctrl_cosim.vvp"] delay=100p
.param vin_fs=0.4
.tran 2n {t_analog_release+81*ts}
.meas tran idd_avg avg i(vsupply) from={t_analog_release+16*ts} to={t_analog_release+80*ts}
.meas tran idd_ma param='-idd_avg*1000'
.meas tran ovl_peak_v max v(ovl)
.control
* xtrtol keeps the truncation tolerance that ngspice lowers to 1 for a deck with an XSPICE device
set xtrtol=7
save i(vsupply) v(ovl)
run
rusage all
* batch mode repeats a run whose .meas reads a vector, and the second start of the logic's image fails
quit
.endc
.end
