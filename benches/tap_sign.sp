sibstream tap signs: one tap of each dac flipped for one cycle moves x2 against the decision

.param ts=41.6667n tr=100p
.param flipped=-1
.param trim_set=0
.include ../spice/loop.spice
.include ../spice/trim.spice
.include ../spice/integrator.spice
.include ../spice/comp_dac.spice

* supply, references and bias
vsupply vdd 0 {vdd}
vground vss 0 0
vrefp_src vrefp_s 0 1.0
vrefn_src vrefn_s 0 0.2
rrefp vrefp_s vrefp 10
rrefn vrefn_s vrefn 10
vbias_supply vbias_s 0 {vdd}
ibias_src vbias_s ibias 10u
xbias vdd vss ibias vrefp vrefn ib1 ib2 vcm bias

* clock, rising edge k at (k + 1/2) ts
vclock clk_s 0 pulse(0 {vdd} {ts/2-tr/2} {tr} {tr} {ts/2-tr} {ts})
rclock clk_s clk 50
xclock vdd vss clk ck ckb clkbuf

* reset released in cycle 0 while the clock is high
vreset rst_s 0 pwl(0 0 {ts/2+3n} 0 {ts/2+3n+tr} {vdd})
rreset rst_s rst_n 50
xreset1 rst_n rst vdd vss inv
xreset2 rst rstb vdd vss inv

* input held at the common mode
vin in_s 0 0.6
rinp in_s inp 50
rinn in_s inn 50

* trim pins
vt10 t10 0 {vdd*(trim1_code-2*floor(trim1_code/2))}
vt11 t11 0 {vdd*(floor(trim1_code/2)-2*floor(trim1_code/4))}
vt12 t12 0 {vdd*floor(trim1_code/4)}
vt20 t20 0 {vdd*(trim2_code-2*floor(trim2_code/2))}
vt21 t21 0 {vdd*(floor(trim2_code/2)-2*floor(trim2_code/4))}
vt22 t22 0 {vdd*floor(trim2_code/4)}
xtrim10 t10 t10b vdd vss inv
xtrim11 t11 t11b vdd vss inv
xtrim12 t12 t12b vdd vss inv
xtrim20 t20 t20b vdd vss inv
xtrim21 t21 t21b vdd vss inv
xtrim22 t22 t22b vdd vss inv

* tap data, changed while the clock is high: every tap alternates 0 1 0 1 from cycle 1 on,
* and the flipped one of the four is 1 in cycle 2
vd0 d0_s 0 pwl(0 0 {1.5*ts+2n} {vdd*0} {1.5*ts+2n+tr} {vdd*1} {2.5*ts+2n} {vdd*1} {2.5*ts+2n+tr} {vdd*(flipped==0 ? 1 : 0)} {3.5*ts+2n} {vdd*(flipped==0 ? 1 : 0)} {3.5*ts+2n+tr} {vdd*1} {4.5*ts+2n} {vdd*1} {4.5*ts+2n+tr} {vdd*0} {5.5*ts+2n} {vdd*0} {5.5*ts+2n+tr} {vdd*1} {6.5*ts+2n} {vdd*1} {6.5*ts+2n+tr} {vdd*0} {7.5*ts+2n} {vdd*0} {7.5*ts+2n+tr} {vdd*1})
rd0 d0_s d0 1k
vd1 d1_s 0 pwl(0 0 {1.5*ts+2n} {vdd*0} {1.5*ts+2n+tr} {vdd*1} {2.5*ts+2n} {vdd*1} {2.5*ts+2n+tr} {vdd*(flipped==1 ? 1 : 0)} {3.5*ts+2n} {vdd*(flipped==1 ? 1 : 0)} {3.5*ts+2n+tr} {vdd*1} {4.5*ts+2n} {vdd*1} {4.5*ts+2n+tr} {vdd*0} {5.5*ts+2n} {vdd*0} {5.5*ts+2n+tr} {vdd*1} {6.5*ts+2n} {vdd*1} {6.5*ts+2n+tr} {vdd*0} {7.5*ts+2n} {vdd*0} {7.5*ts+2n+tr} {vdd*1})
rd1 d1_s d1 1k
vd2 d2_s 0 pwl(0 0 {1.5*ts+2n} {vdd*0} {1.5*ts+2n+tr} {vdd*1} {2.5*ts+2n} {vdd*1} {2.5*ts+2n+tr} {vdd*(flipped==2 ? 1 : 0)} {3.5*ts+2n} {vdd*(flipped==2 ? 1 : 0)} {3.5*ts+2n+tr} {vdd*1} {4.5*ts+2n} {vdd*1} {4.5*ts+2n+tr} {vdd*0} {5.5*ts+2n} {vdd*0} {5.5*ts+2n+tr} {vdd*1} {6.5*ts+2n} {vdd*1} {6.5*ts+2n+tr} {vdd*0} {7.5*ts+2n} {vdd*0} {7.5*ts+2n+tr} {vdd*1})
rd2 d2_s d2 1k
vd3 d3_s 0 pwl(0 0 {1.5*ts+2n} {vdd*0} {1.5*ts+2n+tr} {vdd*1} {2.5*ts+2n} {vdd*1} {2.5*ts+2n+tr} {vdd*(flipped==3 ? 1 : 0)} {3.5*ts+2n} {vdd*(flipped==3 ? 1 : 0)} {3.5*ts+2n+tr} {vdd*1} {4.5*ts+2n} {vdd*1} {4.5*ts+2n+tr} {vdd*0} {5.5*ts+2n} {vdd*0} {5.5*ts+2n+tr} {vdd*1} {6.5*ts+2n} {vdd*1} {6.5*ts+2n+tr} {vdd*0} {7.5*ts+2n} {vdd*0} {7.5*ts+2n+tr} {vdd*1})
rd3 d3_s d3 1k

* main dac, cross-coupled, into the first integrator
xcore vss inp inn s1p s1n t0p t0n t1p t1n t2p t2n t3p t3n dac_core
xenable vdd vss ckb rstb en enb dac_enable
xfir0 vdd vss vrefp vrefn d0 en enb t0n t0p dac_switch
xfir1 vdd vss vrefp vrefn d1 en enb t1n t1p dac_switch
xfir2 vdd vss vrefp vrefn d2 en enb t2n t2p dac_switch
xfir3 vdd vss vrefp vrefn d3 en enb t3n t3p dac_switch
xint1 vdd vss ib1 vcm s1p s1n x1p x1n rstb t10 t11 t12 t10b t11b t12b integ1
xr12p x1p s2p vss rppd w=1u l={r12_l} b=0 m=1
xr12n x1n s2n vss rppd w=1u l={r12_l} b=0 m=1
xint2 vdd vss ib2 vcm s2p s2n x2p x2n rstb t20 t21 t22 t20b t21b t22b integ2
xrgp x2p s1n vss rppd w=1u l={rg_l} b=0 m=1
xrgn x2n s1p vss rppd w=1u l={rg_l} b=0 m=1

* compensation dac on the same switch nodes, straight, into a second copy of the second integrator
* so that its sign is seen apart from the path through the first
xcomp vss t0p t0n t1p t1n t2p t2n t3p t3n c2p c2n comp_dac
xbiasc vdd vss ibiasc vrefp vrefn ib1c ib2c vcmc bias
ibiasc_src vbias_s ibiasc 10u
xint2c vdd vss ib2c vcmc c2p c2n x2cp x2cn rstb t20 t21 t22 t20b t21b t22b integ2
xqloadc vdd vss ck x2cp x2cn qc qcb rst comparator

* the quantiser as the load of x2
xquant vdd vss ck x2p x2n q qb rst comparator
xqload q qbuf vdd vss inv

* operating point's first guess, as Newton from zero fails here and only source stepping or
* the transient fallback finds it; the OTA bias nodes follow the supply from tt to slow_cold
.param slow={max(0, (1.2 - vdd)/0.12)}
.nodeset v(c2n)=0.58 v(c2p)=0.58 v(ck)=0 v(ckb)={vdd} v(clk)=0 v(d0)=0
.nodeset v(d1)=0 v(d2)=0 v(d3)=0 v(en)=0 v(enb)={vdd} v(ib1)={0.42+0.05*slow}
.nodeset v(ib1c)={vdd} v(ib2)={0.37+0.05*slow} v(ib2c)={0.37+0.05*slow} v(ibias)={0.36+0.05*slow} v(ibiasc)={0.36+0.05*slow} v(inn)=0.60
.nodeset v(inp)=0.60 v(q)=0 v(qb)={vdd} v(qbuf)={vdd} v(qc)=0 v(qcb)={vdd}
.nodeset v(rst)={vdd} v(rst_n)=0 v(rstb)=0 v(s1n)=0.59 v(s1p)=0.59 v(s2n)=0.58
.nodeset v(s2p)=0.58 v(t0n)=0.59 v(t0p)=0.59 v(t1n)=0.59 v(t1p)=0.59 v(t2n)=0.59
.nodeset v(t2p)=0.59 v(t3n)=0.59 v(t3p)=0.59 v(vcm)=0.60 v(vcmc)=0.60 v(vrefn)=0.20
.nodeset v(vrefp)=1.00 v(x1n)=0.59 v(x1p)=0.59 v(x2cn)=0.58 v(x2cp)=0.58 v(x2n)=0.58
.nodeset v(x2p)=0.58
.nodeset v(xint1.xota.tail)={0.31-0.07*slow} v(xint1.xota.vc)={0.81-0.01*slow} v(xint1.xota.vcs)={0.42-0.08*slow} v(xint1.xota.pb)={0.63-0.16*slow} v(xint1.xota.ap)={0.47-0.09*slow}
.nodeset v(xint1.xota.an)={0.47-0.09*slow} v(xint1.xota.ctail)={0.29-0.07*slow} v(xint1.xota.cmc)={0.62-0.16*slow} v(xint1.xota.cmd)={0.59-0.15*slow}
.nodeset v(xint1.xota.o1p)={0.76-0.19*slow} v(xint1.xota.o1n)={0.76-0.19*slow} v(xint1.xota.zp)={0.76-0.19*slow} v(xint1.xota.zn)={0.76-0.19*slow}
.nodeset v(xint2.xota.tail)={0.28-0.06*slow} v(xint2.xota.vc)={0.81-0.04*slow} v(xint2.xota.pb)={0.45-0.12*slow} v(xint2.xota.ap)={0.46-0.11*slow}
.nodeset v(xint2.xota.an)={0.46-0.11*slow} v(xint2.xota.ctail)={0.29-0.07*slow} v(xint2.xota.cmc)={0.69-0.17*slow} v(xint2.xota.cmd)={0.67-0.16*slow}
.nodeset v(xint2.xota.o1p)={0.71-0.19*slow} v(xint2.xota.o1n)={0.71-0.19*slow} v(xint2.xota.zp)={0.71-0.19*slow} v(xint2.xota.zn)={0.71-0.19*slow}
.nodeset v(xint2c.xota.tail)={0.28-0.06*slow} v(xint2c.xota.vc)={0.81-0.04*slow} v(xint2c.xota.pb)={0.45-0.12*slow} v(xint2c.xota.ap)={0.46-0.11*slow}
.nodeset v(xint2c.xota.an)={0.46-0.11*slow} v(xint2c.xota.ctail)={0.29-0.07*slow} v(xint2c.xota.cmc)={0.69-0.17*slow} v(xint2c.xota.cmd)={0.67-0.16*slow}
.nodeset v(xint2c.xota.o1p)={0.71-0.19*slow} v(xint2c.xota.o1n)={0.71-0.19*slow} v(xint2c.xota.zp)={0.71-0.19*slow} v(xint2c.xota.zn)={0.71-0.19*slow}

.control
save v(x2p) v(x2n) v(x2cp) v(x2cn)
foreach flip -1 0 1 2 3
  alterparam flipped = $flip
  reset
  tran 1n 250n
  meas tran x2p_end find v(x2p) at=248n
  meas tran x2n_end find v(x2n) at=248n
  meas tran x2cp_end find v(x2cp) at=248n
  meas tran x2cn_end find v(x2cn) at=248n
  let x2_end = x2p_end - x2n_end
  let x2c_end = x2cp_end - x2cn_end
  if $flip < 0
    set x2_base = "$&x2_end"
    set x2c_base = "$&x2c_end"
  else
    let change = (x2_end - $x2_base) * 1000
    let changec = (x2c_end - $x2c_base) * 1000
    set change$flip = "$&change"
    set changec$flip = "$&changec"
  end
end
let fir0_dx2_mv = $change0
let fir1_dx2_mv = $change1
let fir2_dx2_mv = $change2
let fir3_dx2_mv = $change3
let comp0_dx2_mv = $changec0
let comp1_dx2_mv = $changec1
let comp2_dx2_mv = $changec2
let comp3_dx2_mv = $changec3
print fir0_dx2_mv fir1_dx2_mv fir2_dx2_mv fir3_dx2_mv
print comp0_dx2_mv comp1_dx2_mv comp2_dx2_mv comp3_dx2_mv
let sign_errors = (fir0_dx2_mv >= 0) + (fir1_dx2_mv >= 0) + (fir2_dx2_mv >= 0) + (fir3_dx2_mv >= 0) + (comp0_dx2_mv >= 0) + (comp1_dx2_mv >= 0) + (comp2_dx2_mv >= 0) + (comp3_dx2_mv >= 0)
print sign_errors
.endc
.end
