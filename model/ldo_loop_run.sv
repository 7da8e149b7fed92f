// Clock, reset and load for a run of the loop model, writing the waveforms that paildo.post reads.

`timescale 1ns / 1ps

module ldo_loop_run;

  // RUN
  // +stop_us= run length, +step_us= time of a load step to +iload_step= (A, 1 ns edge),
  // +ramp_slew= (A/s) and +ramp_rise= (ns) a load that rises from zero at release, as board_load
  // draws it, instead of being there from the start,
  // +waves=FILE output at +sample_ns= intervals.
  real period_ns  = 100.0;
  real release_ns = 500.0;
  real stop_us    = 30.0;
  real step_us    = -1.0;
  real iload_step = 300e-6;
  real ramp_slew  = 0.0;
  real ramp_rise  = 1500.0;
  real sample_ns  = 1.0;
  real edge_ns    = 1.0;
  string waves    = "waves.txt";

  logic        clk = 1'b0;
  logic        rst_n;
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

  // CLOCK AND RESET
  // As bench/board.spice: CLK rises at half a period and RST_N is released at 0.5 us.
  initial begin
    #(period_ns / 2);
    forever begin
      clk = 1'b1;
      #(period_ns / 2);
      clk = 1'b0;
      #(period_ns / 2);
    end
  end

  // The 1'bx to 0 step at time 0 is a falling edge, so the reset acts at once.
  initial begin
    rst_n = 1'b0;
    #(release_ns) rst_n = 1'b1;
  end

  // LOAD RAMP AND STEP
  // As bench/board.spice: the slope rises over ramp_rise to at most ramp_slew, holds and falls
  // back, in 1 ns steps from release to the load that +iload= sets.
  real iload_start;

  function automatic real ramp_load(input real level, input real after_ns);
    real slope, span;
    slope = ramp_slew * 1e-9 < level / ramp_rise ? ramp_slew * 1e-9 : level / ramp_rise;  // A/ns
    span  = level / slope + ramp_rise;
    if (after_ns <= 0.0) return 0.0;
    if (after_ns < ramp_rise) return 0.5 * slope * after_ns * after_ns / ramp_rise;
    if (after_ns < span - ramp_rise) return slope * (after_ns - ramp_rise / 2.0);
    if (after_ns < span) return level - 0.5 * slope * (span - after_ns) * (span - after_ns) / ramp_rise;
    return level;
  endfunction

  initial begin
    #0;
    iload_start = dut.load_current;
    if (ramp_slew > 0 && iload_start > 0) begin
      dut.load_current = 0.0;
      #(release_ns);
      while (dut.load_current < iload_start) begin
        #1.0;
        dut.load_current = ramp_load(iload_start, $realtime - release_ns);
      end
    end
    if (step_us > 0) begin
      #(1e3 * step_us - $realtime);
      for (int point = 1; point <= 10; point++) begin
        #(edge_ns / 10);
        dut.load_current = iload_start + (iload_step - iload_start) * point / 10.0;
      end
    end
  end

  // WAVEFORMS
  integer file;

  initial begin
    if ($value$plusargs("stop_us=%f", stop_us)) ;
    if ($value$plusargs("step_us=%f", step_us)) ;
    if ($value$plusargs("iload_step=%f", iload_step)) ;
    if ($value$plusargs("ramp_slew=%f", ramp_slew)) ;
    if ($value$plusargs("ramp_rise=%f", ramp_rise)) ;
    if ($value$plusargs("sample_ns=%f", sample_ns)) ;
    if ($value$plusargs("waves=%s", waves)) ;
    file = $fopen(waves, "w");
    if (file == 0) $fatal(1, "cannot write %s", waves);
    $fdisplay(file, "time vout iload rail rst_n units pen above");
    #0.001;  // past the reset at time 0, so no bit is still unknown
    while ($realtime <= 1e3 * stop_us + 0.01) begin
      $fdisplay(file, "%.6e %.9f %.6e %.6f %.6f %0d %0d %0d", 1e-9 * $realtime, vout, dut.load_current,
                dut.supply, rst_n ? dut.supply : 0.0, dut.array.units_on, pen, above);
      #(sample_ns);
    end
    $fclose(file);
    $finish;
  end

endmodule
