Written by bench/crossings.py (make crossings).

# Crossing runs

Each block's shortest bench was run once at the crossings of the specification's ranges that
the three sign-off corners leave out. The passives-against-transistors corners are defined in
bench/crossings.toml, and the others move a sign-off corner's supply or temperature with --at. A row
verdict comes from signoff itself, and the plan's budgets (unit current, decision time) and the
limit cycle's goals (ripple, longest run of equal decisions) are compared here. A run that
failed or printed no figure is a miss with its reason.

| crossing | bench | command | figures | rows | result |
|---|---|---|---|---|---|
| ss, 0.76 V, 70 C, passives wcs | ripple (configured netlists) | `signoff sim bench/crossings.toml ripple --corner slow --at temp=70 -j 1` | ripple 0.3573 mV, mean error 0.696 mV, longest run 1 decisions | function_typical: met, 0.69598 mV (at least -20, at most 20); function: met, 0.69598 mV (at least -20, at most 20); ripple: met, 0.357331 mV (at most 6); model_agreement: met, -0.0638831 mV (at least -5, at most 5); ripple_goal: met, 0.357331 mV (at most 3); limit_cycle: met, 1 decisions (at most 2) | pass |
| ff, 0.76 V, 70 C, passives bcs | ripple (configured netlists) | `signoff sim bench/crossings.toml ripple --corner fast --at vdd=0.76 -j 1` | ripple 0.9338 mV, mean error 0.6524 mV, longest run 2 decisions | function_typical: met, 0.652452 mV (at least -20, at most 20); function: met, 0.652452 mV (at least -20, at most 20); ripple: met, 0.933818 mV (at most 6); model_agreement: met, -0.140101 mV (at least -5, at most 5); ripple_goal: met, 0.933818 mV (at most 3); limit_cycle: met, 2 decisions (at most 2) | pass |
| ff, 1.0 V, 0 C, passives bcs | ripple (configured netlists) | `signoff sim bench/crossings.toml ripple --corner fast --at temp=0 -j 1` | ripple 1.555 mV, mean error 1.351 mV, longest run 1 decisions | function_typical: met, 1.35149 mV (at least -20, at most 20); function: met, 1.35149 mV (at least -20, at most 20); ripple: met, 1.55517 mV (at most 6); model_agreement: met, -0.725404 mV (at least -5, at most 5); ripple_goal: met, 1.55517 mV (at most 3); limit_cycle: met, 1 decisions (at most 2) | pass |
| ss, 0.76 V, 0 C, passives bcs | ripple (configured netlists) | `signoff sim bench/crossings.toml ripple --corner slow_res_bcs -j 1` | ripple 0.8493 mV, mean error 0.8658 mV, longest run 3 decisions | function_typical: met, 0.865818 mV (at least -20, at most 20); function: met, 0.865818 mV (at least -20, at most 20); ripple: met, 0.849304 mV (at most 6); model_agreement: met, -0.0311346 mV (at least -5, at most 5); ripple_goal: met, 0.849304 mV (at most 3); limit_cycle: missed, 3 decisions (at most 2) | miss: row limit_cycle missed; longest_equal_run 3 over 2 |
| ff, 1.0 V, 70 C, passives wcs | ripple (configured netlists) | `signoff sim bench/crossings.toml ripple --corner fast_res_wcs -j 1` | ripple 2.183 mV, mean error 0.9863 mV, longest run 2 decisions | function_typical: met, 0.986288 mV (at least -20, at most 20); function: met, 0.986288 mV (at least -20, at most 20); ripple: met, 2.18325 mV (at most 6); model_agreement: met, -0.498092 mV (at least -5, at most 5); ripple_goal: met, 2.18325 mV (at most 3); limit_cycle: met, 2 decisions (at most 2) | pass |
| ss, 0.76 V, 70 C, passives wcs | offset (schematic of sg13g2_buf_2) | `signoff sim bench/crossings.toml offset --corner slow --at temp=70 --samples 5 -j 1` | offset -1.004 to 1.959 mV, decision 26.25 to 31.38 ns, kick 0.6066 to 0.7493 mV | offset: met on the schematic, 4.563472 mV (at most 8), 3sigma of 5 samples; 2 values from -3.2349 to 4.5635; offset_goal: met on the schematic, 4.563472 mV (at least -7, at most 7), 3sigma of 5 samples; 2 values from -3.2349 to 4.5635 | pass |
| ff, 0.76 V, 70 C, passives bcs | offset (schematic of sg13g2_buf_2) | `signoff sim bench/crossings.toml offset --corner fast --at vdd=0.76 --samples 5 -j 1` | offset -1.317 to 2.262 mV, decision 13.36 to 14.92 ns, kick 0.6311 to 0.6691 mV | offset: met on the schematic, 5.171794 mV (at most 8), 3sigma of 5 samples; 2 values from -4.0316 to 5.1718; offset_goal: met on the schematic, 5.171794 mV (at least -7, at most 7), 3sigma of 5 samples; 2 values from -4.0316 to 5.1718 | pass |
| ff, 1.0 V, 0 C, passives bcs | offset (schematic of sg13g2_buf_2) | `signoff sim bench/crossings.toml offset --corner fast --at temp=0 --samples 5 -j 1` | offset -0.2218 to 2.123 mV, decision 6.871 to 7.222 ns, kick 0.6848 to 0.74 mV | offset: met on the schematic, 3.838998 mV (at most 8), 3sigma of 5 samples; 2 values from -2.4098 to 3.839; offset_goal: met on the schematic, 3.838998 mV (at least -7, at most 7), 3sigma of 5 samples; 2 values from -2.4098 to 3.839 | pass |
| ss, 0.76 V, 0 C, passives bcs | offset (schematic of sg13g2_buf_2) | `signoff sim bench/crossings.toml offset --corner slow_res_bcs --samples 5 -j 1` | offset -0.5731 to 2.208 mV, decision 31.47 to 38.92 ns, kick 0.6818 to 0.9075 mV | offset: met on the schematic, 4.505792 mV (at most 8), 3sigma of 5 samples; 2 values from -2.7235 to 4.5058; offset_goal: met on the schematic, 4.505792 mV (at least -7, at most 7), 3sigma of 5 samples; 2 values from -2.7235 to 4.5058 | miss: decision_ns 38.92 over 35 |
| ff, 1.0 V, 70 C, passives wcs | offset (schematic of sg13g2_buf_2) | `signoff sim bench/crossings.toml offset --corner fast_res_wcs --samples 5 -j 1` | offset -0.3459 to 2.088 mV, decision 7.688 to 8.069 ns, kick 0.7161 to 0.7917 mV | offset: met on the schematic, 4.063909 mV (at most 8), 3sigma of 5 samples; 2 values from -2.6162 to 4.0639; offset_goal: met on the schematic, 4.063909 mV (at least -7, at most 7), 3sigma of 5 samples; 2 values from -2.6162 to 4.0639 | pass |
| ss, 0.76 V, 70 C, passives wcs | unit_iv (schematic of ldo_unit, ldo_pcell) | `signoff sim bench/crossings.toml unit_iv --corner slow --at temp=70 -j 1` | unit at 60 mV 8.516 uA, unit at 0.3 V 42.52 uA, cell ratio 2.521 units | - | pass |
| ff, 0.76 V, 70 C, passives bcs | unit_iv (schematic of ldo_unit, ldo_pcell) | `signoff sim bench/crossings.toml unit_iv --corner fast --at vdd=0.76 -j 1` | unit at 60 mV 10.48 uA, unit at 0.3 V 52.35 uA, cell ratio 2.5 units | - | pass |
| ff, 1.0 V, 0 C, passives bcs | unit_iv (schematic of ldo_unit, ldo_pcell) | `signoff sim bench/crossings.toml unit_iv --corner fast --at temp=0 -j 1` | unit at 60 mV 10.77 uA, unit at 0.3 V 53.83 uA, cell ratio 2.486 units | - | miss: unit_ua_300mv 53.83 over 50 |
| ss, 0.76 V, 0 C, passives bcs | unit_iv (schematic of ldo_unit, ldo_pcell) | `signoff sim bench/crossings.toml unit_iv --corner slow_res_bcs -j 1` | unit at 60 mV 10.35 uA, unit at 0.3 V 51.62 uA, cell ratio 2.503 units | - | pass |
| ff, 1.0 V, 70 C, passives wcs | unit_iv (schematic of ldo_unit, ldo_pcell) | `signoff sim bench/crossings.toml unit_iv --corner fast_res_wcs -j 1` | unit at 60 mV 8.788 uA, unit at 0.3 V 43.93 uA, cell ratio 2.508 units | - | pass |
| ss, 0.76 V, 70 C, passives wcs | array_iv (extracted netlists) | `signoff sim bench/crossings_array.toml array_iv --corner slow --at temp=70 -j 1` | full on 563.8 uA | full_on_current: met, 563.824 uA (at least 400) | pass |
| ff, 0.76 V, 70 C, passives bcs | array_iv (extracted netlists) | `signoff sim bench/crossings_array.toml array_iv --corner fast --at vdd=0.76 -j 1` | full on 692.8 uA | full_on_current: met, 692.802 uA (at least 400) | pass |
| ff, 1.0 V, 0 C, passives bcs | array_iv (extracted netlists) | `signoff sim bench/crossings_array.toml array_iv --corner fast --at temp=0 -j 1` | full on 3558 uA | full_on_current: met, 3557.98 uA (at least 400) | pass |
| ss, 0.76 V, 0 C, passives bcs | array_iv (extracted netlists) | `signoff sim bench/crossings_array.toml array_iv --corner slow_res_bcs -j 1` | full on 684.4 uA | full_on_current: met, 684.375 uA (at least 400) | pass |
| ff, 1.0 V, 70 C, passives wcs | array_iv (extracted netlists) | `signoff sim bench/crossings_array.toml array_iv --corner fast_res_wcs -j 1` | full on 2908 uA | full_on_current: met, 2907.89 uA (at least 400) | pass |
| ff, 0.76 V, 70 C, passives bcs | offset, 30 samples (schematic of sg13g2_buf_2) | `signoff sim bench/crossings.toml offset --corner fast --at vdd=0.76 --samples 30 -j 1` | offset -1.679 to 4.195 mV, decision 13.36 to 14.92 ns, kick 0.6121 to 0.6816 mV | offset: met on the schematic, 5.140458 mV (at most 8), 3sigma of 30 samples; 2 values from -3.2241 to 5.1405; offset_goal: met on the schematic, 5.140458 mV (at least -7, at most 7), 3sigma of 30 samples; 2 values from -3.2241 to 5.1405 | pass |

The bench column names the netlists as signoff reports them: where it lists the blocks
simulated from their schematics, every other block that the bench simulates is its extracted
layout (signoff/ldo.toml: the switch array, the comparator and the decoupling bank).
Offset figures are the range over 5 mismatch samples (30 in the follow-up), and its row
judges mean plus and minus 3 sigma over those samples, both values printed. Unit current at
0.3 V of headroom is judged only at 1.0 V, the one supply where the regulator sees that headroom.
