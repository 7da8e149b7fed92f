Design review findings
======================

The plan was reviewed before any circuit was drawn, by reviewers who had only the specification and
the plan. They worked concrete cases by hand and with small loop models; nothing was simulated in
the review. A second reading of the plan added two cases on the controller (DR-8, DR-9). A review
of the built regulator, by reading with small hand calculations, added DR-10 to DR-17; DR-12 and
DR-14 belong to the model and the drawn comparator and are still open, and DR-13 is closed. Each
row names the run or test that covers it now, and says so where the fix belongs to a part that is
not built yet.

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
   * - DR-10
     - First decision after reset release. The first-crossing clear reached all 64 next-state bits
       straight from `above` while every group was clocked, so a decision that settled within the
       skew of the `above` fan-out and the gated clocks at CLK fall (about 2 ns at 0.76 V) cleared
       some flops and not others and left a random split code.
     - serious (rare, unscreenable)
     - A request flop on CLK rise takes the clear from the latched decision, and the register clears
       from it on the next fall, 50 ns later; the flag's gate and every group stay clocked until the
       request has dropped.
     - controller bench case late_first_decision (every second group given the opposite decision
       through both falls; no split left); path bench and signoff/ldo_paths.toml on the new netlist
   * - DR-11
     - Any split code with an island far above the boundary. Fill and drain moved only the island's
       top, so it never healed in the loop; a loop calculation gave 7.3 to 7.4 mV of ripple at
       typical and fast with one island.
     - serious
     - Drain keeps a bit only where both its neighbours are on, so an island erodes from both edges;
       a thermometer code still moves one unit a clock.
     - controller bench cases islands_heal (46 islands of 1 to 16 units, within 27 clocks) and the
       far island (8 units 20 above the boundary, within 100 clocks), run by
       tests/test_controller.py as a plain test; tests/controller_heal_tb.sv for the one-edge moves
   * - DR-12
     - The model row. A bang-bang loop's mean output is its comparator's trip point, so the model's
       mean agrees whatever its unit tables, delay or output network; at fast its ripple is 1.50 mV
       against the transistors' 3.94 mV.
     - serious
     - Open: project rows on the model's ripple and undershoot against the transistors at each
       corner, with the fast ripple mechanism put into the model.
     - not built yet; the ripple bench prints both ripples, and the model's load-step undershoot is
       held to a loop calculation in tests/test_model.py
   * - DR-13
     - The planted comparator fault is said to move a model figure, but the model's comparator fit
       searches only 0.69 to 0.71 V and stops with an error under that fault.
     - serious (the specification's fault set)
     - Closed: the model's comparator fit starts with a 15 mV staircase that finds a trip up to
       150 mV from VREF either way (bench/model_comparator.sp), and the ripple bench carries the
       model, so each circuit fault's run fits and runs the model at its own moved trip.
     - the faults check of signoff/ldo.toml (both circuit faults on function_typical); the model's
       figures under each fault in the design notes, Real-number model
   * - DR-14
     - Ripple margin at fast: 3.94 mV at fast and 4.07 mV at ff, 1.0 V, 0 C against 1.5 mV from the
       model and a loop calculation; the noise estimate can add about 1.5 mV.
     - serious (margin)
     - Closed: the mechanism is the loop's own limit cycle, whose runs of equal decisions grow with
       a 1.78-unit proportional cell and swing VOUT by a unit's slope a clock, 3.8 times typical's
       at fast. The cell now weighs 2.5 units with slow edges, and the comparator's decision
       feedback lifts INN by about 0.45 mV after an above decision. Ripple at 200 uA with every
       block extracted: 0.48, 0.55 and 1.41 mV at tt, slow and fast, at most 2.27 mV at the five
       crossings.
     - ripple and ripple_goal (3 mV) rows at three corners in CI; the ripple bench at the five
       crossings (doc/crossings.md); mechanism, attempts and before and after in the design notes,
       Fast ripple and the limit cycle
   * - DR-15
     - The offset bench's decision time for 10 uV applied 10 uV against INN, not beyond each
       sample's own trip point, so most samples decided on millivolts and 16 to 24 ns at slow
       understated a true 10 uV decision.
     - minor
     - The bench finds the first edge's own trip point to 1 uV and times a decision 10 uV beyond it
       on each side; the slower one is decision_ns.
     - offset bench (decision_ns, decision_above_ns, decision_below_ns) over 30 samples at three
       corners in CI
   * - DR-16
     - Antennas. signoff's DRC leaves them aside, and the longest EN track in the array gathered
       Metal1 and Metal2 to a ratio near 180 against the kit's 200 (Ant.b) before the route from
       the controller adds to it.
     - minor now, serious at assembly
     - layout/rules.py measures the gate antenna ratio of Ant.b and Ant.e layer by layer; every EN
       track now reaches its driver over a Metal4 bridge, for a ratio of 12.7.
     - tests/test_rules.py (drawn gates on both sides of the limit, both orders, diodes, garbled
       input); `make rules` on the array in CI
   * - DR-17
     - CI cost. A clean-clone pass took 80 min and 479 CPU minutes on 8 cores, which a 2-core
       machine cannot finish within CI's 120 minutes; most benches simulated 30 to 70 us where
       their measurement needed a third of that.
     - serious
     - Each run sized from its measured settling: the load rises on a ramp from release, every node
       of the output network starts at its level, and each window starts once the loop has
       settled; a coarser flop bank in the path decks. Looser solver settings stopped runs and
       were not adopted.
     - the timed clean-clone pass in the design notes; old against new figures at each bench's
       worst corner in the design notes; tests/test_post.py for the windows and the ramp


The same review sent these repairs along with the findings above. Each is covered as the table says.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - repair
     - covered by
   * - The datasheet said that the array's full-on current is measured 60 mV below VIN, while its
       bench holds VOUT at 0.70 V with VIN at the corner's supply.
     - paildo/datasheet.py states 100, 60 and 300 mV of headroom from the corners;
       test_full_on_headroom_follows_each_corner and test_full_on_without_values_fails
   * - The controller's share of the quiescent row (OpenSTA at the kit's 1.2 V typical Liberty over
       0.80 V) was stated only in the notes, and the power replay passed when OpenSTA warned that
       the VCD did not cover its window.
     - the README's results and the datasheet's current budget; the replay fails on any VCD
       warning (test_clock_stopping_inside_the_window_fails, test_window_past_the_waves_fails,
       test_vcd_period_warning_found, test_replay_of_a_full_window_passes)
   * - The datasheet writer skipped a garbled line of its input.
     - test_garbled_figure_line_fails, test_missing_or_repeated_figure_fails,
       test_incomplete_value_fails, test_offset_sample_without_offset_fails
   * - The path bench's picks of the least slack had no test with unequal values in both orders,
       and a model test could not catch a factor of 2.
     - test_pick_takes_the_least_slack_in_either_order, test_least_slacks_in_either_order,
       test_least_slacks_of_holds_alone; test_model_load_step_undershoot_known_answer (16 steps
       against a difference equation of the loop)
   * - Two missed plan budgets were not on the pending list.
     - signoff/pending rows quiescent_analog_budget and comparator_kick, with their figures from
       the clean-clone pass on c3da8d0
   * - The model records named a run folder outside the project and left out the fast corner.
     - doc/model_records.md, with every run named by its command and the three corners of the
       pass on c3da8d0
   * - `make sim` ran the OpenROAD flow that the ripple bench does not need, printed nothing for
       minutes, and left no waveform to look at.
     - test_sim_builds_only_what_the_bench_needs, test_sim_plots_the_waveform_benches,
       tests/test_waveplot.py; the README's table of run times

Two reviews of the plan beyond the specification and of its first steps added DR-18 to DR-30, by
reading, with a half-clock difference equation of the loop as a calculator and the figures of
finished runs. The rows below are
those that the CI step, the two comparator steps and the drawn bank cover; DR-22's full-range step
and DR-25 to DR-26 belong to the adaptive mode, which is not built yet. LO-1 and LO-2 come from the
drawn comparator's own runs, and DB-1 from the drawn bank's.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-18
     - CI budget spent by later steps. A pass of 364 CPU minutes cut to 200 would leave no room for
       the extracted comparator and bank (15 to 30 CPU minutes) and the adaptive mode's rows (75 to
       110), which could not finish on 2 cores within 120 minutes.
     - serious
     - The CI step aims at 150 CPU minutes on 8 cores (120 minutes on 2); no pass may exceed 240.
       The comparator's step adds the kick bench (three nominal runs, 1.1 CPU minutes) and aims the
       filter fault at it (1.0 CPU minute in place of a 4.1-minute ripple run), and its larger
       comparator makes the 90 offset samples 25.9 CPU minutes against 23.6 on 3e79ecb.
     - the timed clean-clone passes in the design notes, Run sizing (160 CPU minutes on 83d9947
       back to back with 191 on 9d17747); signoff/pending (ci_time) while a pass is over 150 CPU
       minutes
   * - DR-19
     - The adaptive rule against the limit cycle. A rule that fires on the third equal decision
       would fire in steady state if the limit cycle holds runs of 3 or 4; a ripple judged by
       amplitude alone cannot see this.
     - serious
     - Partly closed: the ripple bench prints the longest run of equal decisions, and the 2.5-unit
       cell with the decision feedback brings it to 1, 2 and 1 at tt, slow and fast and to at most
       2 at three of the five crossings. At ss, 0.76 V, 70 C and at ss, 0.76 V, 0 C, passives bcs
       it is 3 after six recorded attempts, and at 40 uA the regulation runs hold runs of 3 at slow
       and 4 at fast (2 at 400 uA), so the adaptive rule's trigger must sit above 4 or those orbits
       be mended first.
     - limit_cycle row (at most 2) at three corners in CI; the crossings in doc/crossings.md;
       signoff/pending (limit_cycle_crossings)
   * - DR-20
     - Offset sized before the kick. At ff, 0.76 V, 70 C the mean was -0.96 mV of the -8.04 mV and
       the kick 3.1 mV; sizing alone for +-7 mV needed 1.8 to 2.35 times the input area, with a
       kick of 6 to 7.5 mV, and a cross-coupled neutraliser cancels only the differential part of
       a kick that lands on INN alone (INP sits on 10 nF).
     - serious
     - Kick first: the charge is the INN device's channel forming as its tail and drains fall, so a
       copy of that device on INN, whose source and drain weak drivers raise while the pair takes
       its channel and lower while the pair gives it back, cancels it at every corner. Offset
       after: at 0.76 V the latch's share set the spread, so the latch NMOS went from 8 to 14 um2
       and the input pair stayed 18 um2.
     - kick row (kick bench, nominal devices, three corners) and offset and offset_goal rows (30
       samples at three corners) in CI; the offset bench at the five crossings, and the decision
       time and the path bench's half-period slack at slow, before and after, in the design notes
       (Comparator, Kick and offset, mended)
   * - DR-21
     - The locked offset row's view. The specification names the schematic, and moving the row
       onto the extracted comparator would leave the schematic unjudged.
     - minor
     - The locked offset row and the +-7 mV goal read the extracted comparator in CI; at each
       change of the comparator `make comparator-schematic` runs the schematic over the same 30
       samples a corner, with the kick bench, and both views must meet the row.
     - the design notes, Layout of the comparator (both views at three corners, with their runs);
       the datasheet's comparator table
   * - DR-22
     - The bank's capacitance read at the slow corner's cap setting (wcs, 1.1x) lets a 24.5 pF bank
       pass; the kit's lowest setting is bcs (0.9x), at fast. (The full-range step's part belongs
       to the adaptive mode.)
     - serious
     - The bank's part is closed: signoff/ldo_decap.toml reads the extracted bank's capacitance at
       fast, whose cap setting is bcs (27.34 pF against at least 27), and its damping resistance at
       every corner (8.23, 8.90 and 7.56 ohm within 5 to 12).
     - bank_capacitance and bank_damping rows of signoff/ldo_decap.toml (decap_ac bench on
       Magic's extraction) in CI
   * - DR-23
     - Every whole-circuit run's first nanoseconds. Under uic the kit's cap_cmim kept its charge on
       an inner node behind 55 mOhm that started at 0 V, and every switch gate started at 0 V, so
       VOUT fell to 0.196 V at the first step with VIN sourcing 6.8 mA, and sat about 2 mV below
       its 0.7015 V start at reset release, below the trip point.
     - minor
     - Every whole-circuit deck starts from its operating point with the `.ic` nodes held (no uic)
       and the output latch held at the first decision's state; the decks run on KLU. Every
       whole-circuit measurement fails when VOUT moves more than 1 mV from its start in the first
       10 ns.
     - paildo/post.py's start check in every whole-circuit run of CI, which now simulates the
       drawn bank's four plates and their inner nodes extracted; tests/test_post.py (0.9 and
       1.1 mV either way on every whole-circuit bench, a discharged plate, too few samples);
       before and after in the design notes, Whole circuit
   * - DR-24
     - CI on a 2-core machine. A pass cost 169 to 184 CPU minutes on 8 cores and 118 minutes
       pinned to two cores, 2 minutes inside CI's 120; the model bench repeated the ripple bench's
       whole-circuit run at every corner.
     - serious
     - The ripple bench carries the model, which removes three whole-circuit runs; the start-up
       bench runs 15 us with a 5 us hold. A truncation tolerance of 3 (and of 2) beside the XSPICE
       bridges stopped runs on KLU and is not used.
     - the timed clean-clone pass in the design notes, Run sizing, timed back to back with a pass
       of 072fded; signoff/pending (ci_time) while a pass is over 150 CPU minutes
   * - DR-27
     - Both circuit faults patched design/comparator.spice, which no bench simulates once the
       comparator has a layout key; a slip in the layout alone is refused by the match of the
       extracted netlist against the schematic before any bench runs.
     - serious
     - Each circuit fault is a slip of the design, in the schematic and in the layout drawn from
       it, and its build redraws and re-extracts the comparator. The hold capacitor fault moves the
       trip by about 40 mV (function_typical, and the model's fitted offset); the model's comparator
       fit now finds the first edge's own trip point, since the faulted first edge trips a few mV
       from the steady one and the fit stopped.
     - faults check of signoff/ldo.toml; the faulted runs in the design notes, Layout of the
       comparator. No planted circuit fault patches the bank's schematic; the bank's own fault is a
       layout fault that LVS refuses (signoff/ldo_decap.toml)
   * - DR-28
     - With the model in the ripple bench, a comparator fault that moves the trip by 66 to 80 mV
       made the model's comparator fit (0.69 to 0.711 V) stop, so the bench gave no figure and
       signoff counted no catch.
     - serious
     - The fit starts with a 15 mV staircase that finds a trip up to 150 mV from VREF either way.
     - the faults check of signoff/ldo.toml; the model's figures under both circuit faults in the
       design notes, Real-number model
   * - DR-29
     - The +-7 mV offset goal in a configuration of its own would rerun the 90 mismatch samples,
       since configurations share no runs; identical netlists spread from 169 to 184 CPU minutes
       between passes, so a fixed ceiling can fail on noise.
     - serious (CI)
     - The goal is the project's row offset_goal in signoff/ldo.toml, beside the locked offset row,
       and reads the same 30 samples a corner. Each pass is timed back to back with a pass of the
       previous commit on the same machine, under a fixed ceiling of 150 CPU minutes. The
       benches simulate the drawn comparator with its fingers merged (61 extracted transistors as
       40 devices, the two shorted dummies left out).
     - the offset bench's 90 runs in a CI pass serving both rows (design notes, Run sizing); the
       two timed passes in the design notes, Run sizing
   * - DR-30
     - The model bench printed the model's ripple as ripple_pp_mv; folded into the ripple bench,
       the name would be printed twice, and the locked ripple row would read the larger.
     - minor now, serious after the fast ripple is mended
     - Every model figure carries a ``model_`` prefix.
     - tests/test_ripple_bench.py (each figure name printed once, the model's figures under their
       prefix)
   * - LO-1
     - Layout-induced offset from the drains' wiring. With ABBA the p side's fingers sat at both
       row ends, drain_p carried 1.8 fF more than drain_n and the extracted offset was +1.60 mV
       against +0.15 mV on the schematic (about 0.9 mV a fF); the canceller's track beside out_p
       added more.
     - serious
     - ABBABAAB in the pair and both latch pairs, whose mirror is the other side's pattern; drain
       and output tracks with the same neighbours; the canceller's track innermost at its end;
       mirrored hold capacitors, each strapped by one call.
     - the extracted drains within 0.1 fF and the outputs within 0.1 fF (design notes, Layout of
       the comparator); the offset and offset_goal rows on the extracted comparator in CI
   * - LO-2
     - The drawn comparator's slow decision. The wiring added 25 to 35 fF to each drain and 44 to
       64 fF to each output, and the slow corner decided in 37 to 40 ns against the plan's 35.
     - serious
     - Output columns beside the latch row, hold capacitors of 12 fF, faster latch devices of the
       same areas, doubled sense inverters and clock buffer stage.
     - decision_time row of signoff/ldo_comparator.toml (33.77 ns at slow on Magic's netlist; the
       merged netlist that the whole-circuit benches run decides within 0.1 ns of it)
   * - DB-1
     - The bank's ring. The 2 nH lead of the off-chip capacitor rings against the bank near
       650 MHz, and every switching of the array or the proportional cell excites it; an undamped
       bank would add that ring to the ripple at every edge.
     - serious
     - Each of the four plates has its rppd (w=10u, l=1u) in series, for about 8 ohm in all, near
       the square root of 2 nH over the bank's capacitance (7.8 to 8.6 ohm); the straps carry
       5 mA; the proportional cell's weak driver slows its edges, which cut the ripple at typical
       from 1.29 to 1.10 mV on the schematic.
     - bank_damping row (5 to 12 ohm at three corners) of signoff/ldo_decap.toml in CI; the
       ripple rows on the extracted bank; design notes, Layout of the decoupling bank
   * - QC-1
     - Quiescent row on Magic's per-finger netlist: 20.11 uA; merged copies lacked fringe.
     - minor
     - Merge restores fringe; comparator clock and cancel wiring cut: 19.48 uA.
     - quiescent, quiescent_extracted rows
