# Paildo

Paildo is a digital low-dropout regulator hard macro on IHP SG13G2. It holds 0.70 V within 20 mV
for a near-threshold logic domain, from a 0.76 to 1.0 V rail, at 40 to 400 uA and 0 to 70 C. A
clocked StrongARM comparator decides once a clock whether VOUT is above VREF. A bidirectional
shift register integrates that decision into a thermometer code for 64 unit pMOS switches, one
unit a clock edge, as in the up-down control of the digital LDO by Okuma et al. (0.5-V Input
Digital Low-Dropout Regulator (LDO) with 98.7% Current Efficiency in 65 nm CMOS, Section 2.2). A
proportional cell follows the latched decision directly and damps the loop.

```
 VIN ───────────┬──────────────────┬──────────────────────────────┐
                │                  │                              │
         ┌──────┴───────┐   ┌──────┴─────────────┐   ┌────────────┴──────────┐
 VREF ──►│ldo_comparator│   │ ldo_controller     │en │ ldo_array             │
         │ VREF filter  │   │ 64-bit shift reg.  ├──►│ 64 thermometer units  ├──┬──► VOUT
 VOUT ──►│ StrongARM    ├──►│ shifts on CLK fall │pen│ (driver, pMOS, rppd)  │  │
 CLK ──┬►│ SR latch     │   │                    ├──►│ 1 proportional cell   │  │
       │ └──────────────┘   └────────────────────┘   └───────────────────────┘  │
       └──────────────────►(clock)                           ldo_decap ───────┤ cap_cmim + rppd
 RST_N ────────────────────►(reset)                                            │
 VSS ──────────────────────────────────────────────────────────────────────────┘
```

## Results

Every figure below comes from one clean-clone pass of .ci/run on commit 69e8166
(`signoff run signoff/ldo.toml`, ngspice 45, the controller co-simulated through d_cosim), which
ended SIGNOFF PASS for the regulator, for the drawn array, the drawn comparator and the drawn
decoupling bank, and for the controller's hold rows. Every whole-circuit run starts from its
operating point with the output network's nodes held at their levels, and its measurement fails
if VOUT moves more than 1 mV in the first 10 ns. In every bench the switch array, the comparator
and the decoupling bank are their extracted layouts (Magic's extraction with parasitic
capacitance). In the array and the comparator the fingers of each transistor are merged into one
device by layout/merge_fingers.py, which gives each merged device back the fringe capacitance that
the kit's model takes from a device of several fingers, so that the copy draws the supply current
of Magic's per-finger netlist. The output buffer stays the kit's cell netlist; signoff therefore
marks most rows "met on the schematic".
The offset row uses the extracted comparator alone and gives mean minus and plus 3 sigma over the
30 locked mismatch samples at each corner; the project's own rows hold the same samples to +-7 mV
(offset_goal), the kick at nominal devices to the plan's 1 mV (kick bench), and the ripple
bench's runs to 3 mV (ripple_goal) and to at most 2 equal decisions in a row (limit_cycle). The
model row compares the real-number model, fitted at each corner inside the ripple bench, with
the transistors' run of the same bench. doc/datasheet.md holds every row with its margin and
plots, written by `make datasheet` from the same pass, with the comparator's schematic beside
its layout.

| row | bench | limit | tt (0.80 V, 27 C) | slow (0.76 V, 0 C) | fast (1.0 V, 70 C) |
|---|---|---|---|---|---|
| mean output error at 200 uA | ripple | within 20 mV | 0.88 mV | 0.80 mV | 0.81 mV |
| mean output error at 40 / 400 uA | regulation | within 20 mV | 0.69 / 0.76 mV | 0.85 / 0.78 mV | 1.43 / 0.85 mV |
| comparator offset, mean -+ 3 sigma | offset | 8 mV (project goal 7 mV) | -2.65 / +4.58 mV | -2.41 / +4.70 mV | -2.77 / +4.58 mV |
| comparator kick on INN, nominal devices (project row) | kick | 1 mV | 0.60 mV | 0.67 mV | 0.81 mV |
| ripple at 200 uA | ripple | 6 mV (project goal 3 mV) | 0.55 mV | 0.55 mV | 1.39 mV |
| longest run of equal decisions at 200 uA (project row) | ripple | 2 | 1 | 2 | 1 |
| supply step 0.85 to 0.80 V | supply_step | 25 mV | 0.77 mV | 0.70 mV | 1.83 mV |
| load step undershoot | load_step | 60 mV | 8.39 mV | 15.71 mV | 3.83 mV |
| load step recovery | load_step | 80 cycles | 0 | 0 | 0 |
| quiescent current at 40 uA (analog + controller) | quiescent | 20 uA | 19.48 uA (7.76 + 11.73) | | |
| model minus transistors, mean at 200 uA | ripple | within 5 mV | -0.27 mV | -0.07 mV | -0.34 mV |
| controller bench failures / unknown bits after reset | controller | 0 | 0 / 0 | | |
| flow setup / hold slack (slow and fast Liberty, 5% derate), violations | flow | 0 | 9.65 / 0.117 ns, 0 | | |
| path slack at 0.76 V, 0 C (kit cell netlists): least of flop-to-flop setup, half period, hold | path | 0 | | 2.52 ns (44.05, 8.21, 2.52 ns) | |
| start-up settling (stretch) | startup | 50 us | 4.89 us | 5.64 us | 5.60 us |

The load step never takes the output out of the 20 mV band, so its recovery count is zero. The
supply step at slow is taken at 0.85 V as the row requires, not at the corner's 0.76 V. The
controller's share of the quiescent row is OpenSTA's power at the kit's 1.2 V typical Liberty
divided by 0.80 V, about 2.25 times its switching power at 0.80 V. The quiescent figure is read on
the merged array and comparator with their fingers' fringe, which a recorded run of the quiescent
bench shows within 0.01 uA of Magic's per-finger netlist (20.10 against 20.11 uA on the comparator
as it was before its wiring was cut); the project's row quiescent_extracted reads it beside the
locked row. The row is met with 0.52 uA to spare after the comparator's clock and cancel wiring were
cut from 67.8 and 42.0 fF to 21.9 and 28.7 fF and its clock buffer's last stage halved (design
notes, Comparator power). The path row's figure is the least of three slacks: the flop-to-flop setup
path has 44.05 ns, the half-period path from the comparator's decision to the register 8.21 ns (9.55
ns in the previous pass, whose merged comparator lacked its fingers' fringe and decided about 2 ns
too soon at slow), and the tightest hold path 2.52 ns, so the row's 2.52 ns is a hold margin. The
same pass ran the project's own hold rows (signoff/ldo_paths.toml, 10 mismatch samples), which ended
SIGNOFF PASS. Open items are listed in signoff/pending.

The extracted comparator decided 10 uV beyond its own trip point in 15.8 to 18.0 ns at typical, 31.6
to 39.1 ns at slow and 7.7 to 8.0 ns at fast over the mismatch samples (offset bench, merged netlist
with the fringe), and in 33.77 ns at slow with nominal devices on Magic's netlist (the plan allows
35 ns; signoff/ldo_comparator.toml). The slowest sample at slow is over the plan's 35 ns
(signoff/pending, comparator_decision_samples). Its offset's mean and sigma were +0.97 and 1.21,
+1.15 and 1.19, and +0.90 and 1.23 mV, and its kick 0.57 to 0.66, 0.59 to 0.80 and 0.81 to 0.91 mV
over the samples. The redrawn layout reordered the devices, and with them the locked draws: at fast
another seed gives -3.39 / +6.31 mV (design notes, Comparator power). Its schematic, run over the
same samples (`make comparator-schematic`), gives -5.43 / +5.94, -5.15 / +6.49 and -5.78 / +5.26 mV
at the three corners (build/sim/comparator_schematic, on the circuits of 69e8166). From their own
runs, outside the sign-off run, the comparator's input-referred noise is estimated at 139 to 161 uV
rms over the three corners from a .noise run (comparator_noise bench, schematic, before the
comparator was drawn; an estimate, since ngspice has no periodic noise analysis), and one unit
carries 9.5 uA at 60 mV of headroom at typical and 8.6 uA at slow, and 53.2 uA at 0.3 V at fast,
over the 50 uA budget (unit_iv bench, schematic, and the design notes).

The crossings of the specification's ranges outside the three corners (ss at 0.76 V and 70 C, ff at
0.76 V and 70 C, ff at 1.0 V and 0 C, and passives against transistors) are recorded in
doc/crossings.md, run with every block drawn (`make crossings` on the circuits of 53d43c3, whose
comparator differs from 69e8166's in the clock riser's metal and in the VREF filter's TopMetal2
bars; the crossings were not rerun on 69e8166). The ripple at 200 uA is at most
2.18 mV there, and the comparator's offset at ff, 0.76 V, 70 C is -3.22 / +5.14 mV over 30 samples.
One slow crossing (ss, 0.76 V, 0 C, passives bcs) holds runs of three equal decisions and decides in
up to 38.92 ns over 5 samples; both stay in signoff/pending (limit_cycle_crossings,
comparator_decision_samples), and the unit current at fast with them.

## Layout

![switch array](doc/ldo_array.png)

The switch array (64 units in an 8 by 8 grid and the proportional cell, with Metal3 straps for VIN,
VSS and VOUT across every row) is drawn by layout/array.py with klayout.db from the kit's PCells:
95.20 x 107.75 um, 10,258 um2, with the proportional cell at 2.5 units (12 switch fingers, a 4.5 um
rppd and its own weak driver). `signoff run signoff/ldo_array.toml` finds zero DRC errors and an
LVS match, and on the extracted netlist the array delivers 1049.53 uA at typical, 569.90 uA at
slow and 3515.62 uA at fast into VOUT held at 0.70 V with every unit on (100, 60 and 300 mV of
headroom), against at least 400 uA (same CI pass). layout/rules.py measures LU.b (every N+ area within
1.35 um of one of 65 substrate ties), the wide-line spacing (no violation) and the gate antenna
ratio of Ant.b and Ant.e (12.73 on every EN net against 200, since each EN track reaches its
driver over a Metal4 bridge) on the same GDS. It also measures that every cut, from Cont to TopVia2
and Vmim, lies wholly inside each layer that it joins: the kit deck as signoff runs it measures a
via's enclosure only along the via's edges that lie inside the metal, so it does not flag a via
that reaches out of its metal, and it has no rule on the upper metal's enclosure of Via1 to Via4.
No cut of the three layouts lies outside its layers (`make rules`).

![comparator](doc/ldo_comparator.png)

The comparator is drawn by layout/comparator.py in the same way: 196.09 x 120.20 um, 23,570 um2,
most of it the four plates of the 20 pF VREF filter on the left. The input pair and both latch pairs
have four fingers a side in the order ABBABAAB, common-centroid and the mirror image of each other,
with the canceller's two fingers at the left end of the input row and two shorted dummies at its
right end, so that the two drains carry the same wiring within 0.1 fF. The clock leaves the logic
rows up the middle of the core on Metal5, so that none of its tracks reaches a channel. `signoff run
signoff/ldo_comparator.toml` finds zero DRC errors and an LVS match, refuses a layout with one input
finger on the wrong drain, and times the decision 10 uV beyond the trip point at the slow corner on
Magic's extraction: 33.77 ns against the plan's 35 ns (same CI pass). The decision feedback's gate
sits in the middle of the logic rows and its 3 um plate beside the VREF filter. Its gate antenna
ratio is at most 80.57 of 200 (CLK), and every N+ area lies within 18.25 um of one of 6 substrate
ties. The VREF filter's TopMetal2 bars cover each plate's TopVia2 with 0.5 um on every side
(TV2.d). Every bench simulates its extraction with the fingers of each device merged and their fringe
kept (67 transistors as 46 devices).

![decoupling bank](doc/ldo_decap.png)

The decoupling bank is drawn by layout/decap.py: four MIM plates of 71 x 71 um in two columns, with
each plate's rppd (w=10u, l=1u) and a VSS spine on Metal1 to Metal3 in the channel between them,
and TopMetal2 bars that join the top plates to the VOUT pin. It is 161.80 x 147.00 um, 23,785 um2,
of which 20,164 um2 is MIM. `signoff run signoff/ldo_decap.toml` finds zero DRC errors and an LVS
match and refuses a layout with one resistor's head off its plate's strap. On Magic's extraction
the decap_ac bench reads the capacitance at 1 MHz and the series resistance at 650 MHz, where the
off-chip part's lead rings:

| corner | capacitance | series resistance |
|---|---|---|
| tt | 30.36 pF | 8.23 ohm |
| slow | 33.38 pF | 8.90 ohm |
| fast | 27.34 pF (at least 27) | 7.56 ohm |

The series resistance must lie within 5 to 12 ohm at every corner. These limits are the project's
own (signoff/ldo_decap.limits.toml). The capacitance at tt and slow comes from runs of the decap_ac
bench on the branch that drew the bank; the CI pass's row reads it at fast alone (27.34 pF) and
the resistance at all three corners (7.56 to 8.90 ohm, same pass). The bank has no N+ area and no
gate, which layout/rules.py states, so no antenna ratio applies to it. Every whole-circuit bench
simulates its extraction (four plates, four resistors and their wiring). The analog blocks take
57,612 um2 in all (array 10,258, comparator 23,570, bank 23,785), before the controller and the
top-level wiring are placed.

## Ports

| port | direction | level | description |
|---|---|---|---|
| VIN | supply | 0.76 to 1.0 V | input rail; also supplies the comparator, drivers and controller |
| VSS | ground | 0 V | one ground, tied to the substrate |
| VOUT | output | 0.70 V | regulated output; the off-chip 10 nF and the load connect here |
| VREF | input | 0.70 V | reference, filtered on chip by 20 pF |
| CLK | input | VIN | 10 MHz, 50% duty |
| RST_N | input | VIN | static asynchronous reset, active low; every unit is off while it is low |

## Operation

- On the rising clock edge the comparator decides, and its SR latch holds `above` (VOUT above
  VREF) until the next rising edge. The proportional cell is on while `above` is low.
- On the falling edge the register moves once: one more unit on while `above` is low, one off
  while it is high. It saturates at both ends. A bit fills when the bit below it is on and is kept
  on a drain only while both its neighbours are on, so a split code heals from both edges instead
  of persisting.
- RST_N clears the register at once. Its release is synchronised by two flops on the falling edge.
  The first decision of VOUT above VREF after release is registered on the next rising edge, and
  the register clears once on the falling edge after it and then runs up-down control. The clear
  shortens the start-up overshoot at the fast corner, but VOUT still overshoots the 20 mV band
  there after the first crossing before it settles.
- The register is clock-gated in 16 groups of four units under four second-level gates, the kit's
  sg13g2_lgcp_1 instantiated by name. A group is clocked wherever two adjacent bits that touch it
  differ, so the boundary and both ends of any split code are always clocked.

## Files

| path | contents |
|---|---|
| design/ | hand-written SPICE subcircuits, one block a file; design/array.spice is generated by design/array.py |
| layout/ | the klayout.db scripts that draw the switch array, the comparator and the decoupling bank with their shared drawing helpers, their PNG plot, the finger merge of their extracted netlists, and the project's own rule measures (LU.b, wide-line spacing, gate antenna ratio, cuts inside their layers) |
| rtl/ldo_controller.sv | the controller in synthesisable SystemVerilog |
| sim/ | the simulation-only d_cosim wrapper, the script that builds it with Verilator, and the behavioural model of the kit's clock gate |
| model/ | the real-number SystemVerilog model of the loop, around the controller RTL, and the loop's half-clock difference equation for the limit cycle (model/limit_cycle.py) |
| flow/ | the controller's run through the kit's OpenROAD flow (flow/run.sh) and its constraints |
| bench/ | ngspice testbenches; bench/board.spice models the board around the macro and its load ramp, bench/regulator.spice places the macro on it and bench/regulated_start.spice gives the nodes that its operating point holds at their regulated levels; bench/crossings.py runs the crossings; the controller's loop, reset and power testbenches in SystemVerilog |
| paildo/ | waveform measurements (numpy, scipy) that print the benches' figures, the ripple bench with the model's fit, the path bench, the flow report, the power replay, the datasheet writer and the plot that `make sim` draws |
| tests/ | pytest tests of the measurements, the co-simulation interface, the rule measures and the finger merge; tests/faults holds the planted faults |
| signoff/ | the sign-off configurations of the regulator (ldo.toml), the drawn array (ldo_array.toml), the drawn comparator (ldo_comparator.toml, with its own limits file), the drawn decoupling bank (ldo_decap.toml, with its own limits file) and the controller's hold paths under mismatch (ldo_paths.toml), the locked limits and the pending list |
| doc/ | the datasheet and its plots, design review findings, design notes, the crossing runs, the model records and the layout plots |

## Set-up and use

Two commands do all the set-up on a fresh machine of the project's kind (the chip image, which
carries ngspice, Verilator, KLayout, Magic, the IHP kit and signoff):

```
make sim     # installs the Python packages, builds the controller library, draws and extracts the array, the comparator and the bank, runs the ripple bench at typical and plots VOUT
make test    # pytest, the rule measures on the three drawn blocks, then signoff run on every configuration in signoff/
```

The Python packages come from requirements.txt; make installs them once, and .ci/run installs
them with the Debian packages it needs. `make sim` and `make mc` take these arguments:

| argument | accepted | default |
|---|---|---|
| BENCH | ripple regulation quiescent supply_step load_step startup offset kick unit_iv comparator_noise path controller flow | ripple |
| CORNER | tt slow fast | tt |
| TEMP | degrees Celsius, a plain number from -40 to 125 (the kit's model range) | the corner's |
| VIN | volts, a plain number from 0.70 (VREF) to 1.32 (the top of the kit's lv corners) | the corner's |
| ILOAD | amperes with an optional m, u, n or p, from 1u to 1m; only for ripple, regulation, quiescent and startup | the bench's |
| SAMPLES | mismatch samples for `make mc` (offset bench) | 30 |

An argument out of its range stops make at once, with the range in the message.

One run of a whole-circuit bench takes 4 to 15 minutes of one core, measured in that CI pass
with up to eight runs at once on 8 cores (the span of each run folder), on a day when the machine
ran about 1.9 times slower than on the day of 76c9716's pass (design notes, Run sizing):

| bench | simulated | tt | slow | fast |
|---|---|---|---|---|
| ripple | 11.8 us, with the model's block fits and runs beside it | 9.3 min | 9.9 min | 9.4 min |
| regulation 40 / 400 uA | 7 / 12.2 us | 5.1 / 9.1 min | 6.5 / 8.7 min | 4.3 / 8.9 min |
| quiescent | 10 us | 7.8 min | | |
| supply_step | 12 us | 9.7 min | 10.3 min | 9.2 min |
| load_step | 18.5 us | 12.6 min | 14.1 min | 14.9 min |
| startup | 15 us | 9.3 min | 9.9 min | 8.5 min |

The offset bench takes about 22 s a mismatch sample, the path bench 7 minutes on 2 cores, the flow
2.2 minutes on 2 cores, and the controller bench about a minute, in the same pass. `make sim` plots VOUT - VREF in mV
over the window that the bench measures (the steady window, the span around a step, or from reset
release for the start-up), with the load or the rail below it, to build/sim/BENCH_CORNER/vout.png
and prints its path.

Other targets:

| target | does |
|---|---|
| make layout | draws the switch array, the comparator and the decoupling bank into build/gds/ (layout/array.py, layout/comparator.py, layout/decap.py) |
| make extract | extracts all three with Magic (`signoff extract`) and writes the copies of the array and the comparator with merged fingers, which keep their fringe capacitance, that the benches simulate |
| make layout-png | draws doc/ldo_array.png, doc/ldo_comparator.png and doc/ldo_decap.png from the GDS files |
| make rules | measures LU.b, the wide-line spacing, the gate antenna ratio and that every cut lies inside the layers it joins, on the three GDS files (layout/rules.py) |
| make comparator-schematic | runs the offset bench's 30 samples and the kick bench on the comparator's schematic at the three corners, into build/sim/comparator_schematic (about 20 CPU minutes, outside CI) |
| make crossings | runs the crossings once, outside CI, and writes doc/crossings.md |
| make flow | runs the controller through the kit's OpenROAD flow into build/flow (flow/run.sh) |
| make limit-cycle | prints the longest run of equal decisions and the peak to peak that the loop's half-clock difference equation gives over the load's place between two unit steps, for several cell weights with and without the decision feedback (a second, outside CI) |
| make model-compare [CORNER=tt] | runs the ripple bench at one corner and prints the model's and the transistors' figures side by side |
| make model-load-sweep, model-spectrum, model-load-steps [CORNER=tt] | the records too long for CI, on the model fitted at that corner (doc/model_records.md) |
| make datasheet [RUN=build/signoff/ldo] | writes doc/datasheet.md and doc/plots/ from the folders of a finished sign-off run and of make comparator-schematic |

## Sign-off

The project needs `signoff`, the sign-off tool of this machine image, and does not ship it.
`signoff run signoff/ldo.toml` simulates every row of the specification at the typical, slow and
fast corners and compares the limits with the locked copy; `signoff run signoff/ldo_array.toml`
checks the drawn array alone (DRC, LVS, extraction and its full-on current), and `signoff run
signoff/ldo_comparator.toml` the drawn comparator alone (DRC, LVS, extraction and its decision time
at slow, with its own limits file, since the specification names no row on it). `signoff run
signoff/ldo_decap.toml` checks the drawn decoupling bank in the same way, with its capacitance and
series resistance held to the project's own limits. Its last line is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is
listed in signoff/pending with its reason, which CI prints. `signoff run signoff/ldo_paths.toml`
holds the controller's own hold rows under mismatch. Beside the specification's rows,
signoff/ldo.toml holds the project's own: the kick row (kick bench, at most 1 mV at nominal
devices), offset_goal (the offset row's 30 samples held to +-7 mV, one set of runs for both
rows), and ripple_goal (3 mV) and limit_cycle (at most 2 equal decisions in a row), both read
from the ripple bench's runs. Its planted faults are the VREF filter plates wired to INP, which
the kick row catches (21.41 to 48.18 mV), the StrongARM's second hold capacitor on the wrong
drain, which moves the mean output error to 37.6 mV and the model's fitted offset to 36.55 mV
(function_typical), both planted in the
schematic and in the layout so that the extracted netlist carries them, and a gating slip in the
controller (controller bench). signoff/ldo_comparator.toml plants an input finger wired to the
wrong drain, which LVS refuses, and signoff/ldo_decap.toml a bank resistor whose head misses its
plate's strap, which LVS refuses too. The last clean-clone CI pass (commit 69e8166) ended SIGNOFF
PASS for all five and took 67 min 28 s of wall time and 373 CPU minutes on 8 cores. A clean-clone
pass of 59c9874, whose extracted netlists differ from it in one capacitor (INN to VSS, by 0.11 fF),
run right after it on the same machine, ended SIGNOFF PASS for all five in 59 min 5 s and 328 CPU
minutes. A later clean-clone pass on 2d496c2, whose circuits are 69e8166's, gave the same figures
and SIGNOFF PASS for all five in 44 min 26 s and 238 CPU minutes. 7d4f363's netlists took 160 to
169 CPU minutes on earlier days, so the machine ran 1.5 to 2 times slower. A pass is over the
project's aim of 150 CPU minutes on 8 cores (signoff/pending, ci_time; design notes, Run
sizing).
