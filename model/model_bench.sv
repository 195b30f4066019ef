// Runs nampulse_model on a code file and writes the gate at every sample instant
`timescale 1ns / 1ps

// +codes=FILE +samples=FILE, and +nampulse_parameters=FILE for a characterised model
module model_bench #(
    parameter real PERIOD_NS = 5.0
) ();

  logic       clock = 1'b0;
  logic [2:0] code = 3'd3;
  logic       rst = 1'b1;
  real        gate;
  real        vctl;
  integer     codes_file;
  integer     samples_file;
  integer     next_code;
  integer     next_rst;
  string      codes_path;
  string      samples_path;

  nampulse_model model (
      .clock(clock), .code(code), .rst(rst), .gate(gate), .vctl(vctl)
  );

  // one line of "code rst" a period, launched on the falling edge
  initial begin
    if (!$value$plusargs("codes=%s", codes_path) || !$value$plusargs("samples=%s", samples_path))
      $fatal(1, "model_bench: +codes and +samples are needed");
    codes_file = $fopen(codes_path, "r");
    samples_file = $fopen(samples_path, "w");
    if (codes_file == 0 || samples_file == 0) $fatal(1, "model_bench: cannot open %s or %s", codes_path, samples_path);
    #(PERIOD_NS / 4);
    while ($fscanf(codes_file, "%d %d\n", next_code, next_rst) == 2) begin
      $fwrite(samples_file, "%.9e %.9e\n", gate, vctl);
      code = next_code[2:0];
      rst = next_rst[0];
      #(PERIOD_NS / 2) clock = 1'b1;
      #(PERIOD_NS / 2) clock = 1'b0;
    end
    #(PERIOD_NS / 4);
    $fwrite(samples_file, "%.9e %.9e\n", gate, vctl);
    $fclose(samples_file);
    $finish;
  end

endmodule
