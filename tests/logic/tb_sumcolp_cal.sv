`timescale 1ns/1ps

module tb_sumcolp_cal;

  localparam real PERIOD = 31.25;       // 32 MHz
  localparam int MAX_CYCLES = 81;
  localparam real SETTLE = 125.0;       // code change to detector release
  localparam real TRACK = 46.875;       // detector release to strobe
  localparam real WATCHDOG = 5.0e6;

  logic       clk = 1'b0;
  logic       en = 1'b1;
  logic       cmp = 1'bx;
  logic [4:0] code;
  logic       det_rst, strobe, done, fail;

  int passed = 0;
  int failed = 0;
  int threshold = 32;   // lowest passing code, 32 when none passes

  sumcolp_cal dut (
      .clk(clk), .en(en), .cmp(cmp), .code(code),
      .det_rst(det_rst), .strobe(strobe), .done(done), .fail(fail)
  );

  always #(PERIOD / 2) clk = ~clk;

  // CHECKING
  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL at %t: %s", $realtime, what);
    end
  endtask

  // ANALOG MODEL
  // The swing rises 12 mV a code, and the reference sits 6 mV under the swing of the threshold
  // code, so exactly the codes at or above the threshold read as passing.
  function automatic real swing_mv(input logic [4:0] value);
    return 380.0 + 12.0 * value;
  endfunction

  function automatic real reference_mv();
    return 380.0 + 12.0 * threshold - 6.0;
  endfunction

  realtime code_time = 0.0;
  realtime release_time = 0.0;

  always @(code) code_time = $realtime;
  always @(negedge det_rst) release_time = $realtime;

  // The latch behind the comparator takes the detector's state on the strobe's rising edge and
  // holds it. A detector still in reset, released too late, or released before its code had
  // settled gives an unknown decision.
  always @(posedge strobe) begin
    bit settled;
    settled = det_rst === 1'b0 && $realtime - release_time >= TRACK
              && release_time - code_time >= SETTLE;
    check(settled, $sformatf("strobe on code %0d with det_rst %b, %0.2f ns after release, %0.2f ns from code to release",
                             code, det_rst, $realtime - release_time, release_time - code_time));
    cmp <= #2 settled ? (swing_mv(code) >= reference_mv()) : 1'bx;
  end

  // RESET VALUES
  always @(negedge en) begin
    #1;
    check(code === 5'd15 && det_rst === 1'b1 && strobe === 1'b0 && done === 1'b0 && fail === 1'b0,
          $sformatf("reset values while en is low (code %0d det_rst %b strobe %b done %b fail %b)",
                    code, det_rst, strobe, done, fail));
  end

  // TRIAL SCHEDULE
  // Edges are counted from the first rising clk after en rises. With five trials the strobe
  // rises on edges 21, 38, 52, 63 and 71, a sixth trial adds 79, and det_rst falls two edges
  // ahead of each strobe.
  int edge_count = 0;
  int strobe_edges[$];
  int release_edges[$];
  int done_edge = 0;

  always @(posedge en) begin
    edge_count = 0;
    strobe_edges.delete();
    release_edges.delete();
    done_edge = 0;
  end

  always @(posedge clk) begin
    logic strobe_before, det_rst_before, done_before;
    strobe_before  = strobe;
    det_rst_before = det_rst;
    done_before    = done;
    edge_count++;
    #1;
    if (en) begin
      if (strobe && !strobe_before) strobe_edges.push_back(edge_count);
      if (!det_rst && det_rst_before) release_edges.push_back(edge_count);
      if (done && !done_before) done_edge = edge_count;
    end
  end

  function automatic bit schedule_ok(int trials);
    int strobe_expect[6] = '{21, 38, 52, 63, 71, 79};
    if (strobe_edges.size() != trials || release_edges.size() != trials) return 0;
    for (int i = 0; i < trials; i++) begin
      if (strobe_edges[i] != strobe_expect[i]) return 0;
      if (release_edges[i] != strobe_expect[i] - 2) return 0;
    end
    return done_edge == strobe_expect[trials - 1] + 1;
  endfunction

  // SEARCH
  task automatic wait_done(output real cycles, input real t_start);
    fork
      begin
        @(posedge done);
        cycles = ($realtime - t_start) / PERIOD;
      end
      begin
        #(PERIOD * (MAX_CYCLES + 20));
        cycles = -1.0;
      end
    join_any
    disable fork;
  endtask

  // Waits from the rising en for the result and checks it against the threshold.
  task automatic finish(input int level, input string label);
    real cycles, t_start;
    int expect_code;
    bit expect_fail;
    int trials;
    expect_code = (level > 31) ? 31 : level;
    expect_fail = (level > 31);
    trials      = (level >= 31) ? 6 : 5;
    t_start     = $realtime;

    wait_done(cycles, t_start);
    check(cycles > 0.0, $sformatf("%s, threshold %0d: done never rose", label, level));
    check(cycles <= MAX_CYCLES, $sformatf("%s, threshold %0d: done after %0.2f cycles", label, level, cycles));
    #1;
    check(code === expect_code[4:0] && fail === expect_fail,
          $sformatf("%s, threshold %0d: code %0d fail %b, expected %0d fail %b",
                    label, level, code, fail, expect_code, expect_fail));
    check(schedule_ok(trials), $sformatf("%s, threshold %0d: %0d strobes from edge %0d, %0d releases, done at edge %0d",
                                         label, level, strobe_edges.size(),
                                         strobe_edges.size() ? strobe_edges[0] : 0,
                                         release_edges.size(), done_edge));
  endtask

  task automatic search(input int level, input real phase);
    threshold = level;
    en = 1'b0;
    repeat (3) @(posedge clk);
    #(phase);
    en = 1'b1;
    finish(level, $sformatf("en rising %0.2f ns after clk", phase));
  endtask

  // FROZEN RESULT
  // The comparator and the threshold move under a finished search, and nothing may follow them.
  task automatic hold_after_done(input int level);
    logic [4:0] code_held;
    logic       fail_held;
    bit         steady = 1'b1;
    code_held = code;
    fail_held = fail;
    for (int i = 0; i < 40; i++) begin
      @(negedge clk);
      cmp = ~cmp;
      threshold = (threshold + 7) % 33;
      #3;
      if (code !== code_held || fail !== fail_held || done !== 1'b1 || strobe !== 1'b0) steady = 1'b0;
    end
    threshold = level;
    check(steady, $sformatf("threshold %0d: result moved after done", level));
  endtask

  // SHORT ENABLE PULSE
  // A low pulse narrower than the period, placed at an offset after a rising clk edge, so that
  // some pulses hold no clock edge at all.
  task automatic short_pulse(input int level, input real offset, input real width, input string when);
    threshold = level;
    @(posedge clk);
    #(offset);
    en = 1'b0;
    #(width);
    en = 1'b1;
    finish(level, $sformatf("%0.2f ns pulse %0.2f ns after clk %s", width, offset, when));
  endtask

  // SEQUENCE
  int levels[9] = '{0, 1, 5, 15, 16, 30, 31, 32, 23};
  real phases[8];
  realtime edge_time;

  initial begin
    #(WATCHDOG);
    $fatal(1, "watchdog: the testbench did not finish");
  end

  initial begin
    $timeformat(-9, 2, " ns", 12);
    for (int k = 0; k < 8; k++) phases[k] = 0.5 + k * PERIOD / 8.0;

    @(posedge clk);
    edge_time = $realtime;
    @(posedge clk);
    check($realtime - edge_time > PERIOD - 0.001 && $realtime - edge_time < PERIOD + 0.001,
          $sformatf("clock period %0.3f ns", $realtime - edge_time));

    foreach (levels[i]) begin
      search(levels[i], 3.0 + 7.0 * (i % 4));
      hold_after_done(levels[i]);
    end

    for (int level = 0; level <= 32; level++) search(level, phases[level % 8]);

    // after done
    for (int k = 0; k < 8; k++) begin
      short_pulse((5 * k + 3) % 33, phases[k], 4.0, "after done");
      short_pulse((11 * k + 20) % 33, phases[k], 24.0, "after done");
    end

    // in the middle of a search
    for (int k = 0; k < 8; k++) begin
      threshold = 12;
      en = 1'b0;
      repeat (2) @(posedge clk);
      en = 1'b1;
      repeat (4 + 9 * k) @(posedge clk);
      short_pulse((7 * k + 2) % 33, phases[k], 4.0, $sformatf("in edge %0d of a search", 5 + 9 * k));
    end

    foreach (levels[i]) begin
      threshold = 32 - levels[i];
      en = 1'b0;
      repeat (2) @(posedge clk);
      en = 1'b1;
      repeat (10 * i + 3) @(posedge clk);
      search(levels[i], 9.0);
    end

    $display("checks = %0d", passed + failed);
    $display("failures = %0d", failed);
    $finish;
  end

endmodule
