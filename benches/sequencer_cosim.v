// nampulse_sequencer's mapped cells as one d_cosim instance of the start-up bench, idle with no
// code offered. The wrapper fixes the port order that the bench's instance line relies on.
`timescale 1ns / 1ps
module sequencer_cosim (
    input  wire       reset,
    input  wire       clock,
    output wire       pump_reset,
    output wire [2:0] code
);

  wire code_ready;

  nampulse_sequencer sequencer (
      .clock(clock),
      .reset(reset),
      .code_in(3'b000),
      .code_valid(1'b0),
      .code_ready(code_ready),
      .code(code),
      .pump_reset(pump_reset)
  );

endmodule
