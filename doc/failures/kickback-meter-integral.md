# Kickback bench: the series source's charge did not match vctrl

The kickback bench first took the comparators' net charge as the integral of the current through a
zero-volt source in series with the window's vctrl pins, trapezoidal over the simulator's own time
points. It gave a steady charge every cycle, -1.3 aC at tt and -2.8 aC at ff near V_lo with the 4-fin
cell, which would have stood for 0.3 to 0.6 nA into vctrl. vctrl itself moved by less than 0.01 uV a
cycle at tt and ss in the same runs, against the 1.6 uV that the integral implied, and an operating
point at tt put 0.35 pA through the source with the clock still. The integral of the gear solution's
current spikes at each decision carries an error of that size, so the figure was the bench's, not
the circuit's.

Fix: the bench now places a second bias cell and pump cell without the window on vctrl_ref, started
from the same level, and takes the net charge as Cf times the fitted step of vctrl - vctrl_ref per
divided cycle, which also removes the pump's own leakage and settling.
