# Jitter estimate: single-sign kicks on the receiver lost in the time points

The first kick run gave each node one positive kick per τ, 1 % of its charge swing, and took the
shift against the unkicked cycles. The line stages gave smooth sensitivities, but the receiver's
output node (0.003 fC, sized then from the cell's own 0.5 fF without the S0 input it drives) gave
-0.15, +0.07, -0.12, -0.09, -0.05 and -0.03 ps over τ = -1.5 to +1.0 times its 20-80 % time. A
sensitivity cannot change sign like that. The kick's breakpoints change the simulator's time points
around the edge, and with the default tolerances and a T/200 step that moves a crossing by about
0.1 ps, as much as the shift itself. The unkicked cycles have no breakpoints, so their scatter
(0.009 ps) did not show it. Tighter tolerances (reltol 1e-4) cost four times the CPU, about 19 s
a cycle for this circuit.

Fix: every kick is applied once with each sign and h is half the difference of the two shifts,
which cancels what the time points add and the second order. Kicks are larger (now 5 % of the swing), output
nodes include the next stage's input in the capacitance that sizes them, and the reference is
interpolated between unkicked cycles, because the line drifts by about 0.3 ps over the run. The
receiver output then gave -0.15, -0.46, -0.48, -0.25 and -0.04 ps for τ = -1.2 to +1.2 (at 1 %).

Runs: development runs of the estimate's decks at ss, 1.5 GHz, on the lock point of the line table
in tests/cases/model_ss.params (band 151, vctrl 0.4221 V), transistor schematics.
