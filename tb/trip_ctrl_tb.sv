`timescale 1ns / 1ps

// Self-checking testbench of trip_ctrl around the behavioural trip_top
module trip_ctrl_tb;

  localparam int WAKE_CYCLES = 60;
  localparam int PD_PULSE_CYCLES = 10;
  localparam real LSB_NA = 1000.0 / 64.0;
  localparam int TIMEOUT_CYCLES = 400;

  localparam logic [1:0] CONTROL = 2'd0;
  localparam logic [1:0] ALPHA = 2'd1;
  localparam logic [1:0] BETA = 2'd2;
  localparam logic [1:0] STATUS = 2'd3;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic write = 1'b0;
  logic [1:0] address = CONTROL;
  logic [7:0] write_data = 8'd0;
  logic [7:0] read_data;
  logic strobe = 1'b0;
  logic pd, ready, decision, out;
  logic [5:0] a, b;
  real current_na = 0.0;

  int failures = 0;

  trip_ctrl #(
      .WAKE_CYCLES(WAKE_CYCLES),
      .PD_PULSE_CYCLES(PD_PULSE_CYCLES)
  ) dut (
      .clk(clk),
      .rst_n(rst_n),
      .write(write),
      .address(address),
      .write_data(write_data),
      .read_data(read_data),
      .strobe(strobe),
      .trip_out(out),
      .pd(pd),
      .a(a),
      .b(b),
      .ready(ready),
      .decision(decision)
  );

  trip_top_model model (
      .current_na(current_na),
      .pd(pd),
      .a(a),
      .b(b),
      .out(out)
  );

  always #50 clk = ~clk;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL at %0.0f ns: %s", $realtime, what);
    end
  endtask

  // Edge log
  // Outputs move on rising edges and are sampled at the falling edge after; the log holds the
  // number of the rising edge at which each event happened.
  int edge_count = 0;
  int edges_since_reset = 0;
  int pd_rise_edge = -1, pd_fall_edge = -1, pd_rises = 0;
  int ready_rise_edge = -1, ready_fall_edge = -1;
  int a_edge = -1, b_edge = -1;
  int pd_low_edges = 0;
  logic out_at_edge, out_at_edge_before;
  logic pd_last = 1'b1, ready_last = 1'b0;
  logic [5:0] a_last = 6'd31, b_last = 6'd31;

  always @(posedge clk) begin
    edge_count++;
    edges_since_reset = rst_n ? edges_since_reset + 1 : 0;
    out_at_edge_before = out_at_edge;
    out_at_edge = out;
  end

  always @(negedge rst_n) edges_since_reset = 0;

  always @(negedge clk) begin
    if (pd && !pd_last) begin
      pd_rise_edge = edge_count;
      pd_rises++;
    end
    if (!pd && pd_last) pd_fall_edge = edge_count;
    if (ready && !ready_last) ready_rise_edge = edge_count;
    if (!ready && ready_last) ready_fall_edge = edge_count;
    pd_low_edges = pd ? 0 : pd_low_edges + 1;

    if (a != a_last) a_edge = edge_count;
    if (b != b_last) b_edge = edge_count;
    if (rst_n && (a != a_last || b != b_last))
      check(pd && pd_last, $sformatf("code changed on edge %0d with pd %b before and %b after",
                                     edge_count, pd_last, pd));

    if (ready)
      check(!pd && pd_low_edges > WAKE_CYCLES,
            $sformatf("ready high with pd %b, %0d cycles after pd fell", pd, pd_low_edges - 1));

    if (edges_since_reset >= 5)
      check(decision === out_at_edge_before,
            $sformatf("decision %b, out two edges back %b", decision, out_at_edge_before));

    pd_last = pd;
    ready_last = ready;
    a_last = a;
    b_last = b;
  end

  // Host access
  task automatic write_register(input logic [1:0] where, input logic [7:0] data,
                                output int write_edge);
    @(negedge clk);
    write = 1'b1;
    address = where;
    write_data = data;
    write_edge = edge_count + 1;
    @(negedge clk);
    write = 1'b0;
    address = CONTROL;
    write_data = 8'd0;
  endtask

  task automatic read_register(input logic [1:0] where, input logic [7:0] expected,
                               input string what);
    @(negedge clk);
    address = where;
    #1;
    check(read_data === expected, $sformatf("%s: read %0d from address %0d, expected %0d", what,
                                            read_data, where, expected));
    address = CONTROL;
  endtask

  task automatic wait_ready(input string what);
    int cycles = 0;
    while (!ready && cycles < TIMEOUT_CYCLES) begin
      @(negedge clk);
      cycles++;
    end
    check(ready, $sformatf("%s: ready did not rise within %0d cycles", what, TIMEOUT_CYCLES));
  endtask

  // A code write while enabled must go through exactly one pd pulse.
  task automatic code_write_enabled(input logic [1:0] where, input logic [5:0] code,
                                    input string what);
    int write_edge, rises;
    rises = pd_rises;
    write_register(where, {2'b11, code}, write_edge);
    wait_ready(what);
    check(pd_rises == rises + 1, $sformatf("%s: %0d pd pulses", what, pd_rises - rises));
    check(pd_rise_edge == write_edge, $sformatf("%s: pd rose %0d edges after the write", what,
                                                pd_rise_edge - write_edge));
    check(pd_fall_edge - pd_rise_edge == PD_PULSE_CYCLES,
          $sformatf("%s: pd high for %0d cycles", what, pd_fall_edge - pd_rise_edge));
    check(ready_fall_edge == write_edge, $sformatf("%s: ready fell %0d edges after the write",
                                                   what, ready_fall_edge - write_edge));
    check(ready_rise_edge - pd_fall_edge == WAKE_CYCLES,
          $sformatf("%s: ready rose %0d cycles after pd fell", what, ready_rise_edge - pd_fall_edge));
    if (where == ALPHA) begin
      check(a == code && a_edge > pd_rise_edge && a_edge < pd_fall_edge,
            $sformatf("%s: a = %0d applied on edge %0d, pd %0d to %0d", what, a, a_edge,
                      pd_rise_edge, pd_fall_edge));
      read_register(ALPHA, {2'b00, code}, what);
    end else begin
      check(b == code && b_edge > pd_rise_edge && b_edge < pd_fall_edge,
            $sformatf("%s: b = %0d applied on edge %0d, pd %0d to %0d", what, b, b_edge,
                      pd_rise_edge, pd_fall_edge));
      read_register(BETA, {2'b00, code}, what);
    end
  endtask

  // One tester strobe, asynchronous to clk, held for some cycles; one step and one pulse only
  task automatic strobe_step(input bit ladder_b, input int hold_cycles, input string what);
    logic [5:0] code_before, other_code;
    int rises;
    code_before = ladder_b ? b : a;
    other_code = ladder_b ? a : b;
    rises = pd_rises;
    @(negedge clk);
    #23 strobe = 1'b1;
    repeat (hold_cycles) @(negedge clk);
    #31 strobe = 1'b0;
    #1000;
    wait_ready(what);
    check(pd_rises == rises + 1, $sformatf("%s: %0d pd pulses", what, pd_rises - rises));
    check((ladder_b ? b : a) == code_before + 6'd1, $sformatf("%s: code %0d after %0d", what,
                                                         ladder_b ? b : a, code_before));
    check((ladder_b ? a : b) == other_code, $sformatf("%s: the other_code ladder moved", what));
  endtask

  int write_edge, rises, flip;
  logic result, result_last;

  initial begin
    // After reset
    #230 rst_n = 1'b1;
    repeat (3) @(negedge clk);
    check(pd === 1'b1 && a === 6'd31 && b === 6'd31 && ready === 1'b0 && decision === 1'b0,
          "outputs after reset");
    read_register(CONTROL, 8'd0, "reset");
    read_register(ALPHA, 8'd31, "reset");
    read_register(BETA, 8'd31, "reset");
    read_register(STATUS, 8'd0, "reset");

    // Writes while disabled go straight to the codes
    write_register(ALPHA, 8'hc5, write_edge);
    check(a == 6'd5 && a_edge == write_edge, "ALPHA written while disabled is applied at once");
    write_register(BETA, 8'h7f, write_edge);
    check(b == 6'd63 && b_edge == write_edge, "BETA written while disabled is applied at once");
    read_register(ALPHA, 8'd5, "ALPHA while disabled");
    read_register(BETA, 8'd63, "BETA while disabled");
    write_register(STATUS, 8'hff, write_edge);
    read_register(STATUS, 8'd0, "STATUS is read only");
    write_register(CONTROL, 8'hf8, write_edge);
    read_register(CONTROL, 8'd0, "unused CONTROL bits");
    write_register(CONTROL, 8'h06, write_edge);
    read_register(CONTROL, 8'h06, "TEST and TEST_LADDER");
    check(pd === 1'b1 && ready === 1'b0, "pd stays high while disabled");

    // Test mode is idle while disabled
    @(negedge clk);
    #17 strobe = 1'b1;
    repeat (5) @(negedge clk);
    strobe = 1'b0;
    repeat (5) @(negedge clk);
    check(a == 6'd5 && b == 6'd63 && pd === 1'b1, "strobe while disabled");

    // Enable and disable
    write_register(ALPHA, 8'd15, write_edge);
    write_register(BETA, 8'd20, write_edge);
    write_register(CONTROL, 8'h01, write_edge);
    check(pd_fall_edge == write_edge, "pd falls on the enabling write");
    wait_ready("enable");
    check(ready_rise_edge - pd_fall_edge == WAKE_CYCLES,
          $sformatf("ready rose %0d cycles after enable", ready_rise_edge - pd_fall_edge));
    read_register(STATUS, 8'h01, "READY after enable");
    read_register(CONTROL, 8'h01, "CONTROL after enable");

    write_register(CONTROL, 8'h00, write_edge);
    check(pd_rise_edge == write_edge && ready_fall_edge == write_edge,
          "pd rises and ready falls on the disabling write");
    read_register(STATUS, 8'h00, "READY after disable");

    write_register(CONTROL, 8'h01, write_edge);
    wait_ready("enable again");

    // Code writes while enabled
    code_write_enabled(ALPHA, 6'd42, "ALPHA while enabled");
    code_write_enabled(BETA, 6'd9, "BETA while enabled");
    code_write_enabled(ALPHA, 6'd15, "ALPHA back to 15");
    code_write_enabled(BETA, 6'd20, "BETA back to 20");

    // A second write inside the pulse restarts it; a write inside the wake time pulses again
    rises = pd_rises;
    write_register(ALPHA, 8'd16, write_edge);
    repeat (2) @(negedge clk);
    write_register(BETA, 8'd21, write_edge);
    wait_ready("write inside the pulse");
    check(pd_rises == rises + 1 && pd_fall_edge - write_edge == PD_PULSE_CYCLES,
          "write inside the pulse extends the same pulse");
    check(a == 6'd16 && b == 6'd21, "both codes applied after writes inside one pulse");

    rises = pd_rises;
    write_register(ALPHA, 8'd17, write_edge);
    repeat (PD_PULSE_CYCLES + 20) @(negedge clk);
    check(!ready && !pd, "in the wake time");
    write_register(ALPHA, 8'd15, write_edge);
    wait_ready("write inside the wake time");
    check(pd_rises == rises + 2 && ready_rise_edge - pd_fall_edge == WAKE_CYCLES,
          "write inside the wake time pulses again and waits the whole wake time");
    check(a == 6'd15, "a after a write inside the wake time");

    write_register(BETA, 8'd20, write_edge);
    wait_ready("BETA 20");

    // Disabled inside a pulse: the code is still applied, and pd stays high
    write_register(ALPHA, 8'd7, write_edge);
    write_register(CONTROL, 8'h00, write_edge);
    repeat (PD_PULSE_CYCLES + 5) @(negedge clk);
    check(pd === 1'b1 && !ready && a == 6'd7 && pd_fall_edge < write_edge,
          "disabled inside a pulse");
    write_register(ALPHA, 8'd15, write_edge);
    write_register(CONTROL, 8'h01, write_edge);
    wait_ready("enable after the disabled pulse");

    // Decision follows out, a = 15 and b = 20
    current_na = 40 * LSB_NA;
    #2000;
    check(out === 1'b1 && decision === 1'b1, "decision high above the upper trip");
    read_register(STATUS, 8'h03, "DECISION high");
    current_na = -10 * LSB_NA;
    #2000;
    check(out === 1'b1 && decision === 1'b1, "decision holds inside the hysteresis");
    current_na = -30 * LSB_NA;
    #2000;
    check(out === 1'b0 && decision === 1'b0, "decision low below the lower trip");
    read_register(STATUS, 8'h01, "DECISION low");

    // Strobes outside test mode do nothing
    rises = pd_rises;
    @(negedge clk);
    #41 strobe = 1'b1;
    repeat (3) @(negedge clk);
    strobe = 1'b0;
    repeat (5) @(negedge clk);
    check(pd_rises == rises && a == 6'd15 && b == 6'd20 && ready, "strobe outside test mode");

    // Test mode, ladder A, input held at 20.5 LSB: the decision falls from code 20 on
    current_na = 20.5 * LSB_NA;
    code_write_enabled(ALPHA, 6'd16, "ALPHA 16 for test");
    write_register(CONTROL, 8'h03, write_edge);
    result_last = 1'b1;
    flip = -1;
    for (int step = 0; step < 7; step++) begin
      strobe_step(1'b0, step == 3 ? 20 : 1, $sformatf("ladder A step %0d", step));
      read_register(STATUS, {5'b0, a <= 6'd19, a <= 6'd19, 1'b1},
                    $sformatf("TEST_RESULT at a = %0d", a));
      result = dut.test_result;
      if (result != result_last && flip < 0) flip = a;
      result_last = result;
    end
    $display("ladder A: decision flips at code %0d with %.1f nA held (expected 20)", flip,
             current_na);
    check(flip == 20, "ladder A flip code");

    // Wrap from 63 to 0
    code_write_enabled(ALPHA, 6'd62, "ALPHA 62 for wrap");
    strobe_step(1'b0, 1, "ladder A to 63");
    strobe_step(1'b0, 1, "ladder A wrap");
    check(a == 6'd0, "ladder A wraps from 63 to 0");
    read_register(STATUS, 8'h07, "TEST_RESULT at a = 0");

    // Test mode, ladder B, input held at -27.5 LSB
    // out wakes low, so after each step the input is taken above the upper trip and back
    // to the held level, and the decision then reads whether the lower trip lies below it.
    code_write_enabled(ALPHA, 6'd15, "ALPHA 15 for ladder B");
    current_na = -27.5 * LSB_NA;
    code_write_enabled(BETA, 6'd23, "BETA 23 for test");
    write_register(CONTROL, 8'h07, write_edge);
    result_last = 1'b0;
    flip = -1;
    for (int step = 0; step < 7; step++) begin
      strobe_step(1'b1, 1, $sformatf("ladder B step %0d", step));
      check(dut.test_result === 1'b0, "TEST_RESULT low after wake with a negative input");
      current_na = 40 * LSB_NA;
      #1000;
      current_na = -27.5 * LSB_NA;
      #1000;
      read_register(STATUS, {5'b0, 1'b0, b >= 6'd27, 1'b1}, $sformatf("DECISION at b = %0d", b));
      result = decision;
      if (result != result_last && flip < 0) flip = b;
      result_last = result;
    end
    $display("ladder B: decision flips at code %0d with %.1f nA held (expected 27)", flip,
             current_na);
    check(flip == 27, "ladder B flip code");

    // Test mode off
    write_register(CONTROL, 8'h01, write_edge);
    rises = pd_rises;
    @(negedge clk);
    #29 strobe = 1'b1;
    repeat (3) @(negedge clk);
    strobe = 1'b0;
    repeat (5) @(negedge clk);
    check(pd_rises == rises, "strobe after test mode");

    // Reset while running acts at once
    current_na = 0.0;
    #37 rst_n = 1'b0;
    #1;
    check(pd === 1'b1 && !ready && a == 6'd31 && b == 6'd31 && !decision,
          "outputs at once when reset is asserted");
    #500 rst_n = 1'b1;
    repeat (3) @(negedge clk);
    read_register(CONTROL, 8'd0, "CONTROL after a second reset");
    read_register(ALPHA, 8'd31, "ALPHA after a second reset");
    write_register(CONTROL, 8'h01, write_edge);
    wait_ready("enable after a second reset");

    check(model.code_changes_awake == 0,
          $sformatf("model saw %0d code changes while awake", model.code_changes_awake));
    $display("failures = %0d", failures);
    $finish;
  end

  // Whole-run limit
  initial begin
    #5ms;
    check(1'b0, "bench did not finish");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
