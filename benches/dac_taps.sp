dac taps: charge per pulse of each tap of both dacs, rtz pulse width and tap timing

.param ts=41.6667n t0=5n tr=100p
* d0 crosses about 150 ps after ck at tt
.param td0=230p
* first flip-flop hold search: d0 toggles at every edge from 26 on, each time 10 ps later
.param sweep0=0 step=10p

.include ../spice/loop.spice
.include ../spice/fir_dac.spice
.include ../spice/comp_dac.spice

* supply and references
vsupply vdd 0 {vdd}
vground vss 0 0
vrefp_src vrefp 0 1.0
vrefn_src vrefn 0 0.2

* clock through 50 ohm with 100 ps edges, rising edge k at t0 + k ts
vclock clk_s 0 pulse(0 {vdd} {t0-tr/2} {tr} {tr} {ts/2-tr} {ts})
rclock clk_s clk 50

* reset released in cycle 1 while the clock is high
vreset rst_s 0 pwl(0 0 {t0+ts+3n} 0 {t0+ts+3n+tr} {vdd})
rreset rst_s rst_n 50

* d0 pattern: zeros to cycle 8, a single one in 9, ones from 15 to 20, a single zero in 21, ones to 25
vd0 d0_s 0 pwl(0 0
+ {t0+9*ts+td0-tr/2} 0 {t0+9*ts+td0+tr/2} {vdd}
+ {t0+10*ts+td0-tr/2} {vdd} {t0+10*ts+td0+tr/2} 0
+ {t0+15*ts+td0-tr/2} 0 {t0+15*ts+td0+tr/2} {vdd}
+ {t0+21*ts+td0-tr/2} {vdd} {t0+21*ts+td0+tr/2} 0
+ {t0+22*ts+td0-tr/2} 0 {t0+22*ts+td0+tr/2} {vdd}
+ {t0+26*ts+sweep0+step*0-tr/2} {vdd} {t0+26*ts+sweep0+step*0+tr/2} 0
+ {t0+27*ts+sweep0+step*1-tr/2} 0 {t0+27*ts+sweep0+step*1+tr/2} {vdd}
+ {t0+28*ts+sweep0+step*2-tr/2} {vdd} {t0+28*ts+sweep0+step*2+tr/2} 0
+ {t0+29*ts+sweep0+step*3-tr/2} 0 {t0+29*ts+sweep0+step*3+tr/2} {vdd}
+ {t0+30*ts+sweep0+step*4-tr/2} {vdd} {t0+30*ts+sweep0+step*4+tr/2} 0
+ {t0+31*ts+sweep0+step*5-tr/2} 0 {t0+31*ts+sweep0+step*5+tr/2} {vdd}
+ {t0+32*ts+sweep0+step*6-tr/2} {vdd} {t0+32*ts+sweep0+step*6+tr/2} 0
+ {t0+33*ts+sweep0+step*7-tr/2} 0 {t0+33*ts+sweep0+step*7+tr/2} {vdd}
+ {t0+34*ts+sweep0+step*8-tr/2} {vdd} {t0+34*ts+sweep0+step*8+tr/2} 0
+ {t0+35*ts+sweep0+step*9-tr/2} 0 {t0+35*ts+sweep0+step*9+tr/2} {vdd}
+ {t0+36*ts+sweep0+step*10-tr/2} {vdd} {t0+36*ts+sweep0+step*10+tr/2} 0
+ {t0+37*ts+sweep0+step*11-tr/2} 0 {t0+37*ts+sweep0+step*11+tr/2} {vdd}
+ {t0+38*ts+sweep0+step*12-tr/2} {vdd} {t0+38*ts+sweep0+step*12+tr/2} 0
+ {t0+39*ts+sweep0+step*13-tr/2} 0 {t0+39*ts+sweep0+step*13+tr/2} {vdd}
+ {t0+40*ts+sweep0+step*14-tr/2} {vdd} {t0+40*ts+sweep0+step*14+tr/2} 0
+ {t0+41*ts+sweep0+step*15-tr/2} 0 {t0+41*ts+sweep0+step*15+tr/2} {vdd}
+ {t0+42*ts+sweep0+step*16-tr/2} {vdd} {t0+42*ts+sweep0+step*16+tr/2} 0
+ {t0+43*ts+sweep0+step*17-tr/2} 0 {t0+43*ts+sweep0+step*17+tr/2} {vdd}
+ {t0+44*ts+sweep0+step*18-tr/2} {vdd} {t0+44*ts+sweep0+step*18+tr/2} 0
+ {t0+45*ts+sweep0+step*19-tr/2} 0 {t0+45*ts+sweep0+step*19+tr/2} {vdd}
+ {t0+46*ts+sweep0+step*20-tr/2} {vdd} {t0+46*ts+sweep0+step*20+tr/2} 0
+ {t0+47*ts+sweep0+step*21-tr/2} 0 {t0+47*ts+sweep0+step*21+tr/2} {vdd}
+ {t0+48*ts+sweep0+step*22-tr/2} {vdd} {t0+48*ts+sweep0+step*22+tr/2} 0
+ {t0+49*ts+sweep0+step*23-tr/2} 0 {t0+49*ts+sweep0+step*23+tr/2} {vdd}
+ {t0+50*ts+sweep0+step*24-tr/2} {vdd} {t0+50*ts+sweep0+step*24+tr/2} 0
+ {t0+51*ts+sweep0+step*25-tr/2} 0 {t0+51*ts+sweep0+step*25+tr/2} {vdd}
+ {t0+52*ts+sweep0+step*26-tr/2} {vdd} {t0+52*ts+sweep0+step*26+tr/2} 0
+ {t0+53*ts+sweep0+step*27-tr/2} 0 {t0+53*ts+sweep0+step*27+tr/2} {vdd}
+ {t0+54*ts+sweep0+step*28-tr/2} {vdd} {t0+54*ts+sweep0+step*28+tr/2} 0
+ {t0+55*ts+sweep0+step*29-tr/2} 0 {t0+55*ts+sweep0+step*29+tr/2} {vdd}
+ {t0+56*ts+sweep0+step*30-tr/2} {vdd} {t0+56*ts+sweep0+step*30+tr/2} 0)
* output resistance of the comparator's latch
rd0 d0_s d0 2k

* clock buffer and reset buffer as at the top level
xclock vdd vss clk ck ckb clkbuf
xreset1 rst_n rst vdd vss inv
xreset2 rst rstb vdd vss inv

* both dacs with the main resistor core
xcore vss inp inn s1p s1n t0p t0n t1p t1n t2p t2n t3p t3n dac_core
xfir vdd vss ck ckb rstb d0 d1 d2 d3 vrefp vrefn t0p t0n t1p t1n t2p t2n t3p t3n fir_dac
xcomp vss t0p t0n t1p t1n t2p t2n t3p t3n s2p s2n comp_dac

* other loads on d0 and the clock spine
xwd0 d0 vss cparasitic c=10f
xwck ck vss cparasitic c=30f
xwckb ckb vss cparasitic c=30f

* the comparator on its own with d0's load, deciding 0.5 V of alternating sign at every edge;
* its clock-to-q then is the earliest that d0 can move after the edge
vcmp_p cmp_ps 0 pulse(0.35 0.85 {t0+10n} {tr} {tr} {ts-tr} {2*ts})
vcmp_n cmp_ns 0 pulse(0.85 0.35 {t0+10n} {tr} {tr} {ts-tr} {2*ts})
rcmp_p cmp_ps cmp_p 1k
rcmp_n cmp_ns cmp_n 1k
xcmp vdd vss ck cmp_p cmp_n dref drefb rst comparator
xcmp_ff vdd vss ck dref dref1 dff
xcmp_l1 dref dref_l1 vdd vss inv
xcmp_l2 drefb bs_l vdd vss inv
xcmp_w dref vss cparasitic c=10f

* virtual grounds held at the common mode; the input resistors carry no current
vs1p s1p 0 0.6
vs1n s1n 0 0.6
vs2p s2p 0 0.6
vs2n s2n 0 0.6
vinp inp 0 0.6
vinn inn 0 0.6

* tap resistor with exactly 0.4 V across, for the ideal current
vref_a ref_a 0 1.0
vref_b ref_b 0 0.6
xref ref_a ref_b vss rppd w=1u l=99.38u b=0 m=1

.control
save v(vdd) v(ck) v(ckb) v(d0) v(d1) v(dref) i(vs1p) i(vs1n) i(vs2p) i(vs2n) i(vref_b)
save v(xfir.en) v(xfir.xsw0.db) v(xfir.xsw1.db)
tran 1n 2.39u

let ts = 41.6667e-9
let t0 = 5e-9
meas tran vsup find v(vdd) at=1n
let half = vsup/2

* charge into sp minus sn over each cycle, from a quarter period before its pulse
let qf = i(vs1p) - i(vs1n)
let qc = i(vs2p) - i(vs2n)
let qfir = vector(26)
let qcomp = vector(26)
let k = 8
while k < 26
  let ta = t0 + (k + 0.25)*ts
  let tb = ta + ts
  meas tran qfk integ qf from=$&ta to=$&tb
  meas tran qck integ qc from=$&ta to=$&tb
  let qfir[k] = qfk
  let qcomp[k] = qck
  let k = k + 1
end

* reset holds both dacs at zero with the clock running
let ta = t0 + 0.25*ts
let tb = ta + ts
meas tran qf_reset integ qf from=$&ta to=$&tb
meas tran qc_reset integ qc from=$&ta to=$&tb
let q_reset_pc = (abs(qf_reset) + abs(qc_reset))/1e-12

* tap i is alone at 1 in cycle 9 + i and alone at 0 in cycle 21 + i
* charge for d = 1 is half the step; fir taps must come out negative and comp taps positive,
* since both then move x2 against the decision
let q_fir0_pc = ((qfir[9] - qfir[8]) + (qfir[20] - qfir[21]))/4e-12
let q_fir1_pc = ((qfir[10] - qfir[8]) + (qfir[20] - qfir[22]))/4e-12
let q_fir2_pc = ((qfir[11] - qfir[8]) + (qfir[20] - qfir[23]))/4e-12
let q_fir3_pc = ((qfir[12] - qfir[8]) + (qfir[20] - qfir[24]))/4e-12
let q_comp0_pc = ((qcomp[9] - qcomp[8]) + (qcomp[20] - qcomp[21]))/4e-12
let q_comp1_pc = ((qcomp[10] - qcomp[8]) + (qcomp[20] - qcomp[22]))/4e-12
let q_comp2_pc = ((qcomp[11] - qcomp[8]) + (qcomp[20] - qcomp[23]))/4e-12
let q_comp3_pc = ((qcomp[12] - qcomp[8]) + (qcomp[20] - qcomp[24]))/4e-12
let sign_errors = (q_fir0_pc ge 0) + (q_fir1_pc ge 0) + (q_fir2_pc ge 0) + (q_fir3_pc ge 0)
let sign_errors = sign_errors + (q_comp0_pc le 0) + (q_comp1_pc le 0) + (q_comp2_pc le 0) + (q_comp3_pc le 0)

* plateau currents with all taps at 0 (cycle 8) and all at 1 (cycle 20)
let ta = t0 + 8.5*ts + 4n
let tb = t0 + 9*ts - 4n
meas tran if0 avg qf from=$&ta to=$&tb
meas tran ic0 avg qc from=$&ta to=$&tb
let ta = t0 + 20.5*ts + 4n
let tb = t0 + 21*ts - 4n
meas tran if1 avg qf from=$&ta to=$&tb
meas tran ic1 avg qc from=$&ta to=$&tb
meas tran iref avg i(vref_b) from=$&ta to=$&tb

* effective pulse width: swing of charge over swing of plateau current
let pulse_ns = 1e9*(qfir[8] - qfir[20])/(if0 - if1)
let pulse_comp_ns = 1e9*(qcomp[8] - qcomp[20])/(ic0 - ic1)

* switch path resistance, mean of the vrefp and vrefn sides, against a bare tap resistor
let ron_ohm = 6.4/(if0 - if1) - 0.4/iref
let fir_gain_err_pct = 100*((qfir[8] - qfir[20])/(8*iref*ts) - 1)

* clock buffer: high times against ts/2, ck after ckb at the rising edge
let te = t0 + 20*ts - 1n
meas tran ckb_fall when v(ckb)=half fall=1 td=$&te
meas tran ck_rise when v(ck)=half rise=1 td=$&te
let te = t0 + 19.5*ts - 1n
meas tran ckb_rise when v(ckb)=half rise=1 td=$&te
let ckb_duty_ps = (ckb_fall - ckb_rise - ts/2)/1p
let te = t0 + 20.5*ts - 1n
meas tran ck_fall when v(ck)=half fall=1 td=$&te
let ck_duty_ps = (ck_fall - ck_rise - ts/2)/1p
let ck_skew_ps = (ck_rise - ckb_fall)/1p

* taps change only after the phase switches have opened
let te = t0 + 9*ts - 1n
meas tran en0_off when v(xfir.en)=half fall=1 td=$&te
meas tran db0_move when v(xfir.xsw0.db)=half fall=1 td=$&te
meas tran ck9 when v(ck)=half rise=1 td=$&te
let te = t0 + 10*ts - 1n
meas tran en1_off when v(xfir.en)=half fall=1 td=$&te
meas tran db1_move when v(xfir.xsw1.db)=half fall=1 td=$&te
meas tran ck10 when v(ck)=half rise=1 td=$&te
let data_margin_ps = min(db0_move - en0_off, db1_move - en1_off)/1p

* the comparator's clock-to-q, rising and falling
let te = t0 + 20*ts - 1n
meas tran ck20 when v(ck)=half rise=1 td=$&te
meas tran dref20 when v(dref)=half cross=1 td=$&te
let te = t0 + 21*ts - 1n
meas tran ck21 when v(ck)=half rise=1 td=$&te
meas tran dref21 when v(dref)=half cross=1 td=$&te
let d0_delay_ps = min(dref20 - ck20, dref21 - ck21)/1p

* first flip-flop's clock-to-q, q rising at edge 10 and falling at edge 11
let te = t0 + 10*ts - 1n
meas tran d1_up when v(d1)=half rise=1 td=$&te
let te = t0 + 11*ts - 1n
meas tran ck11 when v(ck)=half rise=1 td=$&te
meas tran d1_down when v(d1)=half fall=1 td=$&te
let tcq_up = d1_up - ck10
let tcq_down = d1_down - ck11

* hold: d0 toggles at edge k, 10 ps later each edge; the flip-flop must keep the old value,
* with clock-to-q at most 10% longer, once d0 moves late enough
let last_fail = 25
let k = 26
while k < 57
  let te = t0 + k*ts - 1n
  meas tran ckk when v(ck)=half rise=1 td=$&te
  let old = 1 - (k - 26) + 2*floor((k - 26)/2)
  let tq = ckk + 1.1*(old*tcq_up + (1 - old)*tcq_down)
  meas tran d1k find v(d1) at=$&tq
  let tq = t0 + k*ts + 3n
  meas tran d1late find v(d1) at=$&tq
  let bad = abs((d1k gt half) - old) + abs((d1late gt half) - old)
  if bad gt 0.5
    let last_fail = k
  end
  let k = k + 1
end
let hold_ps = 999
if last_fail lt 56
  let te = t0 + (last_fail + 1)*ts - 1n
  meas tran d0_move when v(d0)=half cross=1 td=$&te
  meas tran ck_hold when v(ck)=half rise=1 td=$&te
  let hold_ps = (d0_move - ck_hold)/1p
end
let hold_margin_ps = d0_delay_ps - hold_ps
let tcq_max = max(tcq_up, tcq_down)/1p

echo "q_fir0_pc = $&q_fir0_pc"
echo "q_fir1_pc = $&q_fir1_pc"
echo "q_fir2_pc = $&q_fir2_pc"
echo "q_fir3_pc = $&q_fir3_pc"
echo "q_comp0_pc = $&q_comp0_pc"
echo "q_comp1_pc = $&q_comp1_pc"
echo "q_comp2_pc = $&q_comp2_pc"
echo "q_comp3_pc = $&q_comp3_pc"
echo "sign_errors = $&sign_errors"
echo "q_reset_pc = $&q_reset_pc"
echo "pulse_ns = $&pulse_ns"
echo "pulse_comp_ns = $&pulse_comp_ns"
echo "ron_ohm = $&ron_ohm"
echo "fir_gain_err_pct = $&fir_gain_err_pct"
echo "ck_duty_ps = $&ck_duty_ps"
echo "ckb_duty_ps = $&ckb_duty_ps"
echo "ck_skew_ps = $&ck_skew_ps"
echo "data_margin_ps = $&data_margin_ps"
echo "d0_delay_ps = $&d0_delay_ps"
echo "tcq_ps = $&tcq_max"
echo "hold_ps = $&hold_ps"
echo "hold_margin_ps = $&hold_margin_ps"
.endc

.end
