Design review findings
======================

The plan was reviewed before any circuit was drawn, by reviewers who had only the specification and
the plan. They worked concrete cases by hand and with small loop models; nothing was simulated in
the review. A second reading of the plan added two cases on the controller (DR-8, DR-9). Each row
names the run or test that covers it now, and says so where the fix belongs to a part that is not
built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-1
     - Ripple at 200 uA at the typical and fast corners. The register and the 10 nF form a double
       integrator with half a clock of latency, damped only by the array's conductance, so the
       loop holds a limit cycle of 10 to 21 mV peak to peak against the 6 mV limit.
     - serious
     - A proportional cell of 1.5 to 2 units follows the latched decision on the rising edge. Every
       unit carries an rppd resistor that sets most of its resistance, which narrows the spread of
       unit current over corners.
     - ripple bench (ripple_pp_mv) at typical, slow and fast in CI, with the extracted array; the
       ripple bench at five crossings of supply, temperature and passives (doc/crossings.md)
   * - DR-2
     - Mean output at every corner. Each input device needs about 8 um2 of gate for the offset
       budget and gives up about 18 fC at evaluation. Behind the bare 10 kOhm, VREF dips by
       100 mV or more, and VOUT regulates low by tens of mV.
     - serious
     - 20 pF of cap_cmim on INN inside ldo_comparator. The offset bench drives INN through the
       board's 10 kOhm, so the systematic part of the offset is measured.
     - offset bench (offset_mv, kick_mv) with 30 mismatch samples at typical, slow and fast in CI;
       function and function_typical rows in CI; the planted fault that moves the filter to the
       wrong input
   * - DR-3
     - Quiescent current at typical, 0.80 V and 40 uA. OpenSTA charges every clock pin twice a
       period when no activity is annotated, and 64 ungated flops alone exceed the 20 uA limit.
     - serious
     - Two-level clock gating in groups of 4, with the run's own activity replayed for OpenSTA.
     - quiescent bench (iq_ua, with iq_analog_ua and iq_controller_ua), which replays the run's own
       clock, reset and decision on the routed controller and fails on an unannotated clock pin
   * - DR-4
     - Every whole-circuit run. ngspice's Verilator shim reads output bits with a 32-bit shift, so a
       64-bit output vector is garbled above bit 31.
     - serious
     - The simulation wrapper gives en as eight 8-bit vectors and pen as one bit.
     - cosimulation check deck in the tests (counts after 0, 1, 31, 32, 33, 63 and 64 up-steps)
   * - DR-5
     - CI time and ripple. 30 pF on chip against the board's 2 nH rings at 650 MHz with a Q near
       160, which forces tiny time steps and adds 2 to 3 mV of ripple.
     - serious
     - ldo_decap puts about 8 ohm of rppd in series with the cap_cmim bank, for a Q near 1.
     - CPU time of the typical ripple run with the extracted array and the timed CI pass, both
       recorded in the design notes
   * - DR-6
     - Start-up at the fast corner from a discharged output. The count overshoots to 25 to 34
       before VOUT first crosses VREF, and 40 uA needs over 60 us to discharge the overshoot.
     - minor (stretch row)
     - On the first decision of VOUT above VREF after reset release the register clears once, then
       runs up-down control.
     - startup bench (settle_us, stretch) at three corners; controller bench cases
       first_crossing_clear_once and clear_rearmed_by_reset
   * - DR-7
     - Slow corner. A decision can still be open when CLK falls, and the two boundary flops can
       split, leaving a bubble in the thermometer code.
     - minor
     - Decision budget of 35 ns for 10 uV at slow, printed by the offset bench. The register's next
       state heals a split code (DR-8).
     - offset bench (decision_ns) at typical, slow and fast in CI and at the crossings
       (doc/crossings.md); controller bench case split_codes_heal, which loads boundary splits
       while the loop regulates
   * - DR-8
     - Slow corner, VOUT within a fraction of a microvolt of VREF. A late decision splits the code,
       for example into 10111. Gating that clocks a group only where the bit below is 1 and the
       bit above is 0 then clocks no group again, and the next load step is not regulated.
     - serious
     - The register shifts up with en[i] | en[i-1] and down with en[i] & en[i+1], so a split code
       heals in a few clocks. The clock-gating enable must clock every group where two adjacent
       bits differ, across group edges too.
     - controller bench cases split_codes_heal and groups_clocked (every bit against the next state
       written apart from the RTL, and a clock pulse on every group that changed); the planted
       gating fault that leaves out the pair across a group's upper edge
   * - DR-9
     - 0.76 V, slow, 0 C, first decision after release. The flag that ends the one-time clear runs
       on the free clock while the register sits behind two levels of clock gates, and the flow
       times hold only at Liberty voltages of 1.08 V and above. Zero hold slack there can turn
       negative at 0.76 V, leaving some flops cleared and others shifted.
     - serious
     - The flag is set on CLK rise, half a period after the fall that clears the register, so it
       cannot race the gated clock. The path bench also simulates the tightest hold paths between
       clock branches at 0.76 V slow and 1.0 V fast, with mismatch, and path.slack_ns is the least
       of the hold, half-period and flop-to-flop slacks.
     - path bench (path.slack_ns at slow); hold_fast and hold_mismatch rows of
       signoff/ldo_paths.toml (5 fixed-seed samples at slow and at fast)
