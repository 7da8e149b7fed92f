# Loop model records

The real-number model in model/ runs the controller RTL (rtl/ldo_controller.sv with
sim/sg13g2_lgcp_1.v) between a comparator, an array and an output network written in real
numbers. The comparator trips at VREF plus a fitted offset and decides after a delay that grows
with the log of the overdrive. The array carries one unit current and one proportional-cell current
against headroom as tables. The output network holds the on-chip bank, the straps, the 10 nF part
with its ESR and lead, and VIN behind 0.5 ohm, integrated by backward Euler in 0.1 ns steps.

The ripple bench (`ripple` in signoff/ldo.toml, paildo/ripple_bench.py) fits it at each corner
from its own block runs, beside the transistors' run, and runs it on the same load ramp. The block
runs are the extracted array swept over headroom with 16 units on and with the cell alone on
(bench/model_array.sp), and one nominal sample of the comparator on a 15 mV staircase, then on the
staircases of bench/offset.sp with a shorter fine search, and three decision runs
(bench/model_comparator.sp). The bank is not fitted and keeps its typical values (30.2 pF behind
8.25 ohm).

Every figure below is a model figure unless it says transistors. All come from ngspice 45 with the
kit's PSP models for the block runs, Icarus Verilog 13.0 for the model, and the extracted array,
comparator and bank. The transistors' runs are bench/ripple.sp and bench/load_step.sp on the same
extracted blocks, with the output buffer as the kit's cell netlist. The model runs the decks' load
ramp from reset release and starts its output 1.5 mV above VREF, as they do.

## Agreement at the three corners

The ripple bench fits and runs the model at tt, slow and fast in every sign-off run. These figures
come from the clean-clone sign-off pass on commit 69e8166 (`signoff run signoff/ldo.toml`), at
200 uA. The model's load step is taken from 100 to 300 uA by the ripple bench, and the
transistors' undershoot is the load-step bench's in the same pass.

| Corner | Model minus transistors, mean (mV) | Model mean (mV) | Transistor mean (mV) | Model ripple (mV pp) | Transistor ripple (mV pp) | Model undershoot (mV) | Transistor undershoot (mV) |
|---|---|---|---|---|---|---|---|
| tt | -0.27 | 0.604 | 0.875 | 0.35 | 0.55 | 9.89 | 8.39 |
| slow | -0.07 | 0.733 | 0.798 | 0.49 | 0.55 | 15.66 | 15.71 |
| fast | -0.34 | 0.466 | 0.809 | 2.33 | 1.39 | 4.32 | 3.83 |

The means agree at every corner, as they must for a bang-bang loop, whose mean is its comparator's
trip point. The ripple and the undershoot agree less well: at fast the model gives 2.33 mV of
ripple against the transistors' 1.39 mV, and at tt 0.35 against 0.55 mV. A single step's
undershoot also moves with the step's place in the limit cycle, so one step of each is no exact
comparison at any corner.

The fit at typical in the same pass (the ripple bench's model_fit_ figures) gave these values.

| Parameter | Value |
|---|---|
| Trip point against the 0.70 V source | +0.546 mV |
| Trip point against INN | +0.9605 mV |
| Decision delay at 1 mV of overdrive | 15.01 ns |
| Delay growth per factor e less overdrive | 0.882 ns |
| Unit current at 60 mV of headroom | 9.520 uA |
| Proportional cell at 60 mV, in units | 2.505 |

The loop regulates to the trip point seen from the 0.70 V source, through the 10 kOhm and the
20 pF on INN, so the model takes its offset against the source. The two differ by 0.41 mV.

## Long records

The records below are too long for CI. They were run at typical alone, from the model fitted at
that corner, and have not been run at slow or fast. They were run before the model took the decks'
load ramp, with the load present from the start, and have not been run again since.

### Load sweep

Run: `make model-load-sweep CORNER=tt`. Each load ran 30 us and was measured over 20 to 30 us,
as the ripple bench then was.

| Load (uA) | Mean error (mV) | Ripple (mV pp) |
|---|---|---|
| 40 | 1.144 | 0.673 |
| 100 | 1.176 | 0.197 |
| 200 | 1.144 | 0.893 |
| 300 | 1.212 | 0.671 |
| 400 | 1.116 | 0.684 |

The mean stays within 0.1 mV of the trip point at every load. The ripple depends on how the load
falls between unit steps rather than on the load itself. At 100 uA the loop settles into a short
cycle of small amplitude.

### Limit cycle spectrum

Run: `make model-spectrum CORNER=tt`. Each load ran 420 us, and the spectrum of VOUT was taken over
20 to 420 us with a Hann window (2.5 kHz bins). The three strongest lines are given with the
amplitude of the equivalent sine.

| Load (uA) | Line 1 (MHz, mV) | Line 2 (MHz, mV) | Line 3 (MHz, mV) |
|---|---|---|---|
| 40 | 1.5625, 0.167 | 1.8750, 0.081 | 0.7800, 0.072 |
| 200 | 0.9525, 0.129 | 1.1900, 0.119 | 1.4275, 0.094 |
| 400 | 1.8175, 0.161 | 0.9100, 0.128 | 1.3625, 0.080 |

At 200 uA the lines are spaced by 0.2375 MHz,
so the cycle repeats only every 4.2 us as the code walks over several units.

### Load steps

Run: `make model-load-steps CORNER=tt`. The step came at 20 us with a 1 ns edge, and each run
ended at 40 us as the load-step bench then did. Recovery counts clocks from the edge until VOUT is
within VREF +-20 mV for good, so 0 means that it never left the band.

| Step (uA) | Undershoot (mV) | Recovery (cycles) |
|---|---|---|
| 100 to 150 | 0.922 | 0 |
| 100 to 200 | 3.166 | 0 |
| 100 to 300 | 11.066 | 0 |
| 100 to 400 | 22.098 | 18 |
| 40 to 400 | 29.353 | 27 |

The undershoot grows faster than the step, because one unit a clock adds 15.8 uA each 100 ns while
the deficit discharges 10 nF. The limits (60 mV and 80 cycles) hold for every step here.

## Running

- Verilator 5 builds the same model with
  `verilator --binary --timing -Wno-fatal --top-module ldo_loop_run model/*.sv rtl/ldo_controller.sv sim/sg13g2_lgcp_1.v`.
  Its 30 us run at hand-typed parameters gave the same figures as Icarus to every printed digit,
  in 0.2 s against 3.7 s.
- The record targets fit through signoff with the whole-circuit run left out, so signoff reports
  the ripple bench's rows as unmeasured there. Each target then checks the bench's own last figure.
