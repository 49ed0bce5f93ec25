Design notes
============

Each entry is a failure met while designing, with its symptom, its cause and the fix. Figures are from schematic runs at the corner named unless an entry names the extracted netlists.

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

OTA1 gain at 1.08 V and 125 C
   Symptom: with the extracted OTA1 in its integrator loop, the gain fell to 58.3 to 59.2 dB at 1.08 V and 125 C with an input common mode of 0.65 V (ff with bcs passives, tt, ss with wcs passives), and lost about 1.2 dB for each 50 mV of input common mode. Cause: the first-stage cascodes kept only 72 to 86 mV between drain and source and worked in triode. Their drains sit one vsg of the second-stage PMOS below vdd, and the diode on the tail gave the input pair 0.20 V of drain voltage when hot against 0.12 V cold, because its vgs, in strong inversion, fell more slowly with temperature than the cascodes'. Fix: the bias diode runs at twice the cascodes' current density on a 10 kohm rppd above the tail, so the input pair keeps 0.15 to 0.19 V at every corner; the second-stage PMOS is twice as wide (400 um), which lifts the first-stage output by about 55 mV, and the loads are twice as wide (360 um) so that they stay saturated below that lower vsg. The gain now reads 67.0 dB or more at those crossings over 0.55 to 0.65 V of input common mode, and the phase margin at fast_hot rose from 56.9 to 57.9 degrees (extracted OTA1).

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
   Symptom: after reset the taps hold bit 0, which the DAC drives as -1 and not as zero feedback. In the normalised loop this takes x2 to 0.69 V differential at trimmed RC 0.96 from a cleared start. Cause: a single-bit tap has no zero state. Status: measured instead of mended. The integrators' linear range is measured by the ota_swing bench (the output at which the loop gain of an integrator ramped from reset falls to 40 dB), at least 0.85 V at slow_cold, and rows x1_peak and x2_peak hold every dc transfer run's peaks below 0.8 V. In the transistor runs the release from reset takes x2 to about 0.5 V in its first 12 cycles. The larger peaks come later, see below.

x2 swings to 0.96 V at plus and minus 0.8 FS at fast_hot
   Symptom: with the first version of the new switch cell, dc transfer runs at plus and minus 0.8 FS at fast_hot took x2 to 0.87 to 0.96 V differential in 11 to 12 of 246 cycles, against a median cycle peak of 0.22 V and 0.53 V at tt, long after the release from reset. Cause: not traced; the excursions went away together with the 16 um shorting switches (see the stops at vrefp below). With 8 um shorts the same runs peak at 0.49 to 0.55 V (schematic of the other cells, extracted OTA1 and DAC core).

Floating inner nodes of the DAC switch cell
   Symptom: every whole-circuit operating point came from the transient fallback, inner nodes of the switch cell settled above vrefp or below vrefn, and one transient in four to eight stopped on a clock edge with trouble at vrefp. Cause: a data switch in series with a phase switch leaves the node between them without a DC path whenever both are off, two nodes a cell while the clock is high and all four in reset. Fix: each side of the cell is an inverter between vrefp and vrefn followed by a transmission gate, so every node is driven at all times. One enable for all four cells puts every pulse edge at the same instant.

Operating point by gmin and source stepping only
   Symptom: with the floating nodes gone, gmin stepping and source stepping still failed at every corner, and source stepping alone left the output latch at 0.59 V on both outputs. Cause: Newton started from zero lands where the bias loops of both OTAs have no nearby solution, and the SR latch has a metastable DC solution. Fix: the comparator clears its latch while rst is high (the flip-flops then empty in three clock edges of reset, so they lost their own clear), and the whole-circuit benches start the solver from the reset state with nodesets, the OTA bias nodes following the supply. At tt and fast_hot the operating point is now found by plain Newton; at slow_cold gmin stepping still fails and source stepping finishes once itl1 allows 1000 iterations. The post scripts print the method as op_method, and rows hold it below the transient fallback.

Stops at vrefp on a clock edge, again
   Symptom: with the new cell, dc transfer runs still stopped with "timestep too small" at vrefp on a rising clock edge: at cycle 124 at tt and cycle 210 at slow_cold (0.8 FS), at the first edge after reset at slow_cold (-0.8 FS), and in gear runs of the modulator at cycles 19 and 72. Each case stopped again when rerun. With the first cell, reltol of 3e-4, the KLU solver, a pivot tolerance of 0.1, rshunt of 1e12 ohm, itl4 of 100, other reference impedances and decoupling, and a clock without breakpoints had each only moved the stop. Tried with the new cell, each on one stopping case: gear instead of trapezoidal steps (passed one case, stopped another), the reference inverters' n-well on vdd instead of vrefp (kept), an ideal bias divider (stopped earlier), 1 ohm and 1 pF at the reference, no compensation resistors and no short (each passed its case). Cause: two crowbar paths from vrefp to vrefn at every rising edge, in all four cells at once. The shorting switch closes while the transmission gates open, and at 16 um it carried milliamperes through both gates for a few tens of ps. The reference inverters, driven by data buffers of 1.2 and 2.5 um from 66 um of gate, conducted from vrefp to vrefn for most of a nanosecond. Fix: shorting switches of 8 um and data buffers four times wider. Stops still came in about one 290-cycle run in four, always at the start of a rising clock edge, with every node quiet and inside its range at the last accepted point; a breakpoint-free clock moved them to the same phase of the clock, and reltol of 3e-4 stopped at the same instant as 1e-3. One deterministic case ran through with 5 fF on the comparator's tail node, and also with rshunt of 1e9 ohm. In precharge that tail node is held only by the leakage of the input pair and the clocked device, and the schematic had no wire load on it, nor on the series nodes of the latch's NAND stacks. Fix, partial: estimated wire loads of 5 fF on the tail and 1 fF on each series node, and rshunt of 1e9 ohm in the whole-circuit benches (0.6 nA at the common mode). Status: open here, found in the next entry. Another case at tt and -0.8 FS still stopped at cycle 69. Note that vrefp is the first node of the matrix that no source fixes, so ngspice names it whenever a step fails as a whole; the device whose evaluation breaks the step at the clock edge has not been found. On the stopping case at tt and 0 FS (cycle 15), a few fF added in any one of five cells (flip-flop, switch cell, clock buffer, comparator, inverter) let it run through, so each stop is a rare point of the step sequence at a clock edge (about one edge in a thousand at tt) rather than one node. The stops are deterministic, so the rows that they void are listed as open with the runs that stopped. The weaker short lets the pulse come out 0.1 to 0.3 ns longer than half a period, the charge of ap and an leaking into the summing nodes before the short equalises them, a DAC gain of +0.5% at slow_cold that the dc transfer rows absorb. A short that closes only after the gates have opened, and reference inverters with separate gate drives, would remove the overlap altogether.

Stops at vrefp on a clock edge, cause
   Symptom: the stops of the two entries above, each at the start of a rising clock edge. Cause: the bench's pulse clock and two habits of ngspice. The pulse source finds its place in the period with floor((t - td)/period), and a rising edge starts a period, so rounding sometimes gives one period too few; at the edge of cycle 15 it put itself 2.6e-23 s before the end of the period, asked for a breakpoint that close, which is ignored as the present time, and left the end of the rise out of the breakpoint list for the next step. That step is a tenth of the 2 ns ceiling and crosses the whole 200 ps edge at once, where the other edges start with 20 ps; at tt and 0 FS, 4 of the first 20 rising edges took it. Most such steps still converge. At cycle 15 Newton did not: clock buffer, flip-flop and comparator nodes swung by volts from the second iteration and by tens of volts from the twelfth, one node reached 19 kV at the 34th and every unknown was NaN from the 37th. The PSP devices, loaded through OSDI, evaluate each retry at the last iterate rather than at the last accepted point, so every retry at a smaller step began from NaN until the minimum step was reached. vrefp is named only because it is the first node that the convergence test reads. Which edges round down depends on the sum of all earlier steps, which is why a few fF anywhere moved the stop. Fix: the clock of the whole-circuit benches is a repeating pwl with the same edges, whose period wraps in the middle of the low phase, where a lost breakpoint costs nothing; every rising edge now starts with a 20 ps step, and the tt runs at 0 and -0.8 FS, mismatch samples 1 to 5 at -0.8 FS and the tt start-up run complete. At 0.8 FS and tt, where the pulse clock also completed, both clocks give the same 290 bits. In the CI rehearsal of commit 309b312 every one of the 31 dc transfer runs, the three start-up runs, the supply run and the 2,113-cycle modulator run completed. The short block benches with a clock (comparator, dac_taps, tap_sign) keep their pulse sources, and each of them completes at every corner and crossing.

Tap spread of 0.62% with 1 um units
   Symptom: the drawn DAC core's tap spread row (max minus min of the four tap resistances over their mean, 8 mismatch samples) gave 0.34 to 0.62% against 0.2%. Cause: the kit's mismatch model gives a 1 um by 12.2 um rppd about 0.6% sigma. Fix: units of 4 um by 49.1 um, 0.050 to 0.135% on the extracted core. The core grows from 5,600 to 28,500 um^2.

Common-mode loop of OTA2 at 31 degrees
   Symptom: measured through a cut at the sense transistor's gate, OTA2's common-mode loop had 31 to 34 degrees at the three corners, where the earlier bench read 57 degrees. Cause: the 44 fF gate of the sense transistor, fed through the 200 kohm sense resistors, lags the loop near crossover; the earlier bench drove the sense node through 1 F and so left that load out. Fix: sense capacitors of 16 um (0.39 pF) across the sense resistors. OTA1 later took the same fix.

Common-mode loop of OTA1 at 42.5 degrees at the ss crossings
   Symptom: OTA1's common-mode loop, cut at the sense transistor's gate, had 46.8, 49.6 and 45.2 degrees at tt, slow_cold and fast_hot, and 42.5 and 44.5 degrees in the crossing runs at ss with bcs passives (1.08 V, -40 C) and ss with wcs passives (1.08 V, 125 C). Cause: as in OTA2, the gate of MC1, fed through the 100 kohm sense resistors, lags the loop near crossover, and the 8 um sense capacitors (98 fF) took too little of that lag away. Fix: sense capacitors of 16 um (0.39 pF), as in OTA2, for 59.4, 61.9 and 57.8 degrees at tt, slow_cold and fast_hot and 56.0 and 56.8 degrees at the two ss crossings (signoff sim of the cmfb_loop bench, schematic copy of OTA1). The added output load costs OTA1 1.4 to 2.1 degrees of phase margin in its integrator loop (56.9 degrees at fast_hot, extracted OTA1), and the drawn cell grows by 16 um in height.

OTA in resistive unity feedback latched at slow_cold
   Symptom: a first linear-range bench with each OTA as a unity-gain inverting stage settled at slow_cold with both outputs near ground and the summing nodes at 0.3 V. Cause: the summing nodes follow the output common mode in that network, the input pair starves its tail and the first stage holds the output stage off, a second DC state. The integrators do not have it, because in reset their PMOS switches open as the outputs fall. Fix: the range bench ramps each integrator from reset with a DC input, as the circuit uses it.

Block benches held by the transient fallback
   Symptom: in a clean-clone CI run the planted Miller-capacitor fault of OTA1 gave no phase margin at slow_cold, because ngspice found no operating point ("Transient op failed, timestep too small"), so the fault did not register as caught. The ota1_loop, ota2_loop, cmfb_loop, noise, tap_sign and ota_swing benches reached their operating points only by source stepping or by the transient fallback at every corner. Cause: Newton started from zero on the bias loops of both OTAs, the comparator's latch and the closed modulator loop, and only the nodesets of the whole-circuit benches gave it a start. Fix: each block bench carries nodesets of its own nodes and of the OTA bias nodes, following the supply as in the reset state. All six benches now converge by plain Newton at tt, slow_cold and fast_hot with unchanged figures, and the Miller fault reads -24.7 to -17.7 degrees at the three corners (signoff sim on a patched copy, extracted OTA1).

Common-mode sweep of the faulted OTA2 lost at slow_cold
   Symptom: in the CI run of commit 3dea8ec the planted fault cmfb_sense_one_side gave no cm2_cm_shift at slow_cold ("Transient op failed, timestep too small"), so the fault did not register as caught. Cause: the cmfb_loop bench swept each drive current from one end of its range to the other, so the first point of each sweep needed a cold solve at full swing. With one-sided sensing the faulted OTA2's output stage sits near the rail there, Newton and all its fallbacks failed at sweep points near -0.6 uA, and the result had hung on the nodesets' third digit (the clean bench converged either way). Fix: each sweep runs outward from zero drive in two halves, so every point starts from its converged neighbour; the figure is the larger shift of the two halves and a half that falls short of 0.5 V gives none. The clean and faulted benches now converge with no stepping at tt, slow_cold and fast_hot: clean cm shifts 0.013/0.016, 0.005/0.005 and 0.116/0.179 mV as before, faulted cm2 shift 240.4, 241.9 and 236.0 mV (signoff sim, schematic, extracted DAC core).

Extracted netlists differed from run to run
   Symptom: in the CI rehearsal of commit 84a6757 the dc transfer run at fast_hot and -0.8 FS stopped at 3.063 us ("Timestep too small ... trouble with node vrefp"), where the rehearsal of commit 77143fb, with the same circuit and bench, had completed it. Cause: Magic writes its coupling capacitors in an order that changes from run to run, and the project's extraction summed the small couplings that it lumps to vss in that order, so three capacitors of the DAC core came out different in their sixth digit in each build. The whole-circuit transient is sensitive enough to such a change that a run can meet the stop that the clock change had made rare (see the stops at vrefp above). Fix: the extraction sums with math.fsum, whose result does not depend on the order, and merges MOS fingers in name order, so both extracted netlists are the same in every build (two Magic runs whose outputs differ in order gave identical netlists). Status of the stop itself: open. It is the same divergence to NaN as before, now at about 0.4 ns after a rising clock edge, as the comparator decides, and it is listed in signoff/pending under transient_stop.

Extracted OTA1 and DAC core too costly to simulate
   Symptom: a 44-cycle whole-circuit run at tt took 155 s with Magic's flat extractions of OTA1 and the DAC core, with 17,107 fill-in non-zeroes against 2,148 on the schematics. Cause: OTA1 was written finger by finger (298 transistors where the schematic has 22), and about 900 coupling capacitors tied the DAC core's nets together. Fix: the project's own extraction merges the fingers of each schematic device into one instance of its total width with the summed junction areas, lumps coupling capacitors below 1 fF (all of them in the DAC core) to vss at both ends, and leaves out the resistor bodies' capacitance, which the rppd model holds itself. The run then costs what the schematics cost, and the OTA1 phase margin moves by 0.1 to 0.5 degree.

Loop design and benches
-----------------------

State swing in the coefficient search
   Symptom: the first search drove x2 to 0.63 V at RC 0.96 for 1.4 dB more SNDR, and its final mean overshot to 9.17 normalised although every top candidate kept within the limit. Cause: no bound on the state swing, then a mean of feasible points that was not feasible itself. Fix: a penalty on x1 and x2 above 0.5 V at RC 0.96, 1.00 and 1.04, and a check of the final mean.

Whole-circuit CPU time
   Symptom: 2.3 s of CPU a clock cycle at tt, 254 accepted time points a cycle, in the first whole-circuit run. Cause: a 0.5 ns step ceiling and reltol of 1e-4. Fix: a 2 ns step ceiling and reltol of 1e-3, which gave the same bitstream mean over 256 cycles at 0.4 FS (0.156% FS error both ways) at 1.1 s a cycle.

Simulation cost over the budget of 60,000
   Symptom: the first cut cost 388 MOS devices times about 470 Newton iterations a clock cycle (20,867 iterations in a 44-cycle run at tt), three times the budget of 60,000. Attempts, each counted on the same 44-cycle run at tt and 0.4 FS:

   1. Fewer devices (264): compensation resistors on the FIR switch nodes, one enable for all DAC cells, no qb inverters in the flip-flops, PMOS-only reset switches, one-transistor keepers. With gear at reltol 1e-3 and a 2 ns ceiling this took 22,200 iterations, 133,000 device iterations a cycle. About 100 time points a cycle sit on the clock edges, and those did not move.
   2. Trapezoidal steps at reltol 2e-3 with a 4 ns ceiling: 11,722 iterations (71,600 a cycle).
   3. trtol of 10, 200 ps bench clock edges, flip-flops without clear and one output inverter (257 devices): 10,317 iterations at tt (60,300 a cycle) and 9,094 at fast_hot (53,100).

   The settings of attempts 2 and 3 did not hold. In one of four 290-cycle runs at tt the second tap flip-flop lost its bit at a clock edge (its master node fell from 1.19 V to 0 as the clock rose), where the same run with gear at reltol 1e-3 and a 2 ns ceiling kept every tap in order. The benches therefore keep gear at reltol 1e-3 and a 2 ns ceiling, the settings that earlier gave the same bitstream mean as reltol 1e-4, with the 257 devices and 200 ps clock edges of attempt 3. Status: missed after three attempts; the figure of the commit is in the README. A profile of the time steps then showed where the cycle goes. An instrumented copy of ngspice 45, which prints the element whose truncation error sets each step, ran 12 cycles at tt and 0.4 FS (the dc transfer deck of commit 43d29fb). A cycle took about 122 steps: 58 on the rising clock edge, 40 on the falling edge and 24 in between. About 26 of them were rejected for truncation error and none for a failed Newton iteration. On both edges the steps are set first by the clock buffer, the shared enable and the clock wires, 25 ps apart for about 0.5 ns. On the rising edge the output inverter's load then limits them as the comparator decides, about 0.6 ns after the edge, and the switch cell of tap 0 follows, because its data arrives with the decision while its transmission gates are off. That cell alone takes about 30 steps and 9 rejections, a quarter of the cycle, where the cells of taps 1 to 3 switch together with the enable and share its steps. The saving therefore lies in tap 0's late data and the enable path, not in the static devices.

Two-core rehearsal on this project's machine
   Symptom: a clean-clone .ci/run of commit 1ad7136 pinned to two cores (taskset -c 0,1, CI=true, empty HOME) was stopped after 82 minutes, with make test, both drawn-cell configurations (SIGNOFF PASS), the 2,113-cycle modulator run and 11 of the 31 dc transfer runs done. The modulator run took 3,525 s, 1.61 s a cycle, and the dc transfer runs 415 to 709 s, 1.4 to 2.3 s a cycle, where the plan's measurement of commit d268610 gives about 200 s for a dc transfer run and 20 minutes for the modulator run on the machine of that measurement. Cause: the speed of this machine, not the load beside the run. The last dc transfer run (fast_hot, -0.8 FS) ran with the other six cores idle and still took 483 s, The Newton iterations a cycle (418 to 551) are close to those of commit d268610 (399 to 478), and the logic's latch and buffer add about 10% to the time of an iteration. At this rate the whole run needs about 200 minutes pinned to two cores here. Status: open under ci_time; the figure that decides the 100 minutes is a two-core run on the machine of the plan's measurement.

Start-up stop at slow_cold with the logic in the deck
   Symptom: in the CI run of commit b888341 the start-up run at slow_cold stopped with "timestep too small" at 1.397 us after the supply ramp, ngspice naming no node; tt and fast_hot completed, and the same deck at slow_cold completed (1.81 us) on the circuit with the non-overlapping short. Cause: not traced. Status: with OTA1's wider second stage and loads and its new cascode bias (entry on OTA1 gain at 1.08 V and 125 C) the same deck at slow_cold completes by itself (1.81 us, no ovl event), so the rows are no longer listed; a stop that only moved with the circuit can come back, and the stress target keeps looking for such stops.

Non-overlapping short and a charge tolerance, not merged
   Symptom: the model bench read the RTZ pulse 391 ps longer than half a period at slow_cold (CI rehearsal of commit be550ff), and a cycle cost 102,000 to 139,000 MOS device iterations. Attempt: the enable makes the shorts' gates itself, so that they never overlap the transmission gates, with a 32 um short (267 devices), and the whole-circuit decks set chgtol to 1e-13. On schematic runs of commit 15d7a24 with the change applied, before the present loop, dac_taps at reltol 1e-4 read -16, 0 and -6 ps against half a period at tt, slow_cold and fast_hot, the dc transfer runs at slow_cold read 0.3125% FS at -0.8 and 0.8 FS, and 294-cycle dc transfer runs took 326 to 364 iterations a cycle (87,100 to 97,300 device iterations). On commit dc12d12 with the change applied, two dc transfer runs at tt (-0.8 and 0.8 FS) met every row by plain Newton, and dac_taps kept its signs and a hold margin of 264 ps at fast_hot. Cause of not merging: the model bench's DAC block deck at slow_cold then reached its operating point only by gmin stepping, which the bench refuses, so rtz_pulse and the model rows at slow_cold gave no value. The deck's first guess lacks the new enable's stack node and the tap flip-flops' inner nodes. Status: open; the change waits for that first guess and a model bench run at every corner.

Non-overlapping short with a weak shb pull-up, not merged
   Symptom: the same short without chgtol, rebuilt on the present loop, read the RTZ pulse 49 ps short at tt, 46 ps long at slow_cold and 70 ps short at fast_hot (model bench), and wider shorts moved every corner shorter by about the same amount. Attempt: the enable makes sh and shb itself, its NAND takes shb as a third input so that the gates close only after both shorts are off, a weak shb pull-up (5 um) delays the pulse start most where the gates are slow, and 2.7 kohm of rppd between en and the gate that drives sh centres the width (commits 1e0d638 to 66d2f4a, 267 MOS devices without the logic). The model bench read 23.7 ps short at tt, 33.5 ps long at slow_cold and 32.8 ps short at fast_hot, every parameter deck by plain Newton, dac_taps kept its signs with hold margins of 345, 504 and 266 ps, and dc transfer runs at slow_cold read 0.46875% FS at -0.8 and 0.8 FS (signoff sim, schematic leaves with the extracted OTA1 and DAC core). Cause of not merging: the slow shb and sh edges raise the Newton iterations of a whole-circuit cycle by 20 to 24%. With the logic in the decks, the dc transfer run at slow_cold and 0.8 FS took 552 iterations a cycle (167,798 over 304 cycles) against 459 (139,475) without the short, and 291 MOS devices against 281, about 160,000 device iterations a cycle. Scaled by that ratio, the CI run pinned to two cores, measured at 82 minutes before the logic on commit d268610, comes out past 100 minutes (an estimate, not a run). Status: rtz_pulse stays open with this attempt's figures as its best; a form of the short whose edges are as fast as the enable's is the next attempt.

   A profile of 36 cycles of the dc transfer deck at tt and 0.8 FS with this change (perf, schematic, a run outside CI on commit dc12d12 with the change applied) put 51% of the time in the PSP model's evaluation, 14% in the maths library that it calls, 4% in the rppd resistor model and 25% in ngspice itself, at about 300 Newton iterations and 76 time points a cycle. The cost of a cycle therefore follows devices times iterations, as the budget counts it.

Second operating point without the node shunts
   Symptom: the whole circuit without the 1 Gohm shunts of rshunt (make no-rshunt, 0.4 FS, 64 cycles after 32 of settling, commit 1ad7136) reached its operating point at slow_cold only by source stepping, after dynamic and true gmin stepping had failed; tt and fast_hot solved by Newton. Cause: an operating-point analysis of the same deck found a second DC solution, with both integrators' outputs within 3 mV of ground, OTA1's first-stage outputs at 0.97 V and its common-mode loop saturated. The shared reset state guesses the OTAs' inner nodes but not the bias mirrors (ibias, ib1 and ib2), which then start at 0 V, and the shunts had been enough to steer Newton away from the second solution. No node without a DC path was found, since every node solved with the shunts removed. Fix: the no-rshunt deck guesses the three bias nodes (0.36, 0.42 and 0.37 V at tt, 0.06, 0.03 and 0.05 V higher at slow_cold), and its runs at the three corners (commit 9572643, schematic leaves with the extracted OTA1 and DAC core) then solved by plain Newton, with a fraction of ones of 0.701, 0.691 and 0.702 against 0.70 for the input and no ovl. The start-up bench, which ramps the supply from zero, settles at every corner, so power-up does not end in the second solution. Status: the shared reset state of the CI decks has not taken the same guess yet; it changes the first guess of every CI deck and waits for a CI run.

Crossing runs
   Symptom: run with make crossings (the crossing table, commit 309b312), each block's shortest bench at ss with bcs passives (1.08 V, -40 C), ff at 1.08 V and 125 C, ff with wcs passives (1.32 V, 125 C) and ss with wcs passives (1.08 V, 125 C), and dctransfer at 0.8 FS at each of them and at slow_cold with 0.55 V of input common mode. Every dc transfer run completed within 1.1% FS, every trim search met its limits (at most 3.1% at 27 C and 6.9% over temperature), and every tap bench kept its signs and hold margin. The first run of the target (commit a9d9f25) also missed OTA1's common-mode loop margin (42.5 and 44.5 degrees at the two ss crossings, now 56.0 and 56.8 with the 16 um sense capacitors) and found no operating point for the OTA2 loop bench at ss with bcs passives (now found by Newton from the bench's nodesets). Still missed: OTA1's gain at ff, 1.08 V and 125 C (59.6 dB), mended as in the entry on OTA1 gain at 1.08 V and 125 C, and the integrators' linear range at 1.08 V and 125 C (0.65 to 0.70 V against the 0.8 V row, with dc transfer peaks of 0.41 to 0.44 V there), which that change raised to 0.81 V for the first integrator. Status: the second integrator's range is open, listed. At ss with bcs passives and -40 C the dc transfer run at 0.8 FS peaks at 0.795 V on x2, inside that corner's 0.85 V range but close to the 0.8 V row. At the hot crossings some block benches still need gmin or source stepping, because their nodesets follow the supply and not the process.

Trim search read the RC products slow
   Symptom: the rc bench chose code 3 at tt and 27 C, and then measured integrator 2 at 6% below nominal, although the search had seen it 2.6% below. Cause: the search fed the eight copies of each integrator from one 50 ohm source resistor, whose drop made them read 2.4% (integrator 1) and 4% (integrator 2) slow; the run at the corner had one copy. Fix: every copy has a source resistor of its own.

Supply current measured twice
   Symptom: the supply bench printed idd_ma twice, the second time as failed. Cause: a control block with only save and run makes ngspice run the transient again at the end of a batch run. Fix: the deck saves its one vector with .save and has no control block.

Trim search pulled the CMFB reference
   Symptom: the first trim search failed to converge, with vcm at 1.1 V. Cause: the compensation resistors of the bench returned to the bias cell's vcm, a 100 kohm divider. Fix: the bench returns them, and the idle DAC taps, to a stiff 0.6 V source, as a shorted DAC pair would.

Model, control logic and their benches
--------------------------------------

Model SNDR below 66 dB at slow_cold and fast_hot
   Symptom: the first model bench runs read a peak SNDR at 20 ps of 66.23 dB at tt, 65.76 dB at slow_cold and 65.18 dB at fast_hot (8 seeds of 65,536 cycles, parameters from the block simulations of each run, schematic leaves with the extracted OTA1 and DAC core). Cause: the OTAs' unity-gain delays (1.36 and 2.10 ns at tt, 1.18 and 2.00 ns at slow_cold, 1.69 and 2.57 ns at fast_hot), which the loop design search left out. With the delays set to zero and every other parameter as measured the model reads 66.87, 66.84 and 66.96 dB; no other parameter group moves the figure by more than 0.3 dB. The delays let the tail of each DAC pulse land after the decision at the edge that ends it, and they lower the curve at -6 dBFS too (64.7 dB at tt against 67 dB for the ideal loop), in line with function_tt. Fix: the loop search carries both delays as first-order lags of the integrator outputs, as the model does, with 32 uV of input noise, and scores the mean less two sigma over four seed pairs of the worse of RC 0.936 and 1.064 at 20 ps, worst over the three corners' delays, with x1 held to 0.55 V and x2 to 0.65 V after a release with the taps at bit 0. Attempt 1, from the old loop's exact coefficients, found k2 2.1230, g 1.6186e-3 and c 2.3105, 0.5520, 0.4521, 0.0621 (66.14 dB on that measure over 12 other seed pairs, against 64.26 dB for the old loop). Attempt 2, from the same coefficients rounded to four digits, found a neighbouring loop (66.24 dB) whose DAC block run of the model bench reached its operating point at tt only by gmin stepping, so attempt 1 was kept. The model bench then read 66.64, 66.62 and 66.88 dB at tt, slow_cold and fast_hot, and dc transfer runs at plus and minus 0.8 FS gave at most 1.09% FS, x1 peaks of 0.49 V and x2 peaks of 0.57 V (signoff sim outside CI, schematic leaves with the extracted OTA1 and DAC core).

Comparator favours a change
   Symptom: the threshold after a decision of 1 is +0.58 mV and after a 0 is -0.60 mV at tt, a hysteresis of -1.2 mV, and 1 mV inputs take 0.77 ns to decide. Cause: not found; a state-dependent imbalance is left in the latch, which the comparator bench cannot see because it alternates its decisions. Status: measured and carried by the model, not mended. It is small against the 0.5 V swing of x2.

Parameter decks reached their operating point by stepping
   Symptom: the first DAC deck of the model bench needed gmin stepping and the integrator ramp deck source stepping. Fix: nodesets for reset with the clock low and the DAC pairs shorted, and for both integrators in reset. Every parameter deck now converges by plain Newton at tt, slow_cold and fast_hot. Status: the DAC deck is still fragile. With the compensation resistors of loop attempt 2 it needed gmin stepping at tt again, and setting rcomp0 or rcomp1 back to attempt 1's value restored Newton. Its nodesets put d1 to d3 at 0 while the solution holds them high, since the flip-flops have no clear; nodesets at that state, with the flip-flops' inner nodes, converged by Newton for both loops with the same results, and are the next change of that deck. A variant of the planted compensation fault with tap 0's resistor at half length met the same failure at slow_cold, so the planted fault keeps tap 1's resistor, which the deck solves at every corner (65.78 dB at fast_hot, below the 66 dB row, in a patched copy).

Charge error of gear steps in the DAC deck
   Symptom: per-cycle DAC charges moved by up to 0.6% of a tap between runs with different step sequences. Cause: second-order gear steps under a 1 ns ceiling. Fix: the DAC deck integrates with trapezoidal steps, which agree with 0.1 ns gear steps within 0.02% at the same cost. The whole-circuit benches keep gear.

Run limit of the overload detector
   Symptom: with the model released at +0.8 FS and trimmed RC 0.936, the loop made a run of 21 equal bits, where the plan had counted at most 20. Cause: the first decision comes a full period after release while the taps drive -1. Fix: RUN_LIMIT of 22, so a run of 23 sets ovl. Some records at 0.9 FS and at a -1 dBFS sine then do not trip, while the specified range of plus and minus 0.8 FS keeps a bit of margin in the model and four bits against the transistor runs.

Bitstream race in the logic bench
   Symptom: with ideal parameters the logic sampled the bitstream on the edge that changed it. Cause: with tcq_ns of 0 the model sets bs on the rising edge itself. Fix: the bench delays bs into the logic by 3 ns, as the comparator latch does in the circuit.

Reset release on a clock edge in simulation
   Symptom: the RTL and the gate netlist released int_rst a cycle apart when rst_n rose exactly on a clock edge, and flip-flops were not reset when rst_n started at 0 with no falling edge. Fix: the reset test releases 1 ps after the edge, compares the RTL and netlist traces, and drives rst_n from unknown to 0 at power-up.

Verilator builds of the model
   Symptom: compiles of several minutes, an internal error and wrong values. Cause: Verilator 5.046 unrolls loops with constant bounds, crashes on string-keyed reads inside unrolled loops, can read a variable as its old constant after a loop with break, runs a nonblocking assignment in an initial block as blocking, and returns -1 from $sscanf at the end of a string. Fix: loop counts held in variables, parameters read by name outside loops, and the parser written around the $sscanf return. Icarus 13 cannot compile the model (no string-keyed associative arrays or output arguments of functions), so the model runs in Verilator only.

Four transistor records at tt against the model
   Symptom: make sndr-tt read 65.41 dB from the summed powers of four 2048-cycle transistor records at -6 dBFS (input phases 0, 90, 180 and 270 degrees; 64.81, 66.02, 65.27 and 65.65 dB), and the model 63.71 dB for the same four records without noise or jitter, 1.7 dB lower. Cause: the spread of short records. The noiseless model differs from the transistors only in bins 3 to 7 (-80.5 against -85.8 dBFS a bin) and agrees at the band edge (-77.2 dBFS in bins 18 to 21 for both), and any change of a parameter moves its four-record figure by 1 to 2 dB. With its measured noise, 16 seeds of the same four records read 64.94 dB in all, and one set of four records reads 65.08 dB on average with a sigma of 1.10 dB (62.65 to 67.49 dB). Status: the model agrees with the transistors within that spread; the figures are from the modulator runs of make sndr-tt (schematic leaves, extracted OTA1 and DAC core) and the model with the committed tt parameters.

   Rerun on the present loop (make sndr-tt on commit 1ad7136, schematic leaves with the extracted OTA1 and DAC core, the logic through d_cosim): the four records read 65.49, 70.06, 66.46 and 67.51 dB at input phases 0, 90, 180 and 270 degrees, 67.08 dB from their summed powers. The model with the parameters of a model bench run at tt of the same commit read 68.02 dB for the same four records without noise or jitter and 66.64 dB over 16 seeds with its measured noise, where one set of four records reads 66.70 dB on average with a sigma of 0.72 dB (65.37 to 67.91 dB). The transistors and the model agree within 1 dB on both measures, so no mechanism beyond the spread of short records was sought.

Reset from d_cosim released at the operating point
   Symptom: in the first bridge test of the logic in the loop, the bridged int_rst sat at 0 V through the operating point and rose 150 ps into the transient, so the operating point was found out of reset. Cause: d_cosim sets every output to 0 at initialisation, and the logic's output at time zero arrives only after the bridge delay. Fix: the logic's reset output leaves the co-simulation inverted (int_rst_n), and the kit's sg13g2_buf_1 at transistor level drives the modulator's rst_n from it, so the operating point is found in reset. A kit latch has since taken the buffer's place (next entry).

XSPICE devices lower the truncation tolerance
   Symptom: with the logic in the loop the recovery deck took 86% more iterations and twice the time points a cycle. A reset-only deck took 12,173 iterations and 3,756 time points with any XSPICE device in it, even a lone digital pull-down, against 7,517 and 2,182 without. Cause: ngspice lowers trtol from 7 to 1 whenever the circuit holds an XSPICE device ("Reducing trtol to 1 for xspice 'A' devices"). Fix: set xtrtol=7 in the deck's control section, the tolerance of the other whole-circuit benches. The reset-only deck then took 7,494 iterations, and the logic adds 2.8% of iterations and 8 MOS devices.

Comparator decides at a release in the high phase
   Symptom: with the logic through d_cosim in the dc transfer decks and a kit buffer driving the analog reset, x2 peaked at 0.63 V at tt and 0.88 V at slow_cold at +0.8 FS, past the 0.8 V of row x2_peak, against 0.41 V at tt with rst_n driving the reset directly. The peak came 8 cycles after release. Cause: the logic moves int_rst on a rising edge, so the reset fell 0.5 ns into the high phase while the comparator was evaluating. The comparator decided at once from the reset state, tap 0 drove that decision in the following low phase, its compensation pulse took x2 below zero at the first counted edge, and the wrong first decision then passed through all four taps. Fix: a kit latch (sg13g2_dllrq_1), transparent while the clock is low, passes the release on the falling edge, and its reset input passes an assertion at once. The dc transfer measurement now fails a run whose reset does not fall in the low phase before its first counted edge. Status: x2 peaks at 0.50 V at tt and 0.67 V at slow_cold at +0.8 FS (schematic leaves with the extracted OTA1 and DAC core). These stay above the runs without the logic, because the release now comes 0.4 ns after the falling edge instead of 3 ns, and the taps drive -1 for those 2.6 ns longer.

A missing logic image runs without the logic
   Symptom: ngspice given a d_cosim model whose image did not exist printed "Unable to open input file", warned of mismatched input and output counts and ran to the end with exit code 0, the logic's outputs held at 0. Cause: d_cosim reports a failed load of the co-simulator only as warnings. Fix: signoff refuses a deck whose sim_args names a missing file, the agreement bench checks for the image and fails on those lines, and the dc transfer measurement fails a run in which the analog reset is never released.

Reset latch costs 9% more time a cycle
   Symptom: the start-up run with the logic took 1.92 s a cycle against 1.74 s for the deck without it, run side by side at tt, with 464 against 465 Newton iterations and 126 against 128 time points a cycle. Cause: the kit latch (20 MOS devices) and the ovl buffer (4) add 9% to the 257 MOS devices of the modulator, and the device evaluation dominates the time of an iteration. A 44-cycle test with the latch as an XSPICE d_dlatch before the bridge and sg13g2_buf_1 driving the reset ran 7% faster than the kit latch beside it. Status: open. The kit latch is kept, because the macro needs the cell and an XSPICE latch would leave it out of both the synthesised netlist and the transistor decks; moving the falling-edge release into sibstream_ctrl would put it into the flow and the d_cosim image at no transistor cost.

Supply deck ran twice with the logic
   Symptom: the supply run with the logic failed, its log showing a second transient after the first, "This VVP simulation has already run and can not be reused" and mismatched co-simulator counts. Cause: in batch mode ngspice repeats the analysis after a control section that runs it when the deck holds a .meas that reads a vector (idd_avg), which a small deck without XSPICE devices repeated the same way, and an Icarus image cannot start twice in one ngspice process. Fix: the supply deck's control section ends with quit. The other whole-circuit decks measure parameters alone and run once.

Overload reset settles slowest at fast_hot
   Symptom: in the recovery runs (1.0 FS until ovl, then 0.5 FS, schematic leaves with the extracted OTA1 and DAC core) the second integrator's common mode swung by 286 mV at fast_hot during the 16-cycle overload reset and needed 11 of the 16 cycles to come within 1 mV, against 3 at slow_cold and 8 at tt. Cause: not traced. The plan had placed the slowest settling at the slowest corner. Status: the 16 cycles of the overload hold cover it at every corner, with the common modes within 0.2 mV (cm2) and 1.1 mV (cm1) of their reset value at release.
