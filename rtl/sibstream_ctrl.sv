module sibstream_ctrl #(
  // the model's longest run at plus and minus 0.8 FS is 21 (release at
  // +0.8 FS, trimmed RC 0.936), one less than this limit
  parameter int unsigned RUN_LIMIT = 22,
  parameter int unsigned RELEASE_CYCLES = 8,
  parameter int unsigned OVERLOAD_CYCLES = 16
) (
  input  logic clk,
  input  logic rst_n,
  input  logic bs,
  output logic int_rst,
  output logic ovl
);

  localparam int unsigned HOLD_WIDTH = $clog2(OVERLOAD_CYCLES + 1);
  localparam int unsigned RUN_WIDTH = $clog2(RUN_LIMIT + 2);

  logic [1:0] sync;
  logic rst_sync;
  logic [HOLD_WIDTH-1:0] hold;
  logic armed;
  logic last_bit;
  logic [RUN_WIDTH-1:0] run;
  logic overload;

  // reset synchroniser
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sync <= 2'b00;
    else sync <= {sync[0], 1'b1};

  assign rst_sync = sync[1];

  // every register below is cleared by rst_n at once and then held clear
  // while rst_sync is low, so a release of rst_n close to a clock edge can
  // upset none of them

  // release and overload hold
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      hold <= HOLD_WIDTH'(RELEASE_CYCLES);
      int_rst <= 1'b1;
    end else if (!rst_sync) begin
      hold <= HOLD_WIDTH'(RELEASE_CYCLES);
      int_rst <= 1'b1;
    end else if (overload) begin
      hold <= HOLD_WIDTH'(OVERLOAD_CYCLES);
      int_rst <= 1'b1;
    end else if (hold != '0) begin
      hold <= hold - 1'b1;
      int_rst <= hold != HOLD_WIDTH'(1);
    end

  // the bit sampled on the first edge after release is still the
  // comparator's reset value, so counting starts one edge later
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) armed <= 1'b0;
    else armed <= !int_rst;

  // run of equal bits
  assign overload = armed && bs == last_bit && run == RUN_WIDTH'(RUN_LIMIT);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      last_bit <= 1'b0;
      run <= '0;
    end else if (!armed || int_rst || overload) begin
      last_bit <= 1'b0;
      run <= '0;
    end else begin
      last_bit <= bs;
      run <= (bs == last_bit || run == '0) ? run + 1'b1 : RUN_WIDTH'(1);
    end

  // overload flag, sticky until rst_n
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) ovl <= 1'b0;
    else if (overload) ovl <= 1'b1;

endmodule
