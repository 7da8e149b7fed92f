# Design notes

Each design failure met while building the regulator, with its cause and fix. Figures name the run
that made them. All come from schematic simulations in ngspice 45 with the kit's PSP models; none
is from an extracted layout or from the model, which do not exist yet.

## Controller and co-simulation

- `ngspice vlnggen --top-module ...` was refused as an unknown option, and the build still exited 0
  with no library. ngspice reads options up to `--`, so sim/build_cosim.sh passes the Verilator
  arguments after `--` and checks that the library exists.
- The bit lists of a d_cosim instance follow the port order of the header that Verilator
  generates, not the source. A wrapper with one 64-bit output put pen first and garbled bits 32
  to 63 (the check deck reported 7 wrong counts out of 7). The wrapper now has eight 8-bit outputs
  and pen, and the build script stops if the generated port order changes.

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
  current (3.2 mV and 5.2 uA at fast, 2.4 mV and 3.8 uA at typical). The slowest decision for
  10 uV is 24.3 ns at slow against the 35 ns budget. Figures are from the offset bench over the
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
- For CI time the staircase now climbs 0.2 mV a clock, so one pass takes 20 us. The averaged trip
  point is resolved to 0.1 mV.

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
  corner (bench/unit_iv.sp).
- The first unit bench printed no leakage figure, because `op` results are gone once `dc` has run.
  The bench now prints the leakage straight after `op`.

## Whole circuit

- The operating point of the whole circuit did not converge. After 13 CPU minutes ngspice was still
  in gmin stepping, reporting a singular matrix inside a unit resistor. Every whole-circuit deck now
  starts the transient from initial conditions (`uic`), with VOUT and the output capacitor set by
  `.ic`, and the register held in reset for the first 0.5 us.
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
- CI time. One clean-clone pass of .ci/run took 58 min 34 s of wall time and 211 CPU minutes, and
  ended SIGNOFF OPEN. Six stray ngspice processes from an earlier bench experiment (decks that never
  finished) held six of the eight cores for its first 35 minutes, so this pass does not show
  whether the 30 minute bound holds. At 211 CPU minutes the ideal is 26 minutes on 8 cores, but the
  sign-off run started the three start-up runs last (up to 17 CPU minutes each) and the planted
  fault reruns the 30 us ripple bench afterwards (7 minutes). The bound stays on the pending list
  until a clean pass is timed.
