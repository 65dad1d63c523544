# line bench: clock started high, no operating point

The operating point has every mid node high and its off plates at 0 V, so the first rising edge
pulls each plate below ground and the off switch conducts. To measure the very first edges we started
the clock high, which leaves the plates where they sit in steady state. With the detector on ck0 and
ck16 the operating point then failed outright at tt (gmin and source stepping both gave up, after
about 450 s of CPU a deck), because both detector inputs high leave its arbiter latch in its hold
state with no preferred solution.

The clock starts low again. We measure the first falling edge and the second rising edge, which find
the plates settled, and end each run by autostop once that edge has reached tap16. Nodesets of the
clock-low state and rshunt = 1 Gohm (under 1 nA a node) let the operating point converge by Newton or
dynamic gmin stepping alone, which saved 20 to 40 s of CPU a deck.
