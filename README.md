# sibstream

sibstream is a hard macro for IHP SG13G2 sensor chips: a second-order, single-bit continuous-time delta-sigma modulator that converts a 250 kHz band at a 24 MHz clock (oversampling ratio 48). Its feedback into the first integrator is a 4-tap FIR return-to-zero resistive DAC, which spreads each clock edge's jitter over four decisions, and a compensation DAC on the same switch nodes feeds the second integrator to restore the loop response that the FIR delay takes away. It runs on sg13_lv devices from 1.08 to 1.32 V and from -40 to 125 C. Full scale is 1 V differential peak. The clock, the DAC references and the 10 uA bias current come from the chip.

## Block diagram

```
             rin                       r12
inp, inn --/\/\--+--[ integ1 ]--+--/\/\--+--[ integ2 ]--+--[ comparator ]--+-- d0 --> bs
                 |   C1, trim1  |        |   C2, trim2  |   StrongARM, SR  |
                 +<----------- rg, cross-coupled -------+                  |
                 +<-- FIR RTZ DAC, taps d0 d1 d2 d3 <-- dff dff dff <------+
                        switch nodes --> compensation resistors --> integ2 input
```

Every DAC pair drives current only while the clock is low and is shorted while the clock is high, so both edges of each pulse come from clock edges, and one enable serves all four switch cells. Each side of a switch cell is an inverter between vrefp and vrefn followed by a transmission gate, so no node of the cell is ever left without a DC path. The comparator decides on the rising edge, and the three tap flip-flops shift on the same edge. The compensation resistors hang on the FIR switch nodes with p and n exchanged, so the compensation DAC needs no switches of its own.

The input resistors and the FIR tap resistors are drawn as one common-centroid array of 74 rppd units of 3.2 kohm (4 um by 49.1 um), 5 in series for each input resistor and 8 for each tap and side, with dummies at both ends. OTA1 is drawn with its input pair and first-stage loads in common centroid. Both layouts come from short Magic scripts under `layout/`.

![DAC core layout](doc/dac_core_layout.png)

![OTA1 layout](doc/ota1_layout.png)

## Ports

| port | direction | level | function |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | one supply |
| inp, inn | input | common mode 0.6 V, 1 V differential peak full scale | signal, about 16 kohm a side |
| vrefp, vrefn | input | 1.0 V and 0.2 V, ramped with vdd | DAC references; their mean sets the loop common mode |
| ibias | input | 10 uA into the pin | bias current |
| clk | input | CMOS, 24 MHz, 50% duty | sampling clock; each 0.1% of duty error is a 0.2% gain error |
| rst_n | input | CMOS, active low, at least 3 clock cycles with the clock running | clears the integrators and the comparator's latch and shorts every DAC pair; the tap flip-flops empty during the first three clock edges of reset |
| trim1_0..2, trim2_0..2 | input | static CMOS | capacitor trim codes of the two integrators |
| bs | output | CMOS | bitstream, 1 is positive, valid 3 ns after the rising edge |
## Results

Figures from the CI rehearsal of commit 43d29fb on a clean clone (`signoff run signoff/sibstream.toml` in `.ci/run` on 8 cores, beside the stress and crossing runs). Every transistor row runs on the schematic leaf cells with the kit's junction areas and estimated wire loads, and on the extracted netlists of the drawn OTA1 and DAC core wherever a bench instantiates them; the common-mode loop margins are measured on bench copies of the OTA schematics that break the loop at the sense gate. No figure comes from the real-number model, which is not built. The value is the worst over the corners and points that the row covers.

| row | figure | limit | value | corner | source |
|---|---|---|---|---|---|
| dc_transfer | bitstream mean over 256 cycles against the input, -0.8 to 0.8 FS | at most 2% FS | 1.875% FS over 13 of 15 runs; 2 stopped | slow_cold at -0.8 FS | schematic, extracted OTA1 and core |
| dc_transfer_mismatch | the same, 8 mismatch samples at -0.8 and 0.8 FS | at most 2% FS | 0.469% FS over 14 of 16 samples; 2 stopped | tt | schematic, extracted OTA1 and core |
| startup | supply ramp to settled common modes and a tracking bitstream | at most 10 us | 1.85 us; the tt run stopped | slow_cold | schematic, extracted OTA1 and core |
| supply_current | mean supply current while converting, 1.2 V | at most 3 mA | 1.82 mA | tt | schematic, extracted OTA1 and core |
| ota1_gain | OTA1 DC gain in its integrator loop | at least 60 dB | 65.4 dB | fast_hot | extracted OTA1 |
| ota1_phase_margin | OTA1 phase margin in its integrator loop | at least 55 deg | 58.3 deg | fast_hot | extracted OTA1 |
| ota2_phase_margin | OTA2 phase margin in its integrator loop | at least 55 deg | 62.4 deg | fast_hot | schematic |
| cmfb1_phase_margin | OTA1 common-mode loop, cut at the sense gate | at least 45 deg | 45.2 deg | fast_hot | schematic copy of OTA1 |
| cmfb2_phase_margin | OTA2 common-mode loop, cut at the sense gate | at least 45 deg | 55.4 deg | tt | schematic |
| noise | input-referred noise, 10 Hz to 250 kHz, estimated from .noise | at most 40 uV rms | 32.3 uV rms | fast_hot | schematic, extracted OTA1 and core |
| rc_trim_27c | worse integrator RC against nominal, code chosen at 27 C | at most 5% | 3.1% | tt | schematic, extracted core |
| rc_trim_temp | the same at -40 and 125 C | at most 10% | 6.4% | tt, 125 C | schematic, extracted core |
| tap_order | cycles in which a tap is not the previous cycle's tap before it, sampled before and inside the pulse | 0 | 0 in every completed run; the tt run at 0 FS stopped | every corner | schematic, extracted core |
| ff1_hold_margin | comparator clock-to-q less the first flip-flop's hold time | at least 100 ps | 267 ps | fast_hot | schematic |
| tap_sign | taps whose one-cycle flip fails to move x2 against the decision, either DAC | 0 | 0 | every corner | schematic, extracted OTA1 and core |
| cmfb1_cm_shift, cmfb2_cm_shift | output common-mode shift over 0.5 V of differential swing | at most 10 mV | 0.12 and 0.18 mV | fast_hot | extracted OTA1, schematic OTA2 |
| x1_range, x2_range | integrator output at which its loop gain falls to 40 dB | at least 0.8 V | 0.855 and 0.847 V | slow_cold | extracted OTA1, schematic OTA2 |
| x1_peak, x2_peak | integrator peaks in every dc transfer run | at most 0.8 V | 0.49 and 0.66 V in the completed runs | slow_cold at 0.8 FS | schematic, extracted OTA1 and core |
| operating_point, operating_point_supply | how the operating point in reset was reached (0 Newton, 2 source stepping, 3 transient fallback) | at most 2 | 0 in every completed run | every corner | schematic, extracted OTA1 and core |
| function_tt, operating_point_modulator | SNDR of a -6 dBFS sine over 2048 cycles, and its operating point | at least 60 dB | 63.9 dB, operating point by plain Newton | tt | schematic, extracted OTA1 and core |
| ota1_offset (OTA1 alone) | offset referred to the modulator input, sigma of 64 samples | at most 0.15% FS | 0.128% FS | tt | extracted OTA1 |
| tap_spread (DAC core alone) | spread of the four tap resistances, 8 samples | at most 0.2% | 0.14% | tt | extracted core |
| sndr_model, jitter_penalty, model_agreement | model rows | 66 dB, 3 dB, 1% FS | not built | | model |

ngspice stopped with "timestep too small" at the start of a rising clock edge in 5 of the 34 dc transfer runs and in the startup run at tt, all of them at tt; every stop is deterministic for its case and named in `signoff/pending`, and the rows that those runs feed stay open there with the figures above. The offsets before trim, from the state-corrected means of the same runs (the bitstream mean corrected by the change of x1 and by the FIR's tail at the ends of the window), are:

| run | corrected mean error at -0.8 FS | at 0 FS | at 0.8 FS |
|---|---|---|---|
| tt | stopped | stopped | 0.044% FS |
| slow_cold | 1.056% FS | 0.071% FS | -0.928% FS |
| fast_hot | -0.107% FS | 0.013% FS | 0.178% FS |
| tt, sample 1 | -0.212% FS | | -0.144% FS |
| tt, sample 2 | stopped | | 0.068% FS |
| tt, sample 3 | 0.036% FS | | 0.053% FS |
| tt, sample 4 | 0.116% FS | | 0.226% FS |
| tt, sample 5 | stopped | | 0.266% FS |
| tt, sample 6 | -0.045% FS | | 0.107% FS |
| tt, sample 7 | -0.006% FS | | 0.109% FS |
| tt, sample 8 | -0.007% FS | | 0.025% FS |

At 0 FS the corrected error is the offset; for a mismatch sample the mean of its two values is its offset. At plus and minus 0.8 FS the value also holds the gain error, which at slow_cold is about -1.2% (a DAC about 1.2% strong there, in part the longer RTZ pulse of the 8 um shorting switches).

Outside CI, `make stress` ran twenty whole-circuit dc transfer runs at tt and slow_cold over plus and minus 0.8 FS, eight of them with mismatch samples (the stress table, same commit): 18 completed within 1.25% FS, every operating point by plain Newton, and 2 runs at tt stopped on a clock edge (one of them the CI rehearsal's stopping case, repeated exactly). `make crossings` ran each block's shortest bench at the crossings of the specification's ranges (the crossing table, commit a9d9f25, whose circuits are those of the rehearsal). Both tables list every stop and every operating-point fallback; the misses at the crossings are listed in `signoff/pending` and described in the design notes.

![Spectrum of the modulator bench at tt](doc/spectrum_tt.png)

The spectrum above is the bitstream of the first cut's modulator run (commit e598ffb, schematic), drawn by `tools/spectrum_plot.py` with the measurement of that time; `make modulator` draws the present circuit's into `build/spectrum.png`.

## Use

The flow needs ngspice, xschem, Magic and the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy, pytest, matplotlib and klayout (from PyPI, installed by `make deps` from `requirements.txt`), and `signoff`, the sign-off command that judges every row of the specification. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is on the list of open items in `signoff/pending`.

| command | what it does |
|---|---|
| `make test` | installs the Python packages, netlists the leaf cells and runs the short tests of the loop design script, the measurements, the layout helpers and the extraction |
| `make modulator` | also draws and extracts the layouts, runs the whole modulator at tt with a -6 dBFS sine over 2048 cycles, prints its SNDR and writes `build/spectrum.png` |
| `make layout` | the GDS of the DAC core and OTA1 from their Magic scripts, and their extracted netlists |
| `make trim` | the 27 C trim search for each passive set, which rewrites `spice/trim.spice` |
| `make stress` | twenty whole-circuit dc transfer runs at tt and slow_cold, eight with mismatch, into `doc/stress_table.rst` |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, into `doc/crossings_table.rst` |
| `python3 design/loop.py` | the loop design search, which rewrites `spice/loop.spice` |
| `signoff run signoff/sibstream.toml` | every bench at every corner, judged against the locked limits; `signoff/dac_core.toml` and `signoff/ota1.toml` sign off the drawn cells |

`.ci/run` installs what it uses, runs `make test` and then `signoff run` on each configuration in `signoff/`.

## Simulation cost

The cost of a whole-circuit run is counted as MOS devices times Newton iterations a clock cycle, which does not depend on the machine; the plan's budget is 60,000, which was 0.5 s a cycle on the machine that set it. The whole circuit has 257 MOS devices (388 in the first cut), 74 rppd units in the DAC core and 2 fF to 2 pF of extracted wiring in the drawn cells. The benches integrate with gear at reltol 1e-3 and a 2 ns step ceiling, the settings at which the bitstream mean was shown to match reltol 1e-4; looser settings halved the iterations but let a tap flip-flop lose its bit in one run (see the design notes).

| corner, 290-cycle dc transfer run | time points a cycle | iterations a point | iterations a cycle | MOS devices x iterations a cycle | CPU a cycle |
|---|---|---|---|---|---|
| tt, 0.4 FS | 130 | 3.75 | 486 | 125,000 | 3.9 s |
| tt, 0.8 FS | 112 | 3.67 | 411 | 106,000 | 3.5 s |
| slow_cold, 0.4 FS | 139 | 3.83 | 531 | 136,000 | 4.1 s |
| slow_cold, 0.8 FS | 119 | 3.77 | 448 | 115,000 | 3.5 s |
| fast_hot, 0.4 FS | 125 | 3.67 | 459 | 118,000 | 2.2 s |
| fast_hot, 0.8 FS | 109 | 3.62 | 395 | 102,000 | 1.9 s |

The counts come from the `rusage` figures of the CI rehearsal's run logs, 294 clock cycles a run. The CPU seconds were taken with about sixteen simulations sharing the 8 cores, and so read about twice what one run alone takes; the first cut's 44-cycle run took 20,867 iterations where the present circuit took about 22,000 at the same settings, with a third fewer devices. The budget of 60,000 is missed by a factor of about two after three recorded attempts (design notes). The rehearsal of `.ci/run` took about 110 minutes on 8 cores, the stress and crossing runs beside it for the first 65, with the 2,113-cycle modulator run (67 minutes) as its tail; that is over the 30-minute aim, and a 2-core machine would need most of the 120 minutes that CI allows.

## Files

| folder | content |
|---|---|
| `xschem/` | leaf cells: OTAs, bias, switches, comparator, flip-flop, clock buffer, DAC switch cell and enable, DAC core |
| `spice/` | the levels above the leaves: integrators, FIR and compensation DACs, the top cell, and the generated component values and trim codes |
| `layout/` | Magic scripts of the drawn cells, the EXTBlock step, the extraction that merges their fingers for simulation, and the layout plot |
| `benches/` | ngspice decks of every bench, and the reset state that starts the whole-circuit solver |
| `design/` | the loop design script and its tests |
| `tools/` | bitstream and spectrum measurements, the operating-point reader, the trim search, the sweep tables and the spectrum plot |
| `signoff/` | the configurations, the locked limits and the open items |
| `sweeps/` | the configuration of the crossing corners, outside CI |
| `doc/` | design review table, design notes, sweep tables and plots |
