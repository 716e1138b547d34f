`timescale 1ns / 1ps

// Reset test of trip_ctrl, counting the outputs with any bit x or z once reset is asserted
module trip_ctrl_reset;

  logic clk = 1'b0;
  logic rst_n;
  logic write = 1'b0;
  logic [1:0] address = 2'd0;
  logic [7:0] write_data = 8'd0;
  logic strobe, trip_out;
  logic [7:0] read_data;
  logic pd, ready, decision;
  logic [5:0] a, b;

  trip_ctrl dut (
      .clk(clk),
      .rst_n(rst_n),
      .write(write),
      .address(address),
      .write_data(write_data),
      .read_data(read_data),
      .strobe(strobe),
      .trip_out(trip_out),
      .pd(pd),
      .a(a),
      .b(b),
      .ready(ready),
      .decision(decision)
  );

  // One flag an output, set when any of its bits is x or z at any check
  localparam int OUTPUTS = 6;
  bit unknown[OUTPUTS];
  string names[OUTPUTS] = '{"read_data", "pd", "a", "b", "ready", "decision"};
  int checks = 0;

  function automatic bit known(input logic [7:0] value, input int width);
    for (int bit_index = 0; bit_index < width; bit_index++)
      if (value[bit_index] !== 1'b0 && value[bit_index] !== 1'b1) return 1'b0;
    return 1'b1;
  endfunction

  task automatic check_outputs(input string when);
    logic [7:0] values[OUTPUTS];
    int widths[OUTPUTS] = '{8, 1, 6, 6, 1, 1};
    for (int where = 0; where < 4; where++) begin
      address = where[1:0];
      #1;
      if (!known(read_data, 8)) begin
        if (!unknown[0]) $display("%s: read_data = %b at address %0d", when, read_data, where);
        unknown[0] = 1'b1;
      end
    end
    address = 2'd0;
    values = '{read_data, {7'b0, pd}, {2'b0, a}, {2'b0, b}, {7'b0, ready}, {7'b0, decision}};
    for (int output_index = 1; output_index < OUTPUTS; output_index++)
      if (!known(values[output_index], widths[output_index])) begin
        if (!unknown[output_index])
          $display("%s: %s = %b", when, names[output_index], values[output_index]);
        unknown[output_index] = 1'b1;
      end
    checks++;
  endtask

  // The clock starts late, so the first check sees the asynchronous reset alone.
  initial begin
    #200;
    forever #50 clk = ~clk;
  end

  int count;

  initial begin
    // Inputs other than the host bus stay unknown through reset
    #10 rst_n = 1'b0;
    #10 check_outputs("reset asserted, no clock yet");
    #400 check_outputs("reset asserted, clock running");

    // Released with the asynchronous inputs low
    strobe = 1'b0;
    trip_out = 1'b0;
    @(negedge clk);
    rst_n = 1'b1;
    repeat (5) @(negedge clk);
    check_outputs("after release");

    count = 0;
    foreach (unknown[output_index]) count += unknown[output_index];
    if (checks != 3) begin
      $display("only %0d of 3 checks ran", checks);
      count = OUTPUTS;
    end
    $display("reset_unknown = %0d", count);
    $finish;
  end

endmodule
