// Real-number model of the regulator loop around the controller RTL.

`timescale 1ns / 1ps

module ldo_loop_model (
    input  logic        clk,
    input  logic        rst_n,
    output real         vout,
    output logic        above,
    output logic [63:0] en,
    output logic        pen
);

  // OPERATING POINT
  // A testbench sets these after time 0 by hierarchical assignment, or at start-up with
  // +vdd=, +vref= and +iload= (V, V, A). +parameters=FILE loads a fit (paildo/fit.py writes it),
  // one "key index value" line each.
  real supply       = 0.80;
  real vref         = 0.70;
  real load_current = 200e-6;

  // BLOCKS
  real array_current, array_conductance, headroom, vout_core, vin;

  ldo_comparator_model comparator (
      .clk  (clk),
      .vout (vout),
      .vref (vref),
      .above(above)
  );

  ldo_controller controller (
      .clk  (clk),
      .rst_n(rst_n),
      .above(above),
      .en   (en),
      .pen  (pen)
  );

  ldo_array_model array (
      .en         (en),
      .pen        (pen),
      .headroom   (headroom),
      .current    (array_current),
      .conductance(array_conductance)
  );

  ldo_output_model network (
      .supply           (supply),
      .load_current     (load_current),
      .array_current    (array_current),
      .array_conductance(array_conductance),
      .headroom         (headroom),
      .vout             (vout),
      .vout_core        (vout_core),
      .vin              (vin)
  );

  // PARAMETER FILE
  task automatic load_parameters(input string path);
    integer file, fields, index, count;
    reg [8*32-1:0] key;
    real value;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model parameters: cannot open %s", path);
    count = 0;
    while (!$feof(file)) begin
      fields = $fscanf(file, "%s %d %f\n", key, index, value);
      if (fields != 3) $fatal(1, "model parameters: unreadable line in %s", path);
      case (key)
        "offset_mv":    comparator.offset_mv = value;
        "delay_ns":     comparator.delay_ns = value;
        "tau_ns":       comparator.tau_ns = value;
        "delay_min_ns": comparator.delay_min_ns = value;
        "step_v":       array.step_v = value;
        "unit_a":       array.unit_a[index] = value;
        "pcell_a":      array.pcell_a[index] = value;
        "leak_a":       array.leak_a = value;
        "bank_farad":   network.bank_farad = value;
        "bank_ohm":     network.bank_ohm = value;
        "step_ns":      network.step_ns = value;
        default:        $fatal(1, "model parameters: unknown key %0s in %s", key, path);
      endcase
      count++;
    end
    $fclose(file);
    array.revision = array.revision + 1;
    $display("model parameters: %0d values from %s", count, path);
  endtask

  string parameters;

  initial begin
    if ($value$plusargs("vdd=%f", supply)) ;
    if ($value$plusargs("vref=%f", vref)) ;
    if ($value$plusargs("iload=%f", load_current)) ;
    if ($value$plusargs("parameters=%s", parameters)) load_parameters(parameters);
  end

endmodule
