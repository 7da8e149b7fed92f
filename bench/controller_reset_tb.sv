`timescale 1ns / 1ps

// Counts unknown controller outputs with RST_N held low and after its release.
module controller_reset_tb;

  localparam real Period  = 100.0;  // 10 MHz
  localparam real Decided = 5.0;    // comparator output settles after CLK rise
  localparam int  ResetCycles   = 12;
  localparam int  ReleaseCycles = 300;
  localparam int  FillCycles    = 80;   // long runs both ways reach both ends of the register
  localparam int  DrainCycles   = 150;

  logic        clk   = 1'b0;
  logic        rst_n = 1'b0;
  logic        above = 1'b0;
  logic [63:0] en;
  logic        pen;

  ldo_controller dut (
      .clk  (clk),
      .rst_n(rst_n),
      .above(above),
      .en   (en),
      .pen  (pen)
  );

  always #(Period / 2) clk = ~clk;

  // CHECKS
  int unknown_in_reset;
  int unknown_after_release;
  int stimulus_errors = 0;

  function automatic int unknown_bits();
    int count = 0;
    for (int bit_index = 0; bit_index < 64; bit_index++)
      if ($isunknown(en[bit_index])) count++;
    if ($isunknown(pen)) count++;
    return count;
  endfunction

  // Outputs are sampled just before each CLK rise, once the register and pen have settled.
  task automatic sample(inout int total, input string phase, input int cycle);
    int found;
    found = unknown_bits();
    if (found != 0 && total == 0)
      $display("%s cycle %0d: %0d unknown bits, en = %b, pen = %b", phase, cycle, found, en, pen);
    total += found;
  endtask

  // STIMULUS
  // The decision changes after every CLK rise, and the release falls midway between two edges.
  logic [15:0] lfsr = 16'hACE1;

  initial begin
    unknown_in_reset      = 0;
    unknown_after_release = 0;

    for (int cycle = 0; cycle < ResetCycles; cycle++) begin
      @(posedge clk);
      #(Decided) above = cycle[0];
      #(Period - Decided - 1.0) sample(unknown_in_reset, "reset", cycle);
    end

    #(Period / 4) rst_n = 1'b1;

    for (int cycle = 0; cycle < ReleaseCycles; cycle++) begin
      @(posedge clk);
      lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
      #(Decided);
      if (cycle < FillCycles)       above = 1'b0;
      else if (cycle < DrainCycles) above = 1'b1;
      else                          above = lfsr[0];
      #(Period - Decided - 1.0) sample(unknown_after_release, "release", cycle);

      // A register that never fills or drains would pass on known zeros alone.
      if (cycle == FillCycles - 1 && en !== '1) stimulus_errors++;
      if (cycle == DrainCycles - 1 && en !== '0) stimulus_errors++;
    end

    $display("unknown_in_reset = %0d", unknown_in_reset);
    $display("unknown_after_release = %0d", unknown_after_release);
    $display("stimulus_errors = %0d", stimulus_errors);
    $display("unknown_bits = %0d", unknown_in_reset + unknown_after_release);
    $finish;
  end

endmodule
