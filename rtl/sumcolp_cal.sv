// Successive-approximation search for the lowest bias code that reaches the target swing.
`timescale 1ns/1ps

module sumcolp_cal #(
    parameter int TRIAL1_CYCLES = 20,
    parameter int TRIAL2_CYCLES = 17,
    parameter int TRIAL3_CYCLES = 14,
    parameter int TRIAL4_CYCLES = 11,
    parameter int TRIAL5_CYCLES = 8,
    parameter int TRIAL6_CYCLES = 8
) (
    input  logic       clk,
    input  logic       en,
    input  logic       cmp,       // high when the detector is at or above the reference
    output logic [4:0] code,
    output logic       det_rst,
    output logic       strobe,
    output logic       done,
    output logic       fail
);

  localparam logic [4:0] IDLE_CODE = 5'd15;

  // ENABLE SYNCHRONISER
  logic sync1, sync2;

  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      sync1 <= 1'b0;
      sync2 <= 1'b0;
    end else begin
      sync1 <= 1'b1;
      sync2 <= sync1;
    end
  end

  // TRIAL TIMING
  // A trial of L cycles starts on the edge that applies its code (cycle 0). det_rst falls at
  // the start of cycle L-3, strobe is high for cycle L-1, and cmp is read on the edge that
  // ends cycle L-1, which is also cycle 0 of the next trial. Trial 1 starts on the edge that
  // sets sync2, with the idle code 15 already applied since en was low.
  logic [2:0] trial;              // 0 to 5
  logic [4:0] elapsed;            // cycles since the trial's first edge
  logic [4:0] acc;                // failing codes counted so far
  logic [4:0] last_cycle;
  logic [4:0] weight;
  logic [4:0] acc_next;
  logic [4:0] elapsed_next;

  always_comb begin
    case (trial)
      3'd0:    last_cycle = 5'(TRIAL1_CYCLES - 1);
      3'd1:    last_cycle = 5'(TRIAL2_CYCLES - 1);
      3'd2:    last_cycle = 5'(TRIAL3_CYCLES - 1);
      3'd3:    last_cycle = 5'(TRIAL4_CYCLES - 1);
      3'd4:    last_cycle = 5'(TRIAL5_CYCLES - 1);
      default: last_cycle = 5'(TRIAL6_CYCLES - 1);
    endcase
  end

  assign weight       = (trial < 3'd5) ? (5'd16 >> trial) : 5'd0;
  assign acc_next     = cmp ? acc : (acc | weight);
  assign elapsed_next = elapsed + 5'd1;

  // SEARCH
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      trial   <= 3'd0;
      elapsed <= 5'd0;
      acc     <= 5'd0;
      code    <= IDLE_CODE;
      det_rst <= 1'b1;
      strobe  <= 1'b0;
      done    <= 1'b0;
      fail    <= 1'b0;
    end else if (sync2 && !done) begin
      if (elapsed == last_cycle) begin
        // read edge
        elapsed <= 5'd0;
        det_rst <= 1'b1;
        strobe  <= 1'b0;
        acc     <= acc_next;
        if (trial < 3'd4) begin
          trial <= trial + 3'd1;
          code  <= acc_next | ((weight >> 1) - 5'd1);
        end else if (trial == 3'd4 && acc_next == 5'd31) begin
          trial <= 3'd5;
          code  <= 5'd31;
        end else if (trial == 3'd4) begin
          code <= acc_next;
          done <= 1'b1;
        end else begin
          done <= 1'b1;
          fail <= !cmp;
        end
      end else begin
        elapsed <= elapsed_next;
        det_rst <= (elapsed_next < last_cycle - 5'd2);
        strobe  <= (elapsed_next == last_cycle);
      end
    end
  end

endmodule
