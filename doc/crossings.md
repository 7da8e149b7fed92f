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
| ss, 0.76 V, 70 C, passives wcs | ripple (configured netlists) | `signoff sim bench/crossings.toml ripple --corner slow --at temp=70 -j 1` | ripple 0.6683 mV, mean error 0.592 mV, longest run 3 decisions | function_typical: met, 0.591991 mV (at least -20, at most 20); function: met, 0.591991 mV (at least -20, at most 20); ripple: met, 0.668288 mV (at most 6); model_agreement: met, -0.0592658 mV (at least -5, at most 5); ripple_goal: met, 0.668288 mV (at most 3); limit_cycle: missed, 3 decisions (at most 2) | miss: row limit_cycle missed; longest_equal_run 3 over 2 |
| ff, 0.76 V, 70 C, passives bcs | ripple (configured netlists) | `signoff sim bench/crossings.toml ripple --corner fast --at vdd=0.76 -j 1` | ripple 0.9439 mV, mean error 0.557 mV, longest run 2 decisions | function_typical: met, 0.556997 mV (at least -20, at most 20); function: met, 0.556997 mV (at least -20, at most 20); ripple: met, 0.943932 mV (at most 6); model_agreement: met, -0.173001 mV (at least -5, at most 5); ripple_goal: met, 0.943932 mV (at most 3); limit_cycle: met, 2 decisions (at most 2) | pass |
| ff, 1.0 V, 0 C, passives bcs | ripple (configured netlists) | `signoff sim bench/crossings.toml ripple --corner fast --at temp=0 -j 1` | ripple 1.488 mV, mean error 1.289 mV, longest run 1 decisions | function_typical: met, 1.28943 mV (at least -20, at most 20); function: met, 1.28943 mV (at least -20, at most 20); ripple: met, 1.48752 mV (at most 6); model_agreement: met, -0.746866 mV (at least -5, at most 5); ripple_goal: met, 1.48752 mV (at most 3); limit_cycle: met, 1 decisions (at most 2) | pass |
| ss, 0.76 V, 0 C, passives bcs | ripple (configured netlists) | `signoff sim bench/crossings.toml ripple --corner slow_res_bcs -j 1` | ripple 0.6649 mV, mean error 0.769 mV, longest run 3 decisions | function_typical: met, 0.768963 mV (at least -20, at most 20); function: met, 0.768963 mV (at least -20, at most 20); ripple: met, 0.664879 mV (at most 6); model_agreement: met, -0.133412 mV (at least -5, at most 5); ripple_goal: met, 0.664879 mV (at most 3); limit_cycle: missed, 3 decisions (at most 2) | miss: row limit_cycle missed; longest_equal_run 3 over 2 |
| ff, 1.0 V, 70 C, passives wcs | ripple (configured netlists) | `signoff sim bench/crossings.toml ripple --corner fast_res_wcs -j 1` | ripple 2.27 mV, mean error 0.8653 mV, longest run 2 decisions | function_typical: met, 0.865312 mV (at least -20, at most 20); function: met, 0.865312 mV (at least -20, at most 20); ripple: met, 2.2702 mV (at most 6); model_agreement: met, -0.275191 mV (at least -5, at most 5); ripple_goal: met, 2.2702 mV (at most 3); limit_cycle: met, 2 decisions (at most 2) | pass |
| ss, 0.76 V, 70 C, passives wcs | offset (schematic of sg13g2_buf_2) | `signoff sim bench/crossings.toml offset --corner slow --at temp=70 --samples 5 -j 1` | offset -1.018 to 3.701 mV, decision 24.37 to 28.58 ns, kick 0.587 to 0.7085 mV | offset: met on the schematic, 6.804843 mV (at most 8), 3sigma of 5 samples; 2 values from -3.7515 to 6.8048; offset_goal: met on the schematic, 6.804843 mV (at least -7, at most 7), 3sigma of 5 samples; 2 values from -3.7515 to 6.8048 | pass |
| ff, 0.76 V, 70 C, passives bcs | offset (schematic of sg13g2_buf_2) | `signoff sim bench/crossings.toml offset --corner fast --at vdd=0.76 --samples 5 -j 1` | offset -1.265 to 4.318 mV, decision 12.62 to 14.06 ns, kick 0.621 to 0.653 mV | offset: met on the schematic, 7.79394 mV (at most 8), 3sigma of 5 samples; 2 values from -4.7749 to 7.7939; offset_goal: missed on the schematic, 7.79394 mV (at least -7, at most 7), 3sigma of 5 samples; 2 values from -4.7749 to 7.7939, 1 outside | miss: row offset_goal missed on the schematic |
| ff, 1.0 V, 0 C, passives bcs | offset (schematic of sg13g2_buf_2) | `signoff sim bench/crossings.toml offset --corner fast --at temp=0 --samples 5 -j 1` | offset -0.1792 to 3.757 mV, decision 6.608 to 6.92 ns, kick 0.6795 to 0.6962 mV | offset: met on the schematic, 6.136072 mV (at most 8), 3sigma of 5 samples; 2 values from -3.1847 to 6.1361; offset_goal: met on the schematic, 6.136072 mV (at least -7, at most 7), 3sigma of 5 samples; 2 values from -3.1847 to 6.1361 | pass |
| ss, 0.76 V, 0 C, passives bcs | offset (schematic of sg13g2_buf_2) | `signoff sim bench/crossings.toml offset --corner slow_res_bcs --samples 5 -j 1` | offset -0.7537 to 3.745 mV, decision 28.62 to 34.89 ns, kick 0.6466 to 0.8325 mV | offset: met on the schematic, 6.694168 mV (at most 8), 3sigma of 5 samples; 2 values from -3.3081 to 6.6942; offset_goal: met on the schematic, 6.694168 mV (at least -7, at most 7), 3sigma of 5 samples; 2 values from -3.3081 to 6.6942 | pass |
| ff, 1.0 V, 70 C, passives wcs | offset (schematic of sg13g2_buf_2) | `signoff sim bench/crossings.toml offset --corner fast_res_wcs --samples 5 -j 1` | offset -0.1182 to 4.121 mV, decision 7.372 to 7.718 ns, kick 0.6996 to 0.7636 mV | offset: met on the schematic, 6.70563 mV (at most 8), 3sigma of 5 samples; 2 values from -3.7477 to 6.7056; offset_goal: met on the schematic, 6.70563 mV (at least -7, at most 7), 3sigma of 5 samples; 2 values from -3.7477 to 6.7056 | pass |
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
| ff, 0.76 V, 70 C, passives bcs | offset, 30 samples (schematic of sg13g2_buf_2) | `signoff sim bench/crossings.toml offset --corner fast --at vdd=0.76 --samples 30 -j 1` | offset -1.769 to 4.814 mV, decision 12.39 to 14.36 ns, kick 0.6153 to 0.7217 mV | offset: met on the schematic, 7.402525 mV (at most 8), 3sigma of 30 samples; 2 values from -4.2286 to 7.4025; offset_goal: missed on the schematic, 7.402525 mV (at least -7, at most 7), 3sigma of 30 samples; 2 values from -4.2286 to 7.4025, 1 outside | miss: row offset_goal missed on the schematic |

The bench column names the netlists as signoff reports them: where it lists the blocks
simulated from their schematics, every other block that the bench simulates is its extracted
layout (signoff/ldo.toml: the switch array, the comparator and the decoupling bank).
Offset figures are the range over 5 mismatch samples (30 in the follow-up), and its row
judges mean plus and minus 3 sigma over those samples, both values printed. Unit current at
0.3 V of headroom is judged only at 1.0 V, the one supply where the regulator sees that headroom.
