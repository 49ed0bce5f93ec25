module logic_model;

  timeunit 1ns;
  timeprecision 1fs;

  localparam real PI = 3.14159265358979323846;
  localparam int RUN_LIMIT = 22;
  localparam int RELEASE_EDGES = 10;
  localparam int RELEASE_WINDOW = 64;
  localparam int OVERLOAD_HOLD = 16;
  localparam int SEEDS = 3;
  localparam real JITTER_PS = 20.0;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  real vin = 0.0;
  real level = 0.0;
  real amplitude = 0.0;
  real frequency = 0.0;
  wire int_rst;
  wire ovl;
  wire bs;
  real x1, x2;

  // the model normally takes int_rst from the logic; the run-length records
  // release it from the bench instead, so that no overload cuts a run short
  logic bypass = 1'b0;
  logic bench_rst = 1'b1;
  wire model_rst = bypass ? bench_rst : int_rst;

  // bs reaches the logic 3 ns after the deciding edge, as the comparator's
  // latch drives it; the ideal model has no clock-to-q, and its bs would race
  // the edge that samples it
  wire bs_valid;
  assign #3 bs_valid = bs;

  sibstream_ctrl ctrl (.clk, .rst_n, .bs(bs_valid), .int_rst, .ovl);
  sibstream_model model (.clk, .int_rst(model_rst), .vin, .bs, .x1, .x2);

  // a second instance, fed with bits from the bench, for the exact threshold
  logic probe_rst_n = 1'b0;
  logic probe_bs = 1'b0;
  wire probe_int_rst;
  wire probe_ovl;

  sibstream_ctrl probe (.clk, .rst_n(probe_rst_n), .bs(probe_bs), .int_rst(probe_int_rst), .ovl(probe_ovl));

  real period;

  // failure counts by kind
  int reset_failures = 0;
  int tap_failures = 0;
  int release_failures = 0;
  int steady_failures = 0;
  int overload_failures = 0;
  int pulse_failures = 0;
  int sweep_failures = 0;
  int threshold_failures = 0;
  int reports = 0;

  function automatic void fail(inout int count, input string what);
    count++;
    reports++;
    if (reports <= 40) $display("FAIL at %0.1f ns: %s", $realtime, what);
  endfunction

  // clock, with the input held over each half period at its midpoint value
  initial begin
    #1;
    period = model.ts_ns;
    forever begin
      #(period / 4) vin = level + amplitude * $sin(2.0 * PI * frequency * ($realtime + period / 2) * 1e-9);
      #(period / 4) clk = !clk;
    end
  end

  longint edges = 0;
  always @(posedge clk) edges++;

  // int_rst at once, and ovl cleared, when rst_n falls
  always @(negedge rst_n) begin
    #0.5;
    if (!rst_n && int_rst !== 1'b1) fail(reset_failures, "int_rst not asserted 0.5 ns after rst_n fell");
    if (!rst_n && ovl !== 1'b0) fail(reset_failures, "ovl not cleared 0.5 ns after rst_n fell");
  end

  // release: synchronised rise on the second edge after rst_n rises, and int_rst
  // released on the tenth, exactly 8 cycles later
  int since_release = -1;
  always @(posedge clk) begin
    if (!rst_n) since_release = -1;
    else if (since_release >= 0 && since_release < RELEASE_EDGES + 1) since_release++;
    #0.1;
    if (rst_n && since_release >= 1 && since_release <= RELEASE_EDGES) begin
      if (ctrl.rst_sync !== (since_release >= 2))
        fail(reset_failures, $sformatf("synchronised reset %b on edge %0d after release", ctrl.rst_sync, since_release));
      if (int_rst !== 1'b1 && since_release < RELEASE_EDGES)
        fail(pulse_failures, $sformatf("int_rst released early, on edge %0d after rst_n rose", since_release));
      if (int_rst !== 1'b0 && since_release == RELEASE_EDGES)
        fail(reset_failures, $sformatf("int_rst not released on edge %0d after rst_n rose", since_release));
    end
  end
  always @(posedge rst_n) since_release = 0;

  // overload hold: an int_rst pulse while rst_n is high
  longint overload_start;
  bit in_overload = 1'b0;
  int overload_count = 0;
  always @(posedge int_rst) if (rst_n) begin
    in_overload = 1'b1;
    overload_start = edges;
    overload_count++;
    #0.1;
    if (ovl !== 1'b1) fail(overload_failures, "int_rst asserted with rst_n high and no ovl");
  end
  always @(negedge int_rst) if (in_overload) begin
    in_overload = 1'b0;
    if (edges - overload_start < OVERLOAD_HOLD)
      fail(overload_failures, $sformatf("overload hold of %0d cycles", edges - overload_start));
  end
  always @(negedge rst_n) in_overload = 1'b0;

  // the model stays cleared while its reset is asserted
  always @(posedge clk or negedge clk) begin
    #0.1;
    if (model_rst && (x1 != 0.0 || x2 != 0.0 || bs !== 1'b0 || model.taps != '0))
      fail(tap_failures, $sformatf("model not clear in reset: x1 %g, x2 %g, bs %b, taps %b", x1, x2, bs, model.taps));
  end

  // bits after each release of the model; the first is the reset value
  int samples = 0;
  int run = 0;
  int longest_release = 0;
  int longest_later = 0;
  logic last_bit = 1'b0;
  int window_start = 0;
  int counted = 0;
  int ones = 0;
  always @(posedge clk) begin
    if (model_rst) samples = 0;
    else begin
      samples++;
      if (samples >= 2) begin
        run = samples > 2 && bs_valid == last_bit ? run + 1 : 1;
        last_bit = bs_valid;
        if (samples - 1 <= RELEASE_WINDOW) longest_release = run > longest_release ? run : longest_release;
        else longest_later = run > longest_later ? run : longest_later;
        if (samples - 1 > window_start) begin
          counted++;
          ones += bs_valid;
        end
      end
    end
  end

  task automatic clear_records(input int skip);
    longest_release = 0;
    longest_later = 0;
    window_start = skip;
    counted = 0;
    ones = 0;
  endtask

  function automatic real mean();
    return counted > 0 ? 2.0 * ones / counted - 1.0 : 0.0;
  endfunction

  // reset through rst_n, released away from any clock edge, with the model restarted
  task automatic reset_and_release(input real new_level, input int seed, input int low_cycles = 3);
    @(posedge clk);
    #(0.3 * period) rst_n = 1'b0;
    model.restart(seed, JITTER_PS);
    level = new_level;
    amplitude = 0.0;
    repeat (low_cycles) @(posedge clk);
    #(0.3 * period) rst_n = 1'b1;
    @(negedge int_rst);
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  // release at plus and minus 0.8 FS, with no ovl, then steady state
  task automatic release_at(input real new_level, input int seed);
    bit seen;
    reset_and_release(new_level, seed);
    clear_records(0);
    seen = 1'b0;
    repeat (RELEASE_WINDOW + 1) begin
      @(posedge clk);
      if (ovl && !seen) fail(release_failures, $sformatf("ovl after release at %.2f FS, seed %0d", new_level, seed));
      seen |= ovl;
    end
    repeat (4096) begin
      @(posedge clk);
      if (ovl && !seen) fail(steady_failures, $sformatf("ovl in steady state at %.2f FS, seed %0d", new_level, seed));
      seen |= ovl;
    end
    $display("run %.2f FS seed %0d with the logic: longest %0d after release, %0d later",
             new_level, seed, longest_release, longest_later);
  endtask

  // steady state over the input range in steps of 0.1 FS, up and down
  task automatic staircase(input int seed);
    bit seen;
    reset_and_release(-0.8, seed);
    seen = 1'b0;
    for (int step = -8; step <= 8; step++) begin
      level = step / 10.0;
      repeat (512) begin
        @(posedge clk);
        if (ovl && !seen) fail(steady_failures, $sformatf("ovl in the staircase at %.2f FS, seed %0d", level, seed));
        seen |= ovl;
      end
    end
    for (int step = 8; step >= -8; step--) begin
      level = step / 10.0;
      repeat (512) begin
        @(posedge clk);
        if (ovl && !seen) fail(steady_failures, $sformatf("ovl in the staircase at %.2f FS, seed %0d", level, seed));
        seen |= ovl;
      end
    end
  endtask

  // beyond the stable range: ovl, a hold of at least 16 cycles, then a loop
  // that converts again once the input is back in range
  task automatic overload_and_recovery(input real beyond, input real back, input int seed);
    int waited;
    int tripped_before;
    reset_and_release(beyond, seed);
    tripped_before = overload_count;
    waited = 0;
    while (overload_count == tripped_before && waited < 1024) begin
      @(posedge clk or posedge int_rst);
      waited++;
    end
    if (overload_count == tripped_before) begin
      fail(overload_failures, $sformatf("no ovl at %.2f FS within 1024 cycles, seed %0d", beyond, seed));
      return;
    end
    level = back;
    @(negedge int_rst);
    tripped_before = overload_count;
    clear_records(64);
    cycles(64 + 1024);
    if (overload_count != tripped_before)
      fail(overload_failures, $sformatf("overload again at %.2f FS after recovery, seed %0d", back, seed));
    if (ovl !== 1'b1) fail(overload_failures, "ovl not sticky after recovery");
    if (mean() - back > 0.02 || back - mean() > 0.02)
      fail(overload_failures, $sformatf("mean %.4f at %.2f FS after recovery, seed %0d", mean(), back, seed));
  endtask

  // rst_n pulses shorter than a clock period, at several phases of the clock
  task automatic short_pulses(input int seed);
    real widths[4] = '{0.5, 5.0, 20.0, 40.0};
    real phases[3] = '{0.2, 0.45, 0.95};
    reset_and_release(0.3, seed);
    foreach (widths[w])
      foreach (phases[p]) begin
        @(posedge clk);
        #(phases[p] * period) rst_n = 1'b0;
        #(widths[w]) rst_n = 1'b1;
        cycles(RELEASE_EDGES + 8);
        if (int_rst !== 1'b0) fail(pulse_failures, "int_rst still asserted after a short pulse");
      end
  endtask

  // runs of exactly the limit pass, and ovl asserts on the bit that makes a
  // run one longer; bit i is decided on the (i+1)th edge after release and
  // driven 3 ns later, as the comparator drives bs
  task automatic threshold_check(input logic value);
    logic bits[$];
    int trip;
    repeat (RUN_LIMIT) bits.push_back(value);
    repeat (RUN_LIMIT) bits.push_back(!value);
    bits.push_back(value);
    repeat (RUN_LIMIT + 1) bits.push_back(!value);
    trip = bits.size() - 1;

    probe_rst_n = 1'b0;
    probe_bs = 1'b0;
    cycles(2);
    #(0.3 * period) probe_rst_n = 1'b1;
    @(negedge probe_int_rst);
    for (int i = 0; i <= bits.size(); i++) begin
      @(posedge clk);
      #0.1;
      if (probe_ovl !== (i - 1 >= trip)) begin
        fail(threshold_failures, $sformatf("ovl %b with %0d bits sampled, run limit %0d", probe_ovl, i, RUN_LIMIT));
        break;
      end
      if (i < bits.size()) #2.9 probe_bs = bits[i];
    end
    if (probe_int_rst !== 1'b1) fail(threshold_failures, "no overload reset after a run one past the limit");
  endtask

  // DC sweep beyond the range: the mean must rise until ovl asserts
  task automatic sweep(input real sign, input int seed);
    real previous;
    int tripped;
    previous = -2.0;
    tripped = 0;
    for (int step = 80; step <= 100 && tripped == 0; step++) begin
      reset_and_release(sign * step / 100.0, seed);
      clear_records(64);
      repeat (64 + 2048) begin
        @(posedge clk);
        if (ovl) tripped = step;
      end
      if (tripped == 0) begin
        if (sign * mean() <= previous)
          fail(sweep_failures, $sformatf("mean %.4f at %.2f FS does not move on from %.4f",
                                         mean(), sign * step / 100.0, sign * previous));
        previous = sign * mean();
      end
    end
    if (tripped == 0) fail(sweep_failures, $sformatf("no ovl up to %.2f FS", sign));
    else $display("sweep %.0f: ovl first at %.2f FS, mean %.4f just below", sign, sign * tripped / 100.0, sign * previous);
  endtask

  // run lengths of the model alone, released as the logic releases it
  task automatic record_runs(input string name, input real new_level, input real new_amplitude,
                             input int seed, input int count);
    rst_n = 1'b0;
    bypass = 1'b1;
    bench_rst = 1'b1;
    model.restart(seed, JITTER_PS);
    level = new_level;
    amplitude = new_amplitude;
    frequency = new_amplitude != 0.0 ? 227.0 / 65536.0 / period * 1e9 : 0.0;
    cycles(4);
    @(posedge clk) bench_rst <= 1'b0;
    clear_records(0);
    cycles(count);
    $display("runs %s seed %0d: %0d after release, %0d later", name, seed, longest_release, longest_later);
    bench_rst = 1'b1;
    bypass = 1'b0;
    amplitude = 0.0;
    frequency = 0.0;
  endtask

  initial begin
    #2;
    if (model.tcq_ns >= 3.0) $fatal(1, "the model's clock-to-q of %g ns is later than the bench's 3 ns", model.tcq_ns);
    $display("run limit %0d, release after %0d cycles, overload hold %0d cycles, rc1 %.3f, rc2 %.3f",
             ctrl.RUN_LIMIT, ctrl.RELEASE_CYCLES, ctrl.OVERLOAD_CYCLES, model.rc1, model.rc2);
    if (ctrl.RUN_LIMIT != RUN_LIMIT) fail(threshold_failures, $sformatf("run limit %0d in the logic", ctrl.RUN_LIMIT));

    threshold_check(1'b1);
    threshold_check(1'b0);

    for (int seed = 1; seed <= SEEDS; seed++) begin
      release_at(0.8, seed);
      release_at(-0.8, seed);
    end
    staircase(1);
    overload_and_recovery(1.2, 0.5, 1);
    overload_and_recovery(-1.2, -0.5, 2);
    short_pulses(1);
    sweep(1.0, 1);
    sweep(-1.0, 1);

    for (int seed = 1; seed <= SEEDS; seed++) begin
      record_runs("+0.80 FS", 0.8, 0.0, seed, 8192);
      record_runs("-0.80 FS", -0.8, 0.0, seed, 8192);
      record_runs("+0.90 FS", 0.9, 0.0, seed, 8192);
      record_runs("-0.90 FS", -0.9, 0.0, seed, 8192);
      record_runs("-1 dBFS sine", 0.0, 10.0 ** (-1.0 / 20.0), seed, 16384);
    end

    $display("reset_failures = %0d", reset_failures);
    $display("tap_failures = %0d", tap_failures);
    $display("release_failures = %0d", release_failures);
    $display("steady_failures = %0d", steady_failures);
    $display("overload_failures = %0d", overload_failures);
    $display("pulse_failures = %0d", pulse_failures);
    $display("sweep_failures = %0d", sweep_failures);
    $display("threshold_failures = %0d", threshold_failures);
    $display("failures = %0d", reset_failures + tap_failures + release_failures + steady_failures
                               + overload_failures + pulse_failures + sweep_failures + threshold_failures);
    $finish;
  end

endmodule
