`timescale 1ns/1ps

module tb_sumcolp_cal_reset;

  localparam real PERIOD = 31.25;
  localparam int SEARCH_CYCLES = 100;

  logic       clk = 1'b0;
  logic       en = 1'bx;
  logic       cmp = 1'bx;
  logic [4:0] code;
  logic       det_rst, strobe, done, fail;
  int         threshold = 32;

  sumcolp_cal dut (
      .clk(clk), .en(en), .cmp(cmp), .code(code),
      .det_rst(det_rst), .strobe(strobe), .done(done), .fail(fail)
  );

  always #(PERIOD / 2) clk = ~clk;

  // COMPARATOR
  // The latch powers up unknown and takes a decision only on the strobe.
  always @(posedge strobe) cmp <= #2 (int'(code) >= threshold);

  // SAMPLING
  // Each output bit is tested alone, because Icarus gives a wrong $isunknown on some
  // concatenations of known bits.
  logic [8:0] unknown_bits = '0;
  bit         watching = 1'b0;
  int         samples = 0;

  always @(posedge clk or negedge clk or code or det_rst or strobe or done or fail) begin
    logic [8:0] outputs;
    #0.2;
    outputs = {code, det_rst, strobe, done, fail};
    if (watching) begin
      samples++;
      for (int i = 0; i < 9; i++)
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
          if (!unknown_bits[i])
            $display("output bit %0d unknown at %t (code %b det_rst %b strobe %b done %b fail %b)",
                     i, $realtime, code, det_rst, strobe, done, fail);
          unknown_bits[i] = 1'b1;
        end
    end
  end

  // SEQUENCE
  task automatic search(input int level);
    threshold = level;
    en = 1'b0;
    repeat (3) @(posedge clk);
    #1.0;
    watching = 1'b1;
    #6.0;
    en = 1'b1;
    repeat (SEARCH_CYCLES) @(posedge clk);
    if (done === 1'b0) $fatal(1, "threshold %0d: done is %b after %0d cycles", level, done, SEARCH_CYCLES);
  endtask

  initial begin
    $timeformat(-9, 2, " ns", 12);
    repeat (3) @(posedge clk);
    #11.0;
    search(32);
    search(9);

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", $countones(unknown_bits));
    $finish;
  end

endmodule
