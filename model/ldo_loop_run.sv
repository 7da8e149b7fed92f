// Clock, reset and load for a run of the loop model, writing the waveforms that paildo.post reads.

`timescale 1ns / 1ps

module ldo_loop_run;

  // RUN
  // +stop_us= run length, +step_us= time of a load step to +iload_step= (A, 1 ns edge),
  // +ramp_slew= (A/s) a load that rises from zero at release instead of being there from the start,
  // +waves=FILE output at +sample_ns= intervals.
  real period_ns  = 100.0;
  real release_ns = 500.0;
  real stop_us    = 30.0;
  real step_us    = -1.0;
  real iload_step = 300e-6;
  real ramp_slew  = 0.0;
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
  // As the decks: the ramp rises in 1 ns steps from release to the load that +iload= sets.
  real iload_start;

  initial begin
    #0;
    iload_start = dut.load_current;
    if (ramp_slew > 0) begin
      dut.load_current = 0.0;
      #(release_ns);
      while (dut.load_current < iload_start) begin
        #1.0;
        dut.load_current = ramp_slew * 1e-9 * ($realtime - release_ns);
        if (dut.load_current > iload_start) dut.load_current = iload_start;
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
