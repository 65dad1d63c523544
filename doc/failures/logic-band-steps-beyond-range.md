# logic: lock lost at band steps far above the input range

We tried to hold the band at 0 the same way the bench holds it at 511, by raising the input
frequency until the band runs into its bottom code. With the model's development set at 125 C, this
needs 3.3 to 3.5 GHz, about twice the top of the specified range. There vctrl sits near the top of
the window, where the development set's line has little gain left (the starved share is almost
fully on), so a band step of about 1.3 ps takes the loop 300 to 400 input cycles to absorb. That is
longer than the loss count of 32 divided cycles (256 input cycles) with one-sided flags, and the
run lost lock nine times on the way down. In the first try, which crossed the carry from band 16
to 15 (about 2.5 ps), it lost lock at the carry.

Nothing was changed in the logic. The lowest band in the lock cases from 1.2 to 1.8 GHz with this
set is 199, and the loss count is a register (LOCKCFG). The case is not in the logic bench. The
hold at band 0 is covered by the sequencer's assertions on the band step and by the saturation in
its code, and not by a closed-loop run. It should be tried again with the measured parameter sets.
