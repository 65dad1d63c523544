# logic: the fine search released on a stale late

In the first closed-loop runs with the model's development set, the lock cases locked but released
well short of T: band 304 at 1.5 GHz with a phase error of -9.6 ps, and band 432 at 1.2 GHz with
-10.8 ps. The coarse pass had read early at 304 and late at 320, so the fine search stepped back to
304 and read the flags of the next divided cycle. Its first decision was still made on band 320,
because the code changed while that edge was in flight. The cycle therefore showed a late, and the
search stopped at once. Going up in the coarse pass this does no harm, since the stale decision
comes from a lower code and can only add an early.

The sequencer now waits one more divided cycle after the step back before the first fine read.
The same runs release at 312 and 441 and lock about 250 input cycles sooner. The closed-loop
testbench now checks every release: the error two input edges after cp_en rises must lie between
-2 and +10 ps of a whole number of periods, and the old sequencer fails that check at 1.2, 1.5 and
1.8 GHz.
