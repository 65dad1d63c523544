# preset bench: no operating point at -40 C

The preset deck first took its operating point with vctrl held by `.ic`. At slow_cold (ss, 0.665 V,
-40 C) ngspice stopped with "timestep too small" at the initial point, trouble with node vp of the
bias cell, with or without a 100 GOhm shunt on every node and raised iteration limits. The pump
bench meets the same cell cold (doc/failures/cp-tb-preset-cold.md).

The deck now starts every node from 0 V (uic) but vctrl and gives the bias and pump 10 ns before the
first preset change. On a trial ladder at ss 125 C, where both forms run, they gave the same
settling times to 0.1 ns.
