// Up-down thermometer register for the 64 array units and the proportional cell enable.

module ldo_controller (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        above,
    output logic [63:0] en,
    output logic        pen
);

  localparam int Groups   = 16;  // four units each
  localparam int Quarters = 4;   // four groups each

  // CLOCKS
  // The register and the reset synchroniser shift on CLK fall, so they run on the inverted clock.
  logic clk_n;

  assign clk_n = ~clk;

  // RESET SYNCHRONISER
  logic [1:0] reset_sync;
  logic       run;  // synchronised reset, high when running

  // HOUSEKEEPING GATES
  // The synchroniser and the flags below stop their clocks once they have settled, since their
  // flops would otherwise cost more than the whole gated register. Reset opens both gates again.
  logic sync_clock;
  logic flag_clock;
  logic crossed;  // first decision of VOUT above VREF seen since release
  logic request;  // clear the register on the next CLK fall
  logic settling; // every group clocked until the clear is spent

  assign settling = ~crossed | request;

  sg13g2_lgcp_1 sync_gate (
      .CLK (clk_n),
      .GATE(~run),
      .GCLK(sync_clock)
  );

  // The flag clock keeps running while the request is high, or the request would never drop.
  sg13g2_lgcp_1 flag_gate (
      .CLK (clk),
      .GATE(settling),
      .GCLK(flag_clock)
  );

  always_ff @(posedge sync_clock or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign run = reset_sync[1];

  // FIRST-CROSSING CLEAR
  // The request is taken on CLK rise from the latched decision, and the register clears from it
  // on the next fall, half a period later. A decision that settles near a fall therefore reaches
  // only the direction of each group and never splits the clear.
  always_ff @(posedge flag_clock or negedge run) begin
    if (!run) begin
      crossed <= 1'b0;
      request <= 1'b0;
    end else begin
      crossed <= crossed | above;
      request <= above & ~crossed;
    end
  end

  // NEXT STATE
  // Drain keeps a bit only where both neighbours are on, so an island above the boundary erodes
  // from its lower edge too and every split code heals. On a thermometer code fill and drain are
  // plain one-unit shifts.
  logic [63:0] fill;
  logic [63:0] drain;

  assign fill  = en | {en[62:0], 1'b1};
  assign drain = en & {en[62:0], 1'b1} & {1'b0, en[63:1]};

  // GATING ENABLES
  // A group is clocked when any pair of adjacent bits that touches it differs, with a 1 below bit 0
  // and a 0 above bit 63. That holds the boundary, both edges of every island and gap, and both
  // groups at a group edge. The enables do not depend on the decision, which only reaches the data.
  // Until the clear is spent every group is clocked, so the clear reaches every flop.
  logic [64:0] differs;  // differs[i]: bit i-1 and bit i differ
  logic [Groups-1:0]   group_enable;
  logic [Quarters-1:0] quarter_enable;

  assign differs = {1'b0, en} ^ {en, 1'b1};

  always_comb begin
    for (int group = 0; group < Groups; group++)
      group_enable[group] = settling | (|differs[4*group +: 5]);
    for (int quarter = 0; quarter < Quarters; quarter++)
      quarter_enable[quarter] = |group_enable[4*quarter +: 4];
  end

  // DECISION
  // The decision reaches only the clocked groups, so that its toggles in the limit cycle do not
  // swing the select of every bit. It is the only path from above to the register's data.
  wire [Groups-1:0] decision;  // a net, so that a testbench can force and release it

  assign decision = {Groups{above}} & group_enable;

  // CLOCK GATES
  // The kit's latch gates are instantiated by name, because the flow platform marks them don't-use.
  logic [Quarters-1:0] quarter_clock;
  logic [Groups-1:0]   group_clock;

  for (genvar quarter = 0; quarter < Quarters; quarter++) begin : g_quarter
    sg13g2_lgcp_1 gate (
        .CLK (clk_n),
        .GATE(quarter_enable[quarter]),
        .GCLK(quarter_clock[quarter])
    );
  end

  for (genvar group = 0; group < Groups; group++) begin : g_group
    sg13g2_lgcp_1 gate (
        .CLK (quarter_clock[group/4]),
        .GATE(group_enable[group]),
        .GCLK(group_clock[group])
    );
  end

  // SHIFT REGISTER
  for (genvar group = 0; group < Groups; group++) begin : g_register
    logic [3:0] bits;
    logic [3:0] next;

    assign next = request         ? 4'b0000 :
                  decision[group] ? drain[4*group +: 4] : fill[4*group +: 4];

    always_ff @(posedge group_clock[group] or negedge run) begin
      if (!run) bits <= '0;
      else      bits <= next;
    end

    assign en[4*group +: 4] = bits;
  end

  // PROPORTIONAL CELL
  assign pen = run & ~above;

endmodule
