Design review
=============

The plan was reviewed before design by reviewers who saw only the specification and the plan, and a second reading added cases S1 to S3. Each of those cases was worked through by hand or with a behavioural loop. Cases F1 to F6 come from a review of the first transistor-level cut, read from its netlists and from the logs of a full sign-off run. Case F7 comes from the sign-off report of a CI run of the converging circuit (commit 77143fb). Cases G1 to G6 come from a review of commit 057eef6, its clean-clone CI runs and runs of the loop script, and cases M1 to M5 from a review of the plan's section on the model, the control logic and CI on two cores, worked with the loop script. Case C1 comes from OTA1 loop runs at the crossings of supply and temperature. The last column says whether the covering test or run has been made on the circuit.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 18 12

   * - Case
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
     - Run
   * - R1
     - OTA1 flicker noise with input devices of 40 um^2 gives about 41 uV at the modulator input from 10 Hz to 250 kHz at 125 C, so the noise row fails everywhere.
     - blocker
     - Input devices of at least 200 um^2 each, long PMOS loads with gm below 0.3 gm1, flicker counted in a 35 uV budget.
     - noise row at every corner, with each device group's share
     - yes, every corner; OTA1's share is counted with the input and tap resistors, since its extracted devices are renumbered
   * - R2
     - The compensation DAC wired with the FIR DAC's polarity turns the loop into k1/s^2 - k2/s, and x2 runs away within 300 cycles.
     - blocker
     - FIR DAC cross-coupled, compensation DAC straight, resonator cross-coupled.
     - dac_taps bench, dctransfer, loop design test of a flipped sign
     - yes, every corner
   * - R3
     - The ideal loop reaches only 66.3 dB with 20 ps of jitter, because RTZ edge jitter caps SNDR near 74 dBc and the FIR leaves E[FIR^2] at 0.19 to 0.31.
     - serious
     - k2, g and the compensation weights chosen by the loop design script for the best peak SNDR with 20 ps at trimmed RC 0.96 and 1.04; the 70 dB stretch is recorded as beyond the jitter ceiling.
     - design/test_loop.py, model rows
     - yes; sndr_model at every corner (see G3)
   * - R4
     - One sigma of offset ignores that the mismatch row keeps the worst of 8 samples, and switch resistance and the source impedance were left out, so the DC error reaches 2.1 to 2.4% FS.
     - serious
     - Input devices of 200 um^2, switch resistance well below 0.2% of a tap, source impedance in the benches, 1.8% budget.
     - dc_transfer_mismatch, 8 samples at +-0.8 FS
     - yes, 8 samples at tt
   * - R5
     - At trimmed RC 0.96 the release from reset with full taps drives x1 to 0.70 V and x2 to 0.95 V differential, past what the outputs allow at 1.08 V.
     - serious
     - States scaled to 0.5 V differential (a1 = 0.11, a1 a2 = 0.06), DAC shorted and taps cleared during reset.
     - x1 and x2 peaks printed by dctransfer; startup
     - yes; rows x1_peak, x2_peak and their mismatch twins hold the peaks of every dc transfer run below the range that rows x1_range and x2_range guard
   * - R6
     - The transistor rows need about 15,000 clock cycles; at 0.3 s a cycle that is 75 minutes of CPU with the 2048-cycle run as a serial tail.
     - serious
     - 0.5 s a cycle budget, every run in parallel, CPU per cycle measured and written in the README.
     - whole-circuit runs at tt and slow_cold
     - yes; see F2
   * - R7
     - An overload threshold of 32 equal bits trips at 0.94 FS on legal patterns, and each integrator reset folds the transfer back.
     - serious
     - Threshold above the longest run that the model shows up to its largest stable input, monotonic model sweep, transistor recovery run.
     - logic bench, model sweep, recovery run
     - yes; the logic bench, the model's DC sweep (make model-records), and the recovery runs at three corners outside CI
   * - R8
     - Trim codes keyed to the transistor corner give ss transistors with bcs passives code 0 and RC of 0.65.
     - serious
     - trim_set names the passive set; every search runs on the run's own passives.
     - rc rows, crossing runs
     - rc rows yes; crossing runs in the crossing table
   * - R9
     - RC drift over temperature is +2.05% at 125 C once rppd's tc2 is counted, not +1.7%.
     - minor
     - Budget corrected.
     - rc_trim_temp
     - yes, every corner
   * - R10
     - At 0.55 V input common mode the OTA1 input sits near 0.578 V and leaves 0.13 V for the tail at slow_cold.
     - minor
     - Headroom budget states 0.13 V.
     - dctransfer at slow_cold with 0.55 V common mode, outside CI
     - yes, in the crossing table
   * - R11
     - Each 0.1% of clock duty error is a 0.2% DAC gain error, and the clock port had no tolerance.
     - minor
     - Port table and datasheet state it.
     - datasheet
     - yes, README port table
   * - R12
     - References that rise before vdd forward-bias the PMOS switch junctions at power-up.
     - minor
     - startup ramps vdd and the references together.
     - startup
     - yes, every corner
   * - S1
     - A hold race from the SR latch into the first flip-flop makes the taps d0, d0, d1, d2. The DC gain and the bitstream mean are unchanged, so no row that reads only the mean sees it, while the NTF and the jitter averaging are lost.
     - serious
     - Every dctransfer run compares d1, d2 and d3 with the previous cycle's d0, d1 and d2 (row tap_order), and the dac_taps bench prints the first flip-flop's hold margin at every corner (row ff1_hold_margin).
     - tap_order, tap_order_mismatch, ff1_hold_margin
     - yes, every corner, input and mismatch sample
   * - S2
     - The OTA1 rows are to be judged extracted, but the plan draws only the DAC core, so an OTA with 56 degrees in its schematic passes although wiring at its internal nodes could take it below 55.
     - serious
     - OTA1 gets a layout of its own and ota1_loop runs on its extracted netlist in a configuration of kind analog, with DRC and LVS.
     - ota1_loop on the extracted OTA1
     - yes; OTA1 is drawn, DRC and LVS clean, and every bench simulates its extracted netlist
   * - S3
     - The noise bench covered integrator 1 only. Integrator 1 has a gain of only 1.7 at the band edge, so r12, the compensation DAC and OTA2 add noise that the row would miss when C2 is small.
     - serious
     - C2 of 8 pF, so r12 is 9.5 kohm, and the noise bench runs .noise from the input to x2 through both integrators and refers it to the input.
     - noise row
     - yes, every corner
   * - F1
     - The DAC switch cell put a data switch and a phase switch in series, so up to eight inner nodes of about 60 fF had no DC path. Every whole-circuit operating point came from the transient fallback, inner nodes settled above vrefp, and one transient in four to eight stopped at a clock edge with trouble at vrefp.
     - blocker
     - Each side of the cell is an inverter between vrefp and vrefn followed by a transmission gate on one enable shared by all cells. The comparator's latch is cleared in reset, and the benches start the solver from the reset state (nodesets). The stops that remained came from the bench's pulse clock, which at some rising edges lost the breakpoint at the end of the rise, so one 200 ps step crossed the whole edge and Newton diverged; the whole-circuit benches now use a repeating pwl clock with the same edges.
     - rows operating_point, operating_point_modulator, operating_point_supply, dc_transfer, dc_transfer_mismatch and startup; make stress
     - yes, every corner; stress runs in the stress table
   * - F2
     - The whole circuit cost 388 MOS devices times about 470 Newton iterations a clock cycle, three times the plan's budget of 60,000, and CI took 52 to 76 minutes.
     - serious
     - Fewer devices (compensation resistors on the FIR switch nodes, one enable, flip-flops without clear or qb, PMOS-only reset switches, one-device keepers, one output inverter) and 200 ps bench clock edges. Looser solver settings halved the iterations but lost a flip-flop's bit in one run, so the benches keep gear at reltol 1e-3 and a 2 ns ceiling.
     - cost figures in the README
     - yes; the budget is still missed, see the design notes
   * - F3
     - The SNDR post script counted noise only from bin 9 to bin 21 of the 21 in-band bins and read the ideal loop about 2 dB high.
     - serious
     - One measurement for the loop design script and the benches, over the whole band, with the bins under the signal and at DC restored from their neighbours; the signal sits at bin 11.
     - tests/test_spectrum.py with second-order shaped noise; function_tt
     - yes
   * - F4
     - A 256-cycle mean moves in steps of 0.78% FS and the change of x1 over the window adds about 1% FS, so offsets cannot be read from the rows.
     - minor
     - The dctransfer post script prints an offset corrected by the change of x1 and by the FIR's tail at both ends of the window.
     - tests/test_bitstream.py; offsets in the README
     - yes
   * - F5
     - tap_order sampled the taps before the DAC pulse only, so a tap that changed inside the pulse passed.
     - minor
     - Each tap is sampled a quarter and three quarters of a period after the rising edge.
     - tests/test_bitstream.py; tap_order
     - yes
   * - F6
     - The common-mode loop bench drove the sense node through 1 F, so the sense gate's load was missing and a sense resistor tied to one output moved no row.
     - serious
     - The loops are cut at the gate of the sense transistor with Tian's injections on bench copies of the OTAs. The cut showed 31 to 34 degrees in OTA2 and 45 degrees in OTA1, both mended with 16 um sense capacitors. The output common-mode shift under a 0.5 V differential swing is a row of its own.
     - cmfb1_phase_margin, cmfb2_phase_margin, cmfb1_cm_shift, cmfb2_cm_shift; planted fault cmfb_sense_one_side
     - yes, every corner
   * - F7
     - Rows tap_order, x1_peak, x2_peak and operating_point said "every dc transfer run" but read only the three runs at the deck's default input of 0 FS, where x2 peaks at 0.22 V; the runs at 0.8 FS, which peak at 0.68 V, and the mismatch runs were printed but judged by no row.
     - serious
     - The four rows read every input from -0.8 to 0.8 FS at every corner, and twins tap_order_mismatch, x1_peak_mismatch, x2_peak_mismatch and operating_point_mismatch read the mismatch runs of dc_transfer_mismatch. The three default-input runs, copies of the 0 FS runs, are no longer made.
     - tap_order, x1_peak, x2_peak, operating_point and their mismatch twins
     - yes, every corner, input and mismatch sample
   * - G1
     - A clean-clone CI run took 77 minutes and 347 CPU-minutes on 8 cores, and 122 minutes pinned to two cores, past the 120 minutes that CI allows, before the model, the agreement bench, the logic and the flow were added. The dc transfer runs alone took 251 CPU-minutes at about 490 Newton iterations a cycle.
     - blocker
     - Not fixed. The model bench (about 3 minutes a corner with its block simulations), the logic bench (under a minute) and the flow (about 3 minutes on 3 cores) were kept short, but the whole-circuit cost per cycle is unchanged, and sign-off starts the modulator run only after the dc transfer runs, whatever the order of the benches.
     - two-core rehearsal; simulation cost figures in the README
     - no; the cost is still about twice the budget, and the two-core rehearsal of commit 1ad7136 on this project's machine, at 1.4 to 2.3 s a cycle, was stopped after 144 minutes with the modulator and dc transfer runs done (open items simulation_cost and ci_time, design notes)
   * - G2
     - dc_transfer read 1.875% FS at slow_cold and -0.8 FS, because the RTZ pulse comes out 0.1 to 0.3 ns longer than half a period and the DAC is about 1.2% strong there. The mismatch rows run at tt, so a part at slow_cold with 1.5 sigma of offset misses 2%.
     - serious
     - The model carries each tap's pulse charge by polarity, measured on the switch cells and enable with the extracted core, and agrees with the transistors at slow_cold within 0.08% FS. The loop found with the OTA delays lowers the dc transfer error at slow_cold and -0.8 FS to 1.09% FS. A non-overlapping short driven by the enable brought the pulse within 34 ps of half a period at every corner, but raised the Newton iterations of a whole-circuit cycle by a fifth and was not merged (row rtz_pulse, open, design notes).
     - dc_transfer, model_agreement, rtz_pulse
     - partly; the slow_cold mismatch run outside CI was not made
   * - G3
     - The ideal loop on the coefficients of the circuit reaches 66.60 to 67.26 dB at 20 ps over the trimmed RC spread, and 0.1 to 0.2 dB of margin at two sigma over seeds and noise. One 2048-cycle transistor record at 64.8 dB sits at the 8th percentile of the ideal loop's records and cannot show a loss of a few tenths.
     - serious
     - The loop search was run again with the OTAs' measured delays, 32 uV of input noise and 8 seeds; the new coefficients give the model 66.6 to 66.9 dB at the three corners. Four transistor records at tt with different input phases (make sndr-tt) were set against the model.
     - sndr_model, jitter_penalty at every corner; make sndr-tt
     - yes; the model rows at every corner, and make sndr-tt on commit 1ad7136 (67.08 dB from four transistor records against 66.64 dB for the model over 16 seeds of the same records)
   * - G4
     - A whole-circuit run that once diverged to NaN about 0.4 ns after a rising edge completes when the DAC core's capacitors are scaled by 0.999, 1.001 or 1.002, so the stop is rare but any change of the circuit can bring it back.
     - serious
     - make stress reruns that case with the three scaled cores on the circuit that lands; a stop there is traced to its node.
     - make stress
     - no; the stress target holds the case but was not run on the present circuit
   * - G5
     - The whole-circuit benches put 1 Gohm from every node to ground, which can hide a node with no DC path.
     - minor
     - One short whole-circuit run at each corner without the shunts, outside CI.
     - make no-rshunt
     - yes; the runs at three corners on commit 9572643 solved by plain Newton once the deck guessed the bias mirrors, and showed a second DC solution that the shunts had hidden (design notes)
   * - G6
     - The README told the history of runs and commits where a reference document gives each figure with its source and run.
     - minor
     - The README and the datasheet give figures with their source and run; the history stays in the design notes.
     - README, datasheet
     - yes
   * - M1
     - After reset the taps hold bit 0, so at +0.8 FS the loop makes a run of 17 to 20 ones from about cycle 3, where the steady state shows 12 to 13. A threshold set from the steady state trips ovl about 20 cycles after every release.
     - blocker
     - RUN_LIMIT of 22 from the model's longest runs over release and steady state at plus and minus 0.8 FS and RC 0.936 to 1.064 (at most 21), with the counter cleared while int_rst is asserted.
     - logic bench (releases at plus and minus 0.8 FS, steady state from -0.8 to 0.8 FS)
     - yes, logic bench at RC 0.936, 1.0 and 1.064
   * - M2
     - An overload reset of 4 cycles is shorter than the common-mode excursion of about 400 ns of an integrator reset from deep saturation.
     - serious
     - int_rst after an overload is held for 16 cycles.
     - logic bench (overload hold); transistor recovery run from 1.0 FS back to 0.5 FS
     - yes; the recovery runs at three corners on commit 1ad7136, with the logic through d_cosim, released with both common modes within 1.2 mV of their reset values
   * - M3
     - The 0.6 dB SNDR margin came from one seed pair; over 12 pairs the worse-RC figure at 20 ps spans 66.18 to 66.92 dB and 32 uV of noise costs 0.13 to 0.20 dB.
     - serious
     - The model averages at least 8 seeds with 0.5 dB amplitude steps from -7 to -3 dBFS; the loop margin is counted again with noise and more seeds.
     - sndr_model; loop margin in the design notes
     - yes, at every corner
   * - M4
     - A CPU check on a loaded 8-core machine says nothing about a 2-core one, and the model's records were not counted.
     - serious
     - The check is a rehearsal pinned to two cores within 100 minutes; the model and the flow are timed apart.
     - two-core rehearsal
     - partly; the two-core rehearsal of commit 1ad7136 ran on this project's machine and was stopped after 144 minutes (design notes), and the model and the flow are timed apart in the README
   * - M5
     - The budget and verification tables gave the agreement bench 1024 cycles, 2,300 more whole-circuit cycles than the CPU count.
     - minor
     - The agreement bench runs 32 + 256 cycles and compares state-corrected means.
     - model_agreement
     - yes, every corner
   * - C1
     - At 1.08 V, 125 C and 0.65 V input common mode, OTA1's cascodes work in triode and its gain falls to 58.3 dB.
     - serious
     - Cascode bias diode on an rppd, wider second stage and loads.
     - ota1_loop crossing runs
     - yes, extracted OTA1
