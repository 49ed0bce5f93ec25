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

RESULTS_TABLE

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

CPU_TABLE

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
