# flags bench: the first counted cycle holds the start-up at ff, 0.665 V, 125 C

At the crossing ff, 0.665 V, 125 C with the passives at 0.8, flags_tb.sp counted the guard in 7 of
8 divided cycles and late_seen without early_seen in 2 of 3 cycles of the all-late run. Both flags
were seen in 8 of 8. In both runs the bad cycle was the first one counted, and every later cycle
was right. Run: `make crossings` at bdebd0c, 309 CPU seconds.

The bench counts logic_clk's rising edges from time zero and starts at the third. Every run starts
from zero volts, and the clock tree and divider make short edges while they settle. At this
crossing logic_clk rises at 1.4 ps and 0.60 ns and clk_div at 43 ps and 2.18 ns, so edge 3 of
logic_clk (5.00 ns) samples the register that clk_div loaded at 2.18 ns. That register holds the
flags of the start-up window before it. At slow_cold edge 3 comes at 11.78 ns, one divided cycle
later, and reads a whole window.

A copy of the deck that counts from the fourth edge (one more cycle at the end) gave the guard in 8
of 8, both flags in 8 of 8 and late-only in 3 of 3, with the same 198 ps clear margin (337 CPU
seconds, build folder only). The flags cell itself works at this crossing.

Fix, in flags_tb.sp at 3f6e1bd: both runs of the deck now count logic_clk's rising edges from a
fixed time two divided cycles after the start (10.72 ns, `td` on the edge measures) instead of by
number from time zero, so no corner starts the count inside the start-up window. The number of
counted cycles (8 and 3) and every figure name are unchanged.

At tt the new deck counts from 11.69 ns and gives both flags and the guard in 8 of 8, late-only in
3 of 3 and a clear margin of 183 ps (300 CPU seconds, transistors on the schematic netlists, build
folder only).

Rerun at 3f6e1bd, one crossing at a time (for example `benches/crossings.py --crossing fast_hot
--block flags --out build/crossings_fix/flags-fast_hot`). At fast_hot the edge at 10.33 ns falls
before the fixed time, so the count now starts at 15.67 ns. At slow_cold it still starts at
11.78 ns, as before.

Every counted cycle was right at every crossing.

| Crossing | First counted edge (ns) | Both flags | Guard | Late-only | Clear margin (ps) | CPU (s) |
|---|---|---|---|---|---|---|
| slow_cold | 11.78 | 8 of 8 | 8 of 8 | 3 of 3 | 133 | 267 |
| fast_hot | 15.67 | 8 of 8 | 8 of 8 | 3 of 3 | 198 | 294 |
| ss_light_rc | 15.81 | 8 of 8 | 8 of 8 | 3 of 3 | 132 | 317 |
| ff_heavy_rc | 11.61 | 8 of 8 | 8 of 8 | 3 of 3 | 221 | 302 |
