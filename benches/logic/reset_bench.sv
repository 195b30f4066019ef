// Reset test of nampulse_sequencer: every output must be known from reset on
`timescale 1ns / 1ps

module reset_bench;

  `include "sequencer_signals.svh"
  integer     unknown_outputs = 0;
  integer     checks = 0;

  nampulse_sequencer sequencer (.*);

  task automatic check(input string when);
    checks++;
    if ((^{code_ready, code, pump_reset}) === 1'bx) begin
      unknown_outputs++;
      $display("unknown output %s at %0t ns: code_ready %b code %b pump_reset %b",
               when, $time, code_ready, code, pump_reset);
    end
  endtask

  initial begin
    // reset with the clock stopped, from power-up state
    #3 reset = 1'b1;
    #1 check("in reset, clock stopped");

    // clock running through reset, release and 200 periods of idle
    fork
      forever #2.5 clock = ~clock;
    join_none
    repeat (10) @(negedge clock) #0.5 check("in reset");
    #1.3 reset = 1'b0;
    repeat (200) begin
      @(negedge clock) #0.5 check("after release");
      @(posedge clock) #0.5 check("after release");
    end

    // reset again in the middle of a burst
    code_valid = 1'b1;
    code_in = 3'd6;
    repeat (5) @(negedge clock);
    #1 reset = 1'b1;
    #0.5 check("reset in a burst");
    @(negedge clock) #0.5 check("reset in a burst");

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
