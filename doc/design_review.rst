Design review
=============

The plan was reviewed before design by reviewers who saw only the specification and the plan, and a second reading added cases S1 to S3. Each case below was worked through by hand or with a behavioural loop. The last column says whether the covering test or run has been made on the circuit.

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
     - noise row at every corner, with each device's share
     - yes, every corner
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
     - yes, 8 samples at tt, 11 of 16 runs completed
   * - R5
     - At trimmed RC 0.96 the release from reset with full taps drives x1 to 0.70 V and x2 to 0.95 V differential, past what the outputs allow at 1.08 V.
     - serious
     - States scaled to 0.5 V differential (a1 = 0.11, a1 a2 = 0.06), DAC shorted and taps cleared during reset.
     - x1 and x2 peaks printed by dctransfer; startup
     - yes; x2 exceeds 0.5 V at 0.8 FS, see the design notes
   * - R6
     - The transistor rows need about 15,000 clock cycles; at 0.3 s a cycle that is 75 minutes of CPU with the 2048-cycle run as a serial tail.
     - serious
     - 0.5 s a cycle budget, every run in parallel, CPU per cycle measured and written in the README.
     - whole-circuit runs at tt and slow_cold
     - yes; 1.1 s a cycle alone and 1.4 to 1.9 s with eight runs at once, over the budget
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
     - rc rows yes; crossing runs no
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
     - no
   * - R11
     - Each 0.1% of clock duty error is a 0.2% DAC gain error, and the clock port had no tolerance.
     - minor
     - Port table and datasheet state it.
     - datasheet
     - README port table; no datasheet yet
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
     - tap_order, ff1_hold_margin
     - yes, every corner
   * - S2
     - The OTA1 rows are to be judged extracted, but the plan draws only the DAC core, so an OTA with 56 degrees in its schematic passes although wiring at its internal nodes could take it below 55.
     - serious
     - OTA1 gets a layout of its own and ota1_loop runs on its extracted netlist in a configuration of kind analog, with DRC and LVS.
     - ota1_loop on the extracted OTA1
     - no, OTA1 is not drawn
   * - S3
     - The noise bench covered integrator 1 only. Integrator 1 has a gain of only 1.7 at the band edge, so r12, the compensation DAC and OTA2 add noise that the row would miss when C2 is small.
     - serious
     - C2 of 8 pF, so r12 is 9.5 kohm, and the noise bench runs .noise from the input to x2 through both integrators and refers it to the input.
     - noise row
     - yes, every corner
