// Supply path, on-chip bank, straps, off-chip capacitor and load, integrated by backward Euler.

`timescale 1ns / 1ps

module ldo_output_model (
    input  real supply,             // board rail, V
    input  real load_current,       // drawn from the VOUT pin, A
    input  real array_current,      // at the last headroom, A
    input  real array_conductance,  // S
    output real headroom,           // vin_core - vout_core, V
    output real vout,               // VOUT pin, V
    output real vout_core,
    output real vin
);

  // NETWORK
  // The bank is design/decap.spice (four 7.56 pF cap_cmim, each behind 33 ohm of rppd), the straps
  // and the supply resistor are those of design/ldo_top.spice and bench/steady_state.sp, and the
  // 10 nF part is bench/board.spice.
  real step_ns      = 0.1;      // 14 steps a period of the 2 nH / 30 pF mode at 650 MHz
  real supply_ohm   = 0.5;
  real vin_strap    = 0.15;
  real vout_strap   = 0.15;
  real bank_farad   = 30.2e-12;
  real bank_ohm     = 8.25;
  real lead_henry   = 2e-9;
  real esr_ohm      = 50e-3;
  real output_farad = 10e-9;

  // STATE
  real bank_v     = 0.70;  // across the bank capacitors
  real lead_a     = 0.0;   // through the lead inductance, into the part
  real plate_v    = 0.70;  // across the 10 nF part
  real array_head = 0.10;  // headroom at which array_current was evaluated

  // STEP
  // The array is linearised about the headroom of the last step, current = I0 + G (h - h0),
  // with h = supply - (supply_ohm + vin_strap) current - vout_core. The rest is linear, so each
  // step solves two node equations (vout_core, vout) exactly.
  real dt, rin, array_a, array_b, bank_g, lead_d, lead_g, lead_0, strap_g;
  real m11, m12, m21, m22, r1, r2, det, bank_a;

  // +vout_start= the level at which the output network starts, V
  real vout_start = 0.70;

  initial begin
    if ($value$plusargs("vout_start=%f", vout_start)) ;
    bank_v    = vout_start;
    plate_v   = vout_start;
    vout      = vout_start;
    vout_core = vout_start;
    vin       = 0.80;
    headroom  = 0.10;
  end

  always begin
    #(step_ns);
    dt  = step_ns * 1e-9;
    rin = supply_ohm + vin_strap;

    array_a = (array_current + array_conductance * (supply - array_head)) / (1.0 + array_conductance * rin);
    array_b = array_conductance / (1.0 + array_conductance * rin);

    bank_g  = 1.0 / (bank_ohm + dt / bank_farad);
    lead_d  = 1.0 + dt * esr_ohm / lead_henry + dt * dt / (lead_henry * output_farad);
    lead_g  = dt / (lead_henry * lead_d);
    lead_0  = (lead_a - dt / lead_henry * plate_v) / lead_d;
    strap_g = 1.0 / vout_strap;

    // NODE EQUATIONS
    m11 = array_b + bank_g + strap_g;  m12 = -strap_g;
    m21 = -strap_g;                    m22 = strap_g + lead_g;
    r1  = array_a + bank_g * bank_v;
    r2  = -lead_0 - load_current;
    det = m11 * m22 - m12 * m21;
    vout_core = (r1 * m22 - m12 * r2) / det;
    vout      = (m11 * r2 - m21 * r1) / det;

    // STATE UPDATE
    bank_a   = bank_g * (vout_core - bank_v);
    bank_v   = bank_v + dt / bank_farad * bank_a;
    lead_a   = lead_0 + lead_g * vout;
    plate_v  = plate_v + dt / output_farad * lead_a;

    vin        = supply - supply_ohm * (array_a - array_b * vout_core);
    headroom   = supply - rin * (array_a - array_b * vout_core) - vout_core;
    array_head = headroom;
  end

endmodule
