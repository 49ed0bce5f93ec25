Design notes
============

Each entry is a failure met while designing, with its symptom, its cause and the fix. Figures are from schematic runs at the corner named.

OTA and integrators
-------------------

Low gain of the plain two-stage OTA
   Symptom: about 55 dB of DC gain at tt. Cause: the NMOS devices of the kit have an Early voltage of only 1 to 3 V, even at 4 um length. Fix: the first stage is cascoded, with the cascode gate biased from a diode on the tail node so that the input pair keeps 0.12 to 0.24 V of drain voltage over the input common-mode range.

Negative CMFB phase margin, then flicker noise from the CMFB device
   Symptom: -12 degrees of CMFB phase margin with half of the first-stage load under CMFB control; with that half made short the margin recovered, but its flicker noise added about 19 uV at the input. Cause: a 3.5 MHz pole in the controlled load, and then the load's own noise. Fix: the CMFB drives a PMOS that injects current into the tail, where its noise is common mode.

CMFB phase margin of 43 degrees inside the integrator
   Symptom: the CMFB loop met 55 degrees alone but 43 degrees with C1 around the OTA. Cause: C1 couples the output common mode into the input gates, and the low output resistance of the tail turns that into positive common-mode feedback. Fix: NMOS mirrors of 4 um length and more CMFB gain, for 57 to 62 degrees.

Operating point lost at slow_cold
   Symptom: with reltol=1e-4 the operating point failed without a message and OTA2 read 24.7 dB. Cause: trim plates switched off floated, and the kit's OSDI models add no gmin. Fix: keeper switches tie every idle trim plate to the OTA output.

Output common mode latched near ground in reset
   Symptom: a DC solution at 0.03 V with the integrator in reset. Cause: a full transmission gate from output to summing node let the input pair turn off. Fix: the reset switches drive only their PMOS half. Entering reset from deep saturation still gives a common-mode excursion of about 400 ns at tt, which matters for an overload reset of 4 cycles.

Gain of 45.7 dB and negative CMFB margin at ss, 1.08 V, 125 C
   Symptom: found in a crossing run outside CI. Cause: the cascode was squeezed and the CMFB ran out of range. Fix: second stage of 200/0.3 um and a wider CMFB diode, at a cost of 3.5 dB of gain at fast_hot.

Trim range too narrow for wcs passives
   Symptom: with C0 of 23.75 and 8 pF the lowest code left integrator 2 at 1.051 of its nominal RC at 27 C with wcs passives, past the 5% row. Cause: the OTA's finite unity-gain frequency against the conductance at the summing node takes 3.6% (integrator 1) and 8.8% (integrator 2) off the ramp slope, which a run with an ideal amplifier confirmed (0.932 of nominal at code 2, as drawn). Fix: C0 of 22.3 and 7.18 pF, so that code 3.5 meets the nominal RC at tt and the 8 codes cover wcs and bcs with about 1% to spare.

Comparator
----------

Repeated decision on 1 mV inputs
   Symptom: the comparator repeated its last decision for inputs of plus or minus 1 mV. Cause: the StrongARM outputs drove the top NMOS of each NAND stack, whose gate load depends on the held state, an imbalance worth more than 1 mV. Fix: they drive the bottom NMOS, whose load does not change. Decisions are now correct down to 0.1 to 0.3 mV.

Offset of 11.5 mV
   Symptom: an offset sigma of 11.5 mV over 10 samples with latch devices of minimum size. Fix: latch length of 0.3 um and an input pair of 4/0.4 um, for 7.7 mV over 24 samples and a faster decision at slow_cold.

Hysteresis in a larger variant
   Symptom: with a 4/0.5 um pair and 0.4 um latch devices, a -1 mV input took 978 ps at fast_hot and 0.3 mV inputs failed. Cause: with slower regeneration the NAND PMOS turns on while the StrongARM outputs are still near mid-rail, and the switching output couples back. Fix: the smaller sizes above were kept.

Flip-flops, switches and clock
------------------------------

RTZ pulse 171 ps long at slow_cold
   Symptom: pulses 73 ps (tt) and 171 ps (slow_cold) longer than half a period. Cause: the enable NAND and inverter rose more slowly than they fell under about 115 fF, and at slow_cold the shorting gate near mid-rail was so weak that the switch nodes floated on the tap resistors after the phase switches opened. Fix: balanced NAND, inverter and clock driver ratios, and a 16 um shorting gate.

RTZ pulse 64 ps short with the shorting PMOS on the phase signal
   Symptom: pulses 45 ps (tt) and 64 ps (slow_cold) short. Cause: the short closed on the phase edge, a gate delay before the phase switches opened, while the pulse start still lagged the phase by that delay. Fix: the short is driven from the same enable signals as the phase switches, giving -8, +29 and -15 ps at tt, slow_cold and fast_hot.

Hold margin of 75 ps at slow_cold in the tap bench
   Symptom: the first flip-flop's hold margin came out at 75 ps. Cause: the bench's d0 source was fixed in time while the clock buffer is slower at slow_cold. Fix: the bench takes d0's delay from a comparator instance with d0's load.

Taps cleared to a zero bit
   Symptom: after reset the cleared flip-flops hold bit 0, which the DAC drives as -1 and not as zero feedback. In the normalised loop this takes x2 to 0.69 V differential at trimmed RC 0.96 from a cleared start (0.57 V for the k2 = 2 starting design), past the 0.5 V that the state scaling assumes. Status: open. The dc transfer runs at plus and minus 0.8 FS at every corner print the transistor peaks; a tap that stays shorted until it holds a real bit is the fix if they exceed the output range.

Loop design and benches
-----------------------

State swing in the coefficient search
   Symptom: the first search drove x2 to 0.63 V at RC 0.96 for 1.4 dB more SNDR, and its final mean overshot to 9.17 normalised although every top candidate kept within the limit. Cause: no bound on the state swing, then a mean of feasible points that was not feasible itself. Fix: a penalty on x1 and x2 above 0.5 V at RC 0.96, 1.00 and 1.04, and a check of the final mean.

Whole-circuit CPU time
   Symptom: 2.3 s of CPU a clock cycle at tt, 254 accepted time points a cycle, in the first whole-circuit run. Cause: a 0.5 ns step ceiling and reltol of 1e-4. Fix: a 2 ns step ceiling and reltol of 1e-3, which gave the same bitstream mean over 256 cycles at 0.4 FS (0.156% FS error both ways) at 1.1 s a cycle. That is still twice the plan's 0.5 s budget.

ngspice stops at a clock edge with trouble at vrefp
   Symptom: about one whole-circuit transient in four at tt stops with "timestep too small" at node vrefp, always on a clock edge; no run at slow_cold or fast_hot has stopped so far. Tried without a cure: reltol of 3e-4 instead of 1e-3, the KLU solver, a pivot tolerance of 0.1, rshunt of 1e12 ohm, itl4 of 100, a 10 ohm, 1 ohm or 0.01 ohm reference source with 0, 1, 10 or 100 pF of decoupling, and a clock without breakpoints. Each change moved the stop to another cycle or removed it from the one case, so the cause is a near-singular point of the circuit, not a tolerance. Partial fix: the PMOS data switches of the DAC cell sit in an n-well of their own on vrefp instead of vdd. Four cases that stopped before (two of them over their full 290 cycles) then ran through. The cell also carries an estimated 3 fF of wire load on each inner node, and the benches decouple the references with 100 pF. Status: open. A 2048-cycle modulator run at tt with the new well still stopped at cycle 1918, so the well makes the stops rarer without removing them. The rows in which stops were seen (dc_transfer, dc_transfer_mismatch, tap_order and function_tt) stay open in the list of open items; the next step is a DAC cell without floating inner nodes.

Trim search read the RC products slow
   Symptom: the rc bench chose code 3 at tt and 27 C, and then measured integrator 2 at 6% below nominal, although the search had seen it 2.6% below. Cause: the search fed the eight copies of each integrator from one 50 ohm source resistor, whose drop made them read 2.4% (integrator 1) and 4% (integrator 2) slow; the run at the corner had one copy. Fix: every copy has a source resistor of its own.

Supply current measured twice
   Symptom: the supply bench printed idd_ma twice, the second time as failed. Cause: a control block with only save and run makes ngspice run the transient again at the end of a batch run. Fix: the deck saves its one vector with .save and has no control block.

Trim search pulled the CMFB reference
   Symptom: the first trim search failed to converge, with vcm at 1.1 V. Cause: the compensation resistors of the bench returned to the bias cell's vcm, a 100 kohm divider. Fix: the bench returns them, and the idle DAC taps, to a stiff 0.6 V source, as a shorted DAC pair would.
