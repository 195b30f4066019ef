// Code sequencer for the nampulse gate driver.
// It launches one slope code on every falling edge of CLK, taking the next code of the stream
// when one is valid and the idle pair (code 3, then code 4) when none is, so the gate mean is
// held between bursts. An idle pair once begun is always finished, and a waiting code is taken
// on the edge after it (code_ready tells the source). After its own reset is released it keeps
// the pump's RST high for 128 periods of idle pairs, so the bias and then the reset loop settle.
module nampulse_sequencer #(
    parameter int RESET_PERIODS = 128
) (
    input  logic       clock,
    input  logic       reset,
    input  logic [2:0] code_in,
    input  logic       code_valid,
    output logic       code_ready,
    output logic [2:0] code,
    output logic       pump_reset
);

  localparam logic [2:0] IDLE_FIRST = 3'd3;
  localparam logic [2:0] IDLE_SECOND = 3'd4;
  localparam int COUNT_WIDTH = $clog2(RESET_PERIODS);

  logic [1:0] reset_sync;
  logic       reset_local;
  logic       pair_open;
  logic [COUNT_WIDTH-1:0] reset_count;

  // reset asserted at once, released on the second falling edge after the input falls
  always_ff @(negedge clock or posedge reset) begin
    if (reset) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_local = !reset_sync[1];

  always_ff @(negedge clock or posedge reset_local) begin
    if (reset_local) begin
      reset_count <= '0;
      pump_reset  <= 1'b1;
    end else if (pump_reset) begin
      reset_count <= reset_count + 1'b1;
      if (reset_count == COUNT_WIDTH'(RESET_PERIODS - 1)) pump_reset <= 1'b0;
    end
  end

  assign code_ready = !pump_reset && !pair_open;

  // code launch
  always_ff @(negedge clock or posedge reset_local) begin
    if (reset_local) begin
      code      <= IDLE_FIRST;
      pair_open <= 1'b1;
    end else if (pair_open) begin
      code      <= IDLE_SECOND;
      pair_open <= 1'b0;
    end else if (code_ready && code_valid) begin
      code <= code_in;
    end else begin
      code      <= IDLE_FIRST;
      pair_open <= 1'b1;
    end
  end

endmodule
