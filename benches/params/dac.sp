fir and compensation taps, each alone at +1 and at -1

.include "@HEADER@"
.include "@NETLIST@"
.include "@SPICE@/loop.spice"
.include "@SPICE@/fir_dac.spice"
.include "@SPICE@/comp_dac.spice"
.param ts=@TS@ t0=5n tr=100p
.param a1=@A1@ a1a2=@A1A2@

* supply, and references through 10 ohm with their decoupling as in the whole-circuit benches
vsupply vdd 0 {vdd}
vground vss 0 0
vrefp_src vrefp_s 0 1.0
vrefn_src vrefn_s 0 0.2
rrefp vrefp_s vrefp 10
rrefn vrefn_s vrefn 10
crefp vrefp 0 100p
crefn vrefn 0 100p

* clock through 50 ohm with 100 ps edges, rising edge k at t0 + k ts
vclock clk_s 0 pulse(0 {vdd} {t0-tr/2} {tr} {tr} {ts/2-tr} {ts})
rclock clk_s clk 50

* reset released in cycle 1 while the clock is high
vreset rst_s 0 pwl(0 0 {t0+ts+3n} 0 {t0+ts+3n+tr} {vdd})
rreset rst_s rst_n 50

* clock buffer and reset buffer as at the top level
xclock vdd vss clk ck ckb clkbuf
xreset1 rst_n rst vdd vss inv
xreset2 rst rstb vdd vss inv

* the comparator makes d0 from 0.2 V of either sign at x2 through 1 kohm, the input moving 10 ns after
* each rising edge
@PATTERN@
rx2p x2p_s x2p 1k
rx2n x2n_s x2n 1k
xquant vdd vss ck x2p x2n d0 d0b rst comparator
xout d0b bs vdd vss inv
cload bs 0 10f

* fir dac with the resistor core and the compensation dac
xfir vdd vss ck ckb rstb d0 d1 d2 d3 vrefp vrefn t0p t0n t1p t1n t2p t2n t3p t3n fir_dac
xcore vss inp inn s1p s1n t0p t0n t1p t1n t2p t2n t3p t3n dac_core
xcomp vss t0p t0n t1p t1n t2p t2n t3p t3n s2p s2n comp_dac

* wire loads as at the top level
xwd0 d0 vss cparasitic c=10f
xwck ck vss cparasitic c=30f
xwckb ckb vss cparasitic c=30f

* summing nodes held at the common mode
vs1p s1p 0 0.6
vs1n s1n 0 0.6
vs2p s2p 0 0.6
vs2n s2n 0 0.6

* full-scale input into rin through 50 ohm
vinp inp_s 0 1.1
vinn inn_s 0 0.1
rinp inp_s inp_m 50
rinn inn_s inn_m 50
vmeter_inp inp_m inp 0
vmeter_inn inn_m inn 0

* r12 at x1 = a1 (y1 = 1) and rg at x2 = a1 a2 (y2 = 1), each into nodes held at the common mode
vx1p x1p_s 0 {0.6+a1/2}
vx1n x1n_s 0 {0.6-a1/2}
rx1p x1p_s x1p_m 50
rx1n x1n_s x1n_m 50
vmeter_x1p x1p_m x1p 0
vmeter_x1n x1n_m x1n 0
xr12p x1p h2p vss rppd w=1u l={r12_l} b=0 m=1
xr12n x1n h2n vss rppd w=1u l={r12_l} b=0 m=1
vh2p h2p 0 0.6
vh2n h2n 0 0.6
vy2p y2p_s 0 {0.6+a1a2/2}
vy2n y2n_s 0 {0.6-a1a2/2}
ry2p y2p_s y2p_m 50
ry2n y2n_s y2n_m 50
vmeter_y2p y2p_m y2p 0
vmeter_y2n y2n_m y2n 0
xrgp y2p h1p vss rppd w=1u l={rg_l} b=0 m=1
xrgn y2n h1n vss rppd w=1u l={rg_l} b=0 m=1
vh1p h1p 0 0.6
vh1n h1n 0 0.6

* operating point's first guess, in reset with the clock low, every tap at 0 and every pair shorted,
* as Newton from zero fails on the latches
.nodeset v(ck)=0 v(ckb)={vdd} v(rst)={vdd} v(rstb)=0 v(d0)=0 v(d0b)={vdd} v(bs)=0 v(d1)=0 v(d2)=0 v(d3)=0
.nodeset v(xfir.en)=0 v(xfir.enb)={vdd} v(t0p)=0.6 v(t0n)=0.6 v(t1p)=0.6 v(t1n)=0.6 v(t2p)=0.6 v(t2n)=0.6
.nodeset v(t3p)=0.6 v(t3n)=0.6

* trapezoidal steps, because gear steps under the same ceiling put errors of up to 0.6% of a tap's
* charge into the cycles in which a tap changes; these agree with gear steps of 0.1 ns within 0.02%
.option method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save @VECTORS@
tran 1n @STOP@
wrdata dac.txt @VECTORS@
.endc
.end
