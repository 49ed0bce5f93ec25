dac core: resistance of each tap and input resistor, with the summing nodes held at the loop common mode

* taps see the references as for a decision of 1, the inputs a full-scale differential input
vsp sp 0 0.6
vsn sn 0 0.6
vt0p t0p 0 0.2
vt1p t1p 0 0.2
vt2p t2p 0 0.2
vt3p t3p 0 0.2
vt0n t0n 0 1.0
vt1n t1n 0 1.0
vt2n t2n 0 1.0
vt3n t3n 0 1.0
vinp inp 0 0.85
vinn inn 0 0.35
vground vss 0 0

xcore vss inp inn sp sn t0p t0n t1p t1n t2p t2n t3p t3n dac_core

.control
set num_threads=1
op

* an open resistor carries no current and leaves every figure out
let currents = vector(10)
let currents[0] = i(vt0p)
let currents[1] = i(vt1p)
let currents[2] = i(vt2p)
let currents[3] = i(vt3p)
let currents[4] = i(vt0n)
let currents[5] = i(vt1n)
let currents[6] = i(vt2n)
let currents[7] = i(vt3n)
let currents[8] = i(vinp)
let currents[9] = i(vinn)
let weakest = vecmin(abs(currents))
if weakest < 1e-6
  echo "dac core: a resistor carries no current"
else
  * resistance from each source's current; the source pushes -i into its node
  let taps_p = vector(4)
  let taps_n = vector(4)
  let taps_p[0] = (v(t0p) - v(sp)) / -i(vt0p)
  let taps_p[1] = (v(t1p) - v(sp)) / -i(vt1p)
  let taps_p[2] = (v(t2p) - v(sp)) / -i(vt2p)
  let taps_p[3] = (v(t3p) - v(sp)) / -i(vt3p)
  let taps_n[0] = (v(t0n) - v(sn)) / -i(vt0n)
  let taps_n[1] = (v(t1n) - v(sn)) / -i(vt1n)
  let taps_n[2] = (v(t2n) - v(sn)) / -i(vt2n)
  let taps_n[3] = (v(t3n) - v(sn)) / -i(vt3n)
  let rinp = (v(inp) - v(sp)) / -i(vinp)
  let rinn = (v(inn) - v(sn)) / -i(vinn)

  * spread of each side's four taps, max minus min over mean
  let spreads = vector(2)
  let spreads[0] = 100 * (vecmax(taps_p) - vecmin(taps_p)) / mean(taps_p)
  let spreads[1] = 100 * (vecmax(taps_n) - vecmin(taps_n)) / mean(taps_n)
  let tap_spread_pct = vecmax(spreads)

  * rin against a tap scaled by 16 / 25.6 sets the loop gain
  let ratios = vector(2)
  let ratios[0] = abs(1.6 * rinp / mean(taps_p) - 1)
  let ratios[1] = abs(1.6 * rinn / mean(taps_n) - 1)
  let rin_ratio_error_pct = 100 * vecmax(ratios)
  let tap_kohm = (mean(taps_p) + mean(taps_n)) / 2000
  let rin_kohm = (rinp + rinn) / 2000

  echo "tap_spread_pct = $&tap_spread_pct"
  echo "rin_ratio_error_pct = $&rin_ratio_error_pct"
  echo "tap_kohm = $&tap_kohm"
  echo "rin_kohm = $&rin_kohm"
end
.endc

.end
