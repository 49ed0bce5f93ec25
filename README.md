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

Figures from the CI rehearsal of commit 0fa9563 on a clean clone (`.ci/run` with CI=true on 8 cores, 69 minutes), with the same figures as the earlier runs of commits 309b312 and 77143fb except function_tt, 64.8 dB where they read 64.6 dB, as the capacitors of the DAC core moved in their sixth digit; the commits after it add a test of the extraction and name this run here. In that rehearsal rows tap_order, x1_peak, x2_peak and operating_point, and their mismatch twins, read every dc transfer run, and the extracted netlists were those that every build now gives. Every transistor row runs on the schematic leaf cells with the kit's junction areas and estimated wire loads, and on the extracted netlists of the drawn OTA1 and DAC core wherever a bench instantiates them; the common-mode loop margins are measured on bench copies of the OTA schematics that break the loop at the sense gate. No figure comes from the real-number model, which is not built. The value is the worst over the corners and points that the row covers, and every whole-circuit run of the rehearsal completed.

| row | figure | limit | value | corner | source |
|---|---|---|---|---|---|
| dc_transfer | bitstream mean over 256 cycles against the input, -0.8 to 0.8 FS | at most 2% FS | 1.875% FS | slow_cold at -0.8 FS | schematic, extracted OTA1 and core |
| dc_transfer_mismatch | the same, 8 mismatch samples at -0.8 and 0.8 FS | at most 2% FS | 0.469% FS | tt | schematic, extracted OTA1 and core |
| startup | supply ramp to settled common modes and a tracking bitstream | at most 10 us | 1.85 us | slow_cold | schematic, extracted OTA1 and core |
| supply_current | mean supply current while converting, 1.2 V | at most 3 mA | 1.82 mA | tt | schematic, extracted OTA1 and core |
| ota1_gain | OTA1 DC gain in its integrator loop | at least 60 dB | 65.4 dB | fast_hot | extracted OTA1 |
| ota1_phase_margin | OTA1 phase margin in its integrator loop | at least 55 deg | 56.9 deg | fast_hot | extracted OTA1 |
| ota2_phase_margin | OTA2 phase margin in its integrator loop | at least 55 deg | 62.4 deg | fast_hot | schematic |
| cmfb1_phase_margin | OTA1 common-mode loop, cut at the sense gate | at least 45 deg | 57.8 deg | fast_hot | schematic copy of OTA1 |
| cmfb2_phase_margin | OTA2 common-mode loop, cut at the sense gate | at least 45 deg | 55.4 deg | tt | schematic |
| noise | input-referred noise, 10 Hz to 250 kHz, estimated from .noise | at most 40 uV rms | 32.3 uV rms | fast_hot | schematic, extracted OTA1 and core |
| rc_trim_27c | worse integrator RC against nominal, code chosen at 27 C | at most 5% | 3.1% | tt | schematic, extracted core |
| rc_trim_temp | the same at -40 and 125 C | at most 10% | 6.4% | tt, 125 C | schematic, extracted core |
| tap_order, tap_order_mismatch | cycles in which a tap is not the previous cycle's tap before it, sampled before and inside the pulse, in every dc transfer run | 0 | 0 | every corner and input, and the mismatch samples | schematic, extracted core |
| ff1_hold_margin | comparator clock-to-q less the first flip-flop's hold time | at least 100 ps | 267 ps | fast_hot | schematic |
| tap_sign | taps whose one-cycle flip fails to move x2 against the decision, either DAC | 0 | 0 | every corner | schematic, extracted OTA1 and core |
| cmfb1_cm_shift, cmfb2_cm_shift | output common-mode shift over 0.5 V of differential swing | at most 10 mV | 0.12 and 0.18 mV | fast_hot | extracted OTA1, schematic OTA2 |
| x1_range, x2_range | integrator output at which its loop gain falls to 40 dB | at least 0.8 V | 0.854 and 0.847 V | slow_cold | extracted OTA1, schematic OTA2 |
| x1_peak, x2_peak | integrator peaks in the dc transfer runs at every corner and input | at most 0.8 V | 0.49 and 0.68 V | slow_cold at 0.8 FS, tt at -0.8 FS | schematic, extracted OTA1 and core |
| x1_peak_mismatch, x2_peak_mismatch | the same in the mismatch runs | at most 0.8 V | 0.45 and 0.52 V | tt, samples 5 and 3 at 0.8 FS | schematic, extracted OTA1 and core |
| operating_point, operating_point_mismatch, operating_point_supply | how the operating point in reset was reached in every dc transfer run and the supply run (0 Newton, 2 source stepping, 3 transient fallback) | at most 2 | 0 | every corner and input, and the mismatch samples | schematic, extracted OTA1 and core |
| function_tt, operating_point_modulator | SNDR of a -6 dBFS sine over 2048 cycles, and its operating point | at least 60 dB | 64.8 dB, operating point by plain Newton | tt | schematic, extracted OTA1 and core |
| ota1_offset (OTA1 alone) | offset referred to the modulator input, sigma of 64 samples | at most 0.15% FS | 0.128% FS | tt | extracted OTA1 |
| tap_spread (DAC core alone) | spread of the four tap resistances, 8 samples | at most 0.2% | 0.14% | tt | extracted core |
| sndr_model, jitter_penalty, model_agreement | model rows | 66 dB, 3 dB, 1% FS | not built | | model |

The tightest row is dc_transfer at slow_cold. There the DAC is about 1.2% strong, because the return-to-zero pulse comes out 0.1 to 0.3 ns longer than half a period (slow enable path, and the charge of the switch cells' inner nodes reaching the summing nodes before the short closes); at tt and fast_hot the gain error is below 0.2%. The offsets before trim, from the state-corrected means of the same runs (the bitstream mean corrected by the change of x1 and by the FIR's tail at the ends of the window), are:

| run | corrected mean error at -0.8 FS | at -0.4 FS | at 0 FS | at 0.4 FS | at 0.8 FS |
|---|---|---|---|---|---|
| tt | 0.038% FS | -0.076% FS | -0.035% FS | 0.069% FS | 0.045% FS |
| slow_cold | 1.056% FS | 0.554% FS | 0.071% FS | -0.404% FS | -0.936% FS |
| fast_hot | -0.107% FS | -0.137% FS | 0.012% FS | 0.133% FS | 0.177% FS |
| tt, sample 1 | -0.207% FS | | | | -0.144% FS |
| tt, sample 2 | -0.006% FS | | | | 0.069% FS |
| tt, sample 3 | 0.035% FS | | | | 0.054% FS |
| tt, sample 4 | 0.125% FS | | | | 0.226% FS |
| tt, sample 5 | 0.089% FS | | | | 0.267% FS |
| tt, sample 6 | -0.045% FS | | | | 0.060% FS |
| tt, sample 7 | -0.006% FS | | | | 0.109% FS |
| tt, sample 8 | -0.008% FS | | | | 0.025% FS |

At 0 FS the corrected error is the offset; for a mismatch sample the mean of its two values is its offset. At the other inputs the value also holds the gain error. The trim codes in `spice/trim.spice` are those that `make trim` chose at 27 C (rerun on commit 52e7bab, which wrote the same codes).

Outside CI, `make stress` ran twenty whole-circuit dc transfer runs at tt and slow_cold over plus and minus 0.8 FS, eight of them with mismatch samples (the stress table, commit 309b312, schematic leaves with the extracted OTA1 and core). All twenty completed, within 1.25% FS, with no tap error and every operating point by plain Newton. `make crossings` ran each block's shortest bench and a dc transfer run at 0.8 FS at the crossings of the specification's ranges (the crossing table, same commit and sources). Every dc transfer run there completed within 1.1% FS. OTA1's gain at ff, 1.08 V and 125 C (59.6 dB) and the integrators' linear range at 1.08 V and 125 C (0.65 to 0.70 V against the 0.8 V of rows x1_range and x2_range) are missed there and listed in `signoff/pending`. Both tables list every stop and every operating-point fallback.

![Spectrum of the modulator bench at tt](doc/spectrum_tt.png)

The spectrum above is the bitstream of the rehearsal's modulator run (commit 309b312, schematic leaves with the extracted OTA1 and core), drawn by `tools/spectrum_plot.py`; `make modulator` draws the present circuit's into `build/spectrum.png`.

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

| corner, 290-cycle dc transfer run | time points a cycle | rejected a cycle | iterations a point | iterations a cycle | MOS devices x iterations a cycle | CPU a cycle |
|---|---|---|---|---|---|---|
| tt, 0.4 FS | 108 | 25 | 3.70 | 490 | 126,000 | 1.65 s |
| tt, 0.8 FS | 96 | 19 | 3.61 | 415 | 107,000 | 1.43 s |
| slow_cold, 0.4 FS | 112 | 30 | 3.80 | 541 | 139,000 | 1.83 s |
| slow_cold, 0.8 FS | 99 | 23 | 3.73 | 454 | 117,000 | 1.54 s |
| fast_hot, 0.4 FS | 104 | 24 | 3.60 | 459 | 118,000 | 1.51 s |
| fast_hot, 0.8 FS | 93 | 18 | 3.56 | 397 | 102,000 | 1.33 s |

The counts come from the `rusage` figures of the CI rehearsal's run logs (commit 309b312, schematic leaves with the extracted OTA1 and core), 294 clock cycles a run. The CPU seconds were taken with eight simulations sharing the 8 cores and read more than one run alone takes (1.07 s a cycle at tt, 0.4 FS, for a 28-cycle run of the same deck of commit 43d29fb on a quiet machine). The budget of 60,000 is missed by a factor of about two after three recorded attempts (design notes), where a profile of the time steps places the cost. The rehearsal of `.ci/run` took 94 minutes on 8 cores (the stress runs beside it at the lowest priority), with the 2,113-cycle modulator run (64 minutes of its own) as its tail. That is over the 30-minute aim, and a 2-core machine would not finish it within the 120 minutes that CI allows; both are listed in `signoff/pending`.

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
