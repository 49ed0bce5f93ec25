first OTA, loop gain in its integrator

* the loop is cut differentially between the summing nodes s1p/s1n and the OTA inputs g1p/g1n;
* Tian's two injections (a series voltage, then a shunt current, each with opposite signs on the
* two sides) give the differential return ratio, and the zero-volt cut keeps the DC operating point;
* integ1 is assembled here from its two parts, ota1 and bank1, so that the cut can sit between them

.include ../spice/loop.spice
.include ../spice/trim.spice
.include ../spice/integrator.spice
.param vac=1 iac=0 vin_cm=0.6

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

* input through 50 ohm
vinp inp_s 0 {vin_cm}
vinn inn_s 0 {vin_cm}
rinp inp_s inp 50
rinn inn_s inn 50

* input resistors and FIR DAC taps, two taps at d = 1 and two at d = 0
xcore 0 inp inn s1p s1n vrefn vrefp vrefn vrefp vrefp vrefn vrefp vrefn dac_core

* first integrator, cut at the OTA inputs
vcutp g1p s1p dc 0 ac {vac}
vcutn g1n s1n dc 0 ac {vac} 180
icutp 0 g1p dc 0 ac {iac}
icutn 0 g1n dc 0 ac {iac} 180
xota1 vdd 0 ib1 vcm g1n g1p x1p x1n ota1
xbank1 vdd 0 s1p s1n x1p x1n rstb t10 t11 t12 t10b t11b t12b bank1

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
xint2 vdd 0 ib2 vcm s2p s2n x2p x2n rstb t20 t21 t22 t20b t21b t22b integ2

* resonator and comparator
xrgp x2p s1n 0 rppd w=1e-6 l={rg_l} m=1 b=0
xrgn x2n s1p 0 rppd w=1e-6 l={rg_l} m=1 b=0
xquant vdd 0 clk x2p x2n q qb rst comparator

* operating point's first guess, as Newton from zero fails here and only source stepping or
* the transient fallback finds it; the OTA bias nodes follow the supply from tt to slow_cold
.param slow={max(0, (1.2 - vdd)/0.12)}
.nodeset v(clk)=0 v(g1n)=0.60 v(g1p)=0.60 v(ib1)={0.42+0.05*slow} v(ib2)={0.37+0.05*slow} v(ibias)={0.36+0.05*slow}
.nodeset v(inn)={vin_cm} v(inp)={vin_cm} v(q)={vdd} v(qb)=0 v(rst)=0 v(rstb)={vdd}
.nodeset v(s1n)=0.60 v(s1p)=0.60 v(s2n)=0.59 v(s2p)=0.59 v(sw0)=0.59 v(sw1)=0.59
.nodeset v(sw2)=0.59 v(sw3)=0.59 v(vcm)=0.60 v(vrefn)=0.20 v(vrefp)=1.00 v(x1n)=0.59
.nodeset v(x1p)=0.59 v(x2n)=0.59 v(x2p)=0.59
.nodeset v(xint2.xota.tail)={0.28-0.06*slow} v(xint2.xota.vc)={0.81-0.04*slow} v(xint2.xota.pb)={0.45-0.12*slow} v(xint2.xota.ap)={0.46-0.11*slow}
.nodeset v(xint2.xota.an)={0.46-0.11*slow} v(xint2.xota.ctail)={0.29-0.07*slow} v(xint2.xota.cmc)={0.69-0.17*slow} v(xint2.xota.cmd)={0.67-0.16*slow}
.nodeset v(xint2.xota.o1p)={0.71-0.19*slow} v(xint2.xota.o1n)={0.71-0.19*slow} v(xint2.xota.zp)={0.71-0.19*slow} v(xint2.xota.zn)={0.71-0.19*slow}
.nodeset v(xota1.tail)={0.31-0.07*slow} v(xota1.vc)={0.81-0.01*slow} v(xota1.vcs)={0.42-0.08*slow} v(xota1.pb)={0.63-0.16*slow} v(xota1.ap)={0.47-0.09*slow}
.nodeset v(xota1.an)={0.47-0.09*slow} v(xota1.ctail)={0.29-0.07*slow} v(xota1.cmc)={0.62-0.16*slow} v(xota1.cmd)={0.59-0.15*slow}
.nodeset v(xota1.o1p)={0.76-0.19*slow} v(xota1.o1n)={0.76-0.19*slow} v(xota1.zp)={0.76-0.19*slow} v(xota1.zn)={0.76-0.19*slow}

.control
set num_threads=1
save v(g1p) v(g1n) v(x1p) v(x1n) i(vcutp) i(vcutn)
alterparam vac=1
alterparam iac=0
reset
ac dec 40 1 10g
alterparam vac=0
alterparam iac=1
reset
ac dec 40 1 10g

* return ratio of the differential half circuit
let v1 = (ac1.v(g1p)-ac1.v(g1n))/2
let i1 = (ac1.i(vcutp)-ac1.i(vcutn))/2
let v2 = (ac2.v(g1p)-ac2.v(g1n))/2
let i2 = (ac2.i(vcutp)-ac2.i(vcutn))/2
let loop = 1/(1/(2*(i1*v2-v1*i2)+v1+i2)-1)
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)

* gain_db is the OTA's own gain from its gates to its outputs at 10 Hz, from the voltage run
let ota = (ac1.v(x1p)-ac1.v(x1n))/(ac1.v(g1n)-ac1.v(g1p))
let otadb = db(ota)

meas ac gain_db find otadb at=10
meas ac ugf_hz when loopdb=0 fall=last
meas ac phase_deg find loopph at=ugf_hz
meas ac f180_hz when loopph=-180 cross=1
meas ac loop180_db find loopdb at=f180_hz
let pm_deg = 180+phase_deg-360*ceil(phase_deg/360)
let ugf_mhz = ugf_hz/1e6
let gm_db = -loop180_db
print pm_deg ugf_mhz gm_db
.endc
.end
