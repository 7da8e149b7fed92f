Written by bench/crossings.py (make crossings).

# Crossing runs

Each block's shortest bench was run once at the crossings of the specification's ranges that
the three sign-off corners leave out. The passives-against-transistors corners are defined in
bench/crossings.toml, and the others move a sign-off corner's supply or temperature with --at. A row
verdict comes from signoff itself, and the plan's budgets (unit current, decision time) are
compared here. A run that failed or printed no figure is a miss with its reason.

| crossing | bench | command | figures | rows | result |
|---|---|---|---|---|---|
| ss, 0.76 V, 70 C, passives wcs | ripple (schematic of ldo_comparator, ldo_decap, sg13g2_buf_2) | `signoff sim bench/crossings.toml ripple --corner slow --at temp=70 -j 1` | ripple 0.6964 mV, mean error 1.073 mV | function_typical: met on the schematic, 1.07278 mV (at least -20, at most 20); function: met on the schematic, 1.07278 mV (at least -20, at most 20); ripple: met on the schematic, 0.696415 mV (at most 6) | pass |
| ff, 0.76 V, 70 C, passives bcs | ripple (schematic of ldo_comparator, ldo_decap, sg13g2_buf_2) | `signoff sim bench/crossings.toml ripple --corner fast --at vdd=0.76 -j 1` | ripple 1.03 mV, mean error 1.742 mV | function_typical: met on the schematic, 1.74177 mV (at least -20, at most 20); function: met on the schematic, 1.74177 mV (at least -20, at most 20); ripple: met on the schematic, 1.02968 mV (at most 6) | pass |
| ff, 1.0 V, 0 C, passives bcs | ripple (schematic of ldo_comparator, ldo_decap, sg13g2_buf_2) | `signoff sim bench/crossings.toml ripple --corner fast --at temp=0 -j 1` | ripple 4.073 mV, mean error 1.46 mV | function_typical: met on the schematic, 1.45953 mV (at least -20, at most 20); function: met on the schematic, 1.45953 mV (at least -20, at most 20); ripple: met on the schematic, 4.0728 mV (at most 6) | pass |
| ss, 0.76 V, 0 C, passives bcs | ripple (schematic of ldo_comparator, ldo_decap, sg13g2_buf_2) | `signoff sim bench/crossings.toml ripple --corner slow_res_bcs -j 1` | ripple 0.7646 mV, mean error 1.186 mV | function_typical: met on the schematic, 1.18561 mV (at least -20, at most 20); function: met on the schematic, 1.18561 mV (at least -20, at most 20); ripple: met on the schematic, 0.764618 mV (at most 6) | pass |
| ff, 1.0 V, 70 C, passives wcs | ripple (schematic of ldo_comparator, ldo_decap, sg13g2_buf_2) | `signoff sim bench/crossings.toml ripple --corner fast_res_wcs -j 1` | ripple 2.848 mV, mean error 1.206 mV | function_typical: met on the schematic, 1.20628 mV (at least -20, at most 20); function: met on the schematic, 1.20628 mV (at least -20, at most 20); ripple: met on the schematic, 2.84753 mV (at most 6) | pass |
| ss, 0.76 V, 70 C, passives wcs | offset (schematic of ldo_comparator, sg13g2_buf_2) | `signoff sim bench/crossings.toml offset --corner slow --at temp=70 --samples 5 -j 1` | offset -3.666 to 0.9471 mV, decision 14.5 to 18.5 ns, kick 2.026 to 2.093 mV | offset: met on the schematic, 4.168203 mV (at most 8), 3sigma of 5 samples; 2 values from -6.8872 to 4.1682 | pass |
| ff, 0.76 V, 70 C, passives bcs | offset (schematic of ldo_comparator, sg13g2_buf_2) | `signoff sim bench/crossings.toml offset --corner fast --at vdd=0.76 --samples 5 -j 1` | offset -4.881 to 1.327 mV, decision 7.1 to 8.8 ns, kick 3.068 to 3.1 mV | offset: not measured, offset_mv is -9.4283, at most 8 by its sign alone (a source's current, an earlier edge, an offset with no abs?); if it is right, give the [[bench]] as_printed = ["offset_mv"] | miss: row offset not measured |
| ff, 1.0 V, 0 C, passives bcs | offset (schematic of ldo_comparator, sg13g2_buf_2) | `signoff sim bench/crossings.toml offset --corner fast --at temp=0 --samples 5 -j 1` | offset -4.003 to -0.1023 mV, decision 3.37 to 4.427 ns, kick 2.973 to 2.985 mV | offset: met on the schematic, 3.046864 mV (at most 8), 3sigma of 5 samples; 2 values from -6.7686 to 3.0469 | pass |
| ss, 0.76 V, 0 C, passives bcs | offset (schematic of ldo_comparator, sg13g2_buf_2) | `signoff sim bench/crossings.toml offset --corner slow_res_bcs --samples 5 -j 1` | offset -3.404 to 0.8115 mV, decision 16.6 to 21.8 ns, kick 2.291 to 2.379 mV | offset: met on the schematic, 3.753573 mV (at most 8), 3sigma of 5 samples; 2 values from -6.3302 to 3.7536 | pass |
| ff, 1.0 V, 70 C, passives wcs | offset (schematic of ldo_comparator, sg13g2_buf_2) | `signoff sim bench/crossings.toml offset --corner fast_res_wcs --samples 5 -j 1` | offset -4.455 to 0.249 mV, decision 3.796 to 4.857 ns, kick 2.559 to 2.572 mV | offset: met on the schematic, 3.972591 mV (at most 8), 3sigma of 5 samples; 2 values from -7.6341 to 3.9726 | pass |
| ss, 0.76 V, 70 C, passives wcs | unit_iv (schematic of ldo_unit, ldo_pcell) | `signoff sim bench/crossings.toml unit_iv --corner slow --at temp=70 -j 1` | unit at 60 mV 8.516 uA, unit at 0.3 V 42.52 uA, cell ratio 1.794 units | - | pass |
| ff, 0.76 V, 70 C, passives bcs | unit_iv (schematic of ldo_unit, ldo_pcell) | `signoff sim bench/crossings.toml unit_iv --corner fast --at vdd=0.76 -j 1` | unit at 60 mV 10.48 uA, unit at 0.3 V 52.35 uA, cell ratio 1.786 units | - | pass |
| ff, 1.0 V, 0 C, passives bcs | unit_iv (schematic of ldo_unit, ldo_pcell) | `signoff sim bench/crossings.toml unit_iv --corner fast --at temp=0 -j 1` | unit at 60 mV 10.77 uA, unit at 0.3 V 53.83 uA, cell ratio 1.78 units | - | miss: unit_ua_300mv 53.83 over 50 |
| ss, 0.76 V, 0 C, passives bcs | unit_iv (schematic of ldo_unit, ldo_pcell) | `signoff sim bench/crossings.toml unit_iv --corner slow_res_bcs -j 1` | unit at 60 mV 10.35 uA, unit at 0.3 V 51.62 uA, cell ratio 1.787 units | - | pass |
| ff, 1.0 V, 70 C, passives wcs | unit_iv (schematic of ldo_unit, ldo_pcell) | `signoff sim bench/crossings.toml unit_iv --corner fast_res_wcs -j 1` | unit at 60 mV 8.788 uA, unit at 0.3 V 43.93 uA, cell ratio 1.788 units | - | pass |
| ss, 0.76 V, 70 C, passives wcs | array_iv (extracted netlists) | `signoff sim bench/crossings_array.toml array_iv --corner slow --at temp=70 -j 1` | full on 557.7 uA | full_on_current: met, 557.687 uA (at least 400) | pass |
| ff, 0.76 V, 70 C, passives bcs | array_iv (extracted netlists) | `signoff sim bench/crossings_array.toml array_iv --corner fast --at vdd=0.76 -j 1` | full on 685.4 uA | full_on_current: met, 685.398 uA (at least 400) | pass |
| ff, 1.0 V, 0 C, passives bcs | array_iv (extracted netlists) | `signoff sim bench/crossings_array.toml array_iv --corner fast --at temp=0 -j 1` | full on 3520 uA | full_on_current: met, 3520.4 uA (at least 400) | pass |
| ss, 0.76 V, 0 C, passives bcs | array_iv (extracted netlists) | `signoff sim bench/crossings_array.toml array_iv --corner slow_res_bcs -j 1` | full on 677 uA | full_on_current: met, 677.054 uA (at least 400) | pass |
| ff, 1.0 V, 70 C, passives wcs | array_iv (extracted netlists) | `signoff sim bench/crossings_array.toml array_iv --corner fast_res_wcs -j 1` | full on 2876 uA | full_on_current: met, 2876.54 uA (at least 400) | pass |
| ff, 0.76 V, 70 C, passives bcs | offset, 30 samples (schematic of ldo_comparator, sg13g2_buf_2) | `signoff sim bench/crossings.toml offset --corner fast --at vdd=0.76 --samples 30 -j 1` | offset -5.229 to 2.149 mV, decision 7 to 10.2 ns, kick 3.062 to 3.107 mV | offset: not measured, offset_mv is -8.0355, at most 8 by its sign alone (a source's current, an earlier edge, an offset with no abs?); if it is right, give the [[bench]] as_printed = ["offset_mv"] | miss: row offset not measured |

The bench column names the netlists as signoff reports them: where it lists the blocks
simulated from their schematics, the switch array is the extracted layout (signoff/ldo.toml).
Offset figures are the range over 5 mismatch samples (30 in the follow-up), and its row
judges mean plus and minus 3 sigma over those samples, both values printed. Unit current at
0.3 V of headroom is judged only at 1.0 V, the one supply where the regulator sees that headroom.
