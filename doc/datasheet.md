# Paildo datasheet

Paildo is a digital low-dropout regulator hard macro on IHP SG13G2. It holds VOUT at VREF (0.70 V) within 20 mV for a near-threshold logic load of 40 to 400 uA, from a 0.76 to 1.0 V rail at 0 to 70 C. A clocked StrongARM comparator decides once a clock whether VOUT is above VREF, a bidirectional shift register turns one of 64 unit pMOS switches on or off at each falling clock edge, and a proportional cell follows the latched decision to damp the loop.

Every figure here comes from one sign-off run (`signoff run` of signoff/ldo.toml, signoff/ldo_array.toml and signoff/ldo_comparator.toml, commit dce0fa4, 2026-12-25 22:46 UTC), written out by `make datasheet`, except the comparator's schematic rows, which come from `make comparator-schematic`. In every bench the switch array and the comparator are their extracted layouts (capacitance only), and the decoupling bank is a schematic with junction areas; the controller is the RTL in d_cosim.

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
| mean output minus VREF at 200 uA, typical corner alone | >= -20 and <= 20 mV | 0.4738 |  |  | 19.53 | met | transistors, extracted array and comparator |
| mean output minus VREF at 200 uA | >= -20 and <= 20 mV | 0.4738 | 0.5772 | 0.3706 | 19.42 | met | transistors, extracted array and comparator |
| time from reset release at 40 uA until the output stays within VREF +-20 mV | <= 50 us | 4.96 | 5.708 | 7.301 | 42.7 | met | transistors, extracted array and comparator |
| mean output minus VREF at 40 and 400 uA, VREF 0.70 V, 10 MHz clock | >= -20 and <= 20 mV | 0.4238 | 0.6117 | 0.5479 | 19.39 | met | transistors, extracted array and comparator |
| comparator input offset under mismatch, untrimmed, at the 0.70 V common mode | <= 8 mV | 5.362 | 5.58 | 4.621 | 2.42 | met | extracted comparator, 30 mismatch samples |
| steady-state output ripple, peak to peak, at 200 uA | <= 6 mV | 1.238 | 0.5403 | 2.332 | 3.668 | met | transistors, extracted array and comparator |
| largest output deviation from its mean before the step, for an input step from 0.85 to 0.80 V with 1 ns edges at 200 uA | <= 25 mV | 1.038 | 1.61 | 1.698 | 23.3 | met | transistors, extracted array and comparator |
| undershoot below the mean before the step, for a load step from 100 to 300 uA with 1 ns edges | <= 60 mV | 9.244 | 17.85 | 5.612 | 42.15 | met | transistors, extracted array and comparator |
| clock cycles from the load edge until the output is back within VREF +-20 mV for good | <= 80 cycles | 0 | 0 | 0 | 80 | met | transistors, extracted array and comparator |
| input current not delivered to the load (ngspice) plus controller power from OpenSTA divided by 0.80 V, at 0.80 V and 40 uA | <= 20 uA | 17.61 |  |  | 2.386 | met | transistors, extracted array and comparator, and OpenSTA on the routed controller |
| real-number model's mean output minus the transistors' mean output at 200 uA, same corner, from the same bench as the ripple rows | >= -5 and <= 5 mV | -0.07559 | -0.03171 | -0.2965 | 4.704 | met | model against transistors, extracted array and comparator |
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
| tt | -0.07559 | 0.3982 | 0.4738 | 0.9949 | 1.238 | 9.345 |
| slow | -0.03171 | 0.5454 | 0.5772 | 0.4235 | 0.5403 | 15.01 |
| fast | -0.2965 | 0.07411 | 0.3706 | 3.017 | 2.332 | 3.371 |

## Comparator

Offset bench over the locked mismatch samples, on the extracted comparator (the sign-off run) and on its schematic (`make comparator-schematic`, the same samples): the offset is the input against INN at which the decision changes; the kick is INN's mean less its lowest value through the 10 kOhm reference source; the decision time is the slower of two decisions 10 uV either side of the sample's own trip point. The kick at nominal devices is the kick bench's, with INP held 2 mV either side of VREF. Sigma is the samples' standard deviation.

| corner | view | samples | offset mean (mV) | sigma (mV) | mean -+ 3 sigma (mV) | kick, nominal (mV) | kick, samples (mV) | decision, samples (ns) |
|---|---|---|---|---|---|---|---|---|
| tt | extracted | 30 | 0.45 | 1.64 | -4.47 / +5.36 | 0.33 | 0.30 to 0.39 | 14.5 to 16.6 |
| tt | schematic | 30 | 0.00 | 1.89 | -5.68 / +5.68 | 0.33 | 0.30 to 0.37 | 11.4 to 13.4 |
| slow | extracted | 30 | 0.77 | 1.60 | -4.05 / +5.58 | 0.41 | 0.34 to 0.52 | 27.9 to 35.6 |
| slow | schematic | 30 | 0.43 | 1.94 | -5.40 / +6.25 | 0.33 | 0.25 to 0.53 | 21.4 to 28.5 |
| fast | extracted | 30 | 0.03 | 1.53 | -4.55 / +4.62 | 0.66 | 0.59 to 0.74 | 7.2 to 7.6 |
| fast | schematic | 30 | -0.66 | 1.84 | -6.18 / +4.86 | 0.79 | 0.71 to 0.86 | 5.6 to 5.9 |

At nominal devices the extracted comparator decides in 33.53 ns at slow, 10 uV beyond its first edge's trip point (decision_time row of signoff/ldo_comparator.toml, at most 35 ns).

The path row's figure is the least of three slacks at 0.76 V, slow, 0 C (path bench): the worst flop-to-flop setup path 44.05 ns, the half-period path from the comparator's decision to the register 11.43 ns, and the tightest hold path between clock branches 2.52 ns.

## Current budget

| part | current at 0.80 V, 40 uA, tt | budget |
|---|---|---|
| analog (comparator, drivers, leakage; ngspice) | 7.347 uA | 3 uA |
| controller (OpenSTA power at the kit's 1.2 V typical Liberty, divided by 0.80 V, about 2.25 times the switching power at 0.80 V) | 10.27 uA | 10 uA |
| total | 17.61 uA | 20 uA (specification) |

## Layout

The switch array is 10016 um2 (92.96 x 107.75 um, `signoff run signoff/ldo_array.toml`). With every unit and the proportional cell on, VOUT held at 0.70 V and VIN at the corner's supply behind 0.5 ohm, it delivers 1038 uA at tt (100 mV of headroom), 564 uA at slow (60 mV of headroom), 3478 uA at fast (300 mV of headroom) on the extracted netlist.

![switch array](ldo_array.png)

The comparator is 23887 um2 (`signoff run signoff/ldo_comparator.toml`), most of it the four plates of the 20 pF VREF filter.

![comparator](ldo_comparator.png)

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
