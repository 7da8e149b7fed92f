# Design notes

Each design failure met while building the regulator, with its cause and fix. Figures name the run
that made them, and say whether the switch array in it was the schematic or the extracted layout
(parasitic capacitance only, "c"). All come from ngspice 45 with the kit's PSP models, except
those marked as the model's (the real-number model in Icarus) or as OpenSTA's.

## Controller and co-simulation

- `ngspice vlnggen --top-module ...` was refused as an unknown option, and the build still exited 0
  with no library. ngspice reads options up to `--`, so sim/build_cosim.sh passes the Verilator
  arguments after `--` and checks that the library exists.
- The bit lists of a d_cosim instance follow the port order of the header that Verilator
  generates, not the source. A wrapper with one 64-bit output put pen first and garbled bits 32
  to 63 (the check deck reported 7 wrong counts out of 7). The wrapper now has eight 8-bit outputs
  and pen, and the build script stops if the generated port order changes.

- The first-crossing clear (DR-6) brought the start-up at fast (1.0 V, ff, 70 C, 40 uA) from
  52.2 us to 3.61 us (`signoff sim signoff/ldo.toml startup --corner fast`, extracted array). In
  the waveform VOUT first crosses VREF 3.7 us after release, the register clears, and VOUT peaks
  at 0.7191 V 0.2 us later, 0.9 mV inside the band; it then stays between 0.6999 and 0.7190 V
  to the end of the run.
- The flag that ends the clear first ran on CLK rise while the clear itself reached the 64
  next-state bits straight from `above`, with every group clocked (DR-9). A first decision that
  settled within the skew of the `above` fan-out and the gated clocks at CLK fall (about 2 ns at
  0.76 V) could then clear some groups and not others (DR-10). A request flop beside the flag now
  takes the clear on CLK rise from the latched decision, and the register clears from it on the
  next fall, 50 ns later. The flag's gate stays open while the request is high, and every group
  is clocked until the request has dropped. The controller bench gives every second group the
  opposite decision through the first-crossing fall and the clearing fall (case
  late_first_decision); the register is empty after the clear and stays a thermometer code
  (`python3 -m paildo.controller_bench`, model at typical, 0 failures). With the clear left
  unregistered in each group, the same case left 00f0f0f0.
- The registered clear lands one clock later. In the model at 1.0 V the start-up peak rose from
  0.7134 to 0.7292 V and settling from 3.92 to 6.30 us; on the transistors at fast the start-up
  row went from 3.61 to 7.30 us (`signoff sim signoff/ldo.toml startup --corner fast`, extracted
  array), within the 50 us of the stretch row.
- With a 64-bit register written in one always block per group, Verilator reported the
  register's output as driven by 16 blocks with different clocks (MULTIDRIVEN) and stopped the
  co-simulation build. Each group now holds its own 4-bit variable, and the output is assigned
  from the 16 of them.
- An island of units far above the boundary did not heal while the loop regulated (DR-11). Fill
  and drain moved the island's top together with the base's, so the gap closed only as the island
  shrank, and an 8-unit island 20 units above the boundary was still split after 300 clocks.
  Drain now keeps a bit only where both its neighbours are on, so an island erodes from both
  edges. On a thermometer code both moves are still one-unit shifts that saturate without wrap,
  and the gating enables, which clock every group where two adjacent bits differ, cover the new
  lower edge too. In the controller bench an 8-unit island 20 units above the boundary healed in
  4 clocks at 300 uA, and 46 islands of 1 to 16 units at 200 uA (near the boundary, far from it,
  across group edges and at the top of the register) healed within 14 clocks, or within 27 when
  the island's units were taken from the boundary (case islands_heal).
- With the new rule and the request flop the flow gave 9.649 ns of setup slack, 0.117 ns of hold
  slack and no violation, with 419 cells after synthesis (408 before) and one flop more (`make
  flow`). The slow path bench gave 2.517 ns, and `signoff run signoff/ldo_paths.toml` passed with
  0.427 ns of least hold slack.
- The steady and step decks start VOUT 1.5 mV above VREF, above the comparator's trip point at
  every corner, so the first decision after release is above and spends the clear on the empty
  register. The startup bench starts from a discharged output and shows the clear.

## Controller flow and power

- Figures from `make flow` (flow/run.sh, stock ORFS on the ihp-sg13g2 platform, CORNERS slow and
  fast, 5% derate) and the quiescent bench, with the first gated RTL:
  setup slack 9.63 ns (the 10 ns bound on rst_n; the half-period path from `above` has about
  13 ns at slow), hold slack 0.115 ns at fast (removal from the synchroniser to the register),
  no violation, a die of 139.35 x 139.35 um with 6,533 um2 of cells.
- openroad crashed (signal 11 in sta::CheckFanouts::check) when the fanout count ran first in a
  fresh session; the report script now runs `report_check_types -violators` first.
- CTS put 12 delay buffers on the clock to balance the gated branches, about a fifth of the
  controller's power. CTS_ARGS now has `-delay_buffer_derate 0 -no_insertion_delay` and
  clusters of 8; hold slack went from 0.149 to 0.115 ns.
- The first VCD annotated only the 68 ports, and the quiescent post failed on the unannotated
  clock pins as it must. The replay now dumps the cells' own pins.
- ngspice's first point after `uic` is at 50 ps, and the post first refused it; it now takes the
  levels at the first point as those at zero when it lies within 1 ns.
- The controller drew 15.79 uW at the typical 1.2 V Liberty (19.7 uA over 0.80 V) on the first
  gated netlist, with the extracted-array transient at 0.80 V and 40 uA: 7.64 uW in the clock
  network, 4.82 uW in flops and 3.33 uW in logic. iq_ua was 24.0 uA against 20 uA. By instance
  (OpenSTA report_power -instances on the same VCD), the free-running synchroniser and flag
  flops took 1.9 uW, three-buffer CTS trees on nets of four sinks about 5 uW, six copies of the
  clock inverter and about 12 buffers on `above` the rest. The RTL now gates the synchroniser
  and the flag once they settle and feeds the decision only to clocked groups.
- On that RTL the flow still built trees of three buffers on clock nets of four or five sinks and
  cloned the clk_n inverter next to each load. flow/pre_cts.tcl now marks the one inverter
  dont_touch and keeps every clock net, none of which drives more than 8 loads, out of the tree
  builder. Marking the inverter dont_touch while still building a tree on clk stopped the flow with
  ODB-0370, because the builder rewires the inverter's input, so clk is skipped too. Attempts,
  each replaying the same transient (quiescent run at tt on the first gated RTL, 20 to 30 us) on
  the routed netlist of a full flow run, all with zero violations:

  | setting | controller power at 1.2 V | slow setup / hold | fast setup / hold |
  |---|---|---|---|
  | gated synchroniser and flag, stock tree | 13.05 uW (16.31 uA) | 9.640 / 0.357 ns | 9.854 / 0.103 ns |
  | clock nets out of the tree builder, one inverter (kept) | 8.280 uW (10.35 uA) | 9.646 / 0.439 ns | 9.855 / 0.154 ns |
  | the same with ABC_AREA=1 | 8.210 uW | 9.648 / 0.335 ns | 9.856 / 0.097 ns |
  | the same with 75% utilisation and placement density 0.80 | 8.241 uW | 9.648 / 0.431 ns | 9.856 / 0.140 ns |

  What remains is the clocked boundary group (2.84 uW), nine idle latch gates on running clocks
  (about 1.4 uW), the `above` fan-out through an input buffer and seven placement buffers set by
  the Liberty's fanout limit of 8 (about 1.4 uW), the active quarter and group gates (1.24 uW) and
  the clk_n inverter (0.69 uW). A `(* keep *)` on a per-group decision net left `above` on 54 loads
  and was dropped.
- With that netlist the quiescent bench gave iq_ua 14.62 uA against 20 uA: 4.27 uA of analog
  current and 10.35 uA of controller power over 0.80 V (`signoff sim signoff/ldo.toml quiescent
  --corner tt`, extracted array, activity replayed from the same run). The controller is 0.35 uA
  over the plan's 10 uA budget, which the 5 uA under the limit absorbs.

- In the clean-clone CI pass on d74fb3f, sample 5 of the hold_mismatch row at slow
  (signoff/ldo_paths.toml) stopped in ngspice: gmin and source stepping failed and the transient
  operating point reported 'timestep too small' at node n0, the clk_n inverter's output. The other
  9 samples and hold_fast ran. Rerunning that deck with itl1, itl6, gminsteps and srcsteps raised
  to 1000, 1000, 100 and 100 failed the same way; with `rshunt=1e12` (and, separately, with
  gmin 1e-10) it found its operating point and ran to its end. The path decks now carry the
  1 TOhm shunt. `signoff run signoff/ldo_paths.toml` on main after the change ended SIGNOFF PASS:
  all 10 mismatch samples ran, the least hold slack 0.402 ns at fast.

## Real-number model

- The model's comparator trips at +1.14 mV from the 0.70 V source at typical, not at its -0.63 mV
  offset against INN. Every decision kicks INN up on its 20 pF behind 10 kOhm, and the loop
  regulates to the lifted level, so the model takes its offset against the source. The two trip
  points differ by 1.77 mV (model bench at tt, fit_offset_mv and fit_trip_inn_mv).
- A `logic rst_n = 0` initialiser gives no falling edge in Icarus, so the model's reset never
  acted and the first waveforms held unknown bits. The run top assigns 0 in an initial block.
- ngspice opens a new plot at every `tran`, so the decision-delay loop could not see vectors of
  earlier runs ('RHS invalid'). The trip level is carried in a `set` variable.
- Model bench figures at 200 uA (model bench, extracted array, schematic comparator, clean-clone
  pass on c3da8d0): error_mv -0.156 at tt, -0.034 at slow and -0.374 at fast. The model's ripple
  is 0.89, 0.55 and 1.55 mV against the transistors' 1.31, 0.71 and 3.94 mV. At fast the model
  misses most of the ripple, so its ripple is not a stand-in for the transistors' at that corner.
  The model runs the decks' load ramp and starts its output 1.5 mV high, as the transistor run does.
- A model load step's undershoot moves by a quarter with the step's place in the limit cycle. The
  model test held one step at 20 us to a difference equation of the loop, and agreed only while
  both sat at the same phase; with the step at 7.5 us they differed by 30%. tests/test_model.py
  now averages 16 steps half a clock apart on both sides (10.2 and 21.0 mV for 100 to 300 and
  100 to 400 uA), against 5.0 and 10.4 mV for a unit of twice the current.

- The ripple bench carries the model (DR-24, DR-30). A separate model bench repeated the
  transistors' ripple run at every corner, 17 CPU minutes of a pass. paildo/ripple_bench.py now
  runs bench/ripple.sp on the transistors beside the model's block runs, fits the model at the
  corner and runs it on the same load ramp. Every figure of the model carries a model_ prefix
  (model_vout_error_mv, model_ripple_pp_mv, model_undershoot_mv, model_fit_*), because the locked
  ripple row would otherwise read the model's ripple under the same name as the transistors';
  tests/test_ripple_bench.py checks that each name is printed once.
- The model's comparator fit searched only 0.69 to 0.711 V, so under a comparator fault that moves
  the trip by 66 to 80 mV the fit stopped with an error and the bench gave no figure, which
  signoff counts as no catch (DR-13, DR-28). bench/model_comparator.sp now starts with a 15 mV
  staircase from 170 mV below VREF, which finds a trip up to 150 mV from VREF either way, and
  refines it on a 1 mV and a 0.2 mV staircase; the three staircases take 17.2 CPU seconds at
  typical against 14.0 for the two before.
- The two circuit faults on the model, from the faults check of the clean-clone pass on 3e79ecb
  (`signoff run signoff/ldo.toml`, each fault's patch on a copy, the ripple bench at tt; the
  clean row is the same pass's own ripple run at tt):

  | fault | model_fit_offset_mv | model_vout_error_mv | vout_error_mv (transistors) | model_error_mv |
  |---|---|---|---|---|
  | none | +1.248 | +1.289 | +1.327 | -0.037 |
  | vref_filter_on_inp | -68.88 | -68.91 | -65.49 | -3.42 |
  | comparator_hold_cap_copied | +113.05 | +79.99 | +79.99 | +0.004 |

  The bench ran to its end and printed every figure under both faults, and function_typical
  failed on each. Both faults move the model's fitted offset and its mean with the transistors'.
  With the hold capacitor copied, the fitted trip lies above what the array can reach: every unit
  is on, and the model and the transistors both stop at +80 mV. The same runs on the decks of
  135e52a, which started from uic, gave the same fitted offsets and -65.72 mV for the
  transistors under the filter fault. The model's own ripple moved from 0.89 to 0.44 mV between
  fitted offsets of 1.20 and 1.25 mV at typical (0.44 mV in this pass), so model_ripple_pp_mv is
  not a stable figure and no row reads it.

## Path bench

- OpenSTA prints only output pins in a path unless `-fields {input_pin}` is given, and the bench
  found no arcs at first.
- A source named after a flop (`...$_DFF_PN0_`) was cut off, because `$` starts a comment in
  ngspice; sources are named `vlaunchN`.
- The kit's `.spiceinit` loads another kit's OSDI models through $PDK, so the bench writes its own
  `.spiceinit` with the ihp-sg13g2 paths.
- A SPEF coupling capacitor grounded at the other net's node left a floating node and a singular
  matrix. Each coupling is now grounded at its own net's node; hold1 moved from 2.097 to 2.203 ns.
- A 20 ps print step capped the time step, and each deck took about 8 minutes. A 0.1 ns step cut
  a hold deck to 2.5 minutes.

## Comparator

- The first sizing gave sample offsets up to 11 mV. At 0.8 V the input pair leaves saturation once
  the latch NMOS conduct, so their mismatch reached the input one for one. A weak tail (0.5/0.13 um),
  38 fF of cap_cmim on each drain node and 4 um2 latch NMOS bring the latch's share down to 0.54 mV
  per mV.
- With a strong tail, mismatch of the reset PMOS reached the input at 0.085 mV per mV, because the
  reset devices and the tail overlap on the clock edge. The weak tail removed that term too.
- The offset bench stopped with 'timestep too small' on the comparator supply, with gear at the fast
  corner and with trapezoidal integration at the default reltol in 4 of 6 mismatch samples. The
  bench runs gear with reltol of 1e-4, at 2.3 times the CPU time.
- With a bare pulse clock and coarse steps, decisions carried about 0.4 mV of numerical noise. The
  bench clock is a PWL with flat points from 51.5 to 56 ns, which holds the step short while the
  latch decides.
- Kickback is larger than planned. The first edge after idle dips INN by 1.84 mV, about 37 fC a
  gate where the plan assumed 18 fC, and in steady state the dip is 1.31 mV with the 10 um2 inputs
  (offset bench at typical, schematic). The 1 mV budget would need about 26 pF of filter. We keep
  20 pF and watch the mean error rows, which this dip feeds.
- A decision time taken on ABOVE gave no figure for mismatch samples whose offset puts a 10 uV
  input on the other side of their trip point. The bench now times the first SR input that falls.
- The staircase first spanned VREF +-20 mV, and one run took about 3.1 CPU minutes at typical. It
  spans +-10 mV now (more than 3.5 sigma of the expected spread), which halves the 90 runs of the
  offset row. A sample whose trip point lies outside that span gives no figure and fails the row.
- With the 10 um2 inputs, 4 um2 latch NMOS and 1 um2 latch PMOS, the offset row missed at the fast
  corner: mean -1.16 mV and sigma 2.48 mV over the 30 locked samples, so mean - 3 sigma was
  -8.61 mV against 8 mV. The mean comes mostly from the kick on INN, which is larger at fast. We
  counted three attempts, each the same 30 samples at fast (`signoff sim signoff/ldo.toml offset
  --corner fast --samples 30`, schematic):

  | attempt | input pair | latch NMOS | latch PMOS | mean | sigma | mean - 3 sigma |
  |---|---|---|---|---|---|---|
  | first cut | 5/2 um | 4/1 um | 2/0.5 um | -1.16 mV | 2.48 mV | -8.61 mV |
  | 1 | 5/2 um | 8/1 um | 4/0.5 um | -1.18 mV | 2.33 mV | -8.18 mV |
  | 2 | 7/2 um | 8/1 um | 2/0.5 um | -1.37 mV | 2.13 mV | -7.75 mV |
  | 3, kept | 9/2 um | 8/1 um | 4/0.5 um | -1.47 mV | 1.81 mV | -6.90 mV |

  The input pair carries most of the spread. The kept sizes raise the kick and the comparator
  current (3.2 mV and 5.2 uA at fast, 2.4 mV and 3.8 uA at typical). The slowest decision
  of the bench then in use was 24.3 ns at slow against the 35 ns budget (but see the next-to-last
  bullet of this section). Figures are from the offset bench over the
  30 locked samples at each corner (`signoff sim signoff/ldo.toml offset --corner C --samples 30`,
  schematic, after the bench fixes below).
- The offset bench stopped with 'timestep too small' in 2 of 30 samples at slow, and in 7 of 30
  once the larger devices were in. The two stops we looked at fell 12.5 and 17.7 ns after the
  rising edge, inside a slow regeneration of the latch, and the node named moved (vin, clk) when
  the supply network changed. Dropping the 100 pF rail capacitor, tighter absolute tolerances and
  100 pS of gmin each cleared the samples that had stopped, and then others stopped. At slow the
  latch regenerates past the flat clock points, where the solver took steps of up to 5 ns. With a
  1 ns step limit (10% more CPU time) all 30 samples ran at every corner. The bench keeps the
  other changes, which cost nothing.
- For CI time the staircase then climbed 0.2 mV a clock, so one pass took 20 us. The averaged trip
  point is resolved to 0.1 mV.
- The 90 offset samples of a CI pass still took 73 CPU minutes (49 s a sample at typical). The
  bench now runs two staircases in one sample: a coarse one climbs 1 mV a clock from VREF-10 mV
  and finds the trip point within 1 mV in 2.2 us, and a fine one starts 3.5 mV below that input,
  climbs 0.2 mV a clock for 3 us and comes back, so each crossing keeps at least 12 clocks of
  lead-in and the same 0.1 mV resolution. On the same 30 samples at fast, 0.76 V, 70 C the two
  benches differ by 0.018 mV on average and 0.14 mV at most, within their resolution, and the
  two-stage bench took 9.5 CPU minutes against 23.6 (`signoff sim ... offset --corner fast --at
  vdd=0.76 --samples 30`, schematic). At slow its 30 samples all ran, with mean -0.30 mV and
  sigma 1.82 mV, so mean -+ 3 sigma of -5.76 / +5.17 mV against -5.87 / +5.25 mV from an
  earlier 30-sample run of the staircase bench at slow, at 21 s a sample.

- The offset bench's "decision time for 10 uV" applied 10 uV against INN, not beyond each
  sample's own trip point, so most samples decided on millivolts (DR-15). The first clock edge
  after idle trips 141 uV below to 71 uV above the staircase's averaged trip point over the 90
  samples, so the bench now finds that edge's own trip point by halving steps of 128 down to 1 uV
  from offset_mv, then times one decision 10 uV above it and one 10 uV below. decision_ns is the
  slower of the two. On the same 5 samples offset_mv came out the same to every digit, and the
  slowest decision at slow went from 22.5 to 29.3 ns. Over 30 samples a corner the true figure is
  12.2 to 14.2 ns at typical, 22.4 to 30.2 ns at slow and 5.8 to 6.1 ns at fast, against 8.4 to
  13.2, 16.1 to 24.3 and 3.7 to 5.2 ns before, and the slowest still meets the 35 ns budget
  (`signoff sim signoff/ldo.toml offset --corner C --samples 30`, schematic). The bench's CPU time
  moved by -3 to +7% (old and new decks side by side on 5 samples).
- Noise. ngspice's devices are silent in transient and it has no periodic noise analysis, so
  bench/comparator_noise.sp estimates the input-referred noise with .noise at a frozen point: the
  comparator with its clock high, its drains and outputs held by sources at their transient values
  halfway through the integration window (from the inner clock's edge until the pair's
  drain-source voltage falls to 0.1 V), and the input-referred density integrated from 1 kHz to
  1/(2 T_int). It is an estimate and prints noise_estimate_uv_rms
  (`signoff sim signoff/ldo.toml comparator_noise --corner C`, schematic):

  | corner | window | density at the top | estimate |
  |---|---|---|---|
  | tt | 2.46 ns | 10.9 nV/rtHz | 159 uV rms |
  | slow | 4.11 ns | 12.8 nV/rtHz | 139 uV rms |
  | fast | 1.85 ns | 9.9 nV/rtHz | 161 uV rms |

  Share of the offset margin: noise adds to the mismatch spread in quadrature. With sigma of
  1.81 mV at fast (30 samples) and 161 uV of noise, the spread grows to 1.817 mV, so 3 sigma moves
  by 0.02 mV against the 8 mV limit. The offset row is judged on mismatch alone, and this is the
  part it leaves out. Share of the ripple margin: within about 3 sigma (0.5 mV) of the trip point
  a decision can flip, which holds the wrong slope for one more clock. That adds the charge of the
  proportional cell and one unit for 100 ns to the 10 nF: about 0.27 mV at typical (9.5 and 17 uA)
  and 1.5 mV at fast at 1.0 V (53 and 95 uA), against the ripple row's 6 mV.

### Kick and offset, mended

Runs named here: the offset bench over the 30 locked samples (`signoff sim signoff/ldo.toml
offset --corner C --samples 30`, and `signoff sim bench/crossings.toml offset ... --samples 30` at
the five crossings), its nominal run (`--samples 0`), and transients of the kick bench's circuit
(the comparator alone, INP on the 10 nF, INN behind the board's 10 kOhm, the board's clock) with
INN, the tail, the drains and the outputs written out. All on the schematic comparator.

- Where the kick comes from. At tt, INN sat 1.8 mV above VREF before the rising edge, fell to
  +0.1 mV 5 ns after it, -1.4 mV at 10 ns and -2.4 mV at 20 ns, and came back within 10 ns of
  CLK falling: 4.5 mV peak to peak on 20.2 pF, about 90 fC. It follows the tail: below 0.33 V
  INN fell 11 mV for each volt of tail, which is the INN device's whole gate capacitance in
  inversion (about 220 fF for 18 um2). The charge is the channel of the INN device forming as
  its tail and drains fall from about 0.6 and 0.8 V to 0 V; gate-drain overlap gives a few fC.
  In a StrongARM every node discharges to ground after the decision, so input cascodes would
  still see their sources pulled to 0 V and would not stop it; INP's share lands on the 10 nF.
  A charge of this kind is common-mode, and only a device that gives the same charge back on
  INN can cancel it.
- The canceller is a copy of the INN device (9/2 um) with source and drain on a node, cancel,
  that an inverter from the inner clock drives: the copy holds its channel while CLK is low and
  gives it back as cancel rises. Being the same device at the same gate voltage, its charge
  equals the pair's at every corner and supply; only the timing has to be set, by the driver's
  strength. Attempts, each on the offset bench's nominal run at tt and fast (kick, then offset):

  | canceller | kick tt / fast | offset tt / fast | what was wrong |
  |---|---|---|---|
  | none | 2.40 / 3.16 mV | -0.56 / -1.33 mV | |
  | copy on a strong inverter (PMOS 1/0.13 um) | 0.94 / 0.95 mV | +2.03 / +3.02 mV | gave the charge back 2 ns after the edge, before the pair took it: INN stood 3 to 4 mV high while the pair integrated |
  | copy on an inverter of the tail | 1.07 / 0.66 mV | +0.69 / +1.00 mV | still early in evaluation, and late in reset (+3 mV 5 to 10 ns after CLK fell) |
  | copies on inverters of each drain | 1.68 mV at fast | -1.44 mV at fast | switched only once the drains crossed mid-rail, after most of the pair's charge |
  | weak PMOS 0.5/0.4 um, NMOS 0.5/0.13 um | 0.77 / 0.85 mV | -0.10 / -0.58 mV | at ff, 0.76 V, 70 C the samples' kick spread from 0.35 to 1.25 mV: the strong NMOS refilled the copy 3 ns after CLK fell, before the pair emptied |
  | kept: PMOS 0.7/0.4 um, NMOS 0.3/0.6 um | | | |

  With the kept drivers INN stays between -0.33 and +1.20 mV of VREF through the cycle at tt,
  against -2.40 and +2.16 mV without the copy; the copy still runs up to 1 mV ahead of the pair
  5 to 10 ns after the edge. The copy adds its gate to INN, and charging cancel costs about 1 uA at
  tt (C V f of the copy; 3.84 against 4.90 uA on the nominal run).
- Offset. With the canceller and the 8 um2 latch NMOS, sigma at ff, 0.76 V, 70 C was 2.30 mV
  (mean -0.46 mV, so mean - 3 sigma -7.36 mV against the goal of 7). A 24 um2 input pair
  (12/2 um, with its copy) gave 2.29 mV, so at that crossing the latch's share sets the spread. 14 um2 latch NMOS (14/1 um) gave 2.04 mV
  (mean -0.46 mV, -6.56 mV), and are kept; the input pair stays 18 um2, so its kick does not grow.
- With the NMOS driver at 0.3/0.5 um, one sample of 30 at ff, 0.76 V, 70 C stopped with
  'timestep too small' on the comparator's supply 8.7 ns after a rising edge, in the latch's
  regeneration, as recorded above for earlier sizes; its deck ran to its end with a 0.3/0.4 um or
  0.5/0.13 um driver, or 13 um latch NMOS. A retry inside the deck does not help: ngspice in batch
  mode ends the control block when a transient aborts. The kept sizes ran every one of the 240
  samples at the three corners and five crossings.
- Before and after, 30 samples at each point (before: the three corners from the clean-clone
  pass on 3e79ecb and the crossings from runs of 9d17747's comparator; after: the comparator of
  97a270b). Mean, sigma and mean -+ 3 sigma of the offset in mV; kick as the samples' mean and
  range in mV; decision time for 10 uV beyond each sample's trip point in ns; comparator supply
  current in uA:

  | point | mean | sigma | mean -+ 3 sigma | kick | decision | supply |
  |---|---|---|---|---|---|---|
  | tt, before | -0.62 | 1.91 | -6.34 / +5.11 | 2.41 (2.38 to 2.43) | 12.2 to 14.2 | 3.84 |
  | tt, after | +0.21 | 1.73 | -4.98 / +5.40 | 0.33 (0.30 to 0.36) | 13.4 to 15.6 | 5.55 |
  | slow, before | -0.30 | 1.82 | -5.76 / +5.17 | 1.92 (1.87 to 1.99) | 22.4 to 30.2 | 3.37 |
  | slow, after | +0.64 | 1.71 | -4.49 / +5.77 | 0.50 (0.34 to 0.70) | 24.4 to 32.2 | 4.80 |
  | fast, before | -1.48 | 1.80 | -6.89 / +3.93 | 3.17 (3.15 to 3.18) | 5.8 to 6.1 | 5.42 |
  | fast, after | -0.47 | 1.76 | -5.76 / +4.83 | 0.76 (0.68 to 0.83) | 6.8 to 7.1 | 7.97 |
  | ss, 0.76 V, 70 C, before | -0.45 | 1.98 | -6.40 / +5.49 | 2.05 (2.01 to 2.10) | 19.2 to 24.3 | 3.62 |
  | ss, 0.76 V, 70 C, after | +0.34 | 1.80 | -5.06 / +5.74 | 0.34 (0.29 to 0.43) | 21.3 to 26.2 | 5.19 |
  | ff, 0.76 V, 70 C, before | -0.96 | 2.36 | -8.04 / +6.12 | 3.09 (3.06 to 3.11) | 10.6 to 11.9 | 4.32 |
  | ff, 0.76 V, 70 C, after | -0.29 | 2.05 | -6.44 / +5.85 | 0.51 (0.45 to 0.57) | 11.9 to 13.2 | 6.33 |
  | ff, 1.0 V, 0 C, before | -1.20 | 1.70 | -6.30 / +3.90 | 2.98 (2.97 to 2.99) | 5.2 to 5.5 | 4.87 |
  | ff, 1.0 V, 0 C, after | -0.14 | 1.65 | -5.10 / +4.83 | 0.59 (0.51 to 0.65) | 6.0 to 6.4 | 7.09 |
  | ss, 0.76 V, 0 C, passives bcs, before | -0.39 | 1.89 | -6.05 / +5.28 | 2.33 (2.27 to 2.39) | 22.1 to 29.5 | 3.26 |
  | ss, 0.76 V, 0 C, passives bcs, after | +0.67 | 1.74 | -4.55 / +5.88 | 0.56 (0.37 to 0.80) | 23.9 to 31.5 | 4.69 |
  | ff, 1.0 V, 70 C, passives wcs, before | -1.24 | 1.79 | -6.62 / +4.13 | 2.57 (2.55 to 2.58) | 5.9 to 6.2 | 5.54 |
  | ff, 1.0 V, 70 C, passives wcs, after | -0.35 | 1.75 | -5.61 / +4.91 | 0.63 (0.57 to 0.69) | 6.9 to 7.2 | 8.09 |

  The kick is 1 mV or less in every sample at every point, and mean -+ 3 sigma lies within
  +-7 mV at every point; ff, 0.76 V, 70 C, which missed the specification's 8 mV by 0.04 mV,
  now has 0.56 mV of margin to the goal. The larger latch slows the slowest decision at slow
  from 30.2 to 32.2 ns against the plan's 35 ns, and the comparator draws 1.4 to 2.6 uA more.
- The kick bench (bench/kick.sp) holds INP 2 mV either side of VREF for 3 us each and prints
  INN's mean less its lowest over the last microsecond; the project's kick row holds it to 1 mV
  at nominal devices at the three corners, and the offset bench still prints each sample's kick.
  The ±7 mV goal is the project's row offset_goal beside the locked offset row in
  signoff/ldo.toml, and reads the same 30 samples (one set of runs serves both rows).
- The filter fault (the 20 pF on INP, INN bare) moved the regulator's mean by 69 mV before the
  canceller and failed function_typical. With the canceller the pair's and the copy's charges
  cancel over each clock phase even on a bare INN, and the mean moved only to +3.46 mV at tt
  (ripple bench at tt on the fault's copy, with the PMOS driver at 0.5/0.4 um), so that row no
  longer catches it. INN still swings by 30.4 mV within each phase (kick bench at tt on the
  fault's copy), and the fault is now aimed at the kick row. The hold-capacitor fault still moves
  the mean to +79.99 mV at tt and the model's fitted offset to +100.25 mV (ripple bench at tt on
  its copy).
- Under the filter fault the offset bench stopped twice: its decision runs measured an SR input
  that never fell (a failed measure voids the run), and with the kept drivers its coarse
  staircase found no crossing. The decision runs now measure an SR input only when it falls, and
  leave no decision_ns otherwise; the kick row, on a fixed-input bench, catches the fault.
- The kick bench first marked a failed measure of ABOVE's mean with -1 and stopped on any
  negative mean. At slow, in the run held below VREF, ABOVE averaged -8.8 nV and the run stopped,
  so the kick row had no figure at slow in a clean-clone pass (the bench had been run at tt
  alone). The mark is -100 V now, and the bench ran at all three corners in the clean-clone pass on
  83d9947.
- The clean-clone pass on 83d9947 gave the same offset, kick and decision figures at the three
  corners as the table's after rows (the same samples and netlist), the kick row 0.32, 0.49 and
  0.76 mV at nominal devices, the path bench's half-period slack at slow 18.65 ns (20.8 ns on
  072fded) with the flop-to-flop setup slack at 44.05 ns and the least hold slack at 2.52 ns, and
  the filter fault's kick 30.39, 22.10 and 67.21 mV at tt, slow and fast.
- The fast ripple did not move with the kick: 3.97 mV at fast against 3.94 mV before, while the
  mean error at 200 uA went from +1.48 to -0.21 mV (ripple bench at fast on 97a270b), since the
  kick no longer lifts INN above VREF. In the clean-clone pass on 83d9947 the ripple was 1.68,
  0.51 and 3.97 mV at tt, slow and fast (1.31, 0.71 and 3.94 mV on 3e79ecb), with longest runs of
  equal decisions of 5, 3 and 4 (4 at every corner before), and every mean error within 0.32 mV
  (1.0 to 1.7 mV before). The quiescent row rose from 14.53 to 16.51 uA, 1.81 uA of it in the
  analog part.

## Switch array

- The unit current budget cannot be met at both ends with rppd alone. At least 8.5 uA at 60 mV
  (slow) and at most 50 uA at 0.3 V (fast) need a fast-to-slow resistance ratio of 0.85, while the
  kit's rppd corners give 234/286 = 0.82 and the switch only lowers it further. We meet the slow
  bound, which sets the 400 uA regulation row, and accept the fast figure. Runs of bench/unit_iv.sp
  (schematic) at each corner:

  | unit resistor | slow, 60 mV | fast, 0.3 V | note |
  |---|---|---|---|
  | 16 segments of 0.51 x 0.5 um | 8.58 uA | 50.99 uA | the contact heads carry no sheet corner in the kit model, which narrows the spread |
  | 16 segments, 40 um switch | 8.55 uA | 50.1 uA | 1.5 to 2 times the gate charge |
  | one rppd of 0.5 x 11.6 um | 8.61 uA | 53.18 uA | kept |

  The segmented resistor rests on a model detail (real contact resistance varies with process too)
  and its 1,024 resistor instances made the whole-circuit transient about twice as slow. We keep one
  straight resistor a unit. The ripple row at the fast corner is the figure that this bound protects.
- The proportional cell with exactly half the unit's resistor lands on 2.0 units, the top of its
  range. Its rppd is 6.4 um against the unit's 11.6 um, which gives 1.78 to 1.79 units at every
  corner (bench/unit_iv.sp). The cell now weighs 2.5 units (4.5 um of rppd, 12 switch fingers and
  its own weak driver; Fast ripple and the limit cycle).
- The first unit bench printed no leakage figure, because `op` results are gone once `dc` has run.
  The bench now prints the leakage straight after `op`.

## Layout of the switch array

- layout/array.py draws ldo_array with klayout.db from the kit's PCells (`make layout`): one switch
  slice (driver, pMOS switch, rppd, taps) placed 64 times as an 8 by 8 grid with the proportional
  cell beside it, 92.96 x 107.75 um (10,016 um2). Metal3 row straps are 8.1 um wide for VIN,
  2.35 um for VSS and 1.85 um for VOUT, and Metal4 spines join the rows on both sides. doc/ldo_array.png
  comes from layout/plot.py (`make layout-png`).
- The 0.5 um drivers' source and drain strips from the PCell are 0.08 um2 of Metal1 against the
  kit's 0.09 um2 (M1.d, in the maximal deck). The Metal1 line from the switch-gate contact now
  runs over both driver drains, and the source strips are widened into the VIN and VSS lines.
- An ntap1's own nBuLay met the one that the deck derives from the NWell (NBL.a, NBL.b). The
  NWell now reaches 1 um past the tap on every side.
- Swapping two EN labels still passes LVS, because the 64 units are identical devices on
  interchangeable nets. The layout fault is therefore an open via stack on the VOUT end of every
  resistor (tests/faults/resistor_off_vout_strap.patch), which LVS reports as a VOUT port that lacks
  its 65 rppd ends.
- `signoff run signoff/ldo_array.toml` (DRC, LVS, extraction with "c", array bench on the extracted
  netlist) gives full_on_ua of 1038.26 uA at typical, 563.73 uA at slow and 3478.23 uA at fast
  against at least 400 uA. The kit deck as signoff runs it checks metal density only with
  density=true and no antennas, and the extraction holds capacitance alone, so ldo_top keeps its
  two strap resistors (0.15 ohm each) and the array's extracted EN and PEN tracks (4 to 30 fF with
  their coupling) replace all but 6 fF of each EN estimate.
- layout/rules.py measures LU.b and the wide-line spacing on the GDS (`make rules`; CI runs it).
  On the array: 65 substrate ties, every N+ area within 1.35 um of one (LU.b asks 20 um); no wide
  line violates its spacing, and the nearest space beside a wide Metal2 line is 0.64 um. The kit
  deck's LU.b did not flag a test layout with an N+ area 20.1 um from its tie, which is why this
  measure is the project's own.
- layout/rules.py also measures that every cut (Cont, Via1 to Via4, TopVia1, TopVia2, Vmim) lies
  wholly inside each layer that it joins (`make rules`). The kit deck measures a via's enclosure
  with an enclosed check along the via's edges inside the metal: its topvia2 table, run by hand
  (run_drc.py --table=topvia2) on a comparator layout with two TopVia2 cuts half outside
  TopMetal2, reported no violation. The deck has no rule on the upper metal's enclosure of Via1 to
  Via4. No cut of the array (10,770), the comparator (9,964) or the bank (19,604) lies outside
  its layers; the enclosure distances stay with the kit deck.

- layout/rules.py also measures the gate antenna ratio of Ant.b and Ant.e (SG13G2 layout rules,
  section 7.1) on the GDS (`make rules`). Each metal from Metal1 to TopMetal2 counts over the gate
  area that it reaches once it is etched, and the layers are summed as in the rules' Figure 7.1. A
  net that reaches more than 0.16 um2 of source or drain Activ is held to 20000 (Ant.e) instead of
  200. The kit's own antenna deck, run by hand on the drawn test cases and on the array with its
  limit set on either side of our figure, flagged the same gates.
- A straight Metal2 track to the top row gave a ratio of 181.93 (EN7 and the other row-7 nets:
  8.81 from Metal1, 173.11 from Metal2), less than 20% under the limit before the route from the
  controller adds to it (DR-16). Each EN track now stops 0.56 um short of its driver input and
  reaches it over a Metal4 bridge, with the VIN strap notched around the two Metal3 pads, so the
  long Metal2 joins the gate only when Metal4 is etched. Every EN net now measures 12.73 (PEN
  10.60), the array stays 92.96 x 107.75 um, and `signoff run signoff/ldo_array.toml` passes with
  the same full-on currents. Each extracted EN net gained about 0.6 fF. Route metal from the
  controller counts only from Metal4 up: it may add 19.1 um2 there and keep 20% of margin.

## Layout of the comparator

- layout/comparator.py draws ldo_comparator with klayout.db from the kit's PCells (`make layout`),
  196.09 x 120.20 um (23,570 um2), most of it the four 58 um plates of the VREF filter on the left.
  Every finger is a PCell of its own, in five rows from the bottom: the logic nMOS and pMOS (clock
  buffer, sense inverters, gating NANDs, SR latch, output buffer, canceller drivers, decision
  feedback gate), the reset and
  latch pMOS, the latch nMOS and the input pair. Metal1 takes each source and drain down and each
  gate up to a Metal2 track of its net; Metal3 columns join the tracks, in channels either side of
  the rows (drain_p, INN and cancel on the left, drain_n, INP and ABOVE on the right), except the
  latch outputs, whose columns stand just beside the latch row, and the clock, which climbs the
  middle of the core on Metal5 (Comparator power). The six pins end on Metal3 along
  the bottom edge. doc/ldo_comparator.png comes from layout/plot.py (`make layout-png`).
- Matching. The input pair, the latch nMOS and the latch pMOS each have four fingers a side in the
  order ABBABAAB (A the p side), which is common-centroid and whose mirror image is the other side's
  pattern, so each side's tracks, strips and neighbours mirror the other's. The input row has the
  canceller's two fingers at its left end and two shorted dummies of their size at its right end
  (Comparator power). The drain and output tracks of each row are stacked so that both nets of a
  pair have the same neighbours (a supply track either side, or each other); the canceller's track
  in the input row is the innermost, so that its strips cross no drain track. The
  hold capacitors are mirrored PCells outside the channels, and the filter plates reach INN over
  TopMetal2 alone, so that the plates join the input gates only once TopMetal2 is etched.
- Design failures of the first cut, each found on Magic's extraction with the offset bench at
  nominal devices (the nominal schematic gives 0.15 mV at tt):
  - With ABBA, the A fingers sat at both ends of each row, so drain_p's tracks ran from the left
    channel to the far right finger and carried 1.8 fF more than drain_n's (26.7 against 24.9 fF).
    The offset at tt was +1.60 mV. Adding 1.83 fF from drain_n to VSS in the extracted netlist
    gave +0.10 mV, so the drains' balance sets it at about 0.9 mV a fF. Swapping the track order
    of the two drains moved it by 0.1 fF, and mirroring the two hold capacitor PCells not at all.
    ABBABAAB brought the drains within 0.1 fF.
  - The canceller's track lay beside out_p (0.98 fF against 0.05 fF on out_n), so its slow edges
    reached one latch output; +2.06 mV. It now lies between VSS tracks (+1.17 mV), and the latch
    row's output tracks have VSS on both sides (+0.77 mV, outputs within 0.1 fF).
  - The slow corner decided in 37.0 to 39.6 ns against the plan's 35 ns. Removing every wiring
    capacitor of one group from the extracted netlist in turn gave 28.2 ns without the outputs'
    (64 fF each, 14 fF of it between them), 35.1 ns without the drains' and 33.9 ns without the
    logic's and clock's. The output columns moved from the channels to beside the latch row
    (48 fF each, -2.0 ns), the hold capacitors went from 38 fF to 12 fF (2.7 um square; the drains
    carry 30 fF of wiring), the sense inverters and the clock buffer's last stage doubled, the latch
    nMOS went from 14/1 to 20/0.7 um and the latch pMOS from 4/0.5 to 5/0.4 um (the same areas).
    The slow decision is now 33.53 ns (`signoff run signoff/ldo_comparator.toml`). A VSS shield
    between the output tracks cut their coupling from 14.3 to 6.5 fF but added 19 fF to VSS and
    gained nothing; a latch nMOS of 28/0.5 um gave 37.2 ns; wider track spacing broke the filter
    strap (LVS).
  - A 2.5 um hold capacitor's own TopMetal1 is 1.52 um wide against the kit's 1.64 um (TM1.a), so
    the side is 2.7 um, with the contact's TopMetal1 drawn over the whole plate.
- The merged netlist decides faster than Magic's. At slow, nominal devices, the offset bench gave
  34.65 ns on the merged netlist and 36.78 ns on Magic's (same layout, before the latch pMOS change),
  with the same offset (1.23 mV). The merged devices lacked most of their fingers' fringe
  capacitance, which the kit's cards divide by ng; the merged copy now carries it, and the two
  netlists decide within 0.1 ns of each other (Comparator power). signoff/ldo_comparator.toml
  judges Magic's netlist; the whole-circuit benches run the merged one.
- A slip in the layout alone is refused before any bench runs: on the array, a merged netlist with
  one resistor end moved off VOUT made `signoff sim signoff/ldo.toml regulation` stop with 'is not
  an extraction of this cell'. Both circuit faults are therefore slips of the design, in the
  schematic and in the layout drawn from it (tests/faults), and their build redraws and
  re-extracts the comparator (`make -B build/extracted/ldo_comparator_merged.spice`). The layout
  fault of signoff/ldo_comparator.toml wires the first INP finger's drain to drain_n, which LVS
  refuses.
- Runs on the final layout, with the hold capacitor fault: the offset bench finds a trip 39.7 mV
  above VREF at tt (before the latch resizing); the ripple bench at tt stopped in the model's
  comparator fit, whose decision runs took their overdrive from the steady trip point while the
  faulted first edge trips a few mV higher. bench/model_comparator.sp now finds the first edge's
  own trip point (halving steps of 4096 to 1 uV) before its decision runs. With it the fault's fit
  gives a trip of 36.85 mV at tt, and on the clean comparator the delay at 1 mV of overdrive moved
  from 14.49 to 13.97 ns and the fitted tau from 1.13 to 0.81 ns (`PAILDO_MODEL_ONLY=1 signoff
  sim signoff/ldo.toml ripple --corner tt`). The filter fault swings INN by 30.50, 22.50 and
  56.27 mV at tt, slow and fast (kick bench on the faulted extraction).
- The first clean-clone pass with the drawn comparator (on ac7437a) ended SIGNOFF FAIL on the path
  row: at slow the path bench found no crossing on the half-period path. Its deck switched the
  comparator's input from VREF - 10 uV to VREF + 10 uV, and the extracted comparator trips 0.32 mV
  above VREF there, so both levels gave the same decision. paildo/paths.py now finds the trip point
  at the deck's launch edge first (halving steps of 8192 to 1 uV with the deck's clock, clock wire
  and ABOVE load) and takes the 10 uV from it. `signoff sim signoff/ldo.toml path --corner slow`
  then gave a trip point 0.323 mV above VREF and slacks of 44.05 ns (flop to flop), 11.43 ns (half
  period, 18.65 ns on the schematic comparator) and 2.52 ns (hold), so the row's figure stays the
  hold slack.
- Offset and kick of the drawn comparator against its schematic, over the same 30 samples a corner
  (offset bench; extracted: `signoff sim signoff/ldo.toml offset --corner C`, merged netlist;
  schematic: `make comparator-schematic`; kick at nominal devices from the kick bench), all on the
  final layout and schematic:

  | corner | view | mean (mV) | sigma (mV) | mean -+ 3 sigma (mV) | kick, nominal (mV) | kick, samples (mV) | decision, samples (ns) |
  |---|---|---|---|---|---|---|---|
  | tt | extracted | 0.45 | 1.64 | -4.47 / +5.36 | 0.33 | 0.30 to 0.39 | 14.5 to 16.6 |
  | tt | schematic | 0.00 | 1.89 | -5.68 / +5.68 | 0.33 | 0.30 to 0.37 | 11.4 to 13.4 |
  | slow | extracted | 0.77 | 1.60 | -4.05 / +5.58 | 0.41 | 0.34 to 0.52 | 27.9 to 35.6 |
  | slow | schematic | 0.43 | 1.94 | -5.40 / +6.25 | 0.33 | 0.25 to 0.53 | 21.4 to 28.5 |
  | fast | extracted | 0.03 | 1.53 | -4.55 / +4.62 | 0.66 | 0.59 to 0.74 | 7.2 to 7.6 |
  | fast | schematic | -0.66 | 1.84 | -6.18 / +4.86 | 0.79 | 0.71 to 0.86 | 5.6 to 5.9 |

  The layout adds 0.3 to 0.7 mV to the mean, and its 30 fF of drain wiring, which the schematic's
  12 fF hold capacitors lack, narrows the spread, so the schematic is the wider of the two; both
  meet the locked 8 mV and the +-7 mV goal. The five crossings outside the sign-off corners
  (bench/crossings.toml) were not rerun on this comparator.
- In the clean-clone pass on dce0fa4 the fast corner's ripple at 200 uA is 2.33 mV with runs of at
  most 2 equal decisions (3.97 mV and 4 on the schematic comparator of 83d9947), and typical and
  slow give 1.24 and 0.54 mV with runs of 4 and 3. The mechanism and the crossings are in Fast
  ripple and the limit cycle.
- Gate antenna ratio of the drawn comparator with the decision feedback (`make rules`): CLK 84.90
  of 200 (Metal3 56.07), INN 21.09 (TopMetal2 19.03), INP 2.39; every other gate net reaches a
  diode and is held to 20,000, the highest VSS's dummies at 828.22. LU.b: 6 substrate ties, every
  N+ area within 18.72 um of one (20 um). No wide-spacing violation.
- VREF filter straps. Cause: the TopMetal2 bar from each left plate to the spine started at the
  plate's centre, so the plate's TopVia2 lay half outside TopMetal2 (TV2.d), which neither
  signoff's DRC nor the kit deck's topvia2 table flagged. Fix: the bar starts 1.5 um beyond the
  cut, covering it by 0.5 um on every side, and layout/rules.py measures every cut inside its
  layers (Layout of the switch array). One attempt; met.

### Decision feedback

- The NAND of clock and q and the inverter that drives feedback sit in the middle of both logic
  rows, between the clock buffer and the canceller's drivers. Both halves of each row then move out
  by 1.8 um, and the output tracks that span them stay equal: out_p and out_n carry 50.27 and
  50.25 fF (47.33 and 47.57 fF before), drain_p and drain_n 30.93 and 30.96 fF (30.96 both). The
  input row, the latch rows and their tracks are unchanged.
- feedback and feedback_n rise in the middle, 7 um from the output columns. Their Metal2 tracks
  lie beside q, q_n, clock and clock_n only, outside the supply tracks that shield the outputs, and
  the columns cross out_p's and out_n's tracks alike. On Magic's netlist feedback couples 0.045 and
  0.042 fF to out_p and out_n, feedback_n 0.115 and 0.117 fF, and neither reaches a drain.
- The 3 um plate sits between the filter and the left channel. Its top plate reaches the INN
  column over TopMetal2 like the filter's, on its own strap, so that the filter fault (filter on
  INP) leaves it on INN in both views. Its bottom plate takes feedback over Metal4 across the nMOS
  Activ, where no Metal2 runs. INN sees 0.61 fF of wiring to feedback beside the plate's 13.5 fF.
  The cell keeps its 198.73 x 120.20 um, and Magic's netlist has 67 transistors, merged to 46.
- Design failures of the first cut:
  - The plate's TopMetal1 stood 1.44 um from the stack on the INN column against 1.64 um (TM1.b).
    The plate moved 0.3 um left.
  - The inserted gate pushed sense_n's column onto out_n's (9.31 against 9.12 um), a short. The
    logic's columns now stand on the side of their first gate toward the middle, as a mirror.
  - The gate's clock inputs on tracks out to both channels added 25 fF to clock (slow decision
    34.64 ns). A short column in each row joins them to the clock driver's own track instead.
- The slow decision at nominal devices is 34.51 ns against 33.53 ns before and the plan's 35 ns
  (`signoff run signoff/ldo_comparator.toml`, which also catches the finger fault and finds zero
  DRC errors and an LVS match of 53 devices). The logic rows' output tracks grew by 3.6 um (2.9 fF
  on each output), each sense column stands 1 um from its output's column (out_p to sense_p
  1.81 fF against 0.83 fF) and clock carries 9.9 fF more (67.8 fF).
- Offset and kick of the extracted comparator with the decision feedback, over the 30 samples a
  corner (`make -B build/extracted/ldo_comparator_merged.spice`, then `signoff sim
  signoff/ldo.toml offset --corner C --samples 30` and `signoff sim signoff/ldo.toml kick --corner
  C`):

  | corner | mean (mV) | sigma (mV) | mean -+ 3 sigma (mV) | kick, nominal (mV) | kick, samples (mV) | decision, samples (ns) |
  |---|---|---|---|---|---|---|
  | tt | 1.51 | 1.63 | -3.36 / +6.39 | 0.62 | 0.57 to 0.66 | 14.6 to 17.2 |
  | slow | 1.65 | 1.56 | -3.02 / +6.33 | 0.68 | 0.58 to 0.77 | 28.0 to 36.6 |
  | fast | 1.42 | 1.70 | -3.67 / +6.51 | 0.78 | 0.78 to 0.93 | 7.3 to 7.7 |

  The worst is +6.51 mV at fast, inside the +-7 mV goal by 0.49 mV. The added devices change the
  order of the mismatch draws, so these samples are not the earlier ones, and part of the mean's
  move is the draw. With `--seed 2` the mean at tt moves from 0.85 to 1.18 mV (-4.27 / +5.98 to
  -3.92 / +6.28 mV). At nominal devices (offset bench of signoff/ldo_comparator.toml, Magic's
  netlist) the offset moves from 0.61 to 1.01 mV at tt, 0.94 to 1.20 mV at slow and 0.29 to
  0.90 mV at fast. The first edge's trip, which the lift does not reach, moves by 0.18, 0.13 and
  0.25 mV, which is the layout's share. The staircase's way down less its way up moves by 0.45,
  0.25 and 0.71 mV, and the offset takes half of it.
- The kick bench's figure is now the run with ABOVE high, in which the lift raises INN's mean
  during each evaluation (0.62, 0.68 and 0.78 mV). With ABOVE low the kick is 0.34, 0.42 and
  0.65 mV, as before. The comparator's supply over the tt samples rose from 6.72 to 7.21 uA.
- The filter fault still fails the kick row. On its extraction INN swings by 28.76 mV at tt.

## Comparator power

- The quiescent row read the merged netlists, whose devices of several fingers carry less charge
  than the fingers as drawn. The kit's PSP cards divide the outer fringe capacitance by ng
  (cfrw = 2e-16/ng for the lv nMOS, 1e-16/ng for the pMOS, per micron of finger width), so a latch
  nMOS of four 5 um fingers written as one device of ng=4 has a quarter of the fringe of the four
  one-finger devices that Magic extracts: 6 fF less gate charge and 3 fF less at its drain. The
  fringe charge is linear in the gate's voltage to each end, so layout/merge_fingers.py now gives
  each merged device the difference back as a capacitor from its gate to each end
  (tests/test_merge_fingers.py holds the values to the kit's cards). The quiescent bench at tt,
  0.80 V, 40 uA on the comparator and array before this step, with the netlist named in a
  configuration of its own (`signoff sim CONFIG quiescent --corner tt`, run three at once):

  | netlist | iq_ua | analog | controller | CPU time |
  |---|---|---|---|---|
  | merged, without the fringe | 19.85 | 8.13 | 11.73 | 372 s |
  | Magic's, one device a finger | 20.11 | 8.39 | 11.73 | 703 s |
  | merged, with the fringe | 20.10 | 8.38 | 11.73 | 353 s |

  The merged copies with the fringe draw Magic's supply current within 0.01 uA, at half the CPU
  time, and every bench now simulates them. The project row quiescent_extracted in
  signoff/ldo.toml reads the quiescent figure on them beside the locked row. The earlier note in
  Layout of the comparator that put the merged netlist's faster decision down to shared diffusion
  was wrong: the missing fringe was the cause, and the two netlists now decide within 0.1 ns of
  each other at slow (33.69 ns merged, 33.77 ns Magic's, nominal devices).
- Where the comparator's charge goes. The comparator alone (the kick bench's circuit, with INP
  stepped 2 mV either side of VREF at every falling clock edge so that the decisions alternate)
  with a 0 V source in series with each device's VDD terminal, on Magic's netlist at tt, drew
  7.68 uA: 2.72 uA through the drain resets, 1.37 uA through the canceller's driver, 0.87 uA
  through the output resets, 0.94 uA through the latch pMOS, 0.89 uA through the clock buffer,
  0.33 uA through the decision feedback, 0.41 uA through the sense, gating and SR latch gates and
  0.07 uA through the output buffer (a scratch copy, outside the project's benches). Taking one
  net's drawn wiring out of the merged netlist at a time saved 0.72 uA (clock, 67.8 fF), 0.61 uA
  (both outputs), 0.36 uA (cancel, 42.0 fF), 0.36 uA (both drains) and 0.33 uA (q and q_n);
  halving the input pair saved 0.79 uA and halving the latch nMOS 0.60 uA. The devices set the
  offset and the drains' and outputs' wiring the decision, so we cut the wiring whose charge buys
  nothing, the clock's and the canceller's.
- Steps, each drawn and extracted, on the merged netlist with the fringe. Supply current from the
  same alternating bench; decision at slow on Magic's netlist with nominal devices
  (`signoff run signoff/ldo_comparator.toml`); offset and kick at nominal devices from the offset
  and kick benches (`signoff sim signoff/ldo.toml offset --samples 0`, `... kick`):

  | step | clock wiring | cancel wiring | supply, tt | decision, slow | offset tt / slow / fast (mV) | kick tt / slow / fast (mV) |
  |---|---|---|---|---|---|---|
  | before | 67.8 fF | 42.0 fF | 7.67 uA | 34.51 ns | 1.02 / 1.20 / 0.90 | 0.62 / 0.68 / 0.78 |
  | clock in two columns 2 um outside the output columns, canceller at the input row's left end | 47.3 fF | 29.0 fF | 7.35 uA | 33.94 ns | 1.15 / 1.31 / 1.09 | 0.61 / 0.68 / 0.81 |
  | clock column at its bridge in the logic rows and a riser up the middle of the core | 23.8 fF | 28.9 fF | 7.15 uA | 33.75 ns | 0.96 / 1.04 / 0.87 | 0.61 / 0.67 / 0.92 |
  | and the clock buffer's last stage halved to 1/2 um | 22.7 fF | 28.7 fF | 7.06 uA | 33.82 ns | 1.06 / 1.24 / 0.99 | 0.60 / 0.67 / 0.82 |
  | riser on Metal5 instead of Metal4 (kept) | 21.9 fF | 28.7 fF | 7.04 uA | 33.77 ns | 1.06 / 1.23 / 0.98 | 0.60 / 0.67 / 0.81 |

  The clock rises in the logic rows to the Metal3 column at its bridge, and from the column's top
  a Metal5 riser runs to the middle of the core and up to the reset row's and the tail's tracks,
  so no clock track reaches a channel and the latch and input rows see the clock alike on both
  halves. The canceller's two fingers sit at the left end of the input row beside the cancel
  column, with two shorted dummies of their size at the right end.
- Design failures on the way:
  - With the canceller at the left end its strips first crossed drain_p's track: 0.42 fF from
    cancel to drain_p and none to drain_n, and cancel's slow edge in evaluation raised the offset
    by 0.04 to 0.05 mV. Its strips now end on the input row's innermost track (0.25 fF).
  - The clock's first columns, 1.4 um outside the output columns, coupled 2.36 and 2.33 fF to
    out_p and out_n and raised the offset by 0.10 to 0.20 mV; at 2 um they coupled 1.63 and
    1.61 fF. The riser in the middle took both away.
  - The riser's lighter clock had faster edges, and the kick at fast rose from 0.81 to 0.92 mV:
    INN's dip at the clock edge comes before the canceller moves. Halving the buffer's last stage
    gave back 0.82 mV and saved 0.09 uA. The same halving with the clock still in the channels
    (46 fF) had raised the offset by 0.16 mV.
  - On Metal4 the riser shorted to the hold capacitor fault's strap, which crosses the core to
    drain_p's column, so that fault's build stopped in LVS and the clean-clone pass on 53d43c3
    counted it as no catch. The riser is on Metal5 now, which leaves Metal4 to straps.
- Run work. The ripple bench's transistors run at fast with `rusage all` added (ngspice's own
  counts, which do not depend on the machine's load) took 243,861 iterations over 76,761 time
  points on the netlists before this step, 243,970 over 76,867 with the fringe restored, and
  242,617 over 75,486 with the fringe and the redrawn comparator, so this step adds no simulation
  work. The CPU times of the same three runs, 425, 461 and 442 s three at once, and 501, 477 and
  544 s for the whole bench, spread by 10% on the same machine.
- Results on the kept comparator, from the clean-clone pass on 8c8433f: the quiescent row reads
  19.48 uA (7.76 uA analog + 11.73 uA controller) against 20 uA; the offset over the 30 locked
  samples is -2.66 / +4.59, -2.41 / +4.71 and -2.77 / +4.58 mV at tt, slow and fast (mean 0.96,
  1.15 and 0.90 mV, sigma 1.21, 1.19 and 1.23 mV), and the kick at nominal devices 0.60, 0.67 and
  0.81 mV. The layout changed the order of the devices, and with it which device takes which
  mismatch draw, so part of the narrower spread is the draw: the same 30 samples at fast with
  `--seed 2` give -3.39 / +6.31 mV (on the layout with the Metal4 riser, the step before the
  kept one). The schematic over the locked samples (`make comparator-schematic`) gives -5.43 /
  +5.94, -5.15 / +6.49 and -5.78 / +5.26 mV.
- The slowest sample at slow decides 10 uV beyond its trip point in 39.13 ns. On the merged
  netlist with the fringe the comparator before this step gave 39.04 ns over its 30 samples, so
  the rise from the 36.6 ns of the earlier pass is the fringe the merged copy now carries, not the
  redrawn comparator. The path bench's half-period slack at slow fell from 9.55 to 8.21 ns with the
  fringe and the redrawn comparator together (not run apart); the path row's figure is still the
  2.52 ns hold margin.
- The redrawn comparator is 196.09 x 120.20 um (23,570 um2). Its gate antenna ratio is at most
  80.57 of 200 (CLK; INN 21.26, INP 2.30), the clock, which reaches its drivers' drains, is held
  to 20,000 and stands at 280.52, and every N+ area lies within 18.25 um of one of 6 substrate
  ties (`make rules`).
- At the crossings (`make crossings`, doc/crossings.md) the ripple is at most 2.18 mV, ss, 0.76 V,
  70 C now turns after one decision (3 before), ss, 0.76 V, 0 C, passives bcs still holds runs
  of 3, and the offset at ff, 0.76 V, 70 C over 30 samples is -3.22 / +5.14 mV against -4.23 /
  +7.40 mV before, within the project's +-7 mV.

## Layout of the decoupling bank

- layout/decap.py draws the four sections of design/decap.spice from the kit's PCells: four MIM
  plates of 71 x 71 um (7.57 pF each at typical) in two columns, each with its rppd (w=10u,
  l=1u) in the channel between the columns, and a VSS spine of 4 um on Metal1 to Metal3 in the same
  channel. TopMetal2 bars of 10 um cross each row of plates over TopVia2 and join at one bar down to
  the VOUT pin; VOUT and VSS end as pins on the bottom edge. The cell is 161.80 x 147.00 um
  (23,785 um2, 20,164 um2 of it MIM).
- The straps are sized for 5 mA, above the array's whole full-on current at fast (3.52 mA, array
  bench on the extracted array), which the bank carries for the first nanoseconds of a step before
  the lead's current builds. No strap carries more than 0.5 mA a micron of width.
- Both columns' resistors share the channel, so the left plates' stand 15 um and the right plates'
  45 um above their plates' lower edges, one above the other. Each upper head reaches its plate's Metal5 bottom plate
  over a stack of 126 cuts a level; each lower head reaches the spine on Metal1.
- TopMetal1 stays on the plates and the TopMetal2 bars carry VOUT, since TopMetal1 must keep
  0.6 um from any MIM edge (MIM.e).
- The bank has no N+ area and no gate. layout/rules.py states both as a note (LU.b needs no tie
  and no gate antenna ratio applies); one ptap1 under each resistor ties its body to VSS as the
  schematic has it. The plates' TopMetal2 reaches no gate inside the bank; in the assembled macro
  VOUT reaches the comparator's INP, whose ratio the comparator's own measure gives.
- layout/rules.py's wide-line measure left out the space between two wide lines that face each
  other, such as the bank's TopMetal2 bars, since KLayout's separation check skips edges that lie
  on a wide line. It now also measures the drawn edges of the wide lines against each other
  (tests/test_rules.py); the bank has no wide-spacing violation.
- Extracted figures (`signoff run signoff/ldo_decap.toml`, decap_ac bench on Magic's netlist): a
  capacitance of 30.36, 33.38 and 27.34 pF at tt, slow and fast (at least 27 pF at fast, bcs), and a
  series resistance of 8.23, 8.90 and 7.56 ohm (within 5 to 12 ohm). The run finds zero DRC
  errors, an LVS match, and refuses the planted fault (a resistor's upper head left off its plate's
  strap).
- In every whole-circuit bench the bank is simulated extracted (signoff/ldo.toml): four plates,
  four resistors and their wiring capacitance, with nothing to merge. The ripple bench with the
  extracted bank against its schematic, before the proportional cell and the decision feedback
  changed: 1.244 / 0.542 / 2.338 mV against 1.238 / 0.540 / 2.332 mV of ripple at tt / slow / fast,
  the mean error unchanged (0.474 / 0.577 / 0.371 mV), and the initial-state check passes at each
  corner with the plates' inner nodes.

## Crossings

`make crossings` ran each block's shortest bench (unit_iv, the offset bench with 5 samples, the
array bench) and the ripple bench at the five crossings that the three sign-off corners leave
out; doc/crossings.md holds every command, figure and verdict. The ripple and array runs use the
extracted array. Every bench ran to its end and printed its figures at every crossing. Two misses:

- Offset at ff, 0.76 V, 70 C. With 5 samples mean - 3 sigma was -9.43 mV, and with the row's 30
  samples -8.04 mV against 8 mV (sigma 2.36 mV, mean -0.96 mV). signoff reports such a figure as
  'not measured', because it meets the lone maximum only by its sign; in size it misses by
  0.04 mV. The staircase bench gave -7.996 mV on the same 30 samples, so this crossing sits on
  the limit within the bench's 0.1 mV resolution. At 0.76 V the fast pair has the least
  overdrive and the largest kick (3.1 mV). It was mended with the kick canceller and the wider
  latch NMOS (Comparator, Kick and offset, mended): -6.44 / +5.85 mV over the same 30 samples.
- Unit current at 0.3 V of headroom at ff, 1.0 V, 0 C: 53.83 uA against the plan's 50 uA budget,
  the same limit of the rppd spread as at the fast corner (Switch array). The ripple bench at that
  crossing gives 4.07 mV against 6 mV, the largest ripple of all the runs; it stays listed with
  unit_fast_current in signoff/pending.

The unit at 60 mV at ss, 0.76 V, 70 C gives 8.516 uA against the 8.5 uA budget, the narrowest
pass of the runs; the array there delivers 557.7 uA fully on against 400 uA.

`make crossings` again with every block drawn and extracted (the 2.5-unit cell, the comparator
with its decision feedback, the bank), on the working tree after 0948900 with the 50-clock ripple
window; doc/crossings.md is that run. Every bench ran to its end at every crossing. Misses:

- The limit cycle's longest run is 3 at ss, 0.76 V, 70 C and at ss, 0.76 V, 0 C, passives bcs
  (0.668 and 0.665 mV of ripple), against the project's 2 (Fast ripple and the limit cycle). The
  ripple is at most 2.27 mV (ff, 1.0 V, 70 C, passives wcs).
- Offset at ff, 0.76 V, 70 C over the row's 30 samples: mean -+ 3 sigma -4.23 / +7.40 mV
  (sigma 1.94 mV, mean +1.59 mV), within the locked 8 mV but over the project's +-7 mV goal by
  0.40 mV; the 5-sample runs at the other crossings give at most +6.80 mV (ss, 0.76 V, 70 C). The
  same crossing gave -6.44 / +5.85 mV (mean -0.29 mV) on the comparator's schematic before it was
  drawn. Since then the layout (0.3 to 0.7 mV on the mean at the corners), the decision
  feedback's lift, which the staircase's way down sees and its way up does not, and the order of
  the mismatch draws, which the added devices changed, have each moved it (Layout of the
  comparator); the split at this crossing was not measured. It stays on signoff/pending
  (offset_goal_crossing) for the comparator's next sizing, which must hold +-7 mV at the
  crossings.
- The unit at 0.3 V at ff, 1.0 V, 0 C: 53.83 uA against the plan's 50 uA, as before
  (unit_fast_current).

The unit at 60 mV at ss, 0.76 V, 70 C now gives 8.516 uA again, and the cell weighs 2.486 to
2.521 units at the crossings; the array delivers 563.8 uA fully on there.

## Fast ripple and the limit cycle

### Mechanism

- Read in the ripple runs of the design before this step (the proportional cell at 1.78 units, no
  decision feedback, extracted array and comparator; `signoff sim signoff/ldo.toml ripple --corner
  C` on the tree of dce0fa4), with EN of the register's units, PEN of the proportional cell,
  `above`, INN and VOUT. The decisions over the window were 0000111100011100001111... at typical
  (runs of 4), 111000 at slow (runs of 3) and 0110100110 at fast (runs of 2). VOUT moved by
  0.152 mV a clock for each unit and 0.24 mV a clock for the cell at typical, and by 0.585 and
  0.87 mV at fast.
- The mechanism is the loop's own limit cycle. The register moves one unit at CLK's fall and the
  cell follows the decision after the comparator's delay; the 10 nF integrates both. A 1.78-unit
  cell cannot turn VOUT within one clock once the register sits a unit or more off the load, so
  VOUT crosses the trip point only after the register has run two or three units past the load,
  and a run of n equal decisions swings VOUT by about n unit slopes. Which orbit forms depends on
  where the load falls between two unit steps: model/limit_cycle.py (`make limit-cycle`, the
  half-clock difference equation of the loop with the unit currents of the unit_iv bench and the
  comparator's delays of the ripple runs) gives runs of more than 2 on 85%, 95% and 78% of the
  loads at typical, slow and fast with that cell. The decision's delay (about 15, 32 and 6.5 ns)
  leaves less of the clock to the cell and lengthens the runs at slow. At fast the unit's slope is
  3.8 times typical's, so the same run of four that costs about 1 mV at typical swings VOUT by
  over 2 mV there (3.94 mV in the ripple run on 072fded). The runs of 2 at fast on dce0fa4 fell on
  a lucky load.
- On top of the orbit, VOUT at fast carries spikes of about 0.5 mV at both clock edges whatever
  the decision: the comparator's and the clock's charge into VOUT, most likely through INP (not
  traced further). Each of the cell's switchings rings the bank against the lead. Before the
  decision feedback the kick on INN was the same at each evaluation whatever the decision (at most
  0.74 mV over the samples at fast), so it shifted the trip point and the orbit's mean, not its
  runs.

### The change that mends it

- The proportional cell weighs 2.5 units (design/pcell.spice: 12 switch fingers, a 4.5 um rppd,
  2.505 / 2.515 / 2.494 units at tt / slow / fast on the unit_iv bench) and its own weak driver
  turns it on and off over a few ns, so that its current step rings the bank less (attempts 3
  and 4 below: 1.29 to 1.10 mV at typical, 0.91 to 0.80 mV at slow).
- The comparator's decision feedback lifts INN by about 0.45 mV at typical during the evaluation
  that follows an above decision (Layout of the comparator, Decision feedback), so a second above
  decision needs VOUT that much higher; an orbit that would hold three equal above decisions turns
  after two.
- The model with both: runs of at most 2 on every load at typical and slow, and runs of 3 on 1% of
  the loads at fast, with 0.98, 0.71 and 2.28 mV from peak to peak before the edges' ring (`make
  limit-cycle`, which prints the whole table for cells of 1.78, 2.5 and 3.44 units with and
  without the lift).

Attempts, each on the ripple bench at 200 uA with every block's schematic (`signoff sim
signoff/ldo.toml ripple --schematic --corner C`, and `signoff sim bench/crossings.toml ...` at the
crossings), ripple in mV and the longest run of equal decisions:

| attempt | tt | slow | fast | crossings | verdict |
|---|---|---|---|---|---|
| 1. cell 3.44 units | 1.30 / 2 | 0.88 / 3 | 3.43 / 2 | not run | fast over 3 mV, runs of 3 at slow |
| 2. cell 3.44 units and the lift (3 um plate) | 1.62 / 2 | 0.79 / 1 | 3.86 / 2 | not run | fast over 3 mV |
| 3. cell 2.5 units with the unit's driver, and the lift | 1.29 / 2 | 0.91 / 2 | 1.60 / 1 | not run | met at the corners; the cell's 1 ns edges ring the bank |
| 4. cell 2.5 units with a weak driver, and the lift (kept) | 1.10 / 2 | 0.80 / 2 | 1.58 / 1 | 0.82 / 3, 1.13 / 2, 2.71 / 2, 0.76 / 2, 3.15 / 3 | runs of 3 at two crossings, 3.15 mV at ff, 1.0 V, 70 C, passives wcs |
| 5. cell 2.8 units and the lift | 1.46 / 2 | not run | 2.93 / 2 | not run | less margin at fast than 4 |
| 6. as 4 with a 2.5 um plate (about 0.31 mV of lift) | 1.10 / 3 | 0.70 / 2 | 1.55 / 1 | 0.69 / 2, 1.02 / 2, 2.70 / 2, 0.75 / 2, 2.43 / 2 | runs of 3 at typical, as the model predicts for the smaller lift; its plate failed TM1.b in the drawn comparator, and it was not drawn further |

The crossings are, in order: ss, 0.76 V, 70 C; ff, 0.76 V, 70 C; ff, 1.0 V, 0 C; ss, 0.76 V, 0 C,
passives bcs; ff, 1.0 V, 70 C, passives wcs. Attempt 6 ran with the 50-clock window (Run sizing);
the window of the earlier attempts' runs was not recorded. The model with a lift that is also lowered after a below
decision (a symmetric feedback) gave no load range without runs of 3 at typical or fast for a
total lift of 0.3 to 0.9 mV, so it was not built.

### Before and after

The extracted array, comparator and bank (every block drawn), ripple bench at 200 uA, ripple in
mV / longest run of equal decisions. Before: the CI pass on dce0fa4 at the corners (100-clock
window, bank schematic), and doc/crossings.md as written before this step at the crossings (the
schematic comparator of 83d9947, no run count printed). After: `signoff sim signoff/ldo.toml
ripple --corner C [--at ...]` and `signoff sim bench/crossings.toml ripple --corner C` on the tree
of 0948900 (100 clocks, and the first 50 clocks of the same runs, which is the new window):

| case | before | after, 100 clocks | after, 50 clocks |
|---|---|---|---|
| tt | 1.24 / 4 | 0.478 / 1 | 0.478 / 1 |
| slow | 0.54 / 3 | 0.545 / 2 | 0.545 / 2 |
| fast | 2.33 / 2 | 1.439 / 1 | 1.405 / 1 |
| ss, 0.76 V, 70 C | 0.70 | 0.669 / 3 | 0.668 / 3 |
| ff, 0.76 V, 70 C | 1.03 | 0.949 / 2 | 0.944 / 2 |
| ff, 1.0 V, 0 C | 4.07 | 1.488 / 1 | 1.488 / 1 |
| ss, 0.76 V, 0 C, passives bcs | 0.76 | 0.665 / 3 | 0.665 / 3 |
| ff, 1.0 V, 70 C, passives wcs | 2.85 | 2.270 / 2 | 2.270 / 2 |

- Read in the CI pass's ripple run at typical (the datasheet's ripple plot): the orbit alternates
  every clock and its triangle spans about 0.2 mV, while spikes of up to 0.2 mV either way at the
  clock edges set the rest of the 0.48 mV.
- The ripple is under 3 mV everywhere, 2.27 mV at worst (ff, 1.0 V, 70 C, passives wcs), and the
  fast corner's 1.41 mV now sits near the model's orbit. The extracted comparator holds tighter
  orbits than its schematic (runs of 1 at typical and fast); its merged netlist then decided about
  2 ns sooner at slow, for want of its fingers' fringe (Comparator power), and the rest of the
  difference was not traced.
- Missed: runs of 3 at the two slow crossings at 0.76 V. At ss, 0.76 V, 70 C the orbit is the
  12-clock pattern 101110100010 (three above, then three below); at ss, 0.76 V, 0 C, passives bcs
  the 12-clock pattern 000110101011 holds three below decisions. Both are ss devices at 0.76 V, as
  is the slow corner, which holds runs of 2; the lift after an above decision does not shorten a
  run of below decisions. The model, which gives runs of 2 on every load at slow, does not predict
  them. The best figure is 3, after the six attempts above, and the row
  limit_cycle_crossings stays on signoff/pending. An adaptive step that fires on three equal
  decisions would fire inside these orbits; the adaptive step's trigger must sit above 3 at slow.
- At 40 and 400 uA the limit cycle is not held to runs of 2. The regulation runs of the same
  tree (`signoff run signoff/ldo.toml`, 50 clocks from 1.5 us after the ramp, read from their
  waveforms) give, at 40 / 400 uA, a longest run of 2 / 2 at typical, 3 / 2 at slow and 4 / 2 at
  fast, with 0.98 / 0.91, 0.72 / 0.57 and 2.49 / 2.50 mV from peak to peak. The rows judge only
  the mean there; the adaptive step's trigger must sit above 4 at 40 uA, fast, or the light-load
  orbit must be mended first.
- The unit's current at fast stays over the plan's 50 uA budget, but the ripple that it sets is
  now 1.41 mV at fast and 2.27 mV at its worst crossing, under the project's 3 mV goal; the row
  unit_fast_current stays on signoff/pending for the budget, with its reason brought up to date.

## Whole circuit

- The operating point of the whole circuit did not converge. After 13 CPU minutes ngspice was still
  in gmin stepping, reporting a singular matrix inside a unit resistor. Every whole-circuit deck now
  starts the transient from initial conditions (`uic`), with VOUT and the output capacitor set by
  `.ic`, and the register held in reset for the first 0.5 us.
- Initial state (DR-23). Under uic the kit's cap_cmim keeps its charge on an inner node behind
  55 mOhm, which starts at 0 V, and every switch gate of the array starts at 0 V, whatever the
  `.ic` sets on the named nodes. In the ripple run at tt on the decks of 135e52a (`signoff sim
  signoff/ldo.toml ripple --corner tt`, extracted array) VOUT's first point was 0.196 V with VIN
  sourcing 6.8 mA, it swung up to 0.888 V within the first 10 ns, and it sat at 0.6995 V from
  10 ns to reset release at 0.5 us, 2.0 mV below its 0.7015 V start and below the comparator's
  trip point. The decks now start from the operating point with the `.ic` nodes held (no uic),
  and hold the output latch at the first decision's state, since with both of its inputs high it
  keeps whatever state gmin stepping leaves. The operating point now converges at once (no gmin
  or source stepping in the logs of the runs timed in Run sizing), unlike the first whole-circuit
  deck above. The same run on the new decks starts at 0.70150 V, is at 0.70150 V at 10 ns and at
  0.70149 V at reset release, and VIN sources at most 11 nA over the first nanosecond.
  paildo/post.py fails any whole-circuit measurement whose VOUT moves more than 1 mV from its
  first sample within the first 10 ns (tests/test_post.py: 0.9 and 1.1 mV either way on every
  whole-circuit bench, a discharged plate, and too few samples).
- The first typical run took 63 CPU seconds for each microsecond simulated (16-segment resistors,
  reltol of 1e-4, 1 ns maximum step). Almost all of the time is spent evaluating the PSP devices
  (1.6 ms an iteration for about 230 of them; the rppd instances take 7%), and the steps crowd
  around the clock edges. One resistor a unit, the gear method and a 5 ns maximum step brought it
  down. Trapezoidal integration would save another 20%, but we keep gear to avoid ringing on the
  2 nH lead.
- With reltol at the default of 1e-3, five of the six whole-circuit benches at typical stopped with
  'timestep too small' (cause unrecorded) between 17 and 52 us. We caught one stop at 21.86 us of the
  ripple bench. It falls 8 ns after a rising clock edge, in the middle of a slow regeneration of
  the comparator latch (VOUT 0.5 mV from VREF), with no digital event pending. Changing the
  integration method, the bridge delays or rshunt each moved the stop elsewhere, which points to
  the solver rather than the circuit. The whole-circuit decks run with reltol of 1e-4, at 1.9 times
  the CPU time, and every one of them then ran to its end at typical.
- Timed typical run: the ripple bench (30 us, reltol 1e-4, gear, single thread) took 6 min 34 s of
  CPU at typical (`signoff sim signoff/ldo.toml ripple --corner tt`, schematic, with six other
  runs sharing the 8 cores), about 13 CPU seconds a microsecond.
- `.options xtrtol=7` keeps ngspice's default truncation tolerance with XSPICE devices in the
  deck, and cut the ripple bench at typical from 576 to 360 CPU seconds with figures within
  0.003 mV. On a second bench at another corner it failed: the load step at slow stopped with
  'timestep too small' at 11.27 us after 132 CPU seconds, where the default ran to its end in
  961 CPU seconds with an undershoot of 15.31 mV and 0 recovery cycles (`signoff sim
  signoff/ldo.toml load_step --corner slow`, schematic, with and without the option). The decks
  keep the default.
- The extracted array first made every whole-circuit run about 2.4 times slower. Magic writes each
  finger of a PCell transistor as a device of its own, so the array held 394 PSP instances against
  195 in its schematic, and 1,965 capacitors (1,703 of them between two signal nets). The ripple
  bench at typical took 24 CPU minutes against 10 on the schematic, and the load step at slow did
  not finish within signoff's 30 minutes. layout/merge_fingers.py writes a copy of Magic's
  netlist with parallel fingers as one device of the kit's model (widths, junction areas and
  perimeters summed in the first finger's orientation, ng the finger count, and now the fringe
  capacitance that the kit's model takes from it, Comparator power), every net and capacitor
  kept, and signoff/ldo.toml simulates that copy. Runs of `signoff sim` on both netlists:

  | bench, corner | Magic's netlist | merged fingers |
  |---|---|---|
  | ripple, tt: mean error / ripple | 1.3282 / 0.8056 mV, about 24 CPU min | 1.3271 / 0.7855 mV, 13.4 CPU min |
  | load_step, slow: undershoot / recovery | not finished in 30 min | 15.291 mV / 0 cycles, 18.6 CPU min |
  | array_iv, tt / slow / fast: full_on_ua | 1038.26 / 563.73 / 3478.23 uA | 1038.26 / 563.73 / 3478.23 uA |

  The schematic run of the load step at slow gave 15.31 mV. The remaining 35% over the schematic's
  time at typical is the extracted capacitance and its coupling.
- CI time. An earlier clean-clone pass of .ci/run took 58 min 34 s of wall time and 211 CPU
  minutes with six stray ngspice processes loading six cores. The pass with the extracted array,
  the offset row at three corners and nothing else running (`.ci/run` on a clean clone, 8 cores)
  took 61 min 53 s of wall time and 359 CPU minutes, and ended SIGNOFF OPEN for the regulator and
  SIGNOFF PASS for the array. Its timeline, in minutes from the first simulation, read from the
  run folders:

  | runs | start | end | each |
  |---|---|---|---|
  | pip, build, extraction, 116 tests, rule measures | before 0 | 0 | about 1 min in all |
  | ripple x3 | 0 | 13.9 | 12.0 to 13.9 |
  | start-up x3 | 0 | 30.4 | 26.5 to 30.4 |
  | regulation x6 | 0 to 13.6 | 27.6 | 11.9 to 14.1 |
  | offset, 90 samples | 13.9 to 28.8 | 29.1 | 0.2 to 0.5 |
  | supply_step x3, load_step x3, quiescent | 28.9 to 29.1 | 48.4 | 13.8 to 19.4 |
  | planted fault (ripple at tt) | 48.5 | 60.7 | 12.3 |
  | signoff/ldo_array.toml, whole | 60.7 | 61.0 | |

  At 359 CPU minutes the ideal is 45 minutes on 8 cores. The start-up at slow took 30.4 minutes,
  past signoff's 30 minute default, which the start-up and load step benches then raised to 45; the sized runs (Run sizing) take under 7 minutes and keep the default. The
  supply and load steps start only after the 90 offset samples (the rows run in the locked order),
  and the planted fault reruns the 12 minute ripple bench after the whole spec group. The 30
  minute aim stays on the pending list with this timeline.

## Run sizing

Each whole-circuit run now simulates what its measurement needs, sized from its settling in the
waveforms (DR-17). Old runs are `signoff sim signoff/ldo.toml BENCH --corner C` on the decks of
6d86db3; new figures come from the clean-clone pass on c3da8d0 below. Both use the extracted array.
The old ripple run at fast, regulation at slow and load step at slow ran on the array before its
Metal4 bridges on the EN tracks (0.6 fF more on each EN net), the other old runs on the array as
it is now.

- The old decks set only VOUT and the 10 nF plate and held the whole load from the start. The
  lead, the straps and the bank's plates started at 0 V, so the bank pulled VOUT to 0.18 V at the
  first point, and the loop then rang while the register came up from empty. At 400 uA, slow,
  VOUT fell 69 mV below VREF and reached its limit cycle only 12.5 us into the run; at 100 uA,
  slow (the load step's first level) it settled at about 13 us.
- A linear ramp of the load at 60 uA/us from reset release, with VOUT 3 mV high, settled the
  400 uA run 1.3 us after the ramp. At 100 uA, slow, it rang by 4 mV until about 11 us. The ring
  starts at the first crossing. VOUT has to fall 3 mV before the first decision turns, by when the
  ramp has reached 50 uA with the register still empty, and at 8.6 uA a clock against 6 uA a clock
  of ramp the register takes over 2 us to catch up. At light load the array's conductance damps
  the loop least (C/G is about 6 us at 100 uA, slow), so the ring lasts. A raised-cosine ramp cut
  the ring to 1 mV but took 10.5 us to reach 400 uA (prototype decks at slow, with the solver
  settings that the decks keep).
- board_load (bench/board.spice) now raises its slope over 1.5 us to 60 uA/us and lowers it again
  over the last 1.5 us, and the decks start VOUT 1.5 mV above VREF, 0.5 mV above the slow corner's
  trip point. In the pass below, moving every steady window 0.5 us or 1 us earlier changed no mean
  by more than 0.03 mV and no ripple by more than 0.04 mV, at every corner and load, so the loop
  is settled by the end of the ramp and SETTLE (1.5 us) is margin.
- The windows and run lengths follow (paildo/post.py):

  | bench | old run | new run | window |
  |---|---|---|---|
  | ripple, 200 uA | 30 us, mean and ripple over 20 to 30 us | 16.8 us | 100 clocks from 1.5 us after the ramp |
  | regulation, quiescent, 40 / 400 uA | 30 us, 20 to 30 us | 10 / 15.2 us | 50 clocks from 1.5 us after the ramp |
  | supply_step | 35 us, step at 25 us | 15 us, step at 9 us | mean over 2 us before, deviation over 6 us after |
  | load_step | 40 us, step at 20 us | 18.5 us, step at 7.5 us | mean over 2 us before, 80 clocks and 3 us of hold after |
  | startup | 70 us | 20 us | settling plus 10 us in band |
  | model (transistor run) | 30 us | 16.8 us | as ripple |

- The ripple window must hold the fast corner's long orbit. In the old 30 us run at fast the
  decisions repeat every 90 clocks, with an episode of three to four equal decisions in a row
  (1110000111 around 5.5, 14.5 and 23.5 us) that reaches 3.94 mV peak to peak and 2.3 to 2.5 mV
  between the episodes, so a 50-clock window could read 2.3 mV. The ripple window is 100 clocks,
  and the new run at fast holds one episode (0111000011 at 11.5 us, 3.94 mV).
- Old and new at each bench's worst corner, and at the corners where they moved:

  | bench, corner | old | new |
  |---|---|---|
  | ripple, fast: mean / ripple | 1.468 / 3.936 mV | 1.476 / 3.937 mV |
  | regulation, fast, 40 uA | 1.672 mV | 1.691 mV |
  | regulation, slow, 400 uA | 0.987 mV | 0.993 mV |
  | startup, slow | 5.708 us | 5.708 us |
  | supply_step, tt | 1.742 mV | 1.695 mV |
  | load_step, slow: undershoot / recovery | 15.29 mV / 0 | 14.19 mV / 0 |
  | ripple, tt | 0.79 mV (pass on d74fb3f) | 1.31 mV |
  | supply_step, fast | 0.94 mV (pass on d74fb3f) | 2.95 mV |
  | load_step, tt / fast | 8.35 / 3.92 mV (pass on d74fb3f) | 11.62 / 5.84 mV |

  The means, the ripple at fast and the start-up agree within 0.02 mV and 5%. The step figures
  do not, because they depend on where in the limit cycle the step falls. Eight steps 50 ns apart
  (bench/load_step.sp and bench/supply_step.sp with the step moved, prototype runs with the decks'
  solver settings) gave 0.65 to 2.95 mV for the supply step at fast, 6.72 to 11.62 mV for the load
  step at tt and 12.94 to 17.19 mV at slow, and each old figure lies inside its new spread. A single
  step's figure is therefore one draw from that spread, and the rows' limits (25 mV and 60 mV) are
  far beyond it.
- The loop holds more than one limit cycle at 200 uA, typical. The old start from an empty
  register settled into an orbit of 0.79 mV, and the ramp leads into a 30-clock orbit with runs of
  four equal decisions (0111000011 1100001111 0001100110) and 1.31 mV. The ripple row now reads the
  larger one; the ripple bench's longest_equal_run is 4 at typical and at fast.
- Solver options were timed against the default on two benches at two corners before any was
  kept. xtrtol=7 keeps ngspice's default truncation tolerance beside the XSPICE bridges, and cut
  the load step at slow from 311 to 223 CPU seconds and the ripple bench at fast from 352 to
  241 s, with figures within 0.01 mV. reltol 2e-4 on top of it cut them to 165 and 195 s. Both
  stopped runs with a timestep too small 5 to 15 ns after a rising clock edge, in the latch's
  regeneration: reltol 2e-4 the quiescent run at 7.26 us, xtrtol=7 the regulation run at 40 uA,
  fast at 6.45 us in a clean-clone pass. A 1 TOhm shunt on every node carried that run through,
  but the load step at slow and the ripple bench at fast then stopped at 14.06 and 10.86 us, and
  raising itl4 to 50 or 100 did not help. The decks keep gear at reltol 1e-4.
- The two circuit faults stay on function_typical, one ripple run at typical each (5.3 CPU
  minutes). It is the shortest row that judges the comparator in the loop: a fault on the offset
  row would rerun its 90 mismatch samples, and one on the regulation row its six runs.
- The path decks hold a bank of copies of the capture flop to read its setup or hold constraint,
  three quarters of each deck's devices. Steps of 80 ps instead of 40 ps halve the copies and cut a
  deck from about 115 to 75 s. The slow path bench gave 2.518 ns against 2.517 ns, and the hold
  rows 0.446 ns at fast against 0.486 ns and 0.424 ns least under mismatch against 0.427 ns
  (`signoff run signoff/ldo_paths.toml`); the constraint read off the last passing copy can only
  come out larger.
- The clean-clone pass of .ci/run on c3da8d0 (git clone of main beside a read-only copy of
  shared/, HOME empty, nothing else running) took 32 min 2 s of wall time and 169 CPU minutes
  (user 10,098 s and system 68 s of all its processes), and ended SIGNOFF PASS for ldo, ldo_array
  and ldo_paths. Its timeline, in minutes from the first simulation, read from the run folders:

  | runs | start | end | CPU minutes |
  |---|---|---|---|
  | apt, pip, build, extraction, flow, 271 tests, rule measures | -4.1 | 0 | about 6 |
  | startup x3, ripple x3, regulation x6 | 0 | 10.7 | 58.4 |
  | offset, 90 samples | 5.5 | 10.0 | 21.7 |
  | supply_step x3, load_step x3, quiescent | 9.9 | 16.2 | 35.8 |
  | model x3 | 10.7 | 20.7 | 17.2 |
  | controller, flow, path | 14.9 | 18.3 | about 9 |
  | three planted faults (two ripple runs at tt, the controller bench) | 20.7 | 25.3 | about 11 |
  | signoff/ldo_array.toml | 25.3 | 25.5 | under 1 |
  | signoff/ldo_paths.toml, 11 decks | 25.5 | 27.9 | 14.6 |

  A second clean-clone pass on 278224f, whose decks expand to the same netlists, ended SIGNOFF
  PASS for all three with the same figures to every printed digit, in 32 min 13 s and 174 CPU
  minutes. The whole-circuit runs are 122 of the 169 CPU minutes (24 runs of 3.3 to 6.3 minutes and the two
  fault runs), at about 20 CPU seconds a simulated microsecond. The model runs start last, because
  the rows run in the locked order, and end the spec group at 20.7 minutes. The 30-minute and
  150-minute aims stay on the pending list (ci_time). On this pass the windows could still give up
  about 6 CPU minutes (SETTLE of 1 us, 4 us after the supply step); a run-time saving beyond that
  needs a solver setting that does not stop in the latch's regeneration, or fewer whole-circuit runs.
- The start from an operating point (Whole circuit, Initial state) made every run slower on
  Sparse 1.3, and the solver settings were timed again on it. Each run below is `signoff sim` of
  one bench at one corner on a copy of the project, pinned to one core, with up to five such runs
  at once on the 8 cores; CPU seconds are those of the whole bench (the ripple bench includes the
  model's block runs, about 40 s), and the figures are mean error / ripple for the ripple bench
  and the undershoot for the load step:

  | run | uic, Sparse (135e52a) | operating point, Sparse | operating point, KLU | KLU, xtrtol=3 | Sparse, xtrtol=3 | KLU, xtrtol=2 |
  |---|---|---|---|---|---|---|
  | ripple, tt | 398 s, 1.312 / 1.312 mV | 493 s, 1.327 / 1.306 mV | 390 s, 1.327 / 1.311 mV | 296 s, 1.327 / 1.302 mV | 375 s, 1.327 / 1.302 mV | 328 s, 1.327 / 1.309 mV |
  | load_step, slow | 426 s, 14.19 mV | 522 s, 15.31 mV | 400 s, 15.32 mV | 325 s, 15.47 mV | | stopped at 3.07 us |
  | ripple, ss, 0.76 V, 70 C | | 522 s, 1.070 / 0.696 mV | 425 s, 1.070 / 0.697 mV | stopped at 14.46 us | 404 s, 1.070 / 0.698 mV | 329 s, 1.070 / 0.695 mV |
  | ripple, fast | | | | 383 s, 1.475 / 3.936 mV | 453 s, 1.476 / 3.937 mV | |

  The start moved the load step at slow from 14.19 to 15.31 mV, which lies inside the 12.9 to
  17.2 mV that the step's place in the limit cycle gives, and the ripple at tt by 0.01 mV.
  KLU takes back what the operating point cost on Sparse. A truncation tolerance above 1 on KLU
  stopped runs with a timestep too small 14 and 17 ns after a rising clock edge, in the latch's
  regeneration: xtrtol=3 the ripple bench at ss, 0.76 V, 70 C (bench/crossings.toml) at 14.46 us,
  one of eleven runs of the whole-circuit benches at the crossings, all others of which ran to
  their end; xtrtol=2 the load step at slow, a run of the sign-off itself, at 3.07 us. A gmin of
  1e-10 (which carries the offset bench through its regenerations) left both stops at the same
  time point and every figure the same to the printed digits, so the kit's devices do not take
  gmin there. xtrtol=3 on Sparse saves only what the operating point costs there. The decks run
  on KLU at ngspice's truncation tolerance: on these benches it gives back 2 to 6% of CPU time
  against the uic decks, not the 25% that xtrtol=3 promised.
- The start-up bench ran 20 us and failed unless VOUT had held the band for 10 us before the end.
  It now runs 15 us with a 5 us hold (50 clocks). Start-up settles in 4.96 to 7.30 us at the
  three corners and 8.30 us at ff, 1.0 V, 0 C (start-up runs of the set above), and the ring
  after the first crossing is over within 2 us, so the hold still sees the limit cycle; the row
  it feeds is the specification's stretch row of 50 us.
- The clean-clone pass of .ci/run on 3e79ecb (git clone of main beside a copy of shared/, HOME
  empty, nothing else running, 8 cores) took 32 min 18 s of wall time and 175 CPU minutes (user
  10,404 s and system 80 s of all its processes) and ended SIGNOFF PASS for ldo, ldo_array and
  ldo_paths. A clean-clone pass of 072fded, started as soon as it ended, on the same machine and in
  the same way (with the lock as it was at 072fded beside it), took 41 min 43 s and 227 CPU minutes
  (user 13,524 s, system 95 s) and ended SIGNOFF PASS for all three; the same commit had taken
  184 CPU minutes on an earlier day, so the machine's speed moves a pass by a fifth. The pass is
  23% cheaper than its predecessor here, and still over 150 CPU minutes and 30 minutes. Its
  timeline, in minutes from the first simulation (5.3 minutes after the start), read from the run
  folders; a whole-circuit run is one thread, so its span is its share of the CPU time, and the
  072fded column gives the same runs there:

  | runs | start | end | sum of spans (min) | 072fded (min) |
  |---|---|---|---|---|
  | apt, pip, build, extraction, flow, 345 tests, rule measures | -5.3 | 0 | | |
  | ripple x3, with the model | 0 | 7.2 | 20.6 | 21.2, and 22.6 for the model bench x3 |
  | startup x3 | 0 | 5.1 | 15.2 | 21.5 |
  | regulation x6 | 0 | 10.6 | 28.5 | 33.6 |
  | offset, 90 samples | 6.0 | 11.1 | 23.6 | 29.3 |
  | supply_step x3, load_step x3, quiescent | 10.9 | 18.6 | 42.8 | 51.2 |
  | controller, flow, path | 11.1 | 17.3 | 6.2 | 7.2 |
  | three planted faults (two ripple runs at tt, the controller bench) | 18.6 | 23.4 | 9.9 | 12.4 |
  | signoff/ldo_array.toml | 23.4 | 23.6 | under 1 | under 1 |
  | signoff/ldo_paths.toml | 23.6 | 27.0 | 3.4 of wall time | 3.2 of wall time |

  The runs of the same decks took longer in the 072fded pass (regulation 33.6 against 28.5
  minutes for six runs of the same length), because more of them ran at once. The whole-circuit
  runs are 116 of the 175 CPU minutes, at about 22 CPU seconds a simulated microsecond. What is
  left to reach 150: a truncation tolerance that stops no run (on KLU, 2 and 3 each stopped one),
  or a start as consistent as the operating point's at the cost of a uic run on Sparse 1.3;
  shorter windows after the supply and load steps would give some 4 CPU minutes by calculation
  (2 us less after each of six steps at 22 CPU seconds a microsecond, without a run). An early
  end of the offset bench's coarse staircase at its trip gave the same figures at slow and cut that
  bench by 5% (486 against 513 CPU seconds for 30 samples), and was not kept. Its first form, a
  `stop when` on a flag set once the output crossed half the rail, failed 16 of the 30 samples at
  slow: the run ended without a kept point past the crossing, so the measure of the trip found
  none. A 1 ns RC lag on the flag carried every sample through.

- The pass with the mended comparator. A clean-clone .ci/run on 83d9947 (nothing else running,
  8 cores) was green, with SIGNOFF PASS for ldo, ldo_array and ldo_paths, in 29 min 8 s and
  160 CPU minutes (user 9,542 s, system 67 s). A clean-clone pass of 9d17747, the CI step's last
  commit, run just before it on the same machine, was green in 32 min 58 s and 191 CPU minutes
  (user 11,372 s, system 83 s); its decks are those that gave 175 CPU minutes on 3e79ecb. Sums of
  the run folders' spans, in CPU minutes, from the two passes' timelines:

  | runs | 9d17747 | 83d9947 |
  |---|---|---|
  | ripple x3, with the model | 26.7 | 19.3 |
  | startup x3 | 17.4 | 13.6 |
  | regulation x6 | 40.1 | 28.7 |
  | offset, 90 samples (both offset rows in 83d9947) | 30.6 | 25.9 |
  | supply_step x3, load_step x3, quiescent | 39.5 | 40.4 |
  | controller, flow, path | 5.6 | 5.9 |
  | kick x3 | | 1.1 |
  | three planted faults | 9.2 | 6.3 |

  The same decks ran 25 to 40% slower in the first ten minutes of the 9d17747 pass (ripple at
  8.3 to 9.3 minutes against 6.6 to 7.2 on 3e79ecb), and as fast as before afterwards (supply and
  load steps), so part of the difference between the two passes is the machine's. What the
  change itself moves: the filter fault now reruns the kick bench at three corners (1.0 CPU
  minute) in place of a ripple run at tt (4.1), the kick row adds 1.1, and each offset sample of
  the larger comparator costs about 10% more (25.9 against 23.6 CPU minutes on 3e79ecb). The
  first clean-clone pass of this step, on 28ef82a, ended SIGNOFF FAIL on the kick row at slow
  (the kick bench's check of ABOVE's mean, in Comparator) after 29 min 49 s and 160 CPU minutes,
  and ran no ldo_array or ldo_paths. What is left to reach 150 from 160, none of it run: with the
  kick under 1 mV, the fine staircase's 12 clocks of lead-in could shrink to about 8, some 3.5 CPU
  minutes over the 90 samples by calculation (7.0 against 8.2 us simulated a sample); and the
  shorter windows after the supply and load steps of the earlier bullet, some 4.
- The offset bench now searches the first edge's trip point first (halving runs of 55 ns from VREF
  over +-16.4 mV), times its decisions there, and starts the 0.2 mV staircase 2.5 mV below that
  trip point for 26 clocks up and back (5.2 us), in place of the 1 mV coarse staircase (2.2 us) and
  the 6 us fine one that started 3.5 mV below the coarse trip. On the 30 samples a corner of
  83d9947's comparator (schematic, `signoff sim signoff/ldo.toml offset --corner C`, against that
  commit's clean-clone pass) each sample's offset moved by at most 0.12, 0.16 and 0.10 mV at tt,
  slow and fast, mean -+ 3 sigma went from -4.98 / +5.40 to -5.03 / +5.44 mV (tt), -4.49 / +5.77
  to -4.47 / +5.80 (slow) and -5.76 / +4.83 to -5.70 / +4.80 (fast), the kicks moved by at most
  0.02 mV and the decision times by 0.13 ns. A sample took 12.0 s against 17.7 s at tt and 13.1 s
  against 16.5 s at slow. One sample's waveform at tt was read: the two crossings have 13 and 14
  clocks of lead-in.
- The pass with the drawn comparator. A clean-clone .ci/run on dce0fa4 (nothing else running,
  8 cores) was green, with SIGNOFF PASS for ldo, ldo_array, ldo_comparator and ldo_paths, in
  29 min 37 s and 159 CPU minutes (user 9,458 s, system 73 s). A clean-clone pass of bab84e7, the
  previous step's last commit, started as soon as it ended, was green in 29 min 53 s and 162 CPU
  minutes (user 9,676 s, system 73 s); the same commit had taken 30 min 20 s and 163 CPU minutes
  earlier the same day, before a first pass of the drawn comparator (ac7437a) that ended SIGNOFF
  FAIL on the path row (Layout of the comparator) after 27 min 15 s and 146 CPU minutes, with
  ldo_array, ldo_comparator and ldo_paths not run. Sums of the run folders' spans, in CPU
  minutes, from the two back-to-back passes:

  | runs | bab84e7 | dce0fa4 |
  |---|---|---|
  | ripple x3, with the model | 18.4 | 19.2 |
  | startup x3 | 13.5 | 14.0 |
  | regulation x6 | 27.8 | 28.9 |
  | offset, 90 samples | 25.3 | 20.4 |
  | supply_step x3, load_step x3, quiescent | 41.6 | 39.9 |
  | controller, flow, path | 6.0 | 5.6 |
  | kick x3 | 1.1 | 1.1 |
  | three planted faults | 6.4 | 6.9 |

  The extracted comparator makes each whole-circuit run 2 to 4% slower (ripple, start-up and
  regulation), within the spread of identical decks between passes; the offset bench's new
  search and shorter staircase take 5 CPU minutes off the 90 samples, and the hold capacitor
  fault's build now redraws and re-extracts the comparator. signoff/ldo_comparator.toml adds
  under half a minute. A further clean-clone pass on 4babc3a, whose path decks come from shared
  helpers and are otherwise the same, gave every figure of dce0fa4 (spec/values.csv identical) and
  SIGNOFF PASS for all four in 30 min 2 s and 160 CPU minutes. What is left to reach 150 from 159,
  none of it run: the shorter windows
  after the supply and load steps of an earlier bullet (some 4 CPU minutes by calculation).
- The bank's step. With the cell at 2.5 units and the decision feedback the limit cycle turns
  every one or two clocks, and `make test` on the working tree (8 cores, nothing else running)
  took 28 min 53 s and 165 CPU minutes (user 9,868 s, system 34 s) with the shorter ripple and
  supply-step windows below already in, against 159 on dce0fa4: the same whole-circuit runs cost
  8 to 10% more (regulation x6 31.2 against 28.9 CPU minutes, supply, load steps and quiescent
  44.0 against 39.9, start-up 15.6 against 14.0). The windows that the shorter limit cycle allows:

  | window | before | now | saved, by calculation |
  |---|---|---|---|
  | ripple (and the function_typical fault's ripple run) | 100 clocks | 50 clocks | 20 us simulated, about 7 CPU minutes |
  | supply step, after the step | 6 us | 3 us | 9 us, about 3 CPU minutes |
  | regulation, 40 and 400 uA | 50 clocks | 20 clocks | 18 us, about 7 CPU minutes |

  Old and new figures from the same runs (the new window is the start of the old one, and a run
  is causal, so the shorter run gives the figures of the first part of the longer one):
  - Ripple, on the tree of 0948900 (`signoff sim signoff/ldo.toml ripple --corner C`, 100
    clocks): 0.478 / 0.478 mV, 0.545 / 0.545 mV and 1.439 / 1.405 mV of ripple at tt, slow and
    fast over 100 / 50 clocks, longest runs 1, 2 and 1 in both, means 0.835 / 0.828, 0.687 /
    0.685 and 0.731 / 0.757 mV. The five crossings moved by at most 0.005 mV (Fast ripple and
    the limit cycle). The CI pass's 50-clock run gives 0.478, 0.545 and 1.405 mV.
  - Supply step, same tree (`signoff sim signoff/ldo.toml supply_step --corner C`, 15 us): the
    largest deviation over 6 us and over 3 us after the step is 1.9352, 0.9911 and 2.1362 mV in
    both at tt, slow and fast.
  - Regulation, from the 50-clock runs of `make test` on the working tree: the mean over 20
    clocks against 50 at 40 / 400 uA is 0.6252 / 0.6726 against 0.6115 / 0.6456 mV at tt,
    0.7561 / 0.6738 against 0.7067 / 0.6819 mV at slow, and 1.2815 / 0.7963 against 1.3038 /
    0.8042 mV at fast: within 0.05 mV against a 20 mV limit. The quiescent run keeps its 50
    clocks, since its row has 0.15 uA to spare.

  A clean-clone .ci/run on c4acd2d (8 cores, nothing else running) was green, with SIGNOFF PASS
  for ldo, ldo_array, ldo_comparator, ldo_decap and ldo_paths, in 31 min 7 s and 169 CPU minutes
  (user 10,078 s, system 43 s), and gave every figure of the `make test` run above, the
  regulation means with their 20-clock window included. A clean-clone pass of dea47c7, the drawn
  comparator's last commit, started as soon as it ended, was green in 31 min 26 s and 168 CPU
  minutes (user 10,045 s, system 43 s), against 159 to 162 CPU minutes for the same netlists on
  earlier days, so the machine ran about 5% slower today. Sums of the run folders' spans, in CPU
  minutes, from the two back-to-back passes:

  | runs | dea47c7 | c4acd2d |
  |---|---|---|
  | ripple x3, with the model | 20.5 | 17.1 |
  | startup x3 | 14.7 | 17.3 |
  | regulation x6 | 31.1 | 26.1 |
  | offset, 90 samples | 21.1 | 25.6 |
  | supply_step x3, load_step x3, quiescent | 43.0 | 45.6 |
  | controller, flow, path | 6.3 | 6.3 |
  | kick x3 | 1.2 | 1.3 |
  | three planted faults | 7.2 | 5.7 |

  The step's own cost is the limit cycle that turns every one or two clocks and the comparator's
  feedback gate and plate: the start-up and load-step runs, whose windows did not change, cost 16
  to 18% more, and each offset sample 21% more (46 devices against 40). The shorter windows take
  back as much, so the pass stays at the previous step's cost within a CPU minute, and still over
  the 150 CPU minutes aimed at (signoff/pending, ci_time). A later clean-clone pass on 76c9716,
  whose layout scripts share their via helpers and draw the same GDS (every layer's XOR empty),
  gave every figure of c4acd2d and SIGNOFF PASS for all five in 29 min 43 s and 160 CPU minutes
  (user 9,527 s, system 43 s): the same netlists spread from 160 to 169 CPU minutes between
  passes. What is left, none of it run: the fine
  staircase's lead-in of the offset bench (some 3.5 CPU minutes by calculation), a start-up run
  that ends 5 us after the slowest settling seen (8.30 us) instead of at 15 us (some 2), and a
  truncation tolerance that stops no run.

- The comparator power step (the fringe kept by the finger merge, the comparator's clock and cancel
  wiring cut) adds 144 capacitors and no simulation work: ngspice's own counts on the ripple
  bench's transistors at fast are in Comparator power. A clean-clone .ci/run on 8c8433f was green,
  with SIGNOFF PASS for all five configurations, in 49 min 9 s and 270 CPU minutes (user
  16,052 s, system 128 s). A clean-clone pass of 7d4f363, the previous step's last commit, started
  as soon as it ended on the same machine, was green in 53 min 56 s and 302 CPU minutes (user
  17,981 s, system 136 s) and gave every figure of its own earlier passes (quiescent 19.85 uA),
  against 160 CPU minutes for the same netlists on 76c9716's day: the machine ran about 1.9 times
  slower. Sums of the run folders' spans, in CPU minutes, from the two passes:

  | runs | 7d4f363 | 8c8433f |
  |---|---|---|
  | ripple x3, with the model | 34.2 | 28.6 |
  | startup x3 | 33.0 | 27.7 |
  | regulation x6 | 52.0 | 42.5 |
  | offset, 90 samples | 38.0 | 33.5 |
  | supply_step x3, load_step x3, quiescent | 87.1 | 78.6 |
  | controller, flow, path | 10.4 | 10.1 |
  | kick x3 | 2.0 | 1.8 |
  | three planted faults | 8.0 | 8.7 |

  The new pass cost 11% less than the old one back to back, within the spread of identical
  netlists between passes, so the step pays for itself; the pass is still over the 150 CPU minutes
  aimed at, and on this machine's day 270 CPU minutes on two cores would take at least 135
  minutes, over CI's 120 (signoff/pending, ci_time).

- The VREF filter's TopMetal2 bars over both left plates' cuts (69e8166) change one capacitor of
  the extracted comparator, INN to VSS, from 79.78 to 79.67 fF, and no figure by more than 0.012
  mV (the offset at tt and slow; every other row within 0.001 of its unit). A clean-clone .ci/run on
  69e8166 was green, with SIGNOFF PASS for all five configurations, in 67 min 28 s and 373 CPU
  minutes (user 22,215 s, system 170 s); a clean-clone pass of 59c9874 started as soon as it ended
  on the same machine was green in 59 min 5 s and 328 CPU minutes (user 19,523 s, system 152 s).
  The array's own DRC and fault runs, which neither commit touches, took 10% longer in the first,
  so the gap is the machine's spread; at 328 CPU minutes a pass on two cores would take at least
  164 minutes (signoff/pending, ci_time). A later clean-clone pass on 2d496c2 (69e8166's circuits;
  the cut measure's table derived from the etch order) gave the same figures and SIGNOFF PASS for
  all five in 44 min 26 s and 238 CPU minutes (user 14,165 s, system 118 s).

## Measurements and benches

Slips found when the measurements and benches were read against the decks, each with the test or
run that now covers it.

- The load step, supply step, start-up and quiescent measurements had no test, so measuring the
  undershoot from VREF instead of the mean before the step, or printing start-up in seconds,
  passed. tests/test_post.py now runs each post-processing mode on written waveforms with a known
  answer (test_steady_figures, test_supply_step_deviation_from_mean, test_load_step_figures,
  test_startup_in_microseconds, test_quiescent_window_not_run_ends).
- The step times in paildo/post.py were not tied to the decks: a load step at 45 us instead of
  20 us gave 0.40 mV and 0 cycles, a clean pass with no step in the window. Each deck now writes
  its stimulus (load current, rail, reset) beside VOUT, and the measurement fails unless each
  edge lies within 1 ns of its expected time and level (test_load_step_wrong_stimulus_fails,
  test_supply_step_wrong_stimulus_fails, test_steady_release_elsewhere_fails).
- The ripple tests used a pure sine, on which 2(max - mean), 2(mean - min) and the true peak to
  peak agree. test_peak_to_peak_asymmetric and test_steady_ripple_asymmetric use a waveform with
  unequal excursions, in both orders.
- The quiescent test's window was the whole run, so taking the stored charge at the run's ends
  instead of the window's gave the same answer; on the real 20 to 30 us window that slip turns
  4.34 uA into 3.04 uA. test_quiescent_current_window_inside_run and
  test_quiescent_window_not_run_ends use a window whose end voltages differ from the run's.
- The start-up measurement gave 0 us when VOUT was already in band at release. It now fails
  unless VOUT lies below the band then (test_startup_in_band_at_release_fails).
- The offset bench used its trip-point measures without checking that they succeeded, and read
  INN at 50.5 ns, in the clock edge, where part of the kick entered the trip point. It now reads
  INP and INN 1 ns before the deciding edge and prints an offset only when all four reads
  succeeded (bench/offset.sp; a sample without it fails the row).
- `make sim BENCH=load_step ILOAD=300u` was accepted and changed nothing. The Makefile refuses
  ILOAD for a bench without a load and names those that take it (tests/test_make.py).
- The co-simulation check deck had its own copy of the d_cosim wiring, with other bridge edges
  than ldo_top's. Both now include sim/ldo_controller_io.spice, so tests/test_cosim.py checks
  the wiring that every bench uses.
- tests/test_controller.py ran iverilog and vvp with no time-out. Each now has 120 s, and a
  time-out fails the test.
- The bridges' levels are fixed at the corner's supply at the start of a run (sim/ldo_controller_io.spice).
  In the supply step VIN falls from 0.85 to 0.80 V while EN, PEN and the input thresholds keep
  their 0.85 V levels. This stays an approximation, and its size is small: every EN and PEN drives
  an inverter inside the array from VIN, whose output is 0 V or VIN either way, so the switch
  gates see the true rail. Only the drivers' edges change, by 50 mV more gate drive on the NMOS
  that turns a unit on (an edge of about 1 ns against the 100 ns clock), and the input bridge
  reads ABOVE with its threshold 35 mV higher than a 0.80 V rail would set, a delay of a few ps
  on a sub-ns edge. The difference has not been simulated; from these sizes we expect it to lie
  far below the step's figures of 0.6 to 2.3 mV (supply_step bench, schematic), which the row
  holds to 25 mV.
- The datasheet writer left out a `name = value` line whose value did not parse, and an offset
  sample without its figure. It now fails on a garbled, missing or repeated figure and on an
  incomplete values.csv record (tests/test_datasheet.py).
- The power replay did not look at OpenSTA's warnings. A replay whose clock stops half way prints
  'Warning 1452: clock clk vcd period 200.000 differs from SDC clock period 100.000', as does a
  window that runs past the end of the waves, and the replay now fails on any VCD warning
  (tests/test_power.py).
- The path bench's picks of the least slack had no test with unequal slacks in both orders, and
  the model test's size check could not catch a unit current twice as large; tests/test_paths.py
  and a known answer from a difference equation of the loop in tests/test_model.py cover both.
- `make sim` ran the OpenROAD flow that the ripple bench does not need and printed nothing for
  minutes. Each bench now builds only what it simulates, and the waveform benches end with a plot
  of VOUT, with the load or the rail where the deck steps them, under build/sim
  (tests/test_make.py, tests/test_waveplot.py).
