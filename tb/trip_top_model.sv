`timescale 1ns / 1ps

// Behavioural trip_top for the logic testbench, which also counts code changes while awake
module trip_top_model #(
    parameter real I_REF_NA = 1000.0,
    parameter real WAKE_HOLD_NS = 3000.0
) (
    input  real        current_na,
    input  logic       pd,
    input  logic [5:0] a,
    input  logic [5:0] b,
    output logic       out
);

  real upper_na, lower_na;
  realtime pd_fall;
  int code_changes_awake = 0;

  assign upper_na = (a + 1) * I_REF_NA / 64.0;
  assign lower_na = -((b + 1) * I_REF_NA / 64.0);

  initial begin
    out = 1'b0;
    pd_fall = 0;
  end

  always @(negedge pd) pd_fall = $realtime;

  // Looked at 1 ps after the change, so that a code moving on the same edge as pd (reset) is left
  // to the testbench's own edge log.
  always @(a or b) begin
    #0.001;
    if (pd === 1'b0) begin
      code_changes_awake++;
      $display("%0.0f ns: model: code changed while awake (a = %0d, b = %0d)", $realtime, a, b);
    end
  end

  // Evaluated every 10 ns, 3 ns off the clock grid, so out never moves on a clock edge
  initial begin
    #3;
    forever begin
      if (pd !== 1'b0 || $realtime - pd_fall < WAKE_HOLD_NS) out = 1'b0;
      else if (current_na > upper_na) out = 1'b1;
      else if (current_na < lower_na) out = 1'b0;
      #10;
    end
  end

endmodule
