* compensation dac into the second integrator
* its resistors hang on the fir switch nodes, p and n swapped: for d = 1 tkn sits at vrefp and feeds sp

.subckt comp_dac vss t0p t0n t1p t1n t2p t2n t3p t3n sp sn

* weights; the fir switch path adds about 0.12 kohm to each
xr0p t0n sp vss rppd w=1u l={rcomp0_l} b=0 m=1 $ weight c0 from the loop design
xr0n t0p sn vss rppd w=1u l={rcomp0_l} b=0 m=1 $ weight c0 from the loop design
xr1p t1n sp vss rppd w=1u l={rcomp1_l} b=0 m=1 $ weight c1 from the loop design
xr1n t1p sn vss rppd w=1u l={rcomp1_l} b=0 m=1 $ weight c1 from the loop design
xr2p t2n sp vss rppd w=1u l={rcomp2_l} b=0 m=1 $ weight c2 from the loop design
xr2n t2p sn vss rppd w=1u l={rcomp2_l} b=0 m=1 $ weight c2 from the loop design
xr3p t3n sp vss rppd w=1u l={rcomp3_l} b=0 m=1 $ weight c3 from the loop design
xr3n t3p sn vss rppd w=1u l={rcomp3_l} b=0 m=1 $ weight c3 from the loop design

.ends
