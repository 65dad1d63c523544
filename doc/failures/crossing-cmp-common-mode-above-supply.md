# cmp bench: a common mode above the supply at 0.665 V

cmp_tb.sp sweeps three fixed common modes, 0.54, 0.35 and 0.70 V. At tt the last one is the supply
itself, but at 0.665 V it lies 35 mV above the rail. At the crossing ff, 0.665 V, 125 C with the
passives at 0.8 the comparator never switched there, so the offset measure failed ("t_down out of
interval"), and the kickback read 0.202 mV. At ss, 0.665 V, 125 C the same case gave a 5.76 mV
offset against 0.01 mV at the other two. Run: `make crossings` at bdebd0c.

The comparators never see such a level in the core. Their inputs are vctrl and the ladder taps,
and vhi is 0.545 V at 0.665 V.

A copy of the fast_hot deck with the third common mode at the supply, 0.665 V, decided normally
with an offset of 5.82 mV, kickback of 0.167 mV and 68 ps from clock to output (75 CPU seconds,
build folder only). So the comparator works up to its rail at this crossing, although the offset
grows there.

Fix, in cmp_tb.sp at 3f6e1bd: the common modes are now 0.77, 0.5 and 1.0 of vdd, which are the
old values at tt (0.539 V instead of 0.54 V for the first), so every supply sees the same cases.
The figure names (cm054, cm035, cm070) are kept and give the levels at tt.

At tt the new deck gives a worst offset of 0.044 mV and a worst kickback on inn of 0.143 mV, the
same as the old deck run beside it to within 0.0001 mV (83 CPU seconds, transistors on the
schematic netlists, build folder only). Note that neither deck gives the 0.015 mV and 0.023 mV
that the project's Blocks table quotes for cmp_tb.sp at tt.

Rerun at 3f6e1bd, one crossing at a time (for example `benches/crossings.py --crossing fast_hot
--block cmp --out build/crossings_fix/cmp-fast_hot`). Every case decided at every crossing.

| Crossing | Worst offset (mV) | Worst kickback on inn (mV) | CPU (s) |
|---|---|---|---|
| slow_cold | 0.019 | 0.102 | 58 |
| fast_hot | 5.82 (at vdd) | 0.167 (at vdd) | 56 |
| ss_light_rc | 5.79 (at vdd) | 0.099 (at vdd) | 73 |
| ff_heavy_rc | 0.089 (at vdd) | 0.203 (at 0.5 vdd) | 73 |

The offset at the rail grows to about 5.8 mV at both 125 C crossings at 0.665 V, against at most
0.04 mV in the other cases there, and stays inside the 10 mV limit. The ff_heavy_rc kickback, 0.203
mV against 0.204 mV before, is still over the plan's 0.2 mV. It is the open item of the note "cmp:
kickback on the ladder tap over 0.2 mV at ff with heavy passives" and this fix does not mend it.
