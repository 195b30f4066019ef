// the sequencer's ports, for benches that connect it by name
logic       clock = 1'b0;
logic       reset = 1'b0;
logic [2:0] code_in = 3'd0;
logic       code_valid = 1'b0;
wire        code_ready;
wire  [2:0] code;
wire        pump_reset;
