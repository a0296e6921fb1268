`timescale 1ns/1ps

module tb_sumcolp_cal;

  localparam real PERIOD = 31.25;
  localparam int MAX_CYCLES = 81;

  logic       clk = 1'b0;
  logic       en = 1'b1;
  logic       cmp = 1'bx;
  logic [4:0] code;
  logic       det_rst, strobe, done, fail;

  int passed = 0;
  int failed = 0;
  int threshold = 32;   // lowest passing code, 32 when none passes
  bit watch_x = 1'b0;

  sumcolp_cal dut (
      .clk(clk), .en(en), .cmp(cmp), .code(code),
      .det_rst(det_rst), .strobe(strobe), .done(done), .fail(fail)
  );

  always #(PERIOD / 2) clk = ~clk;

  // COMPARATOR MODEL
  // Latches on the strobe's rising edge and holds, like the SR latch behind the StrongARM.
  always @(posedge strobe) cmp <= #2 (int'(code) >= threshold);

  // CHECKING
  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL at %t: %s", $realtime, what);
    end
  endtask

  // UNKNOWN OUTPUTS
  // Icarus returns 1 from $isunknown on a concatenation of known bits, so the reduction XOR
  // is used, which is unknown exactly when some bit is X or Z.
  int unknown_seen = 0;

  always @(negedge clk or negedge en or posedge en) begin
    #0.2;
    if (watch_x && ^{code, det_rst, strobe, done, fail} === 1'bx) begin
      if (unknown_seen == 0)
        $display("unknown output at %t: code %b det_rst %b strobe %b done %b fail %b",
                 $realtime, code, det_rst, strobe, done, fail);
      unknown_seen++;
    end
  end

  // RESET VALUES
  always @(negedge en) begin
    #0.1;
    check(code == 5'd15 && det_rst && !strobe && !done && !fail,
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
    int strobe_expect[6]  = '{21, 38, 52, 63, 71, 79};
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

  task automatic search(input int level, input real phase);
    real cycles, t_start;
    int expect_code;
    bit expect_fail;
    int trials;
    expect_code = (level > 31) ? 31 : level;
    expect_fail = (level > 31);
    trials      = (level >= 31) ? 6 : 5;
    threshold   = level;

    en = 1'b0;
    repeat (3) @(posedge clk);
    #(phase);
    en = 1'b1;
    t_start = $realtime;
    wait_done(cycles, t_start);

    check(cycles > 0.0, $sformatf("threshold %0d: done never rose", level));
    check(cycles <= MAX_CYCLES, $sformatf("threshold %0d: done after %0.2f cycles", level, cycles));
    #1;
    check(code == expect_code[4:0] && fail == expect_fail,
          $sformatf("threshold %0d: code %0d fail %b, expected %0d fail %b",
                    level, code, fail, expect_code, expect_fail));
    check(schedule_ok(trials), $sformatf("threshold %0d: %0d strobes from edge %0d, %0d releases, done at edge %0d",
                                         level, strobe_edges.size(),
                                         strobe_edges.size() ? strobe_edges[0] : 0,
                                         release_edges.size(), done_edge));
  endtask

  // FROZEN RESULT
  task automatic hold_after_done(input int level);
    logic [4:0] code_held;
    logic       fail_held;
    bit         steady = 1'b1;
    code_held = code;
    fail_held = fail;
    for (int i = 0; i < 40; i++) begin
      @(negedge clk);
      cmp = ~cmp;
      #3;
      if (code !== code_held || fail !== fail_held || done !== 1'b1 || strobe !== 1'b0) steady = 1'b0;
    end
    check(steady, $sformatf("threshold %0d: result moved after done", level));
  endtask

  // SHORT ENABLE PULSE
  // The pulse is 4 ns wide and placed at an offset after a rising clk edge, so some pulses
  // hold no clock edge at all.
  task automatic short_pulse(input int level, input real offset);
    real cycles, t_start;
    int expect_code;
    expect_code = (level > 31) ? 31 : level;
    threshold   = level;
    @(posedge clk);
    #(offset);
    en = 1'b0;
    #4;
    check(!done && code == 5'd15, $sformatf("pulse at %0.1f ns: not cleared", offset));
    en = 1'b1;
    t_start = $realtime;
    wait_done(cycles, t_start);
    #1;
    check(cycles > 0.0 && cycles <= MAX_CYCLES,
          $sformatf("pulse at %0.1f ns: done after %0.2f cycles", offset, cycles));
    check(code == expect_code[4:0] && !fail,
          $sformatf("pulse at %0.1f ns: code %0d, expected %0d", offset, code, expect_code));
  endtask

  // SEQUENCE
  int levels[9] = '{0, 1, 5, 15, 16, 30, 31, 32, 23};

  initial begin
    $timeformat(-9, 2, " ns", 12);
    #5;
    en = 1'b0;
    #0.5;
    watch_x = 1'b1;

    foreach (levels[i]) begin
      search(levels[i], 3.0 + 7.0 * (i % 4));
      hold_after_done(levels[i]);
    end

    for (int level = 0; level <= 32; level++) search(level, 11.0);

    short_pulse(9, 2.0);
    short_pulse(22, 12.0);
    short_pulse(3, 26.0);
    short_pulse(27, 29.0);

    // restart in the middle of a search
    threshold = 12;
    en = 1'b0;
    repeat (2) @(posedge clk);
    en = 1'b1;
    repeat (30) @(posedge clk);
    short_pulse(18, 20.0);

    check(unknown_seen == 0, $sformatf("%0d samples with an unknown output", unknown_seen));

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "sumcolp_cal testbench failed");
    $finish;
  end

endmodule
