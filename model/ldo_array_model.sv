// Array of 64 units and the proportional cell as current tables against headroom.

`timescale 1ns / 1ps

module ldo_array_model (
    input  logic [63:0] en,
    input  logic        pen,
    input  real         headroom,     // VIN - VOUT at the array, V
    output real         current,      // into VOUT, A
    output real         conductance   // d current / d headroom, S
);

  localparam int Points = 71;

  // TABLES
  // Current of one unit and of the proportional cell at headroom index * step_v, with the last
  // slope kept beyond the ends. The defaults are a plain 6.31 kOhm unit and a cell of 1.787 units
  // (unit_iv at tt, schematic) until a fit loads its own and bumps revision.
  real    step_v = 0.005;
  real    unit_a[Points];
  real    pcell_a[Points];
  real    leak_a = 0.0;  // one unit switched off
  integer revision = 0;

  initial
    for (int point = 0; point < Points; point++) begin
      unit_a[point]  = point * 0.005 / 6.31e3;
      pcell_a[point] = 1.787 * unit_a[point];
    end

  // UNITS ON
  integer units_on;

  always @(en) begin
    units_on = 0;
    for (int unit = 0; unit < 64; unit++) units_on += en[unit];
  end

  // CURRENT
  integer index;
  real    fraction, unit_current, unit_slope, pcell_current, pcell_slope;

  always @(units_on, pen, headroom, revision) begin
    index = $rtoi($floor(headroom / step_v));
    if (index < 0) index = 0;
    if (index > Points - 2) index = Points - 2;
    fraction = headroom / step_v - index;

    unit_slope    = (unit_a[index+1] - unit_a[index]) / step_v;
    pcell_slope   = (pcell_a[index+1] - pcell_a[index]) / step_v;
    unit_current  = unit_a[index] + fraction * step_v * unit_slope;
    pcell_current = pcell_a[index] + fraction * step_v * pcell_slope;

    current     = units_on * unit_current + (64 - units_on) * leak_a + (pen ? pcell_current : 0.0);
    conductance = units_on * unit_slope + (pen ? pcell_slope : 0.0);
  end

endmodule
