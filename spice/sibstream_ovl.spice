* sibstream with its control logic in the loop

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.subckt sibstream_ovl vdd vss inp inn vrefp vrefn ibias clk rst_n trim1_0 trim1_1 trim1_2 trim2_0 trim2_1 trim2_2 bs ovl

* modulator, its reset inverters driven from the logic
xmodulator vdd vss inp inn vrefp vrefn ibias clk int_rst_n trim1_0 trim1_1 trim1_2 trim2_0 trim2_1 trim2_2 bs sibstream

* control logic in icarus through bridges of 100 ps; the deck's model sibstream_ctrl_logic names the image
* int_rst leaves the logic inverted, because d_cosim holds its outputs at 0 through the operating point
abits [clk rst_n bs] [clk_bit rst_n_bit bs_bit] logic_inputs
alogic [clk_bit rst_n_bit bs_bit] [int_rst_n_bit ovl_bit] sibstream_ctrl_logic
alevels [int_rst_n_bit ovl_bit] [int_rst_n_level ovl_level] logic_outputs
.model logic_inputs adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model logic_outputs dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* kit cells at the logic's outputs, so that no bridge drives the modulator or the port
* the logic moves int_rst on a rising edge, while the comparator evaluates; released there, the comparator
* decides at once from the reset state and tap 0 pulses with that decision. The latch is transparent while
* the clock is low, so the release waits for the falling edge; its reset input passes an assertion at once
xresetlatch int_rst_n int_rst_n_level clk int_rst_n_level vdd vss sg13g2_dllrq_1
xovlbuf ovl ovl_level vdd vss sg13g2_buf_1

.ends
