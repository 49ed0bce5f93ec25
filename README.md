# sibstream

sibstream is a hard macro for IHP SG13G2 sensor chips: a second-order, single-bit continuous-time delta-sigma modulator that converts a 250 kHz band at a 24 MHz clock (oversampling ratio 48). Its feedback into the first integrator is a 4-tap FIR return-to-zero resistive DAC, which spreads each clock edge's jitter over four decisions, and a compensation DAC from the same taps into the second integrator restores the loop response that the FIR delay takes away. It runs on sg13_lv devices from 1.08 to 1.32 V and from -40 to 125 C. Full scale is 1 V differential peak. The clock, the DAC references and the 10 uA bias current come from the chip.

## Block diagram

```
             rin                       r12
inp, inn --/\/\--+--[ integ1 ]--+--/\/\--+--[ integ2 ]--+--[ comparator ]--+-- d0 --> bs
                 |   C1, trim1  |        |   C2, trim2  |   StrongARM, SR  |
                 +<----------- rg, cross-coupled -------+                  |
                 +<-- FIR RTZ DAC, taps d0 d1 d2 d3 <-- dff dff dff <------+
                                          +--> compensation DAC --> integ2 input
```

Every DAC drives current only while the clock is low and has its resistor pair shorted while the clock is high, so both edges of each pulse come from clock edges. The comparator decides on the rising edge, and the three tap flip-flops shift on the same edge.

## Ports

| port | direction | level | function |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | one supply |
| inp, inn | input | common mode 0.6 V, 1 V differential peak full scale | signal, about 16 kohm a side |
| vrefp, vrefn | input | 1.0 V and 0.2 V, ramped with vdd | DAC references; their mean sets the loop common mode |
| ibias | input | 10 uA into the pin | bias current |
| clk | input | CMOS, 24 MHz, 50% duty | sampling clock; each 0.1% of duty error is a 0.2% gain error |
| rst_n | input | CMOS, active low | clears the integrators and the taps and shorts every DAC pair |
| trim1_0..2, trim2_0..2 | input | static CMOS | capacitor trim codes of the two integrators |
| bs | output | CMOS | bitstream, 1 is positive, valid 3 ns after the rising edge |

## Results

Figures from the CI run of commit e598ffb (`signoff run signoff/sibstream.toml` on 8 cores), on the schematic netlists with the kit's estimated junction areas and the schematics' wire loads; no block has an extracted layout yet, and no figure comes from the real-number model, which is not built. The value is the worst over the corners and points that the row covers.

| row | figure | limit | value | corner | source |
|---|---|---|---|---|---|
| dc_transfer | bitstream mean over 256 cycles against the input, -0.8 to 0.8 FS | at most 2% FS | 0.625% FS (14 of 15 runs; 1 at tt stopped, see below) | tt, slow_cold, fast_hot at 0.4 FS | schematic |
| dc_transfer_mismatch | the same, 8 mismatch samples at -0.8 and 0.8 FS | at most 2% FS | 0.469% FS (11 of 16 samples; 5 stopped) | tt | schematic |
| function_tt | SNDR of a -6 dBFS sine, 2048 cycles | at least 60 dB | 70.0 dB | tt | schematic |
| startup | supply ramp to settled common modes and a tracking bitstream | at most 10 us | 1.56 us | fast_hot | schematic |
| supply_current | mean supply current while converting, 1.2 V | at most 3 mA | 1.85 mA | tt | schematic |
| ota1_gain | OTA1 DC gain in its integrator loop | at least 60 dB | 65.4 dB | fast_hot | schematic, not yet extracted |
| ota1_phase_margin | OTA1 phase margin in its integrator loop | at least 55 deg | 62.1 deg | fast_hot | schematic, not yet extracted |
| ota2_phase_margin | OTA2 phase margin in its integrator loop | at least 55 deg | 63.5 deg | fast_hot | schematic |
| cmfb1_phase_margin | OTA1 common-mode loop | at least 45 deg | 58.8 deg | fast_hot | schematic |
| cmfb2_phase_margin | OTA2 common-mode loop | at least 45 deg | 57.2 deg | tt | schematic |
| noise | input-referred noise, 10 Hz to 250 kHz, estimated from .noise | at most 40 uV rms | 32.4 uV rms | fast_hot | schematic |
| rc_trim_27c | worse integrator RC against nominal, code chosen at 27 C | at most 5% | 3.1% | tt | schematic |
| rc_trim_temp | the same at -40 and 125 C | at most 10% | 6.4% | tt, 125 C | schematic |
| tap_order | cycles in which a tap is not the previous cycle's tap before it | 0 | 0 | every completed dc transfer run | schematic |
| ff1_hold_margin | comparator clock-to-q less the first flip-flop's hold time | at least 100 ps | 280 ps | fast_hot | schematic |
| tap_sign | taps whose one-cycle flip fails to move x2 against the decision | 0 | 0 | every corner | schematic |
| sndr_model, jitter_penalty, model_agreement | model rows | 66 dB, 3 dB, 1% FS | not built | | model |

In that run ngspice stopped with "timestep too small" at node vrefp on a clock edge in 6 of the 25 whole-circuit transients at tt, which therefore gave no value; no run at slow_cold or fast_hot stopped. The next commit puts the PMOS data switches of the DAC cell in an n-well on vrefp, after which four of the stopping cases ran through, but a 2048-cycle modulator run at tt still stopped at cycle 1918. The rows in which stops were seen (dc_transfer, dc_transfer_mismatch, tap_order and function_tt) stay open in `signoff/pending` until the stops are mended. The loop design script gives 68.1, 66.8 and 65.6 dB of ideal peak SNDR at 0, 20 and 30 ps of clock jitter at the worse trimmed RC (normalised loop of `design/loop.py`, not the SystemVerilog model). Everything that is not built is listed in `signoff/pending`.

![Spectrum of the modulator bench at tt](doc/spectrum_tt.png)

The spectrum above is the bitstream of the function_tt run in the same CI run (2048 cycles, Blackman window, schematic), drawn by `tools/spectrum_plot.py`; `make modulator` draws it again into `build/spectrum.png`.

## Use

The flow needs ngspice, xschem and the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy, pytest and matplotlib (from PyPI), and `signoff`, the sign-off command that judges every row of the specification. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is on the list of open items in `signoff/pending`.

| command | what it does |
|---|---|
| `make modulator` | netlists the leaf cells, runs the whole modulator at tt with a -6 dBFS sine over 2048 cycles, prints its SNDR and writes `build/spectrum.png` |
| `make test` | the short tests of the loop design script and of the bitstream measurements |
| `make trim` | the 27 C trim search for each passive set, which rewrites `spice/trim.spice` |
| `python3 design/loop.py` | the loop design search, which rewrites `spice/loop.spice` |
| `signoff run signoff/sibstream.toml` | every bench at every corner, judged against the locked limits |

`.ci/run` installs what it uses, runs `make test` and then `signoff run` on each configuration in `signoff/`.

## Simulation cost

| measurement | CPU time a clock cycle |
|---|---|
| one whole-circuit run at tt on an idle machine, 14 cycles (reltol 1e-3, 2 ns step ceiling) | 1.1 s |
| dc transfer runs at tt in the CI run, eight at a time | 1.4 to 1.9 s |
| dc transfer runs at slow_cold in the CI run, eight at a time | 1.4 to 1.8 s |
| the 2048-cycle modulator run at tt in the CI run | 1.5 s |

The plan's budget is 0.5 s a cycle, so every figure above is over it. The whole circuit has about 390 MOS devices, of which the eight DAC switch cells hold 160, and takes about 100 accepted time points a cycle. The CI run took 76 minutes on 8 cores (340 minutes of CPU), with the 2048-cycle modulator run as its tail; the aim is 30 minutes.

## Files

| folder | content |
|---|---|
| `xschem/` | leaf cells: OTAs, bias, switches, comparator, flip-flop, clock buffer, DAC switch cell, DAC core |
| `spice/` | the levels above the leaves: integrators, FIR and compensation DACs, the top cell, and the generated component values and trim codes |
| `benches/` | ngspice decks of every bench |
| `design/` | the loop design script and its tests |
| `tools/` | bitstream measurements, the trim search and the spectrum plot |
| `signoff/` | the configuration, the locked limits and the open items |
| `doc/` | design review table and design notes |
