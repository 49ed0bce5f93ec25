Design review
=============

The plan was reviewed before design by reviewers who saw only the specification and the plan, and a second reading added cases S1 to S3. Each of those cases was worked through by hand or with a behavioural loop. Cases F1 to F6 come from a review of the first transistor-level cut, read from its netlists and from the logs of a full sign-off run. Case F7 comes from the sign-off report of a CI run of the converging circuit (commit 77143fb). The last column says whether the covering test or run has been made on the circuit.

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
     - design script only; the model rows wait for the model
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
     - no, sibstream_ctrl is not built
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
