# sibstream_ctrl

`sibstream_ctrl` sequences the analog reset of the modulator and detects overload. It runs on the modulator clock, takes the bitstream from the comparator latch and drives `int_rst`, which clears the integrators, empties the taps and shorts every DAC pair while it is high.

rst_n is taken through a two-flop synchroniser. `int_rst` is asserted as soon as rst_n falls, without waiting for a clock edge, and is released 8 clock cycles after the synchronised rise, by when the tap flip-flops have emptied. Every register is cleared by rst_n directly and then held clear until the synchronised rise, so a release of rst_n close to a clock edge can upset none of them.

`int_rst` moves on a rising clock edge, while the comparator evaluates. The macro's top passes it to the analog reset through a kit latch (sg13g2_dllrq_1) that is transparent while the clock is low, so a release reaches the loop on the following falling edge and an assertion at once. After release the logic counts equal consecutive bits. The bit that it samples on the first edge after the release of `int_rst` is the comparator's decision at the releasing edge, made with the loop still in reset, and is not counted. A run one longer than `RUN_LIMIT` sets `ovl`, which stays high until rst_n falls, and asserts `int_rst` for 16 cycles, which covers the common-mode excursion of about 400 ns (tt) of an integrator reset from deep saturation. The loop then restarts as it does after rst_n, with the taps at bit 0.

## Ports

| port | direction | function |
|---|---|---|
| clk | input | modulator clock, 24 MHz |
| rst_n | input | chip reset, active low, asynchronous |
| bs | input | bitstream from the comparator latch, valid 3 ns after the rising edge |
| int_rst | output | analog reset, active high |
| ovl | output | overload seen since the last rst_n, sticky |

## Parameters

| parameter | value | meaning |
|---|---|---|
| RUN_LIMIT | 22 | longest run of equal bits that is not an overload |
| RELEASE_CYCLES | 8 | cycles from the synchronised rise of rst_n to the release of int_rst |
| OVERLOAD_CYCLES | 16 | cycles int_rst is held after an overload |

## Run limit

The limit lies above the longest run that the model makes anywhere in the specified input range, and as far below the runs of inputs beyond it as that allows. The figures are from the logic bench (model with ideal parameters, 20 ps rms jitter, seeds 1 to 3, trimmed RC 0.936, 1.0 and 1.064).

| input | longest run after release | longest run later |
|---|---|---|
| +0.8 FS | 18 to 21 | 13 to 16 |
| -0.8 FS | 13 to 15 | 12 to 17 |
| +0.9 FS | 33 to 36 | 24 to 29 |
| -0.9 FS | 20 to 24 | 22 to 27 |
| -1 dBFS sine | | 20 to 23 |

The release at +0.8 FS with RC 0.936 sets the floor at 21. A limit of 22 leaves one bit of margin in the model, and four against the transistor circuit, whose dc transfer runs at plus and minus 0.8 FS in CI (schematic leaves with the extracted OTA1 and DAC core) made runs of at most 18. Every +0.9 FS record trips, while some -0.9 FS and -1 dBFS sine records with a longest run of 22 or less do not. A DC sweep from 0.8 FS outwards trips at 0.82 to 0.85 FS and at -0.86 to -0.90 FS, and the bitstream mean rises steadily up to that point.
