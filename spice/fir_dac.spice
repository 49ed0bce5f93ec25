* fir dac: tap flip-flops and switch pairs of the main dac

.subckt fir_dac vdd vss ck ckb rstb d0 d1 d2 d3 vrefp vrefn t0p t0n t1p t1n t2p t2n t3p t3n

* tap delay line, cleared in reset
xff1 vdd vss ck d0 rstb d1 d1b dff
xff2 vdd vss ck d1 rstb d2 d2b dff
xff3 vdd vss ck d2 rstb d3 d3b dff

* switch pairs, active while the clock is low
* cross-coupled: the cell's an output is tip, so tip goes to vrefn and tin to vrefp for d = 1
xsw0 vdd vss vrefp vrefn d0 ckb ck rstb t0n t0p dac_switch
xsw1 vdd vss vrefp vrefn d1 ckb ck rstb t1n t1p dac_switch
xsw2 vdd vss vrefp vrefn d2 ckb ck rstb t2n t2p dac_switch
xsw3 vdd vss vrefp vrefn d3 ckb ck rstb t3n t3p dac_switch

* routes from the switch row into the resistor core
xw0p t0p vss cparasitic c=10f $ about 100 um of metal to the core
xw0n t0n vss cparasitic c=10f $ about 100 um of metal to the core
xw1p t1p vss cparasitic c=10f $ about 100 um of metal to the core
xw1n t1n vss cparasitic c=10f $ about 100 um of metal to the core
xw2p t2p vss cparasitic c=10f $ about 100 um of metal to the core
xw2n t2n vss cparasitic c=10f $ about 100 um of metal to the core
xw3p t3p vss cparasitic c=10f $ about 100 um of metal to the core
xw3n t3n vss cparasitic c=10f $ about 100 um of metal to the core
xwd1 d1 vss cparasitic c=5f $ tap bus to both dacs
xwd2 d2 vss cparasitic c=5f $ tap bus to both dacs
xwd3 d3 vss cparasitic c=5f $ tap bus to both dacs

.ends
