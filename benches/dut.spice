* sibstream with its control logic, trim pins and output loads

.param vin_fs=0 amp_fs=0 fin=0 phase_deg=0

* trim codes
.include ../spice/trim.spice
vt10 trim1_0 0 {vdd*(trim1_code-2*floor(trim1_code/2))}
vt11 trim1_1 0 {vdd*(floor(trim1_code/2)-2*floor(trim1_code/4))}
vt12 trim1_2 0 {vdd*floor(trim1_code/4)}
vt20 trim2_0 0 {vdd*(trim2_code-2*floor(trim2_code/2))}
vt21 trim2_1 0 {vdd*(floor(trim2_code/2)-2*floor(trim2_code/4))}
vt22 trim2_2 0 {vdd*floor(trim2_code/4)}

* device under test with its control logic, bitstream and ovl into flip-flop input loads
* the deck names the logic's image in its model sibstream_ctrl_logic
.include ../spice/loop.spice
.include ../spice/sibstream.spice
.include ../spice/integrator.spice
.include ../spice/fir_dac.spice
.include ../spice/comp_dac.spice
.include ../spice/sibstream_ovl.spice
xdut vdd vss inp inn vrefp vrefn ibias clk rst_n trim1_0 trim1_1 trim1_2 trim2_0 trim2_1 trim2_2 bs ovl sibstream_ovl
cload bs 0 10f
covl ovl 0 10f
