// records of the model, one after another in a single process: each line of the records file holds
// seed, jitter in ps, dc level and sine amplitude in volts, and sine phase in radians
//
// vin is set just before each clock edge to the sine's value at the middle of the half period that
// the edge opens, so that the model holds that value over the half period as the loop script does;
// int_rst falls a quarter period after a rising edge, which the model counts from that edge, and bit k
// is the decision of the (k+1)th rising edge after it

module sibstream_record;

  timeunit 1ns;
  timeprecision 1fs;

  localparam real PI = 3.14159265358979323846;

  logic clk = 1'b0;
  logic int_rst = 1'b1;
  real vin = 0.0;
  logic bs;
  real x1, x2;

  sibstream_model dut (.clk, .int_rst, .vin, .bs, .x1, .x2);

  int cycles, signal_bin;
  real half_period;
  real dc, amplitude, phase;

  function automatic real sine_at(real time_in_cycles);
    return dc + amplitude * $sin(2.0 * PI * signal_bin * time_in_cycles / cycles + phase);
  endfunction

  initial begin
    string records_path, bits_path, states_path, line;
    int records_file, bits_file, states_file, reset_cycles, seed, count, record;
    real jitter_ps;
    logic [63:0] word;

    if (!$value$plusargs("records=%s", records_path)) $fatal(1, "sibstream_record: no +records=FILE");
    if (!$value$plusargs("bits=%s", bits_path)) $fatal(1, "sibstream_record: no +bits=FILE");
    if (!$value$plusargs("cycles=%d", cycles) || cycles <= 0) $fatal(1, "sibstream_record: no +cycles=N");
    if (!$value$plusargs("bin=%d", signal_bin)) signal_bin = 0;
    if (!$value$plusargs("reset_cycles=%d", reset_cycles)) reset_cycles = 4;
    if (reset_cycles < 1) $fatal(1, "sibstream_record: at least one cycle of reset");
    if (!$value$plusargs("states=%s", states_path)) states_path = "";

    records_file = $fopen(records_path, "r");
    if (records_file == 0) $fatal(1, "sibstream_record: cannot open %s", records_path);
    bits_file = $fopen(bits_path, "w");
    if (bits_file == 0) $fatal(1, "sibstream_record: cannot write %s", bits_path);
    states_file = 0;
    if (states_path != "") begin
      states_file = $fopen(states_path, "w");
      if (states_file == 0) $fatal(1, "sibstream_record: cannot write %s", states_path);
    end

    // the model reads its period at time 0
    #1;
    half_period = dut.ts_ns / 2;

    // no break or continue here: Verilator 5.046 mistakes what a loop with them leaves behind
    record = 0;
    while ($fgets(line, records_file) > 0)
      if (line.len() > 1 && line[0] != "#") begin
        count = $sscanf(line, "%d %f %f %f %f", seed, jitter_ps, dc, amplitude, phase);
        if (count != 5) $fatal(1, "sibstream_record: %s record %0d does not parse: %s", records_path, record, line);
        int_rst = 1'b1;
        dut.restart(seed, jitter_ps);
        $fwrite(bits_file, "%0d ", record);
        word = '0;

        // cycle 0 is the rising edge before the release; each loop makes a rising and a falling edge
        for (int cycle = -reset_cycles; cycle <= cycles; cycle++) begin
          /* verilator lint_off ZERODLY */
          #(half_period);
          vin = sine_at(cycle + 0.25);
          clk = 1'b1;
          if (cycle == 0) begin
            #(half_period / 2) int_rst = 1'b0;
            #(half_period / 2);
          end else #(half_period);
          /* verilator lint_on ZERODLY */

          // the outputs of the rising edge
          if (cycle >= 1) begin
            word = {word[62:0], bs};
            if (cycle % 64 == 0) $fwrite(bits_file, "%016h", word);
            if (states_file != 0) $fwrite(states_file, "%0d %0d %.12e %.12e\n", record, cycle - 1, x1, x2);
          end
          vin = sine_at(cycle + 0.75);
          clk = 1'b0;
        end
        if (cycles % 64 != 0) $fwrite(bits_file, "%016h", word << (64 - cycles % 64));
        $fwrite(bits_file, "\n");
        record++;
      end

    $fclose(records_file);
    $fclose(bits_file);
    if (states_file != 0) $fclose(states_file);
    if (record == 0) $fatal(1, "sibstream_record: %s holds no record", records_path);
    $finish;
  end

endmodule
