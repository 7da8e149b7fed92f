// Self-checking testbench of the controller RTL in the loop of the real-number regulator model.

`timescale 1ns / 1ps

module controller_tb;

  localparam real Period = 100.0;  // 10 MHz
  localparam real Vref   = 0.70;
  localparam real Band   = 0.020;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  real         vout;
  logic        above;
  logic [63:0] en;
  logic        pen;

  ldo_loop_model dut (
      .clk  (clk),
      .rst_n(rst_n),
      .vout (vout),
      .above(above),
      .en   (en),
      .pen  (pen)
  );

  // CLOCK
  // CLK rises at 50 ns + k * 100 ns and falls at k * 100 ns, as on the board.
  initial begin
    #(Period / 2);
    forever begin
      clk = 1'b1;
      #(Period / 2);
      clk = 1'b0;
      #(Period / 2);
    end
  end

  // CHECK BOOKKEEPING
  // Every check is named once here. A check that never ran counts as a failure.
  typedef enum int {
    ResetClearsAtOnce,
    ReleaseTwoEdges,
    FirstCrossingClearOnce,
    ClearRearmedByReset,
    OneUnitPerClock,
    ThermometerClean,
    SplitCodesHeal,
    IslandsHeal,
    LateFirstDecision,
    GroupsClocked,
    SaturationTop,
    SaturationBottom,
    LoadStepRecovery,
    Checks
  } check_t;

  string names[Checks] = '{
      "reset_clears_at_once", "release_two_edges", "first_crossing_clear_once",
      "clear_rearmed_by_reset", "one_unit_per_clock", "thermometer_clean", "split_codes_heal",
      "islands_heal", "late_first_decision", "groups_clocked", "saturation_top",
      "saturation_bottom", "load_step_recovery"};

  int runs[Checks];
  int fails[Checks];

  task automatic check(input check_t which, input bit ok, input string what);
    runs[which]++;
    if (!ok) begin
      fails[which]++;
      if (fails[which] <= 5) $display("FAIL %s at %0.1f ns: %s", names[which], $realtime, what);
    end
  endtask

  // HELPERS
  function automatic int count(input logic [63:0] code);
    int total = 0;
    for (int bit_index = 0; bit_index < 64; bit_index++) total += (code[bit_index] === 1'b1);
    return total;
  endfunction

  function automatic bit thermometer(input logic [63:0] code);
    return !$isunknown(code) && (((code + 64'd1) & code) == 64'd0);
  endfunction

  // Next state as the architecture describes it, written apart from the RTL, with the decision
  // that each bit saw. A bit fills when the bit below is on, and stays on through a drain only when
  // the bits below and above are both on, with a 1 below bit 0 and a 0 above bit 63.
  function automatic logic [63:0] expected_next(input logic [63:0] code, input logic [63:0] decision,
                                                input bit clear);
    logic [63:0] next;
    for (int bit_index = 0; bit_index < 64; bit_index++) begin
      logic below, above_bit;
      below     = bit_index == 0 ? 1'b1 : code[bit_index-1];
      above_bit = bit_index == 63 ? 1'b0 : code[bit_index+1];
      next[bit_index] = decision[bit_index] ? code[bit_index] & below & above_bit
                                            : code[bit_index] | below;
    end
    return clear ? 64'd0 : next;
  endfunction

  // The register lives in one 4-bit variable a group.
  task automatic load(input logic [63:0] code);
    dut.controller.g_register[0].bits  = code[3:0];
    dut.controller.g_register[1].bits  = code[7:4];
    dut.controller.g_register[2].bits  = code[11:8];
    dut.controller.g_register[3].bits  = code[15:12];
    dut.controller.g_register[4].bits  = code[19:16];
    dut.controller.g_register[5].bits  = code[23:20];
    dut.controller.g_register[6].bits  = code[27:24];
    dut.controller.g_register[7].bits  = code[31:28];
    dut.controller.g_register[8].bits  = code[35:32];
    dut.controller.g_register[9].bits  = code[39:36];
    dut.controller.g_register[10].bits = code[43:40];
    dut.controller.g_register[11].bits = code[47:44];
    dut.controller.g_register[12].bits = code[51:48];
    dut.controller.g_register[13].bits = code[55:52];
    dut.controller.g_register[14].bits = code[59:56];
    dut.controller.g_register[15].bits = code[63:60];
  endtask

  // REFERENCE STATE
  // The bench keeps its own count of falling edges since release and its own first-crossing flag.
  // The first decision above, seen on CLK rise, requests the clear for the next fall.
  int falls_since_release = 0;
  bit crossed_reference = 1'b0;
  bit request_reference = 1'b0;
  int clears = 0;          // falls that emptied the register by the first-crossing clear
  bit monitor_on = 1'b0;   // one-unit and thermometer monitors
  bit split_loaded = 1'b0; // a split code was loaded on purpose
  logic [63:0] late_bits = '0;  // bits whose group sees the decision after the coming fall

  always @(posedge rst_n) falls_since_release = 0;

  always @(negedge rst_n) begin
    crossed_reference = 1'b0;
    request_reference = 1'b0;
  end

  always @(posedge clk)
    if (rst_n && falls_since_release >= 2) begin
      request_reference = above === 1'b1 && !crossed_reference;
      if (above === 1'b1) crossed_reference = 1'b1;
    end

  // EDGE MONITOR
  // Sample 1 ns before each falling edge, check 1 ns after it.
  logic [63:0] code_before;
  logic [63:0] decision_before;
  bit          running_before;
  bit          clear_before;
  localparam int Groups = 16;

  logic [Groups-1:0] clocked;

  for (genvar group = 0; group < Groups; group++) begin : g_clock_watch
    always @(posedge dut.controller.group_clock[group]) clocked[group] = 1'b1;
  end

  always @(posedge clk) begin
    #(Period / 2 - 1.0);
    code_before     = en;
    decision_before = {64{above}} ^ late_bits;
    running_before  = rst_n && falls_since_release >= 2;
    clear_before    = running_before && request_reference;
    clocked         = '0;
    #2.0;
    if (rst_n) falls_since_release++;
    if (rst_n && running_before) begin
      logic [63:0] expected;
      expected = expected_next(code_before, decision_before, clear_before);
      if (clear_before && count(code_before) > 0) clears++;
      check(GroupsClocked, en === expected,
            $sformatf("code %h with decisions %h became %h, expected %h", code_before, decision_before,
                      en, expected));
      for (int group = 0; group < Groups; group++)
        if (en[4*group +: 4] !== code_before[4*group +: 4] && !clocked[group])
          check(GroupsClocked, 1'b0, $sformatf("group %0d changed without a clock pulse", group));
      if (monitor_on && !clear_before && !split_loaded) begin
        int step;
        step = count(en) - count(code_before);
        check(OneUnitPerClock, step >= -1 && step <= 1, $sformatf("count moved by %0d", step));
        check(ThermometerClean, thermometer(en), $sformatf("code %h is not a thermometer code", en));
      end
    end
  end

  // CASES
  task automatic wait_falls(input int falls);
    repeat (falls) @(negedge clk);
    #2.0;
  endtask

  task automatic release_reset();
    // Release between edges, a quarter period after a rise.
    @(posedge clk);
    #(Period / 4);
    rst_n = 1'b1;
    @(negedge clk);
    #2.0;
    check(ReleaseTwoEdges, en === 64'd0 && pen === 1'b0,
          $sformatf("after the first fall en=%h pen=%b, expected all off", en, pen));
    @(negedge clk);
    #2.0;
    check(ReleaseTwoEdges, en === 64'd0 && pen === ~above,
          $sformatf("after the second fall en=%h pen=%b above=%b", en, pen, above));
  endtask

  task automatic assert_reset();
    // Assert between edges, so that only an asynchronous clear passes.
    @(posedge clk);
    #(Period / 4);
    rst_n = 1'b0;
    #0.1;
    check(ResetClearsAtOnce, en === 64'd0 && pen === 1'b0,
          $sformatf("0.1 ns into reset en=%h pen=%b", en, pen));
  endtask

  function automatic logic [63:0] ones(input int length);
    return length <= 0 ? 64'd0 : (length >= 64 ? {64{1'b1}} : (64'd1 << length) - 64'd1);
  endfunction

  // Settles within band, for the given number of falls, or reports why not.
  task automatic settle(input int falls, output bit in_band);
    wait_falls(falls);
    in_band = vout > Vref - Band && vout < Vref + Band;
  endtask

  // Loads a code between edges and counts the falls until it is a thermometer code again.
  task automatic heal(input check_t which, input logic [63:0] code, input int falls_allowed,
                      input string what, output int falls_taken);
    bit healed = 1'b0;
    @(posedge clk);
    #(Period / 4);
    split_loaded = 1'b1;
    load(code);
    falls_taken = 0;
    while (falls_taken < falls_allowed && !healed) begin
      wait_falls(1);
      falls_taken++;
      healed = thermometer(en);
    end
    check(which, healed, $sformatf("%s: %h still split after %0d falls: %h", what, code,
                                   falls_allowed, en));
    if (!healed) falls_taken = -1;
    split_loaded = 1'b0;
    wait_falls(20);
    check(which, thermometer(en), $sformatf("%s: code split again: %h", what, en));
  endtask

  task automatic load_split(input logic [63:0] code, input int falls_allowed, input string what);
    int falls_taken;
    heal(SplitCodesHeal, code, falls_allowed, what, falls_taken);
    $display("split %s: healed in %0d clocks", what, falls_taken);
  endtask

  // An island of units with its lowest bit at start, over a thermometer code of base units. It
  // prints the falls it took to heal, or -1.
  task automatic island(input int length, input int base, input int start, input string where);
    int falls_taken;
    string what;
    what = $sformatf("island of %0d from bit %0d over %0d units (%s)", length, start, base, where);
    if (!thermometer(en) || base < 0 || start <= base || start + length > 64) begin
      check(IslandsHeal, 1'b0, $sformatf("%s does not fit the register", what));
      return;
    end
    heal(IslandsHeal, ones(base) | (ones(length) << start), 100, what, falls_taken);
    $display("island %0d units %0d above the boundary, %s: healed in %0d clocks", length,
             start - base, where, falls_taken);
  endtask

  // Half of the groups see the decision only after the coming fall, as a decision still open at
  // the fall would reach them. Starts 1.5 ns before the fall and ends 1.5 ns after it.
  localparam logic [Groups-1:0] LateGroups = 16'hAAAA;

  logic [Groups-1:0] late_decision;

  task automatic late_fall();
    late_decision = dut.controller.decision ^ LateGroups;
    for (int group = 0; group < Groups; group++) late_bits[4*group +: 4] = {4{LateGroups[group]}};
    force dut.controller.decision = late_decision;
    #3.0;
    release dut.controller.decision;
    late_bits = '0;
  endtask

  int island_lengths[8] = '{1, 2, 3, 4, 6, 8, 12, 16};

  initial begin
    bit in_band;
    int peak;

    // START-UP FROM RESET
    dut.load_current = 40e-6;
    #(Period * 3);
    check(ResetClearsAtOnce, en === 64'd0 && pen === 1'b0, "register not clear in reset");
    release_reset();
    monitor_on = 1'b1;
    clears = 0;
    wait_falls(600);
    check(FirstCrossingClearOnce, clears == 1 && crossed_reference,
          $sformatf("%0d first-crossing clears after release", clears));
    settle(1, in_band);
    check(FirstCrossingClearOnce, in_band, $sformatf("VOUT %0.4f V out of band 60 us after release", vout));

    // STEADY STATE AND LOAD STEP
    dut.load_current = 100e-6;
    wait_falls(300);
    dut.load_current = 300e-6;
    begin
      int last_out;
      last_out = 0;
      for (int cycle = 1; cycle <= 300; cycle++) begin
        wait_falls(1);
        if (!(vout > Vref - Band && vout < Vref + Band)) last_out = cycle;
      end
      check(LoadStepRecovery, last_out <= 80,
            $sformatf("VOUT last out of band %0d cycles after the step", last_out));
    end

    // SPLIT CODES IN THE LOOP
    // The splits that a decision still open at CLK fall can leave at the boundary, inside a group
    // and across a group edge, loaded while the loop regulates.
    begin
      int units, edge_units;
      units = count(en);
      check(SplitCodesHeal, units >= 4 && units <= 60, $sformatf("%0d units on before the split cases", units));
      load_split(ones(units) & ~(64'd1 << (units - 2)), 4, "bubble below the boundary");
      load_split(ones(units) | (64'd1 << (units + 1)), 4, "island above the boundary");
      edge_units = 4 * ((units + 2) / 4);
      load_split(ones(edge_units - 1) | (64'd1 << edge_units), 4, "gap below a group edge");
      load_split(ones(edge_units) & ~(64'd1 << (edge_units - 1)) | (64'd1 << edge_units), 4,
                 "gap at the top of a group");
      load_split(ones(units) & ~(64'd3 << (units - 3)), 4, "two-bit gap below the boundary");
      load_split(ones(units) | (64'hff << (units + 20)), 100, "eight-unit island 20 above the boundary");
    end

    // ISLANDS IN THE LOOP
    // Islands of 1 to 16 units near the boundary, far from it, across a group edge and at the top
    // of the register, added to the code that the loop holds at 200 uA. An island added on top
    // lifts VOUT, so the loop drains and the island shrinks fast. The cases marked "same count"
    // move units from the boundary into the island instead, where the loop keeps filling and the
    // island shrinks only by the difference.
    dut.load_current = 200e-6;
    wait_falls(100);
    foreach (island_lengths[index]) begin
      int length, units, edge_bit;
      length = island_lengths[index];
      units  = count(en);
      island(length, units, units + 1, "one bit of gap");
      units = count(en);
      island(length, units, units + 3, "three bits of gap");
      units = count(en);
      island(length, units, units + 20, "far");
      units    = count(en);
      edge_bit = 4 * ((units + 12) / 4);
      island(length, units, edge_bit - (length + 1) / 2, "across a group edge");
      units = count(en);
      island(length, units, 64 - length, "at the top of the register");
      if (length <= 8) begin
        units = count(en);
        island(length, units - length, units - length + 20, "far, same count");
      end
    end

    // SPLIT CODES UNDER A HELD DECISION
    // A reference outside the output's reach holds the decision at one level, so an island far
    // from the boundary fills or drains one bit a clock.
    dut.vref = 1.2;
    load_split(64'h0000_0100_0000_00ff, 40, "island 32 bits above, filling");
    dut.vref = 0.2;
    load_split(64'h0000_0100_0000_00ff, 12, "island 32 bits above, draining");
    load_split(64'h8000_0000_0000_000f, 8, "top bit alone, draining");
    dut.vref = 1.2;
    load_split(64'h8000_0000_0000_000f, 64, "top bit alone, filling");
    dut.vref = Vref;
    wait_falls(200);

    // SATURATION
    dut.vref = 1.2;
    wait_falls(80);
    peak = count(en);
    wait_falls(10);
    check(SaturationTop, en === {64{1'b1}} && count(en) == peak,
          $sformatf("below VREF for 90 clocks, en=%h", en));
    dut.vref = 0.2;
    wait_falls(80);
    check(SaturationBottom, en === 64'd0, $sformatf("above VREF for 80 clocks, en=%h", en));
    wait_falls(10);
    check(SaturationBottom, en === 64'd0 && pen === 1'b0, $sformatf("en=%h pen=%b", en, pen));
    dut.vref = Vref;
    wait_falls(200);

    // RESET DURING OPERATION
    begin
      int units;
      units = count(en);
      check(ResetClearsAtOnce, units > 0, "no units on before the reset case");
    end
    assert_reset();
    wait_falls(3);
    check(ResetClearsAtOnce, en === 64'd0 && pen === 1'b0, "register left reset while RST_N was low");
    monitor_on = 1'b0;
    release_reset();
    monitor_on = 1'b1;
    clears = 0;
    wait_falls(600);
    check(ClearRearmedByReset, clears == 1, $sformatf("%0d first-crossing clears after the second release", clears));

    // LATE FIRST DECISION
    // The first decision above reaches half of the groups after the fall, and so does the next
    // one, at the fall that clears the register. The clear must still empty every group.
    assert_reset();
    wait_falls(3);
    monitor_on = 1'b0;
    release_reset();
    monitor_on = 1'b1;
    clears = 0;
    begin
      bit found;
      found = 1'b0;
      for (int rise = 0; rise < 600 && !found; rise++) begin
        @(posedge clk);
        #(Period / 2 - 1.5);
        found = falls_since_release >= 2 && above === 1'b1 && !crossed_reference;
      end
      check(LateFirstDecision, found, "no decision above within 600 clocks of release");
      if (found) begin
        split_loaded = 1'b1;
        late_fall();
        split_loaded = 1'b0;
        @(posedge clk);
        #(Period / 2 - 1.5);
        check(LateFirstDecision, request_reference, "the clear was not requested after the first decision above");
        late_fall();
        check(LateFirstDecision, en === 64'd0, $sformatf("code %h left by the clear", en));
        wait_falls(20);
        check(LateFirstDecision, clears == 1 && thermometer(en),
              $sformatf("%0d clears, code %h 20 clocks after the clear", clears, en));
      end
    end

    // SUMMARY
    begin
      int failures;
      failures = 0;
      for (int which = 0; which < Checks; which++) begin
        $display("check %s ran %0d failed %0d", names[which], runs[which], fails[which]);
        if (runs[which] == 0) begin
          $display("FAIL %s never ran", names[which]);
          failures++;
        end
        failures += fails[which];
      end
      $display("failures = %0d", failures);
    end
    $finish;
  end

endmodule
