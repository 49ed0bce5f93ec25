* fir dac: tap flip-flops, shared enable and switch pairs of the main dac

.subckt fir_dac vdd vss ck ckb rstb d0 d1 d2 d3 vrefp vrefn t0p t0n t1p t1n t2p t2n t3p t3n

* tap delay line; it empties in three clock edges of reset, since d0 is held at 0
xff1 vdd vss ck d0 d1 dff
xff2 vdd vss ck d1 d2 dff
xff3 vdd vss ck d2 d3 dff

* one enable for every pair, active while the clock is low
xenable vdd vss ckb rstb en enb dac_enable

* switch pairs
* cross-coupled: the cell's ap output is tin, so for d = 1 tin goes to vrefp and tip to vrefn
xsw0 vdd vss vrefp vrefn d0 en enb t0n t0p dac_switch
xsw1 vdd vss vrefp vrefn d1 en enb t1n t1p dac_switch
xsw2 vdd vss vrefp vrefn d2 en enb t2n t2p dac_switch
xsw3 vdd vss vrefp vrefn d3 en enb t3n t3p dac_switch

* routes from the switch row into the resistor core and the compensation resistors
xw0p t0p vss cparasitic c=10f $ about 100 um of metal to the core
xw0n t0n vss cparasitic c=10f $ about 100 um of metal to the core
xw1p t1p vss cparasitic c=10f $ about 100 um of metal to the core
xw1n t1n vss cparasitic c=10f $ about 100 um of metal to the core
xw2p t2p vss cparasitic c=10f $ about 100 um of metal to the core
xw2n t2n vss cparasitic c=10f $ about 100 um of metal to the core
xw3p t3p vss cparasitic c=10f $ about 100 um of metal to the core
xw3n t3n vss cparasitic c=10f $ about 100 um of metal to the core
xwd1 d1 vss cparasitic c=5f $ tap bus to the switch row
xwd2 d2 vss cparasitic c=5f $ tap bus to the switch row
xwd3 d3 vss cparasitic c=5f $ tap bus to the switch row
xwen en vss cparasitic c=20f $ enable along the switch row
xwenb enb vss cparasitic c=20f $ enable along the switch row

.ends
