# Paildo datasheet

Paildo is a digital low-dropout regulator hard macro on IHP SG13G2. It holds VOUT at VREF (0.70 V) within 20 mV for a near-threshold logic load of 40 to 400 uA, from a 0.76 to 1.0 V rail at 0 to 70 C. A clocked StrongARM comparator decides once a clock whether VOUT is above VREF, a bidirectional shift register turns one of 64 unit pMOS switches on or off at each falling clock edge, and a proportional cell follows the latched decision to damp the loop.

Every figure here comes from one sign-off run (`signoff run` of signoff/ldo.toml, signoff/ldo_array.toml, signoff/ldo_comparator.toml and signoff/ldo_decap.toml, commit 69e8166, 2026-12-27 06:35 UTC), written out by `make datasheet`, except the comparator's schematic rows, which come from `make comparator-schematic`. In every bench the switch array, the comparator and the decoupling bank are their extracted layouts (capacitance only), with the fingers of each transistor of the array and the comparator merged into one device that keeps their fringe capacitance; the controller is the RTL in d_cosim.

## Ports

| port | direction | level | description |
|---|---|---|---|
| VIN | supply | 0.76 to 1.0 V | input rail; also supplies the comparator, drivers and controller |
| VSS | ground | 0 V | one ground, tied to the substrate |
| VOUT | output | 0.70 V | regulated output; the off-chip 10 nF and the load connect here |
| VREF | input | 0.70 V | reference, filtered on chip by 20 pF |
| CLK | input | VIN | 10 MHz, 50% duty |
| RST_N | input | VIN | static asynchronous reset, active low; every unit is off while it is low |

## Operating conditions

| corner | process | VIN | temperature | passives |
|---|---|---|---|---|
| tt | tt | 0.80 V | 27 C | typical |
| slow | ss | 0.76 V | 0 C | wcs |
| fast | ff | 1.00 V | 70 C | bcs |

VREF is 0.70 V behind 10 kOhm and the clock is 10 MHz. The output needs an off-chip 10 nF; the benches model it with 50 mOhm of ESR and 2 nH of part and lead inductance.

## Results

Each corner's entry is the value closest to the limit at that corner; the margin is the least distance to the limit over the corners.

| row | limit | tt | slow | fast | margin | status | from |
|---|---|---|---|---|---|---|---|
| mean output minus VREF at 200 uA, typical corner alone | >= -20 and <= 20 mV | 0.8751 |  |  | 19.12 | met | transistors, extracted array, comparator and bank |
| mean output minus VREF at 200 uA | >= -20 and <= 20 mV | 0.8751 | 0.7985 | 0.8089 | 19.12 | met | transistors, extracted array, comparator and bank |
| time from reset release at 40 uA until the output stays within VREF +-20 mV | <= 50 us | 4.89 | 5.637 | 5.601 | 44.36 | met | transistors, extracted array, comparator and bank |
| mean output minus VREF at 40 and 400 uA, VREF 0.70 V, 10 MHz clock | >= -20 and <= 20 mV | 0.7582 | 0.8457 | 1.429 | 18.57 | met | transistors, extracted array, comparator and bank |
| comparator input offset under mismatch, untrimmed, at the 0.70 V common mode | <= 8 mV | 4.584 | 4.702 | 4.579 | 3.298 | met | extracted comparator, 30 mismatch samples |
| steady-state output ripple, peak to peak, at 200 uA | <= 6 mV | 0.5481 | 0.5542 | 1.386 | 4.614 | met | transistors, extracted array, comparator and bank |
| largest output deviation from its mean before the step, for an input step from 0.85 to 0.80 V with 1 ns edges at 200 uA | <= 25 mV | 0.7677 | 0.6965 | 1.828 | 23.17 | met | transistors, extracted array, comparator and bank |
| undershoot below the mean before the step, for a load step from 100 to 300 uA with 1 ns edges | <= 60 mV | 8.388 | 15.71 | 3.83 | 44.29 | met | transistors, extracted array, comparator and bank |
| clock cycles from the load edge until the output is back within VREF +-20 mV for good | <= 80 cycles | 0 | 0 | 0 | 80 | met | transistors, extracted array, comparator and bank |
| input current not delivered to the load (ngspice) plus controller power from OpenSTA divided by 0.80 V, at 0.80 V and 40 uA | <= 20 uA | 19.48 |  |  | 0.5164 | met | transistors, extracted array, comparator and bank with merged fingers that keep their fringe (within 0.01 uA of Magic's per-finger netlist), and OpenSTA on the routed controller |
| real-number model's mean output minus the transistors' mean output at 200 uA, same corner, from the same bench as the ripple rows | >= -5 and <= 5 mV | -0.2714 | -0.06575 | -0.3434 | 4.657 | met | model against transistors, extracted array, comparator and bank |
| failed checks of the controller's self-checking bench around the model | <= 0 | 0 |  |  | 0 | met | RTL in the model's loop (Icarus) |
| unknown output bits after reset in Icarus | <= 0 | 0 |  |  | 0 | met | RTL and synthesised netlist (Icarus) |
| worst setup slack of the routed controller at the slow and fast kit corners with 5% derate | >= 0 ns | 9.649 |  |  | 9.649 | met | routed controller (OpenROAD) |
| worst hold slack of the routed controller at the slow and fast kit corners with 5% derate | >= 0 ns | 0.117 |  |  | 0.117 | met | routed controller (OpenROAD) |
| routing and DRC violations left by the controller's flow | <= 0 | 0 |  |  | 0 | met | routed controller (OpenROAD) |
| slack of the controller's worst flop-to-flop path at 10 MHz, simulated from the kit's cell netlists | >= 0 ns |  | 2.518 |  | 2.518 | met | kit cell netlists with routed wire loads (ngspice) |

## Model agreement

The real-number model is fitted at each corner from block simulations of that corner (unit and proportional-cell current on the extracted array, the extracted comparator's offset and decision delay) and run beside the transistors at 200 uA on the same load ramp (ripple bench). Means are VOUT minus VREF.

| corner | model minus transistors (mV) | model mean (mV) | transistor mean (mV) | model ripple (mV) | transistor ripple (mV) | model undershoot, 100 to 300 uA (mV) |
|---|---|---|---|---|---|---|
| tt | -0.2714 | 0.6037 | 0.8751 | 0.3467 | 0.5481 | 9.887 |
| slow | -0.06575 | 0.7327 | 0.7985 | 0.4881 | 0.5542 | 15.66 |
| fast | -0.3434 | 0.4655 | 0.8089 | 2.333 | 1.386 | 4.318 |

## Comparator

Offset bench over the locked mismatch samples, on the extracted comparator (the sign-off run) and on its schematic (`make comparator-schematic`, the same samples): the offset is the input against INN at which the decision changes; the kick is INN's mean less its lowest value through the 10 kOhm reference source; the decision time is the slower of two decisions 10 uV either side of the sample's own trip point. The kick at nominal devices is the kick bench's, with INP held 2 mV either side of VREF. Sigma is the samples' standard deviation.

| corner | view | samples | offset mean (mV) | sigma (mV) | mean -+ 3 sigma (mV) | kick, nominal (mV) | kick, samples (mV) | decision, samples (ns) |
|---|---|---|---|---|---|---|---|---|
| tt | extracted | 30 | 0.97 | 1.21 | -2.65 / +4.58 | 0.60 | 0.57 to 0.66 | 15.8 to 18.0 |
| tt | schematic | 30 | 0.26 | 1.89 | -5.43 / +5.94 | 0.50 | 0.48 to 0.56 | 11.4 to 13.3 |
| slow | extracted | 30 | 1.15 | 1.19 | -2.41 / +4.70 | 0.67 | 0.59 to 0.80 | 31.6 to 39.1 |
| slow | schematic | 30 | 0.67 | 1.94 | -5.15 / +6.49 | 0.65 | 0.52 to 0.84 | 21.4 to 28.5 |
| fast | extracted | 30 | 0.90 | 1.23 | -2.77 / +4.58 | 0.81 | 0.81 to 0.91 | 7.7 to 8.0 |
| fast | schematic | 30 | -0.26 | 1.84 | -5.78 / +5.26 | 0.74 | 0.83 to 0.98 | 5.6 to 5.9 |

At nominal devices the extracted comparator decides in 33.77 ns at slow, 10 uV beyond its first edge's trip point (decision_time row of signoff/ldo_comparator.toml, at most 35 ns).

The path row's figure is the least of three slacks at 0.76 V, slow, 0 C (path bench): the worst flop-to-flop setup path 44.05 ns, the half-period path from the comparator's decision to the register 8.21 ns, and the tightest hold path between clock branches 2.52 ns.

## Limit cycle

The ripple bench reads the limit cycle at 200 uA over 50 clocks from 1.5 us after the load ramp. The project holds its longest run of equal decisions to two at these corners (its limit_cycle row), so that a rule that acts on longer runs stays idle in steady state; the crossings, with their misses, are in doc/crossings.md.

| corner | ripple, peak to peak | longest run of equal decisions |
|---|---|---|
| tt | 0.55 mV | 1 |
| slow | 0.55 mV | 2 |
| fast | 1.39 mV | 1 |

## Current budget

| part | current at 0.80 V, 40 uA, tt | budget |
|---|---|---|
| analog (comparator, drivers, leakage; ngspice) | 7.758 uA | 3 uA |
| controller (OpenSTA power at the kit's 1.2 V typical Liberty, divided by 0.80 V, about 2.25 times the switching power at 0.80 V) | 11.73 uA | 10 uA |
| total | 19.48 uA | 20 uA (specification) |

## Layout

The switch array is 10258 um2 (`signoff run signoff/ldo_array.toml`). With every unit and the proportional cell on, VOUT held at 0.70 V and VIN at the corner's supply behind 0.5 ohm, it delivers 1050 uA at tt (100 mV of headroom), 570 uA at slow (60 mV of headroom), 3516 uA at fast (300 mV of headroom) on the extracted netlist.

![switch array](ldo_array.png)

The comparator is 23570 um2 (`signoff run signoff/ldo_comparator.toml`), most of it the four plates of the 20 pF VREF filter.

![comparator](ldo_comparator.png)

The decoupling bank is 23785 um2 (`signoff run signoff/ldo_decap.toml`): 27.34 pF at fast, the kit's lowest MIM setting (at least 27 pF), behind 8.23, 8.90, 7.56 ohm at tt, slow, fast (5 to 12 ohm).

![decoupling bank](ldo_decap.png)

The analog blocks take 57612 um2 in all, before the controller and the top-level wiring are placed.

## Plots

![load step 100 to 300 uA at 7.5 us](plots/load_step.png)

Load step 100 to 300 uA at 7.5 us (same run).

![start-up from reset release at 40 uA](plots/startup.png)

Start-up from reset release at 40 uA (same run).

![steady-state ripple at 200 uA, typical](plots/ripple.png)

Steady-state ripple at 200 uA, typical (same run).

![comparator offset of the mismatch samples](plots/offset.png)

Comparator offset of the mismatch samples (same run).

![unit and proportional-cell current against headroom, extracted array](plots/unit_iv.png)

Unit and proportional-cell current against headroom, extracted array (same run).
