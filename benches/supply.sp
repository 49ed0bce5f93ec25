sibstream supply current while converting
.param trim_set=0
.include fixture.spice
.param vin_fs=0.4
.tran 2n {t_release+81*ts}
.meas tran idd_avg avg i(vsupply) from={t_release+16*ts} to={t_release+80*ts}
.meas tran idd_ma param='-idd_avg*1000'
.save i(vsupply)
.end
