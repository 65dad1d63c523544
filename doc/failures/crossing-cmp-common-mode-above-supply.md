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

Proposed fix, in cmp_tb.sp: give the common modes as fractions of vdd (0.77, 0.5 and 1.0 of vdd,
which are the present values at tt), so that every supply sees the same cases.
