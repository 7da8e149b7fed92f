`timescale 1ns / 1ps

// Replays clock, reset and decision edges from a transient on the controller, dumping a VCD for power.
module controller_power_tb;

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

  // EVENTS
  // Each line of the activity file holds a time in ns, a signal (0 clk, 1 rst_n, 2 above) and its new level.
  string  activity;
  string  vcd;
  real    start_ns;
  real    stop_ns;
  real    at_ns;
  integer signal;
  integer level;
  integer file;
  integer fields;

  initial begin
    if (!$value$plusargs("activity=%s", activity)) $fatal(1, "no +activity=FILE");
    if (!$value$plusargs("vcd=%s", vcd)) $fatal(1, "no +vcd=FILE");
    if (!$value$plusargs("start_ns=%f", start_ns)) $fatal(1, "no +start_ns=TIME");
    if (!$value$plusargs("stop_ns=%f", stop_ns)) $fatal(1, "no +stop_ns=TIME");
    file = $fopen(activity, "r");
    if (file == 0) $fatal(1, "cannot open %s", activity);
    $dumpfile(vcd);
  end

  initial begin
    #0;
    #(start_ns) $dumpvars(2, dut);  // the cells' own ports, which OpenSTA annotates
  end

  initial begin
    #0;
    forever begin
      fields = $fscanf(file, "%f %d %d\n", at_ns, signal, level);
      if (fields != 3) break;
      if (at_ns < $realtime) $fatal(1, "event at %f ns is out of order", at_ns);
      #(at_ns - $realtime);
      case (signal)
        0: clk = level[0];
        1: rst_n = level[0];
        2: above = level[0];
        default: $fatal(1, "unknown signal %0d", signal);
      endcase
    end
    if (!$feof(file)) $fatal(1, "unparsed line in %s", activity);
    if ($realtime > stop_ns) $fatal(1, "events run past the stop time");
    #(stop_ns - $realtime);
    $dumpflush;
    $display("replayed_ns = %f", $realtime);
    $finish;
  end

endmodule
