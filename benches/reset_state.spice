* reset state, the operating point's first guess
* from zero, Newton lands where gmin and source stepping fail on the bias loops of both OTAs,
* and the slaves of the tap flip-flops hold either state; these values only start the solver

* the OTA bias nodes move by up to 0.16 V from tt to slow_cold, so their guess follows the supply
.param slow={max(0, (1.2 - vdd)/0.12)}

.nodeset v(xdut.rst)={vdd} v(xdut.rstb)=0
.nodeset v(xdut.d0)=0 v(xdut.d0b)={vdd} v(xdut.d1)=0 v(xdut.d2)=0 v(xdut.d3)=0
.nodeset v(xdut.vcm)=0.6 v(xdut.s1p)=0.6 v(xdut.s1n)=0.6 v(xdut.s2p)=0.6 v(xdut.s2n)=0.6
.nodeset v(xdut.x1p)=0.6 v(xdut.x1n)=0.6 v(xdut.x2p)=0.6 v(xdut.x2n)=0.6
.nodeset v(xdut.t0p)=0.6 v(xdut.t0n)=0.6 v(xdut.t1p)=0.6 v(xdut.t1n)=0.6
.nodeset v(xdut.t2p)=0.6 v(xdut.t2n)=0.6 v(xdut.t3p)=0.6 v(xdut.t3n)=0.6
.nodeset v(xdut.xint1.xota.tail)={0.31-0.07*slow} v(xdut.xint1.xota.vc)={0.81-0.01*slow} v(xdut.xint1.xota.vcs)={0.42-0.08*slow} v(xdut.xint1.xota.pb)={0.63-0.16*slow} v(xdut.xint1.xota.ap)={0.47-0.09*slow}
.nodeset v(xdut.xint1.xota.an)={0.47-0.09*slow} v(xdut.xint1.xota.ctail)={0.29-0.07*slow} v(xdut.xint1.xota.cmc)={0.62-0.16*slow} v(xdut.xint1.xota.cmd)={0.59-0.15*slow}
.nodeset v(xdut.xint2.xota.tail)={0.28-0.06*slow} v(xdut.xint2.xota.vc)={0.81-0.04*slow} v(xdut.xint2.xota.pb)={0.45-0.12*slow} v(xdut.xint2.xota.ap)={0.46-0.11*slow}
.nodeset v(xdut.xint2.xota.an)={0.46-0.11*slow} v(xdut.xint2.xota.ctail)={0.29-0.07*slow} v(xdut.xint2.xota.cmc)={0.69-0.17*slow} v(xdut.xint2.xota.cmd)={0.67-0.16*slow}
.nodeset v(xdut.xint1.xota.o1p)={0.76-0.19*slow} v(xdut.xint1.xota.o1n)={0.76-0.19*slow} v(xdut.xint1.xota.zp)={0.76-0.19*slow} v(xdut.xint1.xota.zn)={0.76-0.19*slow}
.nodeset v(xdut.xint2.xota.o1p)={0.71-0.19*slow} v(xdut.xint2.xota.o1n)={0.71-0.19*slow} v(xdut.xint2.xota.zp)={0.71-0.19*slow} v(xdut.xint2.xota.zn)={0.71-0.19*slow}
.nodeset v(xdut.xbias.pbias)={0.53-0.15*slow}
.nodeset v(xdut.xfir.xff1.s1)={vdd} v(xdut.xfir.xff1.s2)=0 v(xdut.xfir.xff1.s3)={vdd}
.nodeset v(xdut.xfir.xff2.s1)={vdd} v(xdut.xfir.xff2.s2)=0 v(xdut.xfir.xff2.s3)={vdd}
.nodeset v(xdut.xfir.xff3.s1)={vdd} v(xdut.xfir.xff3.s2)=0 v(xdut.xfir.xff3.s3)={vdd}
