// Real-number model of the nampulse gate node and its mean-regulation loop.
// Every rising edge of clock starts one period of the code then present. The period puts the
// characterised charge of that code after the one before it onto the gate's capacitance at its
// level, less the trim current's change from the characterising point and the gate's leakage,
// and the loop (RC low-pass, OTA with its mirror pole, Rz and Cz, V-to-I trim) is integrated in
// SUBSTEPS equal steps inside the period. While rst is high the hold path pulls the gate towards
// the reset amplifier's level and VCTL sits where that amplifier keeps it, and VCTL steps by
// the switches' charge as rst falls.
module nampulse_model #(
    parameter string PARAMETER_FILE = "",
    parameter int    SUBSTEPS = 10
) (
    input  logic       clock,
    input  logic [2:0] code,
    input  logic       rst,
    output real        gate,
    output real        vctl
);

  localparam int TABLE_SIZE = 128;

  // parameters, nominal until a characterised file is read
  real period = 5e-9;
  real gate_capacitance = 2e-12;
  real unit_current = 20e-6;
  real vdd = 1.8;
  real vbias = 0.9;
  real step[8][8];                 // charge a period over gate_capacitance, code after code
  real gate_conductance = 0.0;     // pump and transmit device at GATE, referred to vbias
  real lowpass_conductance = 2.7e-6;
  real hold_conductance = 135e-6;  // reset hold path, about 7.4 kohm
  real hold_level = 0.9;           // gate level that the reset amplifier holds
  real vctl_reset = -1.0;          // VCTL while rst is high; below zero means the idle balance
  real release_step = 0.0;         // VCTL step as rst falls
  real lowpass_tau = 30e-9;
  real mirror_tau = 35e-9;         // OTA mirror pole, near 4.5 MHz
  real ota_conductance = 1e-9;     // OTA output, referred to vctl_reference
  real zero_resistance = 96e3;
  real zero_capacitance = 7.7e-12;
  real vctl_reference = 0.9;
  // piecewise-linear tables against VCTL, the OTA's input and the gate level
  localparam int TRIM = 0, OTA = 1, CAPACITANCE = 2;
  real table_x[3][TABLE_SIZE];
  real table_y[3][TABLE_SIZE];
  int  table_points[3];

  // loop state
  real filtered;
  real mirrored = 0.0;
  real zero_node;
  real vctl_held;
  logic [2:0] last_code = 3'd4;
  logic       last_rst = 1'b1;

  // a table's value, held flat beyond its ends
  function automatic real lookup(input int which, input real x);
    int points;
    points = table_points[which];
    if (x <= table_x[which][0]) return table_y[which][0];
    for (int k = 1; k < points; k++)
      if (x <= table_x[which][k])
        return table_y[which][k-1] + (table_y[which][k] - table_y[which][k-1]) *
               (x - table_x[which][k-1]) / (table_x[which][k] - table_x[which][k-1]);
    return table_y[which][points-1];
  endfunction

  function automatic real trim_at(input real v);
    return lookup(TRIM, v);
  endfunction

  function automatic real ota_at(input real v);
    return lookup(OTA, v);
  endfunction

  function automatic real capacitance_at(input real v);
    return table_points[CAPACITANCE] == 0 ? gate_capacitance : lookup(CAPACITANCE, v);
  endfunction

  task automatic set_point(input int which, input real x, input real y);
    if (table_points[which] == TABLE_SIZE) $fatal(1, "model: table %0d is full", which);
    table_x[which][table_points[which]] = x;
    table_y[which][table_points[which]] = y;
    table_points[which]++;
  endtask

  function automatic real clamp(input real x, input real low, input real high);
    return x < low ? low : (x > high ? high : x);
  endfunction

  task automatic nominal();
    real gt;
    for (int a = 0; a < 8; a++)
      for (int b = 0; b < 8; b++) step[a][b] = (7 - 2 * b) * unit_current * period / gate_capacitance;

    // trim of 0 to 2 i0 over the OTA's output range, one unit at vctl_reference
    gt = 60e-6;
    table_points = '{0, 0, 0};
    set_point(TRIM, vctl_reference - unit_current / gt, 0.0);
    set_point(TRIM, vctl_reference, unit_current);
    set_point(TRIM, vctl_reference + unit_current / gt, 2 * unit_current);

    // OTA of 1.6 uS with a 0.1 uA tail
    set_point(OTA, -0.0625, -0.1e-6);
    set_point(OTA, 0.0, 0.0);
    set_point(OTA, 0.0625, 0.1e-6);
  endtask

  task automatic read_parameters(input string path);
    integer file;
    integer count;
    reg [8*32-1:0] kind;
    integer a;
    integer b;
    real x;
    real y;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model: cannot open %s", path);
    table_points = '{0, 0, 0};
    while (!$feof(file)) begin
      count = $fscanf(file, "%s", kind);
      if (count != 1) break;
      // names are held in a plain vector because Icarus mishandles string variables in $fscanf
      case (kind)
        "step": begin
          count = $fscanf(file, "%d %d %f\n", a, b, y);
          if (count != 3 || a < 0 || a > 7 || b < 0 || b > 7) $fatal(1, "model: bad step line");
          step[a][b] = y;
        end
        "trim", "ota", "capacitance": begin
          count = $fscanf(file, "%f %f\n", x, y);
          if (count != 2) $fatal(1, "model: bad %0s line", kind);
          set_point(kind == "trim" ? TRIM : (kind == "ota" ? OTA : CAPACITANCE), x, y);
        end
        default: begin
          count = $fscanf(file, "%f\n", y);
          if (count != 1) $fatal(1, "model: no value for %s", kind);
          case (kind)
            "period": period = y;
            "gate_capacitance": gate_capacitance = y;
            "unit_current": unit_current = y;
            "vdd": vdd = y;
            "vbias": vbias = y;
            "gate_conductance": gate_conductance = y;
            "lowpass_conductance": lowpass_conductance = y;
            "hold_conductance": hold_conductance = y;
            "hold_level": hold_level = y;
            "vctl_reset": vctl_reset = y;
            "release_step": release_step = y;
            "lowpass_tau": lowpass_tau = y;
            "mirror_tau": mirror_tau = y;
            "ota_conductance": ota_conductance = y;
            "zero_resistance": zero_resistance = y;
            "zero_capacitance": zero_capacitance = y;
            "vctl_reference": vctl_reference = y;
            default: $fatal(1, "model: unknown parameter %s", kind);
          endcase
        end
      endcase
    end
    $fclose(file);
    if (table_points[TRIM] < 2 || table_points[OTA] < 2) $fatal(1, "model: trim or OTA table missing");
  endtask

  // VCTL at which the trim takes the idle pair's net charge, by bisection on the trim table
  function automatic real balance_point();
    real low = table_x[TRIM][0];
    real high = table_x[TRIM][table_points[TRIM]-1];
    real wanted = trim_at(vctl_reference) +
                  (step[4][3] + step[3][4]) / 2 * gate_capacitance / period;
    for (int k = 0; k < 60; k++) begin
      if (trim_at((low + high) / 2) < wanted) low = (low + high) / 2;
      else high = (low + high) / 2;
    end
    return (low + high) / 2;
  endfunction

  initial begin
    string path;
    nominal();
    if (PARAMETER_FILE != "") read_parameters(PARAMETER_FILE);
    else if ($value$plusargs("nampulse_parameters=%s", path)) read_parameters(path);
    vctl_held = vctl_reset < 0.0 ? balance_point() : vctl_reset;
    gate = vbias;
    filtered = vbias;
    zero_node = vctl_held;
    vctl = vctl_held;
  end

  always @(posedge clock) begin
    real dt;
    real pump;
    real trim;
    real leak;
    real ota;
    real v;
    dt = period / SUBSTEPS;
    v = gate;
    pump = step[last_code][code] * gate_capacitance / period;
    if (rst) begin
      filtered = vbias;
      mirrored = ota_at(0.0);
      zero_node = vctl_held;
      vctl = vctl_held;
    end else if (last_rst) begin
      zero_node += release_step;
      vctl = zero_node;
    end
    for (int n = 0; n < SUBSTEPS; n++) begin
      // gate node, held towards hold_level while rst is high
      trim = trim_at(vctl) - trim_at(vctl_reference);
      leak = gate_conductance * (v - vbias) + lowpass_conductance * (v - filtered);
      if (rst) leak += hold_conductance * (v - hold_level);
      v += (pump - trim - leak) * dt / capacitance_at(v);

      // low-pass, OTA and zero
      if (!rst) begin
        filtered += (v - filtered) * (1.0 - $exp(-dt / lowpass_tau));
        mirrored += (ota_at(filtered - vbias) - mirrored) * (1.0 - $exp(-dt / mirror_tau));
        ota = (ota_at(filtered - vbias) + mirrored) / 2 - ota_conductance * (vctl - vctl_reference);
        zero_node = clamp(zero_node + ota * dt / zero_capacitance, 0.0, vdd);
        vctl = clamp(zero_node + ota * zero_resistance, 0.0, vdd);
      end
    end
    gate <= v;
    last_code <= code;
    last_rst <= rst;
  end

endmodule
