`timescale 1ns / 1ps

module logic_reset;

  localparam real PERIOD = 41.667;
  localparam int CYCLES_AFTER = 96;

  logic clk = 1'b0;
  logic rst_n;
  logic bs = 1'bx;
  wire int_rst;
  wire ovl;

  int checks = 0;
  int unknowns = 0;
  int releases = 0;
  int overloads = 0;
  logic [31:0] trace = 32'h0;
  int step = 0;
  bit watching = 1'b0;
  logic [15:0] lfsr = 16'hace1;

  sibstream_ctrl dut (.clk(clk), .rst_n(rst_n), .bs(bs), .int_rst(int_rst), .ovl(ovl));

  always #(PERIOD / 2) clk = !clk;

  task automatic check(input string where);
    checks += 2;
    trace = {trace[30:0], trace[31]} ^ {30'h0, int_rst === 1'b1, ovl === 1'b1};
    if ($isunknown(int_rst)) begin
      unknowns++;
      $display("unknown int_rst = %b at %0t ns, %s", int_rst, $time, where);
    end
    if ($isunknown(ovl)) begin
      unknowns++;
      $display("unknown ovl = %b at %0t ns, %s", ovl, $time, where);
    end
  endtask

  // every output at each edge and mid-cycle once reset has been asserted
  always @(posedge clk) if (watching) #1 check("after a rising edge");
  always @(negedge clk) if (watching) check("mid-cycle");

  // edge counts and trace, compared between the RTL and the netlist
  always @(negedge int_rst) if (watching) releases++;
  always @(posedge ovl) if (watching) overloads++;

  // bits after release: a pseudo-random stream, then a long run that trips ovl
  task automatic drive_bits(input int cycles, input bit with_run);
    repeat (cycles) begin
      @(posedge clk);
      #3;
      step++;
      if (with_run && step % 64 >= 20 && step % 64 < 52) bs = 1'b1;
      else begin
        lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        bs = lfsr[0];
      end
    end
  endtask

  task automatic toggle_bits(input int cycles);
    repeat (cycles) begin
      @(posedge clk);
      #3 bs = !bs;
    end
  endtask

  initial begin
    // power-up: rst_n unknown, then low with bs unknown
    #0.001 rst_n = 1'b0;
    #0.1 watching = 1'b1;
    check("rst_n low from time zero");
    repeat (5) @(posedge clk);
    #7.3 rst_n = 1'b1;
    repeat (10) @(posedge clk);
    drive_bits(CYCLES_AFTER, 1'b1);

    // reset with bs toggling, released a picosecond after a rising edge
    #5 rst_n = 1'b0;
    #1 check("rst_n fallen");
    bs = 1'b0;
    toggle_bits(4);
    @(posedge clk) #0.001 rst_n = 1'b1;
    toggle_bits(10);
    drive_bits(CYCLES_AFTER, 1'b1);

    // a pulse on rst_n shorter than a clock period, bs unknown around it
    @(negedge clk);
    #10 bs = 1'bx;
    rst_n = 1'b0;
    #1 check("short pulse");
    #12 rst_n = 1'b1;
    repeat (10) @(posedge clk);
    drive_bits(CYCLES_AFTER, 1'b0);

    // a pulse of two picoseconds across a rising edge
    @(negedge clk);
    #(PERIOD / 2 - 0.001) rst_n = 1'b0;
    #0.002 rst_n = 1'b1;
    drive_bits(CYCLES_AFTER, 1'b1);

    $display("checks = %0d", checks);
    $display("releases = %0d", releases);
    $display("overloads = %0d", overloads);
    $display("trace = %h", trace);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
