// Clocked comparator: threshold, overdrive-dependent decision delay and a decision held for a period.

`timescale 1ns / 1ps

module ldo_comparator_model (
    input  logic clk,
    input  real  vout,
    input  real  vref,
    output logic above
);

  // PARAMETERS
  // The trip point sits offset_mv above VREF. The decision lands delay_ns after CLK rise, where
  // the delay grows by tau_ns for every factor e less overdrive below 1 mV.
  real offset_mv    = -0.6;
  real delay_ns     = 10.0;  // at 1 mV of overdrive
  real tau_ns       = 2.0;
  real delay_min_ns = 2.0;
  real delay_max_ns = 45.0;  // regeneration from the least overdrive still ends before CLK fall

  real overdrive_mv;
  real delay;
  logic decision;

  initial above = 1'b0;

  // DECISION
  always @(posedge clk) begin
    overdrive_mv = 1e3 * (vout - vref) - offset_mv;
    decision     = overdrive_mv > 0.0;
    delay        = delay_ns - tau_ns * $ln((overdrive_mv > 0.0 ? overdrive_mv : -overdrive_mv) + 1e-6);
    if (delay < delay_min_ns) delay = delay_min_ns;
    if (delay > delay_max_ns) delay = delay_max_ns;
    above <= #(delay) decision;
  end

endmodule
