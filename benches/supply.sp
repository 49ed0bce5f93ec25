sibstream supply current while converting
.param trim_set=0
.include fixture.spice
* itl1 lets source stepping finish at slow_cold; rshunt puts 1 Gohm from every node to ground, 0.6 nA at
* the common mode, so that no node is held by leakage alone on a clock edge
.option itl1=1000 rshunt=1e9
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
