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

  // Load a code between edges, then clock it in one direction.
  task automatic from_split(input logic [63:0] code, input logic direction, input integer edges,
                            input logic [63:0] expected);
    @(posedge clk);
    dut.en = code;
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

    // a bubble below the boundary
    from_split(64'b10111, 1'b0, 1, 64'b111111);
    from_split(64'b10111, 1'b1, 1, 64'b00011);

    // an island above a hole
    from_split(64'b1101, 1'b1, 2, 64'b0);
    from_split(64'b1001, 1'b0, 2, 64'b111111);
    from_split({1'b1, 62'd0, 1'b1}, 1'b1, 1, 64'b0);

    // saturation at both ends
    from_split({64{1'b1}}, 1'b0, 1, {64{1'b1}});
    from_split(64'd0, 1'b1, 1, 64'd0);

    $display("heal_errors = %0d", errors);
    $finish;
  end

endmodule
