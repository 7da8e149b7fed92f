// Simulation-only shell that lets ngspice d_cosim drive ldo_controller.

module ldo_controller_cosim (
    input  wire [2:0] control,  // {rst_n, above, clk}
    output wire [7:0] en_byte0, // en[7:0]
    output wire [7:0] en_byte1,
    output wire [7:0] en_byte2,
    output wire [7:0] en_byte3,
    output wire [7:0] en_byte4,
    output wire [7:0] en_byte5,
    output wire [7:0] en_byte6,
    output wire [7:0] en_byte7, // en[63:56]
    output wire       pen
);

  wire [63:0] en;

  ldo_controller controller (
      .clk  (control[0]),
      .rst_n(control[2]),
      .above(control[1]),
      .en   (en),
      .pen  (pen)
  );

  assign {en_byte7, en_byte6, en_byte5, en_byte4,
          en_byte3, en_byte2, en_byte1, en_byte0} = en;

endmodule
