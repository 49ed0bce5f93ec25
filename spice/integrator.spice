* integrators with 3-bit capacitor trim

* C(code) = C0 (0.80 + 0.065 code) a side, code = 4 t2 + 2 t1 + t0
* C0 is 22.78 pF for integ1 and 7.40 pF for integ2, 4% and 7.5% below c1 and c2, so that code 3.5 meets the nominal rc at tt.
* the OTA's finite unity-gain frequency against the summing node's resistors takes that much off the ramp slope.
* cap_cmim measures 1.5 fF/um^2 plus 0.04 fF/um of perimeter, so a square of side s um gives 1.5 s^2 + 0.16 s fF
* top plates face the summing node and bottom plates the OTA output, which drives their substrate load

.subckt bank1 vdd vss sp sn xp xn rstb t0 t1 t2 t0b t1b t2b

* fixed part, 0.80 C0 = 18.22 pF a side
xcfp1 sp xp cap_cmim w=55.06e-6 l=55.06e-6 m=1 $ quarter of 18.22 pF, 4.56 pF
xcfp2 sp xp cap_cmim w=55.06e-6 l=55.06e-6 m=1 $ quarter of 18.22 pF, 4.56 pF
xcfp3 sp xp cap_cmim w=55.06e-6 l=55.06e-6 m=1 $ quarter of 18.22 pF, 4.56 pF
xcfp4 sp xp cap_cmim w=55.06e-6 l=55.06e-6 m=1 $ quarter of 18.22 pF, 4.56 pF
xcfn1 sn xn cap_cmim w=55.06e-6 l=55.06e-6 m=1 $ as p side
xcfn2 sn xn cap_cmim w=55.06e-6 l=55.06e-6 m=1 $ as p side
xcfn3 sn xn cap_cmim w=55.06e-6 l=55.06e-6 m=1 $ as p side
xcfn4 sn xn cap_cmim w=55.06e-6 l=55.06e-6 m=1 $ as p side

* trim bits
* each bit's switch scales with its capacitor, so every bit has the same 1.7 ns time constant at slow_cold
xs0p sp b0p t0 t0b vdd vss tgate m=1 $ one switch unit for one capacitor unit
xc0p b0p xp cap_cmim w=31.37e-6 l=31.37e-6 m=1 $ 0.065 C0 = 1.48 pF
xk0p b0p xp t0 vdd pswitch m=1 $ ties the idle plate to the output so that it never floats
xs1p sp b1p t1 t1b vdd vss tgate m=2 $ two switch units for two capacitor units
xc1p b1p xp cap_cmim w=31.37e-6 l=31.37e-6 m=2 $ 0.13 C0
xk1p b1p xp t1 vdd pswitch m=1 $ as xk0p
xs2p sp b2p t2 t2b vdd vss tgate m=4 $ four switch units for four capacitor units
xc2p b2p xp cap_cmim w=31.37e-6 l=31.37e-6 m=4 $ 0.26 C0
xk2p b2p xp t2 vdd pswitch m=1 $ as xk0p
xs0n sn b0n t0 t0b vdd vss tgate m=1 $ as p side
xc0n b0n xn cap_cmim w=31.37e-6 l=31.37e-6 m=1 $ as p side
xk0n b0n xn t0 vdd pswitch m=1 $ as p side
xs1n sn b1n t1 t1b vdd vss tgate m=2 $ as p side
xc1n b1n xn cap_cmim w=31.37e-6 l=31.37e-6 m=2 $ as p side
xk1n b1n xn t1 vdd pswitch m=1 $ as p side
xs2n sn b2n t2 t2b vdd vss tgate m=4 $ as p side
xc2n b2n xn cap_cmim w=31.37e-6 l=31.37e-6 m=4 $ as p side
xk2n b2n xn t2 vdd pswitch m=1 $ as p side

* reset
* pmos reset switches alone: with an nmos half the summing nodes would follow an output that falls
* towards ground, the input pair would turn off and the common mode would stay low
xrp sp xp rstb vdd pswitch m=8 $ 1.1 kohm at slow_cold, 35 ns with 30 pF
xrn sn xn rstb vdd pswitch m=8 $ as p side

* wire loads
xwsp sp vss cparasitic c=30e-15 $ summing node across the array, 30 fF
xwsn sn vss cparasitic c=30e-15 $ as p side
xwxp xp vss cparasitic c=100e-15 $ output wire and bottom plates of 25 pF, 100 fF
xwxn xn vss cparasitic c=100e-15 $ as p side
.ends bank1

.subckt bank2 vdd vss sp sn xp xn rstb t0 t1 t2 t0b t1b t2b

* fixed part, 0.80 C0 = 5.92 pF a side
xcfp1 sp xp cap_cmim w=44.37e-6 l=44.37e-6 m=1 $ half of 5.92 pF, 2.96 pF
xcfp2 sp xp cap_cmim w=44.37e-6 l=44.37e-6 m=1 $ half of 5.92 pF, 2.96 pF
xcfn1 sn xn cap_cmim w=44.37e-6 l=44.37e-6 m=1 $ as p side
xcfn2 sn xn cap_cmim w=44.37e-6 l=44.37e-6 m=1 $ as p side

* trim bits
xs0p sp b0p t0 t0b vdd vss tgate m=1 $ one unit, 0.6 ns with 0.52 pF at slow_cold
xc0p b0p xp cap_cmim w=17.86e-6 l=17.86e-6 m=1 $ 0.065 C0 = 0.48 pF
xk0p b0p xp t0 vdd pswitch m=1 $ ties the idle plate to the output so that it never floats
xs1p sp b1p t1 t1b vdd vss tgate m=1 $ one unit, 1.1 ns with 1.04 pF
xc1p b1p xp cap_cmim w=17.86e-6 l=17.86e-6 m=2 $ 0.13 C0
xk1p b1p xp t1 vdd pswitch m=1 $ as xk0p
xs2p sp b2p t2 t2b vdd vss tgate m=2 $ two units, 1.1 ns with 2.08 pF
xc2p b2p xp cap_cmim w=17.86e-6 l=17.86e-6 m=4 $ 0.26 C0
xk2p b2p xp t2 vdd pswitch m=1 $ as xk0p
xs0n sn b0n t0 t0b vdd vss tgate m=1 $ as p side
xc0n b0n xn cap_cmim w=17.86e-6 l=17.86e-6 m=1 $ as p side
xk0n b0n xn t0 vdd pswitch m=1 $ as p side
xs1n sn b1n t1 t1b vdd vss tgate m=1 $ as p side
xc1n b1n xn cap_cmim w=17.86e-6 l=17.86e-6 m=2 $ as p side
xk1n b1n xn t1 vdd pswitch m=1 $ as p side
xs2n sn b2n t2 t2b vdd vss tgate m=2 $ as p side
xc2n b2n xn cap_cmim w=17.86e-6 l=17.86e-6 m=4 $ as p side
xk2n b2n xn t2 vdd pswitch m=1 $ as p side

* reset, pmos only as in bank1
xrp sp xp rstb vdd pswitch m=8 $ 1.1 kohm at slow_cold, 11 ns with 10 pF
xrn sn xn rstb vdd pswitch m=8 $ as p side

* wire loads
xwsp sp vss cparasitic c=20e-15 $ summing node across the array, 20 fF
xwsn sn vss cparasitic c=20e-15 $ as p side
xwxp xp vss cparasitic c=50e-15 $ output wire, bottom plates and comparator route, 50 fF
xwxn xn vss cparasitic c=50e-15 $ as p side
.ends bank2

* the OTA inputs are crossed so that the capacitors close negative feedback

.subckt integ1 vdd vss ib vcm sp sn xp xn rstb t0 t1 t2 t0b t1b t2b
xota vdd vss ib vcm sn sp xp xn ota1
xbank vdd vss sp sn xp xn rstb t0 t1 t2 t0b t1b t2b bank1
.ends integ1

.subckt integ2 vdd vss ib vcm sp sn xp xn rstb t0 t1 t2 t0b t1b t2b
xota vdd vss ib vcm sn sp xp xn ota2
xbank vdd vss sp sn xp xn rstb t0 t1 t2 t0b t1b t2b bank2
.ends integ2
