// Behavioural model of the kit's latch clock gate, for simulating the RTL.

module sg13g2_lgcp_1 (
    input  wire CLK,
    input  wire GATE,
    output wire GCLK
);

  // The latch is open while CLK is low, so GATE may change only then without a glitch on GCLK.
  reg enable;

  /* verilator lint_off LATCH */
  always @(CLK or GATE)
    if (!CLK) enable = GATE;
  /* verilator lint_on LATCH */

  assign GCLK = CLK & enable;

endmodule
