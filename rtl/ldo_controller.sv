// Up-down thermometer register for the 64 array units and the proportional cell enable.

module ldo_controller (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        above,
    output logic [63:0] en,
    output logic        pen
);

  // RESET SYNCHRONISER
  logic [1:0] reset_sync;
  logic       run;  // synchronised reset, high when running

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign run = reset_sync[1];

  // NEXT STATE
  // Each bit looks at its own neighbour only, so a split code fills or drains
  // its gap instead of holding it. On a clean thermometer code both are plain shifts.
  logic [63:0] fill;
  logic [63:0] drain;
  logic [63:0] en_next;

  assign fill    = en | {en[62:0], 1'b1};
  assign drain   = en & {1'b0, en[63:1]};
  assign en_next = above ? drain : fill;

  // SHIFT REGISTER
  always_ff @(negedge clk or negedge run) begin
    if (!run) en <= '0;
    else      en <= en_next;
  end

  // PROPORTIONAL CELL
  assign pen = run & ~above;

endmodule
