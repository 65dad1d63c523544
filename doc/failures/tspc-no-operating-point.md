# tspc: no DC operating point

The first divider bench stopped before the transient: gmin stepping, source stepping and the transient
operating point all failed. The pd bench later failed the same way at -40 C, with every node NaN, although
it converged at 25 and 125 C.

In a TSPC stage the output node floats while the clock is low (both its pull-up and its pull-down are off),
and the stage-one node floats while the clock is high. At DC only leakage defines these nodes, so the
Newton solve has almost no conductance to work with. At -40 C the leakage is lower still, which is why the
static detector also lost its operating point in the cold.

Every bench with a tspc or pd in it now starts with `tran ... uic`. All nodes start at 0 V and settle in the
first input cycle, and no figure is taken from that cycle. A closed-loop deck that contains the divider will
need the same start.
