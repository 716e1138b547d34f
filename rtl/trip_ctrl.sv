`timescale 1ns / 1ns

// Control logic of the trigger, on its own digital supply. A code only ever changes while trip_top
// is powered down, so a code write while enabled raises pd for PD_PULSE_CYCLES, applies the code
// half-way through the pulse and holds ready low until WAKE_CYCLES after pd falls. In test mode
// each tester strobe steps one ladder's code the same way, and the synchronised decision is latched
// as ready rises again.
module trip_ctrl #(
    parameter int WAKE_CYCLES = 60,
    parameter int PD_PULSE_CYCLES = 10
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       write,
    input  logic [1:0] address,
    input  logic [7:0] write_data,
    output logic [7:0] read_data,
    input  logic       strobe,
    input  logic       trip_out,
    output logic       pd,
    output logic [5:0] a,
    output logic [5:0] b,
    output logic       ready,
    output logic       decision
);

  localparam logic [1:0] ADDRESS_CONTROL = 2'd0;
  localparam logic [1:0] ADDRESS_ALPHA = 2'd1;
  localparam logic [1:0] ADDRESS_BETA = 2'd2;
  localparam logic [1:0] ADDRESS_STATUS = 2'd3;

  localparam logic [5:0] CODE_RESET = 6'd31;

  // The code is applied this many cycles after pd rises, so never on an edge of pd.
  localparam int APPLY_AT = PD_PULSE_CYCLES / 2;
  localparam int LONGEST = (WAKE_CYCLES > PD_PULSE_CYCLES) ? WAKE_CYCLES : PD_PULSE_CYCLES;
  localparam int COUNT_WIDTH = $clog2(LONGEST + 1);

  typedef enum logic [1:0] {
    OFF   = 2'd0,
    PULSE = 2'd1,
    WAKE  = 2'd2,
    READY = 2'd3
  } state_t;

  // Reset, asserted at once and released on a clock edge
  logic reset_meta, reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {reset_n, reset_meta} <= 2'b00;
    else {reset_n, reset_meta} <= {reset_meta, 1'b1};

  // Synchronisers
  logic trip_meta;
  logic strobe_meta, strobe_sync, strobe_last;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      {decision, trip_meta} <= 2'b00;
      {strobe_last, strobe_sync, strobe_meta} <= 3'b000;
    end else begin
      {decision, trip_meta} <= {trip_meta, trip_out};
      {strobe_last, strobe_sync, strobe_meta} <= {strobe_sync, strobe_meta, strobe};
    end

  // Host registers
  logic enable, test, test_ladder;
  logic [5:0] alpha, beta;
  logic test_result;

  wire write_control = write && address == ADDRESS_CONTROL;
  wire write_alpha = write && address == ADDRESS_ALPHA;
  wire write_beta = write && address == ADDRESS_BETA;
  wire write_enable = write_data[0];

  state_t state, state_next;
  logic [COUNT_WIDTH-1:0] count;

  wire step = enable && test && strobe_sync && !strobe_last && state != OFF;
  wire step_alpha = step && !test_ladder;
  wire step_beta = step && test_ladder;
  wire code_change = enable && state != OFF && (write_alpha || write_beta || step);

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      {test_ladder, test, enable} <= 3'b000;
      alpha <= CODE_RESET;
      beta <= CODE_RESET;
    end else begin
      if (write_control) {test_ladder, test, enable} <= write_data[2:0];

      if (write_alpha) alpha <= write_data[5:0];
      else if (step_alpha) alpha <= alpha + 6'd1;

      if (write_beta) beta <= write_data[5:0];
      else if (step_beta) beta <= beta + 6'd1;
    end

  // Power-down sequence
  always_comb begin
    state_next = state;
    if (write_control && !write_enable) state_next = OFF;
    else if (!enable) begin
      if (write_control && write_enable) state_next = WAKE;
    end else if (code_change) state_next = PULSE;
    else
      case (state)
        PULSE:   if (count == COUNT_WIDTH'(PD_PULSE_CYCLES - 1)) state_next = WAKE;
        WAKE:    if (count == COUNT_WIDTH'(WAKE_CYCLES - 1)) state_next = READY;
        default: ;
      endcase
  end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state <= OFF;
      count <= '0;
      pd <= 1'b1;
      ready <= 1'b0;
    end else begin
      state <= state_next;
      if (state_next == state && !code_change && (state == PULSE || state == WAKE))
        count <= count + 1'b1;
      else count <= '0;
      pd <= state_next == OFF || state_next == PULSE;
      ready <= state_next == READY;
    end

  // Applied codes
  // While disabled pd is already high, so a host write goes straight through. Under a pulse the
  // code is taken half-way, and a write or step inside the pulse restarts it.
  wire apply = state == OFF || (state == PULSE && count == COUNT_WIDTH'(APPLY_AT - 1));

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      a <= CODE_RESET;
      b <= CODE_RESET;
    end else if (apply && !code_change) begin
      a <= write_alpha ? write_data[5:0] : alpha;
      b <= write_beta ? write_data[5:0] : beta;
    end

  // Test result, taken as ready rises
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) test_result <= 1'b0;
    else if (test && state == WAKE && state_next == READY) test_result <= decision;

  // Read back
  always_comb
    case (address)
      ADDRESS_CONTROL: read_data = {5'b0, test_ladder, test, enable};
      ADDRESS_ALPHA:   read_data = {2'b0, a};
      ADDRESS_BETA:    read_data = {2'b0, b};
      ADDRESS_STATUS:  read_data = {5'b0, test_result, decision, ready};
    endcase

  initial begin
    if (PD_PULSE_CYCLES < 2) $error("PD_PULSE_CYCLES must be at least 2");
    if (WAKE_CYCLES < 1) $error("WAKE_CYCLES must be at least 1");
  end

endmodule
