// Calibration logic with a comparator that latches the model's amplitude decision at each strobe.
`timescale 1ns/1ps

module sumcolp_cal_model (
    input  logic       clk,
    input  logic       en,
    input  logic       above,     // model amplitude at or above the flip amplitude
    output logic [4:0] code,
    output logic       det_rst,
    output logic       strobe,
    output logic       done,
    output logic       fail
);

  // COMPARATOR LATCH
  // As the StrongARM's output latch, the decision holds from one strobe to the next.
  logic cmp = 1'b0;

  always_ff @(posedge strobe) cmp <= above;

  sumcolp_cal search (
      .clk,
      .en,
      .cmp,
      .code,
      .det_rst,
      .strobe,
      .done,
      .fail
  );

endmodule
