input-referred noise through both integrators

* one source split into the differential input, so that the input-referred density is that of the
* modulator input; both DACs sit at the references as while the clock is low, two taps of each sign
.include "@HEADER@"
.include "@NETLIST@"
.include "@SPICE@/loop.spice"
.include "@SPICE@/trim.spice"
.include "@SPICE@/integrator.spice"

* KLU breaks .noise
.option sparse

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

* one source split into a differential input at 0.6 V, through 50 ohm
vin drive 0 dc 0 ac 1
vcm_in cmi 0 0.6
einp inp_s cmi drive 0 0.5
einn inn_s cmi drive 0 -0.5
rinp inp_s inp 50
rinn inn_s inn 50

* input resistors and FIR DAC taps, two taps at d = 1 and two at d = 0
xcore 0 inp inn s1p s1n vrefn vrefp vrefn vrefp vrefp vrefn vrefp vrefn dac_core

* first integrator
xint1 vdd 0 ib1 vcm s1p s1n x1p x1n rstb t10 t11 t12 t10b t11b t12b integ1

* r12
xr12p x1p s2p 0 rppd w=1e-6 l={r12_l} m=1 b=0
xr12n x1n s2n 0 rppd w=1e-6 l={r12_l} m=1 b=0

* compensation DAC on the FIR switch nodes, p and n swapped, as while the clock is low
xc0p vrefp s2p 0 rppd w=1e-6 l={rcomp0_l} m=1 b=0
xc0n vrefn s2n 0 rppd w=1e-6 l={rcomp0_l} m=1 b=0
xc1p vrefp s2p 0 rppd w=1e-6 l={rcomp1_l} m=1 b=0
xc1n vrefn s2n 0 rppd w=1e-6 l={rcomp1_l} m=1 b=0
xc2p vrefn s2p 0 rppd w=1e-6 l={rcomp2_l} m=1 b=0
xc2n vrefp s2n 0 rppd w=1e-6 l={rcomp2_l} m=1 b=0
xc3p vrefn s2p 0 rppd w=1e-6 l={rcomp3_l} m=1 b=0
xc3n vrefp s2n 0 rppd w=1e-6 l={rcomp3_l} m=1 b=0

* second integrator
xint2 vdd 0 ib2 vcm s2p s2n x2p x2n rstb t20 t21 t22 t20b t21b t22b integ2

* resonator and comparator
xrgp x2p s1n 0 rppd w=1e-6 l={rg_l} m=1 b=0
xrgn x2n s1p 0 rppd w=1e-6 l={rg_l} m=1 b=0
xquant vdd 0 clk x2p x2n q qb rst comparator

* operating point's first guess, as Newton from zero fails here and only source stepping or
* the transient fallback finds it; the OTA bias nodes follow the supply from tt to slow_cold
.param slow={max(0, (1.2 - vdd)/0.12)}
.nodeset v(clk)=0 v(cmi)=0.60 v(drive)=0 v(ib1)={0.42+0.05*slow} v(ib2)={0.37+0.05*slow} v(ibias)={0.36+0.05*slow}
.nodeset v(inn)=0.60 v(inp)=0.60 v(q)=0 v(qb)={vdd} v(rst)=0 v(rstb)={vdd}
.nodeset v(s1n)=0.60 v(s1p)=0.60 v(s2n)=0.60 v(s2p)=0.60 v(vcm)=0.60 v(vrefn)=0.20
.nodeset v(vrefp)=1.00 v(x1n)=0.83 v(x1p)=0.36 v(x2n)=0.59 v(x2p)=0.58
.nodeset v(xint1.xota.tail)={0.31-0.07*slow} v(xint1.xota.vc)={0.81-0.01*slow} v(xint1.xota.vcs)={0.42-0.08*slow} v(xint1.xota.pb)={0.63-0.16*slow} v(xint1.xota.ap)={0.47-0.09*slow}
.nodeset v(xint1.xota.an)={0.47-0.09*slow} v(xint1.xota.ctail)={0.29-0.07*slow} v(xint1.xota.cmc)={0.62-0.16*slow} v(xint1.xota.cmd)={0.59-0.15*slow}
.nodeset v(xint1.xota.o1p)={0.76-0.19*slow} v(xint1.xota.o1n)={0.76-0.19*slow} v(xint1.xota.zp)={0.76-0.19*slow} v(xint1.xota.zn)={0.76-0.19*slow}
.nodeset v(xint2.xota.tail)={0.28-0.06*slow} v(xint2.xota.vc)={0.81-0.04*slow} v(xint2.xota.pb)={0.45-0.12*slow} v(xint2.xota.ap)={0.46-0.11*slow}
.nodeset v(xint2.xota.an)={0.46-0.11*slow} v(xint2.xota.ctail)={0.29-0.07*slow} v(xint2.xota.cmc)={0.69-0.17*slow} v(xint2.xota.cmd)={0.67-0.16*slow}
.nodeset v(xint2.xota.o1p)={0.71-0.19*slow} v(xint2.xota.o1n)={0.71-0.19*slow} v(xint2.xota.zp)={0.71-0.19*slow} v(xint2.xota.zn)={0.71-0.19*slow}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(x2p,x2n) vin dec 50 10 300k 1
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
