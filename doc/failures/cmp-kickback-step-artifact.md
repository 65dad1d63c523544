# cmp testbench: input steps and start-up counted as kickback

The first kickback figure on inn was 0.19 to 0.20 mV at tt, at the limit. It was taken over
the whole run, which includes the 40 mV steps used for the clock-to-out decisions and the
first clock edges, where the latch resolves from the operating point. The reference copy of
the ladder network has no comparator gate on it, so during a step the two nodes part by the
gate capacitance over 50 fF times the step, which is not kickback.

Kickback is now taken over the ramp only (10 ns to 222 ns), where the inputs move by
0.25 mV a cycle. At tt the figure fell to 0.023 mV. At ff and -40 C it is still 0.20 to
0.21 mV, taken at a falling clock edge, so the limit is missed there.
