# cmp benches: time step too small where an output flips

The first runs of the comparator mismatch bench at ss stopped with "Timestep too small" a few
picoseconds after a rising clk_div edge at which a comparator's output changed, at random seeds and
also with nominal devices. ngspice named the inner node of the bench's clock driver. With the clock
taken from an ideal source through 200 ohm instead, it named clk, so the trouble lies in the
comparator's decision rather than in the driver. Trap and gear from the operating point both stopped,
with a 10 ps step limit, and so did gear from zero volts with 5 ps steps, which the window bench
uses at ff -40 C. 1 fF on the driver's inner node, wire load on the SR latch's inner nodes, and
tighter or looser tolerances moved the stop but did not remove it.

The same decks passed with gear and a 5 ps or 3 ps step limit from the operating point. The
comparator mismatch and kickback benches therefore try each run with step limits of 10, 5 and 3 ps
from the operating point and then 5 ps from zero volts, and take the first that passes. A run that
stops in every form fails the bench. We did not check here that the forms give the same trip, but
the window bench found gear and trap at 2 ps equal to 0.1 uV at ff.

The SR latch's inner nodes (lq, lqb) carry no wire load, against the rule that every net a leaf
drives carries one. Adding it did not remove the stops, and it came with the resized cell, which was
not landed, so the cell still lacks it.
