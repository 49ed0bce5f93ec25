# sibstream

sibstream is a hard macro for IHP SG13G2 sensor chips: a second-order, single-bit continuous-time delta-sigma modulator that converts a 250 kHz band at a 24 MHz clock (oversampling ratio 48). Its feedback into the first integrator is a 4-tap FIR return-to-zero resistive DAC, which spreads each clock edge's jitter over four decisions, and a compensation DAC on the same switch nodes feeds the second integrator to restore the loop response that the FIR delay takes away. It runs on sg13_lv devices from 1.08 to 1.32 V and from -40 to 125 C. Full scale is 1 V differential peak. The clock, the DAC references and the 10 uA bias current come from the chip. A small control logic, `sibstream_ctrl`, sequences the reset and flags overload, and a SystemVerilog real-number model carries the circuit's measured parameters into records too long for transistor simulation.

The datasheet is `doc/datasheet.rst`.

## Block diagram

```
             rin                       r12
inp, inn --/\/\--+--[ integ1 ]--+--/\/\--+--[ integ2 ]--+--[ comparator ]--+-- d0 --> bs
                 |   C1, trim1  |        |   C2, trim2  |   StrongARM, SR  |
                 +<----------- rg, cross-coupled -------+                  |
                 +<-- FIR RTZ DAC, taps d0 d1 d2 d3 <-- dff dff dff <------+
                        switch nodes --> compensation resistors --> integ2 input

rst_n, bs --> sibstream_ctrl --> latch, open while clk is low --> int_rst (integrators, taps, DAC shorts)
                            +--> buffer --> ovl
```

Every DAC pair drives current only while the clock is low and is shorted while the clock is high, so both edges of each pulse come from clock edges, and one enable serves all four switch cells. Each side of a switch cell is an inverter between vrefp and vrefn followed by a transmission gate, so no node of the cell is ever left without a DC path. The comparator decides on the rising edge, and the three tap flip-flops shift on the same edge. The compensation resistors hang on the FIR switch nodes with p and n exchanged, so the compensation DAC needs no switches of its own.

The input resistors and the FIR tap resistors are drawn as one common-centroid array of 74 rppd units of 3.2 kohm (4 um by 49.1 um), 5 in series for each input resistor and 8 for each tap and side, with dummies at both ends. OTA1 is drawn with its input pair and first-stage loads in common centroid. Both layouts come from short Magic scripts under `layout/`.

## Results

The table gives the worst value of each row at each corner from the CI rehearsal of commit be550ff on a clean clone, before the control logic ran in the whole-circuit benches. A clean-clone `.ci/run` of commit b888341 (CI=true, an empty HOME, 8 cores) ended with SIGNOFF FAIL after 88 minutes, because its start-up run at slow_cold stopped with "timestep too small" (open items startup and ovl_startup, design notes); its dc transfer runs give the offsets of the datasheet, and every other row printed the values listed in the open items or met its limit. Transistor rows run on the schematic leaf cells with the kit's junction areas and estimated wire loads, on the extracted netlists of the drawn OTA1 and DAC core wherever a bench instantiates them, and, from commit b888341 on, with the control logic through d_cosim in every whole-circuit bench. Model rows come from the real-number model, whose parameters the same bench measures at the same corner on those netlists (model bench: integrators, switch cells with the extracted core, comparator and .noise). Mismatch rows run 8 samples at tt, and supply_current, function_tt and the logic and flow rows run at tt alone. The drawn cells passed their own configurations in the run of commit b888341 (`signoff/dac_core.toml` and `signoff/ota1.toml`: SIGNOFF PASS, DRC and LVS clean, and the planted layout fault of the DAC core caught).

The model agrees with the transistors on the state-corrected bitstream mean at -0.8 FS within 0.27% FS at every corner (agreement bench of the run of commit b888341), and carries the DAC's pulse charge. The DAC is about 1.5% stronger at slow_cold than at tt, because the return-to-zero pulse comes out 0.39 ns longer than half a period there (row rtz_pulse, open). Four transistor records of the modulator at tt with the sine at four phases read 67.1 dB from their summed powers, and the model 66.6 dB over 16 seeds of the same records (`make sndr-tt` on commit 1ad7136, schematic leaves with the extracted OTA1 and DAC core, the logic through d_cosim). Every open item is listed in `signoff/pending`.

A clean-clone `.ci/run` of commit 69e92f4 (CI=true, an empty HOME, 8 cores), which widened OTA1's second stage and loads and moved its cascode bias diode onto an rppd, ended with SIGNOFF OPEN after 27 minutes: both drawn cells SIGNOFF PASS, 40 of 41 spec items met, and rtz_pulse the only open row. In that run the extracted OTA1 read at least 69.4 dB of gain and 57.9 degrees of phase margin in its integrator loop (fast_hot), and on the schematic leaves with the extracted OTA1 and DAC core the start-up run completed at every corner and the worst dc transfer error was 1.09% FS (slow_cold). The table below still holds the values of the earlier rehearsal.

<!-- generated by tools/results_table.py from the values of the CI rehearsal of commit be550ff (the rows it had judged when this table was written); do not edit -->

| row | limit | tt | slow_cold | fast_hot | source |
|---|---|---|---|---|---|
| sndr_model | at least 66 dB | 66.64 | 66.62 | 66.88 | model |
| jitter_penalty | at most 3 dB | 1.181 | 1.534 | 1.07 | model |
| sndr_model_stretch (stretch) | at least 70 dB | 66.64 | 66.62 | 66.88 | model |
| jitter_penalty_30ps (stretch) | at most 3 dB | 2.205 | 2.61 | 2.456 | model |
| model_agreement | at most 1 % FS | 0.2139 | 0.08236 | 0.2952 | model and transistors |
| dc_transfer | at most 2 % FS | 0.625 | 1.094 | 0.625 | schematic, extracted |
| dc_transfer_mismatch | at most 2 % FS | 0.4688 |  |  | schematic, extracted |
| startup | at most 10 us | 1.511 | 1.548 | 1.509 | schematic, extracted |
| supply_current | at most 3 mA | 1.824 |  |  | schematic, extracted |
| ota1_gain | at least 60 dB | 75.26 | 77.21 | 65.35 | extracted OTA1 |
| ota1_phase_margin | at least 55 deg | 65.94 | 73.15 | 56.88 | extracted OTA1 |
| ota2_phase_margin | at least 55 deg | 68.74 | 74.3 | 62.81 | schematic |
| cmfb1_phase_margin | at least 45 deg | 59.42 | 61.86 | 57.8 | schematic |
| cmfb2_phase_margin | at least 45 deg | 55.41 | 57.63 | 56.77 | schematic |
| noise | at most 40 uV rms | 28.55 | 25.91 | 32.3 | schematic, extracted |
| rc_trim_27c | at most 5 % | 3.119 | 2.525 | 1.57 | schematic, extracted |
| rc_trim_temp | at most 10 % | 6.588 | 6.34 | 3.188 | schematic, extracted |
| logic_bench | at most 0 | 0 |  |  | RTL and synthesised netlist with the model |
| logic_reset | at most 0 | 0 |  |  | RTL and synthesised netlist with the model |
| flow_violations | at most 0 | 0 |  |  | routed netlist |
| flow_setup_slack | at least 0 ns | 31.9 |  |  | routed netlist |
| flow_hold_slack | at least 0 ns | 0.1151 |  |  | routed netlist |
| tap_order | at most 0 | 0 | 0 | 0 | schematic, extracted |
| tap_order_mismatch | at most 0 | 0 |  |  | schematic, extracted |
| ff1_hold_margin | at least 100 ps | 346 | 507 | 267.3 | schematic, extracted |
| tap_sign | at most 0 | 0 | 0 | 0 | schematic, extracted |
| cmfb1_cm_shift | at most 10 mV | 0.01284 | 0.005243 | 0.1165 | schematic |
| cmfb2_cm_shift | at most 10 mV | 0.01592 | 0.004575 | 0.191 | schematic |
| x1_range | at least 0.8 V | 1.045 | 0.8539 | 0.9932 | schematic, extracted |
| x2_range | at least 0.8 V | 1.031 | 0.8466 | 0.9365 | schematic, extracted |
| x1_peak | at most 0.8 V | 0.448 | 0.49 | 0.4716 | schematic, extracted |
| x1_peak_mismatch | at most 0.8 V | 0.4556 |  |  | schematic, extracted |
| x2_peak | at most 0.8 V | 0.4776 | 0.5676 | 0.5525 | schematic, extracted |
| x2_peak_mismatch | at most 0.8 V | 0.5169 |  |  | schematic, extracted |
| operating_point | at most 2 | 0 | 0 | 0 | schematic, extracted |
| operating_point_mismatch | at most 2 | 0 |  |  | schematic, extracted |
| operating_point_supply | at most 2 | 0 |  |  | schematic, extracted |
| rtz_pulse | at most 50 ps | 32.2 | 390.7 | 21.81 | block runs, extracted core |

## Use

The flow needs ngspice, xschem, Magic, Netgen, KLayout, Verilator, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` and the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy, pytest, matplotlib and klayout (from PyPI, installed by `make deps` from `requirements.txt`), and `signoff`, the sign-off command that judges every row of the specification. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is on the list of open items in `signoff/pending`.

| command | what it does | time |
|---|---|---|
| `make test` | installs the Python packages, netlists the leaf cells, builds the logic's d_cosim image and runs the short tests of the loop design script, the model, the logic, the measurements, the layout helpers and the extraction | about 3 minutes |
| `make quick` | the model's spectrum at tt at -4 dBFS and 20 ps of jitter, from the committed parameters in `model/params_tt.txt`, into `build/model-spectrum/spectrum.png` | about 40 s |
| `make model` | the Verilator binary of the model that every model and agreement bench runs | about 30 s |
| `make layout` | the GDS of the DAC core and OTA1 from their Magic scripts, and their extracted netlists | under a minute |
| `make logic`, `make flow` | the logic bench (self-checking bench around the model and the reset test) and the OpenROAD flow of `sibstream_ctrl` | under a minute, and about 3 minutes on 3 cores |
| `make model-records` | the model bench at the three corners, then DC transfer from -1 to 1 FS, SNDR against amplitude and against jitter from 0 to 40 ps, into `doc/` | about 8 minutes on 8 cores |
| `make model-params` | the model bench at tt, which rewrites `model/params_tt.txt` | about 3 minutes |
| `make modulator` | the whole modulator at tt with a -6 dBFS sine over 2048 cycles, its SNDR and `build/spectrum.png` | about an hour |
| `make sndr-tt` | four such transistor records with the sine at four phases side by side, their SNDR from the summed powers, and the model's figure for the same records | about an hour on 4 cores |
| `make recovery` | the whole circuit with the logic through d_cosim, 1.0 FS until ovl and then 0.5 FS, at the three corners | about 15 minutes on 3 cores |
| `make no-rshunt` | the whole circuit at 0.4 FS without the 1 Gohm node shunts, 96 cycles at each corner, to show that every node has a DC path | about 4 minutes on 3 cores |
| `make trim` | the 27 C trim search for each passive set, which rewrites `spice/trim.spice` | about 5 minutes |
| `make stress` | twenty whole-circuit dc transfer runs at tt and slow_cold, eight with mismatch, and the fast_hot case at -0.8 FS with the DAC core's capacitors scaled by 0.999, 1.001 and 1.002, into `doc/stress_table.rst` | about 40 minutes on 8 cores |
| `make crossings` | each block's shortest bench and a dc transfer run at the crossings of the specification's ranges, into `doc/crossings_table.rst` | about 20 minutes on 8 cores |
| `python3 design/loop.py` | the loop design search with the OTAs' delays and the input noise; it rewrites `spice/loop.spice` only for a better loop, and `--check` evaluates the present one | about 25 minutes on 3 cores |
| `signoff run signoff/sibstream.toml` | every bench at every corner, judged against the locked limits; `signoff/dac_core.toml` and `signoff/ota1.toml` sign off the drawn cells | see below |

`.ci/run` installs what it uses, runs `make test` and then `signoff run` on each configuration in `signoff/`.

## Simulation cost

The cost of a whole-circuit run is counted as MOS devices times Newton iterations a clock cycle, which does not depend on the machine; the plan's budget is 60,000. The modulator has 257 MOS devices, 74 rppd units in the DAC core and 2 fF to 2 pF of extracted wiring in the drawn cells, and the top cell adds the logic's d_cosim device and 24 MOS devices in the kit latch and buffer at its outputs. The benches integrate with gear at reltol 1e-3 and a 2 ns step ceiling, and every deck with the logic sets xtrtol to 7, because ngspice lowers trtol to 1 for a circuit that holds an XSPICE device. The dc transfer runs of the two-core rehearsal of commit 1ad7136 (304 cycles, schematic leaves with the extracted OTA1 and DAC core) took 418 to 523 Newton iterations a cycle at tt (118,000 to 147,000 device iterations) and 461 to 551 at slow_cold (130,000 to 155,000), about twice the budget, and 1.4 to 2.0 s a cycle on this project's 8-core machine with other simulations on the remaining cores. A profile of the time steps places the cost on the clock edges and on tap 0's data edge (design notes).

A clean-clone `.ci/run` of commit b888341 with CI=true and an empty HOME took 88 minutes on this project's 8-core machine, with a two-core rehearsal of commit 1ad7136 beside it for its first 62 minutes; the 2,113-cycle modulator run, started first, was the tail. That rehearsal, pinned to two cores, had finished make test, both drawn-cell configurations, the 2,113-cycle modulator run (3,525 s) and the 31 dc transfer runs after 144 minutes, when it was stopped. On this machine a whole-circuit cycle takes 1.4 to 2.3 s, where the plan's measurement of commit d268610, 82 minutes pinned to two cores, rests on about 0.68 s, so neither the 30-minute aim on 8 cores nor the 100 minutes on two cores is shown for the present tree (open item ci_time).

## Files

| folder | content |
|---|---|
| `xschem/` | leaf cells: OTAs, bias, switches, comparator, flip-flop, clock buffer, DAC switch cell and enable, DAC core |
| `spice/` | the levels above the leaves: integrators, FIR and compensation DACs, the modulator, the top cell with the control logic, and the generated component values and trim codes |
| `layout/` | Magic scripts of the drawn cells, the EXTBlock step, the extraction that merges their fingers for simulation, and the layout plot |
| `rtl/` | `sibstream_ctrl`, the reset sequencer and overload detector, and the wrapper and build script of its d_cosim image |
| `model/` | the real-number model, its record bench and the committed tt parameters |
| `flow/` | the OpenROAD flow script of `sibstream_ctrl` |
| `benches/` | ngspice decks of every bench, the parameter decks of the model bench, the logic benches, and the reset state that starts the whole-circuit solver |
| `design/` | the loop design script and its tests |
| `tools/` | the bench commands, bitstream and spectrum measurements, the block parameters, the model runner, the trim search, sweep and results tables and plots |
| `signoff/` | the configurations, the locked limits and the open items |
| `sweeps/` | configurations of runs outside CI |
| `doc/` | datasheet, design review table, design notes, sweep tables and plots |
