`timescale 1ps / 1ps

// one input and one output vector, because d_cosim maps bits by position, the first of its list
// to the most significant bit
module sibstream_ctrl_cosim (
  input  wire [2:0] inputs,   // clk, rst_n, bs
  output wire [1:0] outputs   // int_rst_n, ovl
);

  wire int_rst;
  wire ovl;

  sibstream_ctrl ctrl (
    .clk(inputs[2]),
    .rst_n(inputs[1]),
    .bs(inputs[0]),
    .int_rst(int_rst),
    .ovl(ovl)
  );

  // d_cosim holds every output at 0 until the transient starts, so the reset leaves
  // active low and the operating point is found with the modulator in reset
  assign outputs = {~int_rst, ovl};

endmodule
