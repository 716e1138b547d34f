`timescale 1ns / 1ns

// trip_ctrl with a short host sequence, for the whole-circuit run in ngspice (d_cosim)
module trip_cosim #(
    parameter int WRITE_CYCLE = 40,
    parameter logic [5:0] NEW_ALPHA = 6'd15,
    parameter logic [5:0] NEW_BETA = 6'd23
) (
    input  logic       clk,
    input  logic       trip_out,
    output logic       pd_n,
    output logic [5:0] a_n,
    output logic [5:0] b_n,
    output logic       ready,
    output logic       decision
);

  // trip_top's inputs leave inverted and the deck's bridges invert them back. The bridges hold 0
  // through the operating point, which then reads as pd high (codes 63), so trip_top starts
  // powered down as it does under trip_ctrl's reset.
  logic pd;
  logic [5:0] a, b;
  assign pd_n = ~pd;
  assign a_n = ~a;
  assign b_n = ~b;

  logic rst_n;
  logic write = 1'b0;
  logic [1:0] address = 2'd0;
  logic [7:0] write_data = 8'd0;
  logic [7:0] read_data;

  trip_ctrl control (
      .clk(clk),
      .rst_n(rst_n),
      .write(write),
      .address(address),
      .write_data(write_data),
      .read_data(read_data),
      .strobe(1'b0),
      .trip_out(trip_out),
      .pd(pd),
      .a(a),
      .b(b),
      .ready(ready),
      .decision(decision)
  );

  int cycle = 0;
  always @(posedge clk) cycle <= cycle + 1;

  task automatic write_register(input logic [1:0] where, input logic [7:0] data);
    @(negedge clk);
    write = 1'b1;
    address = where;
    write_data = data;
    @(negedge clk);
    write = 1'b0;
  endtask

  task automatic wait_cycle(input int target);
    while (cycle < target) @(negedge clk);
  endtask

  // Host: reset, beta while disabled (applied at once), enable, then alpha once trip_top's own wake
  // hold is over, which takes one pd pulse of PD_PULSE_CYCLES
  // rst_n falls at time 0, so trip_ctrl's reset acts at once.
  initial begin
    rst_n = 1'b0;
    wait_cycle(3);
    rst_n = 1'b1;
    wait_cycle(5);
    write_register(2'd2, {2'b00, NEW_BETA});
    write_register(2'd0, 8'h01);
    wait_cycle(WRITE_CYCLE);
    write_register(2'd1, {2'b00, NEW_ALPHA});
  end

endmodule
