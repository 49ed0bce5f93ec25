common-mode feedback loops of both OTAs in the modulator network

* network a cuts each loop at the gate of the cmfb sense transistor mc1 and measures the return ratio
* with Tian's two injections (a series voltage, then a shunt current), so the sense network stays loaded
* by the gate and the dc operating point stays closed; the cut needs mc1's gate on its own pin, so
* network a holds copies of ota1 and ota2 that differ from the cells in that pin alone;
* tools/cmfb_copy.py refreshes them from the netlisted cells, and make test fails while they differ.
* network b holds the cells themselves and sweeps each OTA's differential output across the state
* range through the resonator loop, to measure how far its output common mode follows the swing.

.include ../spice/loop.spice
.include ../spice/trim.spice
.include ../spice/integrator.spice
.param vac1=0 iac1=0 vac2=0 iac2=0

* copies of the cells with mc1's gate on the pin gate
.subckt ota1_cut vdd vss ib vcm inp inn outp outn sense gate
XMBN ib ib vss vss sg13_lv_nmos w=10u l=4u ng=2 m=1
XMTAIL tail ib vss vss sg13_lv_nmos w=170u l=4u ng=34 m=1
XMNB pb ib vss vss sg13_lv_nmos w=10u l=4u ng=2 m=1
XMPB pb pb vdd vdd sg13_lv_pmos w=60u l=6u ng=6 m=1
XMPC vc pb vdd vdd sg13_lv_pmos w=30u l=6u ng=4 m=1
XMCD vc vc vcs vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1
XRCD vcs tail vss rppd w=1e-6 l=40e-6 m=1 b=0
XM1P ap inp tail vss sg13_lv_nmos w=200u l=1u ng=20 m=1
XM3P o1p vc ap vss sg13_lv_nmos w=100u l=0.5u ng=10 m=1
XM4P o1p pb vdd vdd sg13_lv_pmos w=360u l=6u ng=36 m=1
XM1N an inn tail vss sg13_lv_nmos w=200u l=1u ng=20 m=1
XM3N o1n vc an vss sg13_lv_nmos w=100u l=0.5u ng=10 m=1
XM4N o1n pb vdd vdd sg13_lv_pmos w=360u l=6u ng=36 m=1
XM5P outp o1p vdd vdd sg13_lv_pmos w=400u l=0.3u ng=40 m=1
XM6P outp ib vss vss sg13_lv_nmos w=200u l=4u ng=40 m=1
XRZP o1p zp vss rppd w=1e-6 l=1.28e-6 m=1 b=0
XCCP zp outp cap_cmim w=21e-6 l=21e-6 m=4
XM5N outn o1n vdd vdd sg13_lv_pmos w=400u l=0.3u ng=40 m=1
XM6N outn ib vss vss sg13_lv_nmos w=200u l=4u ng=40 m=1
XRZN o1n zn vss rppd w=1e-6 l=1.28e-6 m=1 b=0
XCCN zn outn cap_cmim w=21e-6 l=21e-6 m=4
XRSP outp sense vss rppd w=1e-6 l=388.98e-6 m=1 b=0
XCSP sense outp cap_cmim w=16e-6 l=16e-6 m=1
XRSN outn sense vss rppd w=1e-6 l=388.98e-6 m=1 b=0
XCSN sense outn cap_cmim w=16e-6 l=16e-6 m=1
XMCT ctail ib vss vss sg13_lv_nmos w=20u l=4u ng=4 m=1
XMC1 cmc gate ctail vss sg13_lv_nmos w=20u l=1u ng=2 m=1
XMC2 cmd vcm ctail vss sg13_lv_nmos w=20u l=1u ng=2 m=1
XMCL1 cmc cmc vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m=1
XMCL2 cmd cmd vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m=1
XMINJ tail cmc vdd vdd sg13_lv_pmos w=32u l=1u ng=8 m=1
.ends

.subckt ota2_cut vdd vss ib vcm inp inn outp outn sense gate
XMBN ib ib vss vss sg13_lv_nmos w=5u l=2u ng=1 m=1
XMTAIL tail ib vss vss sg13_lv_nmos w=50u l=2u ng=10 m=1
XMNB pb ib vss vss sg13_lv_nmos w=5u l=2u ng=1 m=1
XMPB pb pb vdd vdd sg13_lv_pmos w=10u l=6u ng=1 m=1
XMPC vc pb vdd vdd sg13_lv_pmos w=5u l=6u ng=1 m=1
XMCD vc vc tail vss sg13_lv_nmos w=1u l=2u ng=1 m=1
XM1P ap inp tail vss sg13_lv_nmos w=50u l=1u ng=5 m=1
XM3P o1p vc ap vss sg13_lv_nmos w=25u l=0.5u ng=3 m=1
XM4P o1p pb vdd vdd sg13_lv_pmos w=36u l=6u ng=4 m=1
XM1N an inn tail vss sg13_lv_nmos w=50u l=1u ng=5 m=1
XM3N o1n vc an vss sg13_lv_nmos w=25u l=0.5u ng=3 m=1
XM4N o1n pb vdd vdd sg13_lv_pmos w=36u l=6u ng=4 m=1
XM5P outp o1p vdd vdd sg13_lv_pmos w=75u l=0.3u ng=9 m=1
XM6P outp ib vss vss sg13_lv_nmos w=70u l=2u ng=14 m=1
XRZP o1p zp vss rppd w=1e-6 l=2.84e-6 m=1 b=0
XCCP zp outp cap_cmim w=27e-6 l=27e-6 m=1
XM5N outn o1n vdd vdd sg13_lv_pmos w=75u l=0.3u ng=9 m=1
XM6N outn ib vss vss sg13_lv_nmos w=70u l=2u ng=14 m=1
XRZN o1n zn vss rppd w=1e-6 l=2.84e-6 m=1 b=0
XCCN zn outn cap_cmim w=27e-6 l=27e-6 m=1
XRSP outp sense vss rppd w=1e-6 l=778.24e-6 m=1 b=0
XCSP sense outp cap_cmim w=16e-6 l=16e-6 m=1
XRSN outn sense vss rppd w=1e-6 l=778.24e-6 m=1 b=0
XCSN sense outn cap_cmim w=16e-6 l=16e-6 m=1
XMCT ctail ib vss vss sg13_lv_nmos w=10u l=2u ng=2 m=1
XMC1 cmc gate ctail vss sg13_lv_nmos w=10u l=1u ng=1 m=1
XMC2 cmd vcm ctail vss sg13_lv_nmos w=10u l=1u ng=1 m=1
XMCL1 cmc cmc vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m=1
XMCL2 cmd cmd vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m=1
XMINJ tail cmc vdd vdd sg13_lv_pmos w=16u l=1u ng=4 m=1
XCW_O1P o1p vss cparasitic C=5f
XCW_O1N o1n vss cparasitic C=5f
XCW_OUTP outp vss cparasitic C=10f
XCW_OUTN outn vss cparasitic C=10f
XCW_AP ap vss cparasitic C=3f
XCW_AN an vss cparasitic C=3f
XCW_TAIL tail vss cparasitic C=5f
XCW_SENSE sense vss cparasitic C=5f
XCW_CMC cmc vss cparasitic C=5f
.ends

* supply, references and reset released with the clock low
vsupply vdd 0 {vdd}
vrefp_src vrefp_s 0 1.0
vrefn_src vrefn_s 0 0.2
rrefp vrefp_s vrefp 10
rrefn vrefn_s vrefn 10
vrst rst_s 0 0
rrst rst_s rst 50
vrstb rstb_s 0 {vdd}
rrstb rstb_s rstb 50
vclock clk_s 0 0
rclock clk_s clk 50

* trim levels
vt10 t10 0 {vdd*(trim1_code-2*floor(trim1_code/2))}
vt11 t11 0 {vdd*(floor(trim1_code/2)-2*floor(trim1_code/4))}
vt12 t12 0 {vdd*floor(trim1_code/4)}
vt10b t10b 0 {vdd-vdd*(trim1_code-2*floor(trim1_code/2))}
vt11b t11b 0 {vdd-vdd*(floor(trim1_code/2)-2*floor(trim1_code/4))}
vt12b t12b 0 {vdd-vdd*floor(trim1_code/4)}
vt20 t20 0 {vdd*(trim2_code-2*floor(trim2_code/2))}
vt21 t21 0 {vdd*(floor(trim2_code/2)-2*floor(trim2_code/4))}
vt22 t22 0 {vdd*floor(trim2_code/4)}
vt20b t20b 0 {vdd-vdd*(trim2_code-2*floor(trim2_code/2))}
vt21b t21b 0 {vdd-vdd*(floor(trim2_code/2)-2*floor(trim2_code/4))}
vt22b t22b 0 {vdd-vdd*floor(trim2_code/4)}

* input at 0.6 V through 50 ohm
vinp inp_s 0 0.6
vinn inn_s 0 0.6
rinp inp_s inp 50
rinn inn_s inn 50

* network a, bias
ibias_a vdd ibias_a 10u
xbias_a vdd 0 ibias_a vrefp vrefn ib1_a ib2_a vcm_a bias

* network a, input resistors and fir dac taps, two taps at d = 1 and two at d = 0
xcore_a 0 inp inn s1p_a s1n_a vrefn vrefp vrefn vrefp vrefp vrefn vrefp vrefn dac_core

* network a, first integrator cut at mc1's gate
vprobe1 gate1_a sense1_a dc 0 ac {vac1}
iprobe1 0 gate1_a dc 0 ac {iac1}
xota1_a vdd 0 ib1_a vcm_a s1n_a s1p_a x1p_a x1n_a sense1_a gate1_a ota1_cut
xbank1_a vdd 0 s1p_a s1n_a x1p_a x1n_a rstb t10 t11 t12 t10b t11b t12b bank1

* network a, r12 and the compensation dac with its pairs shorted as while the clock is high
xr12p_a x1p_a s2p_a 0 rppd w=1e-6 l={r12_l} m=1 b=0
xr12n_a x1n_a s2n_a 0 rppd w=1e-6 l={r12_l} m=1 b=0
xc0p_a sw0_a s2p_a 0 rppd w=1e-6 l={rcomp0_l} m=1 b=0
xc0n_a sw0_a s2n_a 0 rppd w=1e-6 l={rcomp0_l} m=1 b=0
xc1p_a sw1_a s2p_a 0 rppd w=1e-6 l={rcomp1_l} m=1 b=0
xc1n_a sw1_a s2n_a 0 rppd w=1e-6 l={rcomp1_l} m=1 b=0
xc2p_a sw2_a s2p_a 0 rppd w=1e-6 l={rcomp2_l} m=1 b=0
xc2n_a sw2_a s2n_a 0 rppd w=1e-6 l={rcomp2_l} m=1 b=0
xc3p_a sw3_a s2p_a 0 rppd w=1e-6 l={rcomp3_l} m=1 b=0
xc3n_a sw3_a s2n_a 0 rppd w=1e-6 l={rcomp3_l} m=1 b=0

* network a, second integrator cut at mc1's gate
vprobe2 gate2_a sense2_a dc 0 ac {vac2}
iprobe2 0 gate2_a dc 0 ac {iac2}
xota2_a vdd 0 ib2_a vcm_a s2n_a s2p_a x2p_a x2n_a sense2_a gate2_a ota2_cut
xbank2_a vdd 0 s2p_a s2n_a x2p_a x2n_a rstb t20 t21 t22 t20b t21b t22b bank2

* network a, resonator and comparator
xrgp_a x2p_a s1n_a 0 rppd w=1e-6 l={rg_l} m=1 b=0
xrgn_a x2n_a s1p_a 0 rppd w=1e-6 l={rg_l} m=1 b=0
xquant_a vdd 0 clk x2p_a x2n_a q_a qb_a rst comparator

* network b, the same with the cells themselves
ibias_b vdd ibias_b 10u
xbias_b vdd 0 ibias_b vrefp vrefn ib1_b ib2_b vcm_b bias
xcore_b 0 inp inn s1p_b s1n_b vrefn vrefp vrefn vrefp vrefp vrefn vrefp vrefn dac_core
xint1_b vdd 0 ib1_b vcm_b s1p_b s1n_b x1p_b x1n_b rstb t10 t11 t12 t10b t11b t12b integ1
xr12p_b x1p_b s2p_b 0 rppd w=1e-6 l={r12_l} m=1 b=0
xr12n_b x1n_b s2n_b 0 rppd w=1e-6 l={r12_l} m=1 b=0
xc0p_b sw0_b s2p_b 0 rppd w=1e-6 l={rcomp0_l} m=1 b=0
xc0n_b sw0_b s2n_b 0 rppd w=1e-6 l={rcomp0_l} m=1 b=0
xc1p_b sw1_b s2p_b 0 rppd w=1e-6 l={rcomp1_l} m=1 b=0
xc1n_b sw1_b s2n_b 0 rppd w=1e-6 l={rcomp1_l} m=1 b=0
xc2p_b sw2_b s2p_b 0 rppd w=1e-6 l={rcomp2_l} m=1 b=0
xc2n_b sw2_b s2n_b 0 rppd w=1e-6 l={rcomp2_l} m=1 b=0
xc3p_b sw3_b s2p_b 0 rppd w=1e-6 l={rcomp3_l} m=1 b=0
xc3n_b sw3_b s2n_b 0 rppd w=1e-6 l={rcomp3_l} m=1 b=0
xint2_b vdd 0 ib2_b vcm_b s2p_b s2n_b x2p_b x2n_b rstb t20 t21 t22 t20b t21b t22b integ2
xrgp_b x2p_b s1n_b 0 rppd w=1e-6 l={rg_l} m=1 b=0
xrgn_b x2n_b s1p_b 0 rppd w=1e-6 l={rg_l} m=1 b=0
xquant_b vdd 0 clk x2p_b x2n_b q_b qb_b rst comparator

* network b, differential currents into the summing nodes
* at dc the resonator loop holds both summing nodes, so a current into s2 sets x1 through r12
* and a current into s1 sets x2 through rg
idrive1 s1n_b s1p_b dc 0
idrive2 s2n_b s2p_b dc 0

* bench nodes of the operating point, so that Newton needs no stepping
.nodeset v(clk)=0 v(gate1_a)=0.59 v(gate2_a)=0.59 v(ib1_a)={0.42+0.05*slow} v(ib1_b)={0.42+0.05*slow} v(ib2_a)={0.37+0.05*slow}
.nodeset v(ib2_b)={0.37+0.05*slow} v(ibias_a)={0.36+0.05*slow} v(ibias_b)={0.36+0.05*slow} v(inn)=0.60 v(inp)=0.60 v(q_a)={vdd}
.nodeset v(q_b)={vdd} v(qb_a)=0 v(qb_b)=0 v(rst)=0 v(rstb)={vdd} v(sense1_a)=0.59
.nodeset v(sense2_a)=0.59 v(sw0_a)=0.59 v(sw0_b)=0.59 v(sw1_a)=0.59 v(sw1_b)=0.59 v(sw2_a)=0.59
.nodeset v(sw2_b)=0.59 v(sw3_a)=0.59 v(sw3_b)=0.59 v(vcm_a)=0.60 v(vcm_b)=0.60 v(vrefn)=0.20
.nodeset v(vrefp)=1.00
* the OTAs' bias nodes start the solver near their working point, as in the whole-circuit benches,
* because gmin and source stepping fail on those loops at slow_cold
.param slow={max(0, (1.2 - vdd)/0.12)}
.nodeset v(xota1_a.tail)={0.31-0.07*slow} v(xota1_a.vc)={0.81-0.01*slow} v(xota1_a.vcs)={0.42-0.08*slow} v(xota1_a.pb)={0.63-0.16*slow} v(xota1_a.ap)={0.47-0.09*slow}
.nodeset v(xota1_a.an)={0.47-0.09*slow} v(xota1_a.ctail)={0.29-0.07*slow} v(xota1_a.cmc)={0.62-0.16*slow} v(xota1_a.cmd)={0.59-0.15*slow}
.nodeset v(xota2_a.tail)={0.28-0.06*slow} v(xota2_a.vc)={0.81-0.04*slow} v(xota2_a.pb)={0.45-0.12*slow} v(xota2_a.ap)={0.46-0.11*slow}
.nodeset v(xota2_a.an)={0.46-0.11*slow} v(xota2_a.ctail)={0.29-0.07*slow} v(xota2_a.cmc)={0.69-0.17*slow} v(xota2_a.cmd)={0.67-0.16*slow}
.nodeset v(xota1_a.o1p)={0.76-0.19*slow} v(xota1_a.o1n)={0.76-0.19*slow} v(xota1_a.zp)={0.76-0.19*slow} v(xota1_a.zn)={0.76-0.19*slow}
.nodeset v(xota2_a.o1p)={0.71-0.19*slow} v(xota2_a.o1n)={0.71-0.19*slow} v(xota2_a.zp)={0.71-0.19*slow} v(xota2_a.zn)={0.71-0.19*slow}
.nodeset v(x1p_a)=0.6 v(x1n_a)=0.6 v(x2p_a)=0.6 v(x2n_a)=0.6 v(s1p_a)=0.6 v(s1n_a)=0.6 v(s2p_a)=0.6 v(s2n_a)=0.6
.nodeset v(xint1_b.xota.tail)={0.31-0.07*slow} v(xint1_b.xota.vc)={0.81-0.01*slow} v(xint1_b.xota.vcs)={0.42-0.08*slow} v(xint1_b.xota.pb)={0.63-0.16*slow} v(xint1_b.xota.ap)={0.47-0.09*slow}
.nodeset v(xint1_b.xota.an)={0.47-0.09*slow} v(xint1_b.xota.ctail)={0.29-0.07*slow} v(xint1_b.xota.cmc)={0.62-0.16*slow} v(xint1_b.xota.cmd)={0.59-0.15*slow}
.nodeset v(xint2_b.xota.tail)={0.28-0.06*slow} v(xint2_b.xota.vc)={0.81-0.04*slow} v(xint2_b.xota.pb)={0.45-0.12*slow} v(xint2_b.xota.ap)={0.46-0.11*slow}
.nodeset v(xint2_b.xota.an)={0.46-0.11*slow} v(xint2_b.xota.ctail)={0.29-0.07*slow} v(xint2_b.xota.cmc)={0.69-0.17*slow} v(xint2_b.xota.cmd)={0.67-0.16*slow}
.nodeset v(xint1_b.xota.o1p)={0.76-0.19*slow} v(xint1_b.xota.o1n)={0.76-0.19*slow} v(xint1_b.xota.zp)={0.76-0.19*slow} v(xint1_b.xota.zn)={0.76-0.19*slow}
.nodeset v(xint2_b.xota.o1p)={0.71-0.19*slow} v(xint2_b.xota.o1n)={0.71-0.19*slow} v(xint2_b.xota.zp)={0.71-0.19*slow} v(xint2_b.xota.zn)={0.71-0.19*slow}
.nodeset v(x1p_b)=0.6 v(x1n_b)=0.6 v(x2p_b)=0.6 v(x2n_b)=0.6 v(s1p_b)=0.6 v(s1n_b)=0.6 v(s2p_b)=0.6 v(s2n_b)=0.6

.control
set num_threads=1
save v(gate1_a) v(gate2_a) i(vprobe1) i(vprobe2) v(x1p_b) v(x1n_b) v(x2p_b) v(x2n_b) v(sense1_a) v(sense2_a) v(xint1_b.xota.sense) v(xint2_b.xota.sense)

* plots are named by their run, because ngspice numbers them in an order of its own

* copies against the cells at the operating point
op
set opplot = $curplot
let copy1_offset_mv = 1000*abs(v(sense1_a)-v(xint1_b.xota.sense))
let copy2_offset_mv = 1000*abs(v(sense2_a)-v(xint2_b.xota.sense))
let common1_op = (v(x1p_b)+v(x1n_b))/2
let common2_op = (v(x2p_b)+v(x2n_b))/2

* output common mode against differential swing over the state range, 0.5 V differential;
* each sweep runs outward from zero drive in two halves, so that every point starts from its
* converged neighbour and none needs a cold solve at full swing; a half that falls short of the
* range gives no figure
dc idrive2 0 40u 2u
set sweep1p = $curplot
let swing1 = v(x1p_b)-v(x1n_b)
let inside1 = abs(swing1) le 0.5
let reach1_v = vecmax(abs(swing1))
let cm1_shift_mv = 1000*vecmax(abs((v(x1p_b)+v(x1n_b))/2-{$opplot}.common1_op)*inside1)
dc idrive2 0 -40u -2u
set sweep1n = $curplot
let swing1 = v(x1p_b)-v(x1n_b)
let inside1 = abs(swing1) le 0.5
let reach1_v = vecmax(abs(swing1))
let cm1_shift_mv = 1000*vecmax(abs((v(x1p_b)+v(x1n_b))/2-{$opplot}.common1_op)*inside1)
dc idrive1 0 0.6u 0.03u
set sweep2p = $curplot
let swing2 = v(x2p_b)-v(x2n_b)
let inside2 = abs(swing2) le 0.5
let reach2_v = vecmax(abs(swing2))
let cm2_shift_mv = 1000*vecmax(abs((v(x2p_b)+v(x2n_b))/2-{$opplot}.common2_op)*inside2)
dc idrive1 0 -0.6u -0.03u
set sweep2n = $curplot
let swing2 = v(x2p_b)-v(x2n_b)
let inside2 = abs(swing2) le 0.5
let reach2_v = vecmax(abs(swing2))
let cm2_shift_mv = 1000*vecmax(abs((v(x2p_b)+v(x2n_b))/2-{$opplot}.common2_op)*inside2)

* return ratio of each loop, Tian's voltage run then current run
alterparam vac1=1
reset
ac dec 40 1k 10g
set voltage1 = $curplot
alterparam vac1=0
alterparam iac1=1
reset
ac dec 40 1k 10g
set current1 = $curplot
alterparam iac1=0
alterparam vac2=1
reset
ac dec 40 1k 10g
set voltage2 = $curplot
alterparam vac2=0
alterparam iac2=1
reset
ac dec 40 1k 10g
set current2 = $curplot
let v1 = {$voltage1}.gate1_a
let i1 = {$voltage1}.vprobe1#branch
let v2 = {$current1}.gate1_a
let i2 = {$current1}.vprobe1#branch
let loop1 = 1/(1/(2*(i1*v2-v1*i2)+v1+i2)-1)
let v1 = {$voltage2}.gate2_a
let i1 = {$voltage2}.vprobe2#branch
let v2 = {$current2}.gate2_a
let i2 = {$current2}.vprobe2#branch
let loop2 = 1/(1/(2*(i1*v2-v1*i2)+v1+i2)-1)
let loop1db = db(loop1)
let loop2db = db(loop2)
let loop1ph = 180/pi*cph(loop1)
let loop2ph = 180/pi*cph(loop2)
meas ac ugf1_hz when loop1db=0 fall=last
meas ac phase1_deg find loop1ph at=ugf1_hz
meas ac ugf2_hz when loop2db=0 fall=last
meas ac phase2_deg find loop2ph at=ugf2_hz
meas ac dc1_db find loop1db at=1k
meas ac dc2_db find loop2db at=1k
let pm1_deg = 180+phase1_deg-360*ceil(phase1_deg/360)
let pm2_deg = 180+phase2_deg-360*ceil(phase2_deg/360)
let ugf1_mhz = ugf1_hz/1e6
let ugf2_mhz = ugf2_hz/1e6

* the larger shift and the shorter reach of the two halves
let shift1p = {$sweep1p}.cm1_shift_mv
let shift1n = {$sweep1n}.cm1_shift_mv
let shift2p = {$sweep2p}.cm2_shift_mv
let shift2n = {$sweep2n}.cm2_shift_mv
let reach1p = {$sweep1p}.reach1_v
let reach1n = {$sweep1n}.reach1_v
let reach2p = {$sweep2p}.reach2_v
let reach2n = {$sweep2n}.reach2_v
let cm1_shift_mv = shift1p
if shift1n > shift1p
  let cm1_shift_mv = shift1n
end
let cm2_shift_mv = shift2p
if shift2n > shift2p
  let cm2_shift_mv = shift2n
end
let reach1_v = reach1p
if reach1n < reach1p
  let reach1_v = reach1n
end
let reach2_v = reach2p
if reach2n < reach2p
  let reach2_v = reach2n
end
if reach1_v < 0.5
  echo cmfb_loop: a half sweep of x1 falls short of 0.5 V
  let cm1_shift_mv = 1e6
end
if reach2_v < 0.5
  echo cmfb_loop: a half sweep of x2 falls short of 0.5 V
  let cm2_shift_mv = 1e6
end
let copy1_offset_mv = {$opplot}.copy1_offset_mv
let copy2_offset_mv = {$opplot}.copy2_offset_mv
print pm1_deg pm2_deg ugf1_mhz ugf2_mhz dc1_db dc2_db cm1_shift_mv cm2_shift_mv reach1_v reach2_v copy1_offset_mv copy2_offset_mv
.endc
.end
