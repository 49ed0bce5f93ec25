* compensation dac into the second integrator

.subckt comp_dac vdd vss ck ckb rstb d0 d1 d2 d3 vrefp vrefn sp sn

* switch pairs on the fir taps, active while the clock is low
* straight: for d = 1 the resistor to sp goes to vrefp
xsw0 vdd vss vrefp vrefn d0 ckb ck rstb c0p c0n dac_switch
xsw1 vdd vss vrefp vrefn d1 ckb ck rstb c1p c1n dac_switch
xsw2 vdd vss vrefp vrefn d2 ckb ck rstb c2p c2n dac_switch
xsw3 vdd vss vrefp vrefn d3 ckb ck rstb c3p c3n dac_switch

* weights; the switch path adds about 0.12 kohm to each
xr0p c0p sp vss rppd w=1u l={rcomp0_l} b=0 m=1 $ weight c0 from the loop design
xr0n c0n sn vss rppd w=1u l={rcomp0_l} b=0 m=1 $ weight c0 from the loop design
xr1p c1p sp vss rppd w=1u l={rcomp1_l} b=0 m=1 $ weight c1 from the loop design
xr1n c1n sn vss rppd w=1u l={rcomp1_l} b=0 m=1 $ weight c1 from the loop design
xr2p c2p sp vss rppd w=1u l={rcomp2_l} b=0 m=1 $ weight c2 from the loop design
xr2n c2n sn vss rppd w=1u l={rcomp2_l} b=0 m=1 $ weight c2 from the loop design
xr3p c3p sp vss rppd w=1u l={rcomp3_l} b=0 m=1 $ weight c3 from the loop design
xr3n c3n sn vss rppd w=1u l={rcomp3_l} b=0 m=1 $ weight c3 from the loop design

* switch nodes
xw0p c0p vss cparasitic c=5f $ short run to the resistor
xw0n c0n vss cparasitic c=5f $ short run to the resistor
xw1p c1p vss cparasitic c=5f $ short run to the resistor
xw1n c1n vss cparasitic c=5f $ short run to the resistor
xw2p c2p vss cparasitic c=5f $ short run to the resistor
xw2n c2n vss cparasitic c=5f $ short run to the resistor
xw3p c3p vss cparasitic c=5f $ short run to the resistor
xw3n c3n vss cparasitic c=5f $ short run to the resistor

.ends
