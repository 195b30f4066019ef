// Self-checking bench: nampulse_sequencer driving the real-number model of nampulse
`timescale 1ns / 1ps

module logic_bench;

  localparam real PERIOD_NS = 5.0;
  localparam int  BURSTS = 60;
  localparam int  RESET_LEAST = 120;
  localparam int  SYNC_EDGES = 2;
  localparam real IDLE_TOLERANCE = 5e-3;
  localparam int  IN_RESET = 0, TAKEN = 1, IDLE_FIRST = 2, IDLE_SECOND = 3;

  `include "sequencer_signals.svh"
  real        gate;
  real        vctl;

  integer failures = 0;
  integer taken_codes = 0;
  integer idle_pairs = 0;
  integer checked_pairs = 0;
  integer reset_periods = 0;
  integer reset_falls = 0;
  integer seed = 5;
  real    last_fall = 0.0;
  real    idle_drift = 0.0;

  nampulse_sequencer sequencer (.*);
  nampulse_model model (.clock(clock), .code(code), .rst(pump_reset), .gate(gate), .vctl(vctl));

  function automatic int draw(input int range);
    return {$random(seed)} % range;
  endfunction

  task automatic fail(input string what);
    failures++;
    if (failures <= 20) $display("failure at %0t ps: %s", $time, what);
  endtask

  // expected launches, judged on every falling edge from the values just before it
  logic [2:0] queue[$];
  logic       pair_pending = 1'b1;
  logic       released = 1'b0;
  integer     released_edges = 0;
  logic       take;
  int         kind = IN_RESET;
  int         expected;

  always @(negedge clock) begin
    last_fall = $realtime;
    take = code_valid && code_ready;
    if (code_ready !== (!pump_reset && !pair_pending)) fail("code_ready is wrong");
    if (take) queue.push_back(code_in);
    if (!reset) released_edges++;
    else released_edges = 0;
    #0.1;
    // the reset synchroniser holds idle for its edges after the release
    if (reset || released_edges <= SYNC_EDGES) begin
      expected = 3;
      pair_pending = 1'b1;
    end else if (pair_pending) begin
      expected = 4;
      kind = IDLE_SECOND;
      pair_pending = 1'b0;
    end else if (take) begin
      expected = queue.pop_front();
      kind = TAKEN;
      taken_codes++;
    end else begin
      expected = 3;
      kind = IDLE_FIRST;
      pair_pending = 1'b1;
    end
    if (code !== expected[2:0]) fail($sformatf("launched %0d where %0d was due", code, expected));
    if (kind == IDLE_SECOND && !pump_reset) idle_pairs++;
    if (pump_reset) kind = IN_RESET;
    if (released && pump_reset) reset_periods++;
    if (!reset) released = 1'b1;
  end

  // RST: high from reset on, then at least RESET_LEAST periods after release, falling once on a
  // falling edge
  always @(pump_reset) begin
    if (pump_reset !== 1'b0) begin
      if (!reset) fail("RST rose without reset");
    end else begin
      reset_falls++;
      if (reset) fail("RST fell during reset");
      if ($realtime - last_fall > 0.5) fail("RST fell away from a falling clock edge");
      if (reset_periods < RESET_LEAST) fail($sformatf("RST fell after %0d periods", reset_periods));
    end
  end

  // idle from the model's gate: each idle pair brings the gate back to its level
  real levels[$];
  int  kinds[$];
  always @(posedge clock) begin
    levels.push_back(gate);
    kinds.push_back(kind);
    if (kinds.size() >= 3 && kinds[kinds.size()-2] == IDLE_SECOND && kinds[kinds.size()-3] == IDLE_FIRST) begin
      checked_pairs++;
      if ((gate - levels[levels.size()-3]) > idle_drift) idle_drift = gate - levels[levels.size()-3];
      if ((levels[levels.size()-3] - gate) > idle_drift) idle_drift = levels[levels.size()-3] - gate;
      if ((gate - levels[levels.size()-3]) > IDLE_TOLERANCE || (levels[levels.size()-3] - gate) > IDLE_TOLERANCE)
        fail($sformatf("gate moved %.1f mV over an idle pair", (gate - levels[levels.size()-3]) * 1e3));
    end
  end

  // source: bursts of random codes, each followed by its negation as an encoder's bursts return to
  // the bias, with random gaps; each code is held until it is taken
  task automatic offer(input logic [2:0] value);
    code_in <= value;
    code_valid <= 1'b1;
    do @(negedge clock); while (!(code_ready && code_valid));
    @(posedge clock);
  endtask

  initial begin
    integer length;
    integer gap;
    logic [2:0] value;
    fork
      forever #(PERIOD_NS / 2) clock = ~clock;
    join_none
    #(PERIOD_NS * 0.3) reset = 1'b1;
    #0.5 if (pump_reset !== 1'b1 || code !== 3'd3) fail("reset does not give RST and idle at once");
    #(PERIOD_NS * 3) reset = 1'b0;
    wait (!pump_reset);
    @(posedge clock);
    for (int burst = 0; burst < BURSTS; burst++) begin
      gap = draw(5);
      code_valid <= 1'b0;
      repeat (gap) @(posedge clock);
      length = 1 + draw(8);
      for (int k = 0; k < length; k++) begin
        value = draw(8);
        offer(value);
        offer(7 - value);
      end
    end
    code_valid <= 1'b0;
    repeat (10) @(posedge clock);

    if (queue.size() != 0) fail($sformatf("%0d taken codes never launched", queue.size()));
    if (reset_falls != 1) fail($sformatf("RST fell %0d times", reset_falls));
    if (taken_codes < BURSTS || idle_pairs < BURSTS / 2 || checked_pairs < BURSTS / 2)
      fail("the bench exercised too little");
    $display("codes = %0d", taken_codes);
    $display("idle_pairs = %0d", idle_pairs);
    $display("checked_pairs = %0d", checked_pairs);
    $display("idle_drift_mv = %.3f", idle_drift * 1e3);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
