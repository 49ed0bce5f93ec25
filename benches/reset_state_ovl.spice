* reset state of sibstream_ovl, the operating point's first guess: the nodesets of reset_state.spice
* one level down, in xdut.xmodulator, and the cells at the logic's outputs
* from zero, Newton lands where gmin and source stepping fail on the bias loops of both OTAs,
* and the slaves of the tap flip-flops hold either state; these values only start the solver

* the OTA bias nodes move by up to 0.16 V from tt to slow_cold, so their guess follows the supply
.param slow={max(0, (1.2 - vdd)/0.12)}

.nodeset v(xdut.xmodulator.rst)={vdd} v(xdut.xmodulator.rstb)=0
.nodeset v(xdut.xmodulator.d0)=0 v(xdut.xmodulator.d0b)={vdd} v(xdut.xmodulator.d1)=0 v(xdut.xmodulator.d2)=0 v(xdut.xmodulator.d3)=0
.nodeset v(xdut.xmodulator.vcm)=0.6 v(xdut.xmodulator.s1p)=0.6 v(xdut.xmodulator.s1n)=0.6 v(xdut.xmodulator.s2p)=0.6 v(xdut.xmodulator.s2n)=0.6
.nodeset v(xdut.xmodulator.x1p)=0.6 v(xdut.xmodulator.x1n)=0.6 v(xdut.xmodulator.x2p)=0.6 v(xdut.xmodulator.x2n)=0.6
.nodeset v(xdut.xmodulator.t0p)=0.6 v(xdut.xmodulator.t0n)=0.6 v(xdut.xmodulator.t1p)=0.6 v(xdut.xmodulator.t1n)=0.6
.nodeset v(xdut.xmodulator.t2p)=0.6 v(xdut.xmodulator.t2n)=0.6 v(xdut.xmodulator.t3p)=0.6 v(xdut.xmodulator.t3n)=0.6
.nodeset v(xdut.xmodulator.xint1.xota.tail)={0.31-0.07*slow} v(xdut.xmodulator.xint1.xota.vc)={0.81-0.01*slow} v(xdut.xmodulator.xint1.xota.vcs)={0.42-0.08*slow} v(xdut.xmodulator.xint1.xota.pb)={0.63-0.16*slow} v(xdut.xmodulator.xint1.xota.ap)={0.47-0.09*slow}
.nodeset v(xdut.xmodulator.xint1.xota.an)={0.47-0.09*slow} v(xdut.xmodulator.xint1.xota.ctail)={0.29-0.07*slow} v(xdut.xmodulator.xint1.xota.cmc)={0.62-0.16*slow} v(xdut.xmodulator.xint1.xota.cmd)={0.59-0.15*slow}
.nodeset v(xdut.xmodulator.xint2.xota.tail)={0.28-0.06*slow} v(xdut.xmodulator.xint2.xota.vc)={0.81-0.04*slow} v(xdut.xmodulator.xint2.xota.pb)={0.45-0.12*slow} v(xdut.xmodulator.xint2.xota.ap)={0.46-0.11*slow}
.nodeset v(xdut.xmodulator.xint2.xota.an)={0.46-0.11*slow} v(xdut.xmodulator.xint2.xota.ctail)={0.29-0.07*slow} v(xdut.xmodulator.xint2.xota.cmc)={0.69-0.17*slow} v(xdut.xmodulator.xint2.xota.cmd)={0.67-0.16*slow}
.nodeset v(xdut.xmodulator.xint1.xota.o1p)={0.76-0.19*slow} v(xdut.xmodulator.xint1.xota.o1n)={0.76-0.19*slow} v(xdut.xmodulator.xint1.xota.zp)={0.76-0.19*slow} v(xdut.xmodulator.xint1.xota.zn)={0.76-0.19*slow}
.nodeset v(xdut.xmodulator.xint2.xota.o1p)={0.71-0.19*slow} v(xdut.xmodulator.xint2.xota.o1n)={0.71-0.19*slow} v(xdut.xmodulator.xint2.xota.zp)={0.71-0.19*slow} v(xdut.xmodulator.xint2.xota.zn)={0.71-0.19*slow}
.nodeset v(xdut.xmodulator.xbias.pbias)={0.53-0.15*slow}
.nodeset v(xdut.xmodulator.xfir.xff1.s1)={vdd} v(xdut.xmodulator.xfir.xff1.s2)=0 v(xdut.xmodulator.xfir.xff1.s3)={vdd}
.nodeset v(xdut.xmodulator.xfir.xff2.s1)={vdd} v(xdut.xmodulator.xfir.xff2.s2)=0 v(xdut.xmodulator.xfir.xff2.s3)={vdd}
.nodeset v(xdut.xmodulator.xfir.xff3.s1)={vdd} v(xdut.xmodulator.xfir.xff3.s2)=0 v(xdut.xmodulator.xfir.xff3.s3)={vdd}

* the logic holds the modulator in reset through the operating point
.nodeset v(xdut.int_rst_n)=0 v(xdut.xresetlatch.qint_b)={vdd} v(xdut.xovlbuf.net1)={vdd} v(ovl)=0
