sibstream_ctrl through d_cosim, with the bridges of sibstream_ovl and ideal sources
.param vdd=1.2 ts=41.6667n

* clock rising at half periods, rst_n released as in the whole-circuit benches, bs at 0 then at 1 from cycle 20
vclock clk 0 pulse(0 {vdd} {ts/2} 200p 200p {ts/2-200p} {ts})
vreset rst_n 0 pwl(0 0 {4*ts+3n} 0 {4*ts+3.1n} {vdd})
vbits bs 0 pwl(0 0 {20*ts+3n} 0 {20*ts+3.1n} {vdd})

abits [clk rst_n bs] [clk_bit rst_n_bit bs_bit] logic_inputs
alogic [clk_bit rst_n_bit bs_bit] [int_rst_n_bit ovl_bit] sibstream_ctrl_logic
alevels [int_rst_n_bit ovl_bit] [int_rst_n ovl] logic_outputs
.model logic_inputs adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model logic_outputs dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.model sibstream_ctrl_logic d_cosim simulation="ivlng" sim_args=["ctrl.vvp"] delay=100p
rint int_rst_n 0 1meg
rovl ovl 0 1meg

.tran 0.1n {70*ts}
.meas tran level_at_start find v(int_rst_n) at=1p
.meas tran release when v(int_rst_n)=0.6 rise=1
.meas tran overload when v(ovl)=0.6 rise=1
.meas tran hold when v(int_rst_n)=0.6 fall=1
.meas tran recovery when v(int_rst_n)=0.6 rise=2
.end
