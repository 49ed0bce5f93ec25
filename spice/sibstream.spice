* sibstream modulator

.subckt sibstream vdd vss inp inn vrefp vrefn ibias clk rst_n trim1_0 trim1_1 trim1_2 trim2_0 trim2_1 trim2_2 bs

* bias and common-mode reference
xbias vdd vss ibias vrefp vrefn ib1 ib2 vcm bias

* clock and reset
xclock vdd vss clk ck ckb clkbuf
xreset1 rst_n rst vdd vss inv
xreset2 rst rstb vdd vss inv

* trim complements
xtrim10 trim1_0 trim1_0b vdd vss inv
xtrim11 trim1_1 trim1_1b vdd vss inv
xtrim12 trim1_2 trim1_2b vdd vss inv
xtrim20 trim2_0 trim2_0b vdd vss inv
xtrim21 trim2_1 trim2_1b vdd vss inv
xtrim22 trim2_2 trim2_2b vdd vss inv

* input resistors and main dac
xcore vss inp inn s1p s1n t0p t0n t1p t1n t2p t2n t3p t3n dac_core
xfir vdd vss ck ckb rstb d0 d1 d2 d3 vrefp vrefn t0p t0n t1p t1n t2p t2n t3p t3n fir_dac

* first integrator
xint1 vdd vss ib1 vcm s1p s1n x1p x1n rstb trim1_0 trim1_1 trim1_2 trim1_0b trim1_1b trim1_2b integ1

* coupling into the second integrator
xr12p x1p s2p vss rppd w=1u l={r12_l} b=0 m=1 $ r12 c2 sets a1 a2
xr12n x1n s2n vss rppd w=1u l={r12_l} b=0 m=1 $ r12 c2 sets a1 a2
xcomp vss t0p t0n t1p t1n t2p t2n t3p t3n s2p s2n comp_dac

* second integrator
xint2 vdd vss ib2 vcm s2p s2n x2p x2n rstb trim2_0 trim2_1 trim2_2 trim2_0b trim2_1b trim2_2b integ2

* resonator, cross-coupled so the loop is negative
xrgp x2p s1n vss rppd w=1u l={rg_l} b=0 m=1 $ places the ntf zeros near fb/sqrt(3)
xrgn x2n s1p vss rppd w=1u l={rg_l} b=0 m=1 $ places the ntf zeros near fb/sqrt(3)

* quantiser and output
xquant vdd vss ck x2p x2n d0 d0b rst comparator
xout d0b bs vdd vss inv

* wire loads between the blocks
xw1p s1p vss cparasitic c=40f $ virtual ground across the dac core
xw1n s1n vss cparasitic c=40f $ virtual ground across the dac core
xw2p s2p vss cparasitic c=20f $ short run to the second integrator
xw2n s2n vss cparasitic c=20f $ short run to the second integrator
xwd0 d0 vss cparasitic c=10f $ d0 to the flip-flop and the switch row
xwck ck vss cparasitic c=30f $ clock spine
xwckb ckb vss cparasitic c=30f $ clock spine

.ends
