sibstream datasheet
===================

sibstream is a second-order, single-bit continuous-time delta-sigma modulator for IHP SG13G2 (sg13_lv devices only). It samples at 24 MHz and converts a 250 kHz band, an oversampling ratio of 48. Its feedback into the first integrator is a 4-tap FIR return-to-zero resistive DAC, so that the jitter of each clock edge is spread over four decisions, and a compensation DAC from the same taps into the second integrator restores the loop response that the FIR delay erodes. A resonator resistor from the second integrator back to the first places the noise transfer zeros in the band. Full scale is 1 V differential peak. The technique follows Assom et al., "A 4th-order continuous-time delta-sigma modulator with improved clock jitter immunity using RTZ FIR DAC" (ICECS 2018), sections II.B and III, applied to a second-order loop.

Function
--------

The comparator (StrongARM with an SR latch) decides at the rising clock edge. Tap d0 is the latch output and d1 to d3 are static flip-flops clocked on the same edge, so every tap changes while the clock is high. Each DAC pair drives current only while the clock is low and is shorted while it is high, so both edges of every pulse come from clock edges and the excess loop delay of d0 is half a period. Both integrators are active-RC on two-stage Miller-compensated fully differential OTAs with resistive common-mode feedback. Each integrator has a 3-bit capacitor trim. ``sibstream_ctrl`` synchronises the reset, holds the integrators and taps cleared for 8 cycles after release, and flags overload.

.. code-block:: text

                 rin                       r12
    inp, inn --/\/\--+--[ integ1 ]--+--/\/\--+--[ integ2 ]--+--[ comparator ]--+-- d0 --> bs
                     |   C1, trim1  |        |   C2, trim2  |   StrongARM, SR  |
                     +<----------- rg, cross-coupled -------+                  |
                     +<-- FIR RTZ DAC, taps d0 d1 d2 d3 <-- dff dff dff <------+
                            switch nodes --> compensation resistors --> integ2 input

    rst_n, bs --> sibstream_ctrl --> int_rst (integrators, taps, DAC shorts), ovl

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
     - one supply
   * - inp, inn
     - input
     - common mode 0.6 V (0.55 to 0.65 V), 1 V differential peak full scale
     - signal, about 16 kohm a side to a virtual ground
   * - vrefp, vrefn
     - input
     - 1.0 V and 0.2 V, ramped with vdd
     - DAC references; their mean sets the loop common mode
   * - ibias
     - input
     - 10 uA into the pin
     - bias current
   * - clk
     - input
     - CMOS, 24 MHz, 50% duty
     - sampling clock
   * - rst_n
     - input
     - CMOS, active low, asynchronous
     - reset; the integrators and taps are released on the falling clock edge after the 8th rising edge that follows its synchronised rise
   * - trim1_0..2, trim2_0..2
     - input
     - static CMOS
     - capacitor trim codes of the two integrators
   * - bs
     - output
     - CMOS
     - bitstream, 1 is positive, valid 3 ns after the rising clock edge
   * - ovl
     - output
     - CMOS
     - overload seen since the last reset, sticky until rst_n falls

The ovl output and the synchronised reset come from ``sibstream_ctrl``. The top cell ``sibstream_ovl`` in ``spice/sibstream_ovl.spice`` carries them, and every whole-circuit bench runs it, with the logic through d_cosim as its synthesised gate netlist. The logic moves int_rst on a rising clock edge, while the comparator evaluates. A kit latch at transistor level (sg13g2_dllrq_1), transparent while the clock is low, passes the release to the analog reset on the following falling edge, so the comparator makes its first decision on the next rising edge. Its reset input passes an assertion at once. A kit buffer (sg13g2_buf_1) drives ovl. The analog reset is therefore released 9.5 clock periods after the first rising edge that sees rst_n high.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - supply
     - 1.08 to 1.32 V
   * - junction temperature
     - -40 to 125 C
   * - clock
     - 24 MHz, 50% duty; each 0.1% of duty error is a 0.2% DAC gain error
   * - clock jitter
     - 20 ps rms for the SNDR row; 30 ps rms is a stretch figure
   * - references
     - vrefp 1.0 V and vrefn 0.2 V, each through at most 10 ohm with 100 pF of decoupling, ramped together with vdd so that no switch junction is forward-biased at power-up
   * - power-up
     - supply, references and input ramped together over 1 us with the clock running, and rst_n held low until 0.5 us after the ramp, as in the start-up run
   * - bias
     - 10 uA into ibias
   * - input
     - source impedance up to 50 ohm a side; the input resistors are part of the first integrator

The integrators' common modes settle while the reset is held. With a faster ramp or a shorter reset they can still sit near a rail when the reset is released, so the first release can set ovl and restart the loop through an overload reset.

Results
-------

The corners are tt (1.2 V, 27 C, typical transistors and passives), slow_cold (ss, 1.08 V, -40 C, wcs resistors and capacitors) and fast_hot (ff, 1.32 V, 125 C, bcs resistors and capacitors). Each integrator's trim code is the one that the 27 C search picks for the corner's passives, as production test would. The table below gives the worst value of each row at each corner in the CI rehearsal of commit be550ff on a clean clone, before the control logic ran in the whole-circuit benches; the CI run of commit b888341 stopped at its start-up run at slow_cold (open items). Mismatch rows run 8 samples at tt, and supply_current, function_tt and the logic and flow rows run at tt alone.

.. include:: results_table.rst

The source column says where each figure comes from: the schematic leaf cells with the kit's junction areas and estimated wire loads, the extracted netlists of the drawn OTA1 and DAC core wherever a bench instantiates them, or the model, whose parameters come from block simulations of the same run at the same corner. signoff labels the model rows "model or script". The noise row is an estimate from .noise, since ngspice has no periodic noise analysis and its devices are silent in transient.

OTA1 keeps its gain over the input common-mode range at the low-supply hot crossings too. In its integrator loop at 1.08 V and 125 C (extracted OTA1, ota1_loop runs of commit 69e92f4 with tt and typical passives, ss with wcs passives and ff with typical or bcs passives, at 0.55, 0.60 and 0.65 V of input common mode) it reads at least 67.0 dB of DC gain and 58.1 degrees of phase margin. ``make crossings`` keeps these cases.

The model (``model/sibstream.sv``, run in Verilator) advances both integrator states exactly between clock edges, with the resonator, each OTA's finite-gain leak and unity-gain delay, each edge's own Gaussian time error, each tap's measured charge for +1 and -1, the comparator's offset and hysteresis, and the input-referred noise from .noise. Its parameters at each corner come from block simulations in the same bench: each integrator with its OTA and the corner's trim code (ramp slope, DC gain, unity-gain delay), the switch cells and enable with the extracted DAC core (charge of every tap and polarity), the comparator with its load, and .noise through both integrators. A negative hysteresis means that the comparator favours a change of its decision. The SNDR rows average the powers of 8 seeds of 65,536 cycles at each amplitude from -12 to -1 dBFS, in 0.5 dB steps from -7 to -3 dBFS.

.. list-table::
   :header-rows: 1

   * - Model figure
     - tt
     - slow_cold
     - fast_hot
   * - peak SNDR at 0 ps
     - 67.82 dB
     - 68.16 dB
     - 67.95 dB
   * - peak SNDR at 20 ps
     - 66.64 dB at -5 dBFS
     - 66.62 dB at -4.5 dBFS
     - 66.88 dB at -4.5 dBFS
   * - peak SNDR at 30 ps
     - 65.61 dB
     - 65.55 dB
     - 65.49 dB
   * - OTA1 and OTA2 unity-gain delay
     - 1.36 and 2.10 ns
     - 1.18 and 2.00 ns
     - 1.69 and 2.57 ns
   * - sum of the FIR tap weights, +1 and -1 (ideal 1)
     - 0.9912, 0.9911
     - 1.0055, 1.0069
     - 0.9887, 0.9887
   * - comparator offset and hysteresis at x2
     - -0.05 mV, -1.17 mV
     - 0.01 mV, -0.78 mV
     - -0.23 mV, -0.88 mV
   * - input-referred white noise density equivalent to the in-band .noise result
     - 58.0 nV/sqrt(Hz)
     - 52.6 nV/sqrt(Hz)
     - 65.6 nV/sqrt(Hz)

The 70 dB stretch SNDR lies beyond the jitter ceiling of a second-order loop at an oversampling ratio of 48 and is not met; the stretch jitter penalty at 30 ps is met at every corner.

Offsets before trim
-------------------

The table gives the bitstream mean over 256 cycles less the input, corrected by the change of x1 over the window and by the FIR tail at its ends, from the dc transfer runs of the CI run of commit b888341 (schematic leaves with the extracted OTA1 and DAC core, the logic through d_cosim). At 0 FS it is the offset; at the other inputs it also holds the gain error, which at slow_cold comes from the long RTZ pulse. For a mismatch sample the mean of its two values is its offset.

.. list-table::
   :header-rows: 1

   * - Run
     - at -0.8 FS
     - at -0.4 FS
     - at 0 FS
     - at 0.4 FS
     - at 0.8 FS
   * - tt
     - -0.060% FS
     - -0.107% FS
     - -0.017% FS
     - 0.073% FS
     - -0.003% FS
   * - slow_cold
     - 1.049% FS
     - 0.510% FS
     - 0.087% FS
     - -0.363% FS
     - -0.906% FS
   * - fast_hot
     - -0.148% FS
     - -0.118% FS
     - 0.001% FS
     - 0.145% FS
     - 0.124% FS
   * - tt, sample 1
     - -0.213% FS
     -
     -
     -
     - -0.159% FS
   * - tt, sample 2
     - 0.004% FS
     -
     -
     -
     - 0.047% FS
   * - tt, sample 3
     - 0.024% FS
     -
     -
     -
     - -0.008% FS
   * - tt, sample 4
     - 0.113% FS
     -
     -
     -
     - 0.219% FS
   * - tt, sample 5
     - 0.082% FS
     -
     -
     -
     - 0.278% FS
   * - tt, sample 6
     - -0.047% FS
     -
     -
     -
     - 0.115% FS
   * - tt, sample 7
     - 0.041% FS
     -
     -
     -
     - 0.146% FS
   * - tt, sample 8
     - -0.011% FS
     -
     -
     -
     - -0.007% FS

Trim
----

Each integrator's capacitor is C0 (0.80 + 0.065 code) for code 0 to 7, an RC spread of 0.81 to 1.21 of nominal in steps of 6.5%. The code is chosen once at 27 C by ramping each integrator with a DC input and picking the code whose time constant lies closest to nominal (380 ns for the first integrator, 76 ns for the second). ``make trim`` runs this search for each passive set and writes ``spice/trim.spice``. The codes are 4 and 4 for typical passives, 1 and 1 for wcs and 7 and 7 for bcs. With the chosen code the time constant stays within 5% of nominal at 27 C and within 10% from -40 to 125 C (rows rc_trim_27c and rc_trim_temp). Trim corrects only the RC product; offsets are not trimmed.

Reset and overload
------------------

While int_rst is asserted the integrator capacitors are shorted, every DAC pair is shorted and the tap flip-flops empty, so the loop starts from zero state. After release the taps hold bit 0, which the DAC drives as -1 feedback until real decisions shift in. sibstream_ctrl asserts int_rst as soon as rst_n falls and releases it 8 clock cycles after the two-flop synchronised rise, and the top's reset latch passes the release to the loop on the falling clock edge after. It counts equal consecutive bits after release. A run of more than 22 equal bits sets ovl, which stays high until rst_n falls, and asserts int_rst for 16 cycles, which covers the common-mode excursion of about 400 ns of an integrator reset from deep saturation. The loop then restarts as after a reset.

After a power-up as given under Operating conditions, with the integrators settled in reset, the limit of 22 lies above the longest run that the model makes after a release and in steady state at plus and minus 0.8 FS over trimmed RC from 0.936 to 1.064 (at most 21, at +0.8 FS and RC 0.936, 20 ps of jitter, three seeds, ideal loop parameters), and four bits above the longest run of the transistor dc transfer runs (18). The model's DC sweep from -1 to 1 FS in 0.01 FS steps with the corner parameters of the rehearsal of commit be550ff (make model-records, 4096 cycles a point at 20 ps) reaches a run over the limit from 0.84 to 0.85 FS and from -0.89 to -0.91 FS, and its bitstream mean rises monotonically up to there at every corner, within 1.0% FS of the input from -0.8 to 0.8 FS. Some records at 0.9 FS and at a -1 dBFS sine do not trip.

In the recovery runs (make recovery on commit 1ad7136: 1.0 FS until ovl, then 0.5 FS, schematic leaves with the extracted OTA1 and DAC core, the logic through d_cosim and the reset latch at transistor level), ovl asserted at cycle 33 after rst_n rose at every corner, the overload reset lasted 16.5 cycles from the logic's edge to the latch's release, and the loop recovered with no further overload. At the release after the overload both common modes were within 1.2 mV of their values in reset. The first integrator's common mode swings by 15 to 23 mV and stays within 1 mV of its final reset value after 3 cycles. The second integrator's swings by 188 mV (slow_cold), 224 mV (tt) and 266 mV (fast_hot) and stays within 1 mV after 6, 8 and 10 of the 16 cycles. The 256-cycle bitstream mean after recovery reads the 0.5 FS input within 0.78% FS, one step of such a mean.

=========  =========  ================  ===================  ===================  ======================
corner     ovl cycle  reset (cycles)    cm1 at release (mV)  cm2 at release (mV)  cm2 settled (cycles)
=========  =========  ================  ===================  ===================  ======================
tt         33         16.5              -0.07                -0.003               8
slow_cold  33         16.5              -1.13                -0.21                6
fast_hot   33         16.5              -0.06                -0.09                10
=========  =========  ================  ===================  ===================  ======================

Clock and references
--------------------

The RTZ pulse lasts from the falling clock edge to the next rising edge, so the clock's duty cycle sets the DAC gain directly. The reference inputs carry the DAC current in pulses of up to about 0.1 mA at the clock rate; each needs 100 pF of decoupling close to the macro and a source impedance of 10 ohm or less, and the references must ramp with vdd.

Curves
------

.. figure:: model_sndr_amplitude.png

   SNDR against input amplitude at 20 ps rms clock jitter, model, parameters from the block simulations of each corner (``make model-records``, parameter files of the model bench runs of the CI rehearsal of commit be550ff).

.. figure:: model_sndr_jitter.png

   Peak SNDR (over -7 to -3 dBFS) against rms clock jitter, model, same runs.

.. figure:: model_dc_transfer.png

   Bitstream mean against DC input, model over 4096 cycles at 20 ps of jitter, drawn up to the input at which the model's longest run of equal bits exceeds the overload limit, with the raw 256-cycle means of the transistor dc transfer runs, which move in steps of 0.78% FS (dc transfer runs of the same rehearsal, schematic leaves with the extracted OTA1 and DAC core).

.. figure:: spectrum_tt.png

   Spectrum of the transistor bitstream of the modulator bench at tt, -6 dBFS, 2048 cycles, input phase 0 degrees (one of the four records of make sndr-tt on commit 1ad7136, schematic leaves with the extracted OTA1 and DAC core, the logic through d_cosim). The four records read 65.5, 70.1, 66.5 and 67.5 dB at input phases 0, 90, 180 and 270 degrees and 67.1 dB from their summed powers, against 66.6 dB for the model over 16 seeds of the same records with its measured noise.

.. figure:: noise_density.png

   Input-referred noise density from .noise through both integrators, at each corner (the model bench's noise runs of parameter files of the model bench runs of the CI rehearsal of commit be550ff).

.. figure:: dac_core_layout.png

   DAC core, common-centroid array of rppd units with the input resistors (Magic script ``layout/dac_core.tcl``).

.. figure:: ota1_layout.png

   OTA1 (Magic script ``layout/ota1.tcl``).

Control logic
-------------

``sibstream_ctrl`` synthesises to 64 cells of the kit's standard-cell library, 16 of them flip-flops (1214 um^2 with typical Liberty). The stock OpenROAD flow for ihp-sg13g2 (``make flow``, with slow and fast Liberty corners and a 5% derate) places and routes it with 115 cells on a die of about 101 um square. It reports no routing, antenna, slew, capacitance or fanout violation and no KLayout geometric violation; the global density and coverage rules of the KLayout deck are left to the chip, whose fill covers the macro. Setup slack is 31.9 ns at the slow corner, hold slack 0.12 ns at the fast corner (flow bench run of the logic's first build, not the CI rehearsal). The self-checking bench around the model counts 0 failures and the reset test 0 unknown outputs on the RTL and on the synthesised netlist.

Open items
----------

Every item that is not met or not built is listed in ``signoff/pending`` and printed by CI. At this release they are: the RTZ pulse at slow_cold (row rtz_pulse, met by a non-overlapping short that was not merged because it raised the simulation cost by a fifth); the simulation cost per cycle and the CI time; the second integrator's linear range at the crossings of 1.08 V and 125 C; and the rerun of the stress case that once stopped, which has not been made on the circuit with the logic in the decks.
