common-mode feedback loops of both OTAs in the modulator network

* each OTA's sense node is driven at AC through a 1 F capacitor, which leaves the loop closed at DC,
* and the return is the output common mode, the open-circuit voltage of the symmetric sense network;
* the sense gate that normally loads that network is a few tens of fF against the sense capacitors,
* so its loading is neglected; the idle drive is cut to 1e-18 F so that one loop is open at a time

.include ../spice/loop.spice
.include ../spice/trim.spice
.include ../spice/integrator.spice
.param loop=1

* supply, references and bias
vsupply vdd 0 {vdd}
vrefp_src vrefp_s 0 1.0
vrefn_src vrefn_s 0 0.2
rrefp vrefp_s vrefp 10
rrefn vrefn_s vrefn 10
ibias_src vdd ibias 10u
xbias vdd 0 ibias vrefp vrefn ib1 ib2 vcm bias

* reset released and clock low, through 50 ohm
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

* input resistors and FIR DAC taps, two taps at d = 1 and two at d = 0
xcore 0 inp inn s1p s1n vrefn vrefp vrefn vrefp vrefp vrefn vrefp vrefn dac_core

* first integrator
xint1 vdd 0 ib1 vcm s1p s1n x1p x1n rst rstb t10 t11 t12 t10b t11b t12b integ1

* r12
xr12p x1p s2p 0 rppd w=1e-6 l={r12_l} m=1 b=0
xr12n x1n s2n 0 rppd w=1e-6 l={r12_l} m=1 b=0

* compensation DAC, pairs shorted as while the clock is high
xc0p sw0 s2p 0 rppd w=1e-6 l={rcomp0_l} m=1 b=0
xc0n sw0 s2n 0 rppd w=1e-6 l={rcomp0_l} m=1 b=0
xc1p sw1 s2p 0 rppd w=1e-6 l={rcomp1_l} m=1 b=0
xc1n sw1 s2n 0 rppd w=1e-6 l={rcomp1_l} m=1 b=0
xc2p sw2 s2p 0 rppd w=1e-6 l={rcomp2_l} m=1 b=0
xc2n sw2 s2n 0 rppd w=1e-6 l={rcomp2_l} m=1 b=0
xc3p sw3 s2p 0 rppd w=1e-6 l={rcomp3_l} m=1 b=0
xc3n sw3 s2n 0 rppd w=1e-6 l={rcomp3_l} m=1 b=0

* second integrator
xint2 vdd 0 ib2 vcm s2p s2n x2p x2n rst rstb t20 t21 t22 t20b t21b t22b integ2

* resonator and comparator
xrgp x2p s1n 0 rppd w=1e-6 l={rg_l} m=1 b=0
xrgn x2n s1p 0 rppd w=1e-6 l={rg_l} m=1 b=0
xquant vdd 0 clk x2p x2n q qb comparator

* drives on the sense nodes
vdrive1 drive1 0 dc 0 ac 1
cdrive1 drive1 xint1.xota.sense {loop == 1 ? 1 : 1e-18}
vdrive2 drive2 0 dc 0 ac 1
cdrive2 drive2 xint2.xota.sense {loop == 2 ? 1 : 1e-18}

.control
set num_threads=1
save v(x1p) v(x1n) v(x2p) v(x2n)
alterparam loop=1
reset
ac dec 40 1k 10g
alterparam loop=2
reset
ac dec 40 1k 10g

* return ratio of each loop
let loop1 = -(ac1.v(x1p)+ac1.v(x1n))/2
let loop2 = -(ac2.v(x2p)+ac2.v(x2n))/2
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
print pm1_deg pm2_deg ugf1_mhz ugf2_mhz
.endc
.end
