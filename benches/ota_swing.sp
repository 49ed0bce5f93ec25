linear output range of both integrators, each ramped by a dc input from reset

.include ../spice/loop.spice
.include ../spice/trim.spice
.include ../spice/integrator.spice
.param ts=41.6667n

* supply, references and bias
vsupply vdd 0 {vdd}
vrefp_src vrefp_s 0 1.0
vrefn_src vrefn_s 0 0.2
rrefp vrefp_s vrefp 10
rrefn vrefn_s vrefn 10
ibias_src vdd ibias 10u
xbias vdd 0 ibias vrefp vrefn ib1 ib2 vcm bias

* reset released after 200 ns, through 50 ohm
vrstb rstb_s 0 pwl(0 0 200n 0 200.1n {vdd})
rrstb rstb_s rstb 50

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

* first integrator from 0.2 V differential through rin, a ramp of about 0.5 V/us
vin1p in1p 0 0.7
vin1n in1n 0 0.5
xr1p in1p s1p 0 rppd w=1e-6 l={rin_l} m=1 b=0
xr1n in1n s1n 0 rppd w=1e-6 l={rin_l} m=1 b=0
xint1 vdd 0 ib1 vcm s1p s1n x1p x1n rstb t10 t11 t12 t10b t11b t12b integ1

* second integrator from 40 mV differential through r12, about 0.5 V/us
vin2p in2p 0 0.62
vin2n in2n 0 0.58
xr2p in2p s2p 0 rppd w=1e-6 l={r12_l} m=1 b=0
xr2n in2n s2n 0 rppd w=1e-6 l={r12_l} m=1 b=0
xint2 vdd 0 ib2 vcm s2p s2n x2p x2n rstb t20 t21 t22 t20b t21b t22b integ2

* operating point's first guess, as Newton from zero fails here and only source stepping or
* the transient fallback finds it; the OTA bias nodes follow the supply from tt to slow_cold
.param slow={max(0, (1.2 - vdd)/0.12)}
.nodeset v(ib1)={0.42+0.05*slow} v(ib2)={0.37+0.05*slow} v(ibias)={0.36+0.05*slow} v(in1n)=0.50 v(in1p)=0.70 v(in2n)=0.58
.nodeset v(in2p)=0.62 v(rstb)=0 v(s1n)=0.59 v(s1p)=0.59 v(s2n)=0.59 v(s2p)=0.59
.nodeset v(vcm)=0.60 v(vrefn)=0.20 v(vrefp)=1.00 v(x1n)=0.59 v(x1p)=0.59 v(x2n)=0.59
.nodeset v(x2p)=0.58
.nodeset v(xint1.xota.tail)={0.31-0.07*slow} v(xint1.xota.vc)={0.81-0.01*slow} v(xint1.xota.vcs)={0.42-0.08*slow} v(xint1.xota.pb)={0.63-0.16*slow} v(xint1.xota.ap)={0.47-0.09*slow}
.nodeset v(xint1.xota.an)={0.47-0.09*slow} v(xint1.xota.ctail)={0.29-0.07*slow} v(xint1.xota.cmc)={0.62-0.16*slow} v(xint1.xota.cmd)={0.59-0.15*slow}
.nodeset v(xint1.xota.o1p)={0.76-0.19*slow} v(xint1.xota.o1n)={0.76-0.19*slow} v(xint1.xota.zp)={0.76-0.19*slow} v(xint1.xota.zn)={0.76-0.19*slow}
.nodeset v(xint2.xota.tail)={0.28-0.06*slow} v(xint2.xota.vc)={0.81-0.04*slow} v(xint2.xota.pb)={0.45-0.12*slow} v(xint2.xota.ap)={0.46-0.11*slow}
.nodeset v(xint2.xota.an)={0.46-0.11*slow} v(xint2.xota.ctail)={0.29-0.07*slow} v(xint2.xota.cmc)={0.69-0.17*slow} v(xint2.xota.cmd)={0.67-0.16*slow}
.nodeset v(xint2.xota.o1p)={0.71-0.19*slow} v(xint2.xota.o1n)={0.71-0.19*slow} v(xint2.xota.zp)={0.71-0.19*slow} v(xint2.xota.zn)={0.71-0.19*slow}

.control
set num_threads=1
tran 2n 3.2u
linearize

* the range ends where the summing nodes move by 1% of the output's step, a loop gain of 40 dB;
* a ramp that stays linear to its end gives the output there
let out1 = v(x1p) - v(x1n)
let err1 = v(s1p) - v(s1n)
let out2 = v(x2p) - v(x2n)
let err2 = v(s2p) - v(s2n)
let last = length(out1) - 1
let k = 1
while time[k] < 300n
  let k = k + 1
end
let first = k
let x1_range_v = abs(out1[last])
let x2_range_v = abs(out2[last])
let done1 = 0
let done2 = 0
let k = first + 10
while k <= last
  if done1 = 0
    if abs(err1[k] - err1[k-10]) > 0.01*abs(out1[k] - out1[k-10])
      let x1_range_v = abs(out1[k-10])
      let done1 = 1
    end
  end
  if done2 = 0
    if abs(err2[k] - err2[k-10]) > 0.01*abs(out2[k] - out2[k-10])
      let x2_range_v = abs(out2[k-10])
      let done2 = 1
    end
  end
  let k = k + 1
end
echo "x1_range_v = $&x1_range_v"
echo "x2_range_v = $&x2_range_v"
.endc
.end
