# line bench: maximum step of T/50 aborts

We tried a maximum step of T/50 (13.3 ps) in the direct runs to cut their cost. Two of the seven
decks at tt aborted with "timestep too small" at clock_in, the node between the 50 ohm source
resistor and the first clock inverter, whose time constant is a few femtoseconds. Trapezoidal
integration with the longer step could not follow it after the falling input edge.

The bench keeps T/200 (3.3 ps). The cap sets most of the time points (direct_ps511 at tt takes 895
points in 2.63 ns, where the cap alone gives 790), so T/50 would save much of the cost if the clock
input node could be made to follow it.
