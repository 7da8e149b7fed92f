// Split thermometer codes must heal within a few clock edges in either direction.
`timescale 1ns / 1ps

module controller_heal_tb;

  logic clk = 1'b1;
  logic rst_n = 1'b0;
  logic above = 1'b0;
  logic [63:0] en;
  logic pen;
  integer errors = 0;

  ldo_controller dut (.clk(clk), .rst_n(rst_n), .above(above), .en(en), .pen(pen));

  always #50 clk = ~clk;

  function automatic bit thermometer(input logic [63:0] code);
    return ((code + 64'd1) & code) == 64'd0;
  endfunction

  // The register is held in one 4-bit variable a group.
  task automatic load(input logic [63:0] code);
    dut.g_register[0].bits = code[3:0];
    dut.g_register[1].bits = code[7:4];
    dut.g_register[2].bits = code[11:8];
    dut.g_register[3].bits = code[15:12];
    dut.g_register[4].bits = code[19:16];
    dut.g_register[5].bits = code[23:20];
    dut.g_register[6].bits = code[27:24];
    dut.g_register[7].bits = code[31:28];
    dut.g_register[8].bits = code[35:32];
    dut.g_register[9].bits = code[39:36];
    dut.g_register[10].bits = code[43:40];
    dut.g_register[11].bits = code[47:44];
    dut.g_register[12].bits = code[51:48];
    dut.g_register[13].bits = code[55:52];
    dut.g_register[14].bits = code[59:56];
    dut.g_register[15].bits = code[63:60];
  endtask

  // Load a code between edges and clock it once, against the exact next code.
  task automatic one_edge(input logic [63:0] code, input logic direction, input logic [63:0] expected);
    @(posedge clk);
    load(code);
    above = direction;
    @(negedge clk);
    #1;
    if (en !== expected) begin
      errors = errors + 1;
      $display("one edge from %h, above=%0d: %h, expected %h", code, direction, en, expected);
    end
  endtask

  // Load a code between edges, then alternate the decision, as the loop does around its level.
  task automatic alternating(input logic [63:0] code, input integer edges_allowed);
    integer edges;
    @(posedge clk);
    load(code);
    #1;
    edges = 0;
    while (edges < edges_allowed && !thermometer(en)) begin
      above = edges[0];
      @(negedge clk);
      #1;
      edges = edges + 1;
    end
    if (!thermometer(en)) begin
      errors = errors + 1;
      $display("alternating from %h: still split after %0d edges: %h", code, edges_allowed, en);
    end
  endtask

  // Load a code between edges, then clock it in one direction.
  task automatic from_split(input logic [63:0] code, input logic direction, input integer edges,
                            input logic [63:0] expected);
    @(posedge clk);
    load(code);
    above = direction;
    repeat (edges) @(negedge clk);
    #1;
    if (en !== expected || !thermometer(en)) begin
      errors = errors + 1;
      $display("split %b, above=%0d, %0d edges: %b, expected %b", code[7:0], direction, edges, en[7:0],
               expected[7:0]);
    end
  endtask

  // CASES
  initial begin
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (4) @(negedge clk);

    // spend the first-crossing clear
    above = 1'b1;
    repeat (2) @(negedge clk);

    // a bubble below the boundary
    from_split(64'b10111, 1'b0, 1, 64'b111111);
    from_split(64'b10111, 1'b1, 1, 64'b00011);

    // an island above a hole
    from_split(64'b1101, 1'b1, 2, 64'b0);
    from_split(64'b1001, 1'b0, 2, 64'b111111);
    from_split({1'b1, 62'd0, 1'b1}, 1'b1, 1, 64'b0);

    // an island erodes from both edges under drain, and grows only at its top under fill
    one_edge(64'h0000_0000_00f0_00ff, 1'b1, 64'h0000_0000_0060_007f);
    one_edge(64'h0000_0000_00f0_00ff, 1'b0, 64'h0000_0000_01f0_01ff);
    one_edge({1'b1, 55'd0, 8'hff}, 1'b1, {1'b0, 56'd0, 7'h7f});

    // clean codes move one unit with no wrap
    one_edge(64'h0000_0000_0000_ffff, 1'b1, 64'h0000_0000_0000_7fff);
    one_edge(64'h0000_0000_0000_ffff, 1'b0, 64'h0000_0000_0001_ffff);
    one_edge({64{1'b1}}, 1'b1, {1'b0, {63{1'b1}}});
    one_edge(64'd1, 1'b1, 64'd0);
    one_edge(64'd0, 1'b0, 64'd1);

    // islands far above the boundary heal under alternating decisions
    alternating(64'h0000_00ff_0000_ffff, 24);
    alternating(64'hffff_0000_0000_00ff, 40);
    alternating(64'h0000_0000_0ff0_000f, 24);

    // saturation at both ends
    from_split({64{1'b1}}, 1'b0, 1, {64{1'b1}});
    from_split(64'd0, 1'b1, 1, 64'd0);

    $display("heal_errors = %0d", errors);
    $finish;
  end

endmodule
