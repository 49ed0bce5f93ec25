integrator ramps with the corner's trim codes

.include "@HEADER@"
.include "@NETLIST@"
.include "@SPICE@/loop.spice"
.include "@SPICE@/trim.spice"
.include "@SPICE@/integrator.spice"
.csparam trim1 = {trim1_code}
.csparam trim2 = {trim2_code}

* supply, references, common mode
vsupply vdd 0 {vdd}
vground vss 0 0
vbias_supply vbias_s 0 {vdd}
vrefp_src vrefp 0 1.0
vrefn_src vrefn 0 0.2
vmid_src mid 0 0.6

* reset released at 20 ns
vrst rst_s 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
rrst rst_s rst 50
vrstb rstb_s 0 pwl(0 0 20n 0 20.1n {vdd})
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

* integ1: 0.2 V through 50 ohm into rin, taps on the common mode as on shorted pairs,
* output into r12 and a second integrator held in reset
i1 vbias_s ibias1 10u
xbias1 vdd vss ibias1 vrefp vrefn ib1 ibload vcm1 bias
vin1p in1p_s 0 0.7
vin1n in1n_s 0 0.5
rin1p in1p_s in1p 50
rin1n in1n_s in1n 50
xcore vss in1p in1n s1p s1n mid mid mid mid mid mid mid mid dac_core
xint1 vdd vss ib1 vcm1 s1p s1n x1p x1n rstb t10 t11 t12 t10b t11b t12b integ1
xr12p x1p l1p vss rppd w=1u l={r12_l} b=0 m=1
xr12n x1n l1n vss rppd w=1u l={r12_l} b=0 m=1
xload vdd vss ibload vcm1 l1p l1n lx1p lx1n vss vss vss vss vdd vdd vdd integ2

* integ2: 0.1 V through 50 ohm into r12, compensation resistors on the common mode,
* the comparator in precharge as its load
i2 vbias_s ibias2 10u
xbias2 vdd vss ibias2 vrefp vrefn ibspare ib2 vcm2 bias
vin2p in2p_s 0 0.65
vin2n in2n_s 0 0.55
rin2p in2p_s in2p 50
rin2n in2n_s in2n 50
xr12p2 in2p s2p vss rppd w=1u l={r12_l} b=0 m=1
xr12n2 in2n s2n vss rppd w=1u l={r12_l} b=0 m=1
xc0p s2p mid vss rppd w=1u l={rcomp0_l} b=0 m=1
xc0n s2n mid vss rppd w=1u l={rcomp0_l} b=0 m=1
xc1p s2p mid vss rppd w=1u l={rcomp1_l} b=0 m=1
xc1n s2n mid vss rppd w=1u l={rcomp1_l} b=0 m=1
xc2p s2p mid vss rppd w=1u l={rcomp2_l} b=0 m=1
xc2n s2n mid vss rppd w=1u l={rcomp2_l} b=0 m=1
xc3p s2p mid vss rppd w=1u l={rcomp3_l} b=0 m=1
xc3n s2n mid vss rppd w=1u l={rcomp3_l} b=0 m=1
xint2 vdd vss ib2 vcm2 s2p s2n x2p x2n rstb t20 t21 t22 t20b t21b t22b integ2
xquant vdd vss clk x2p x2n q qb rst comparator

* operating point's first guess, with both integrators in reset, as Newton from zero fails and only
* source stepping finds it; the OTA bias nodes follow the supply from tt to slow_cold
.param slow={max(0, (1.2 - vdd)/0.12)}
.nodeset v(ib1)={0.42+0.05*slow} v(ibload)={0.37+0.05*slow} v(ib2)={0.37+0.05*slow}
.nodeset v(ibias1)={0.36+0.05*slow} v(ibias2)={0.36+0.05*slow} v(vcm1)=0.60 v(vcm2)=0.60
.nodeset v(s1p)=0.59 v(s1n)=0.59 v(x1p)=0.59 v(x1n)=0.59 v(l1p)=0.585 v(l1n)=0.585 v(lx1p)=0.585 v(lx1n)=0.585
.nodeset v(s2p)=0.585 v(s2n)=0.585 v(x2p)=0.585 v(x2n)=0.585 v(q)=0 v(qb)={vdd} v(rst)={vdd} v(rstb)=0
.nodeset v(xint1.xota.tail)={0.31-0.07*slow} v(xint1.xota.vc)={0.81-0.01*slow} v(xint1.xota.vcs)={0.42-0.08*slow} v(xint1.xota.pb)={0.63-0.16*slow} v(xint1.xota.ap)={0.47-0.09*slow}
.nodeset v(xint1.xota.an)={0.47-0.09*slow} v(xint1.xota.ctail)={0.29-0.07*slow} v(xint1.xota.cmc)={0.62-0.16*slow} v(xint1.xota.cmd)={0.59-0.15*slow}
.nodeset v(xint1.xota.o1p)={0.76-0.19*slow} v(xint1.xota.o1n)={0.76-0.19*slow} v(xint1.xota.zp)={0.76-0.19*slow} v(xint1.xota.zn)={0.76-0.19*slow}
.nodeset v(xload.xota.tail)={0.28-0.06*slow} v(xload.xota.vc)={0.81-0.04*slow} v(xload.xota.pb)={0.45-0.12*slow} v(xload.xota.ap)={0.46-0.11*slow}
.nodeset v(xload.xota.an)={0.46-0.11*slow} v(xload.xota.ctail)={0.29-0.07*slow} v(xload.xota.cmc)={0.69-0.17*slow} v(xload.xota.cmd)={0.67-0.16*slow}
.nodeset v(xload.xota.o1p)={0.71-0.19*slow} v(xload.xota.o1n)={0.71-0.19*slow} v(xload.xota.zp)={0.71-0.19*slow} v(xload.xota.zn)={0.71-0.19*slow}
.nodeset v(xint2.xota.tail)={0.28-0.06*slow} v(xint2.xota.vc)={0.81-0.04*slow} v(xint2.xota.pb)={0.45-0.12*slow} v(xint2.xota.ap)={0.46-0.11*slow}
.nodeset v(xint2.xota.an)={0.46-0.11*slow} v(xint2.xota.ctail)={0.29-0.07*slow} v(xint2.xota.cmc)={0.69-0.17*slow} v(xint2.xota.cmd)={0.67-0.16*slow}
.nodeset v(xint2.xota.o1p)={0.71-0.19*slow} v(xint2.xota.o1n)={0.71-0.19*slow} v(xint2.xota.zp)={0.71-0.19*slow} v(xint2.xota.zn)={0.71-0.19*slow}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(in1p) v(in1n) v(x1p) v(x1n) v(in2p) v(in2n) v(x2p) v(x2n)
tran 0.5n 180n
wrdata ramps.txt v(in1p) v(in1n) v(x1p) v(x1n) v(in2p) v(in2n) v(x2p) v(x2n)
echo "trim1_code = $&trim1"
echo "trim2_code = $&trim2"
.endc
.end
