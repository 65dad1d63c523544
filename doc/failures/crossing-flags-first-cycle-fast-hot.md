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

Proposed fix, in flags_tb.sp: count logic_clk's edges from a fixed time, two divided cycles after
the start (`td` on the edge measure), instead of by number from time zero, so that no corner can
start the count inside the start-up window.
