sibstream dc transfer, 32 cycles after reset then 256
.param trim_set=0
.include fixture.spice
.tran 2n {t_release+290*ts}
.meas tran vin_used param='vin_fs'
.meas tran vdd_used param='vdd'
.meas tran first_edge param='4.5*ts+50p'
.meas tran period param='ts'
.control
save v(bs) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3)
run
rusage all
wrdata dctransfer.txt v(bs) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3)
.endc
.end
