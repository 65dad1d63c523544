# Model bench: the pump's operating point does not converge cold

The model bench first measured Icp and leakage as cp_tb.sp does, one operating point for each
vctrl and pump state with the logic inputs through inverter drivers. At 25 C every point converged
after dynamic gmin stepping, about 1 s each. At tt -40 C the same deck ran for over four minutes,
and a test of three levels showed why: the up and leakage states at vlo and the leakage state at
every level failed gmin stepping, source stepping and the transient operating point, with
"trouble with node xdrive_late.mid" or "vp" (the bias cell's pmos gate). A DC sweep in 37 mV steps
failed the same way part of the way down.

What works is a DC sweep from vhi down to vlo in steps of one eighth of the table spacing, with the
logic inputs held by ideal levels (the sweep is DC, so no edge needs a driver). It converges at
25 C with the usual 1 TOhm shunt. At -40 C it needs a 100 GOhm shunt on every node. We measured
what that shunt costs at tt 25 C, where both converge:

| At tt 25 C | 1 TOhm | 100 GOhm |
|---|---|---|
| Icp up at vlo | 8.175 nA | 8.091 nA |
| Icp down at vlo | 8.174 nA | 8.126 nA |
| Leakage at vhi | -25.5 pA | -61.2 pA |

The bench tries 1 TOhm first and takes 100 GOhm only where that fails, says so in its log, and adds
back the shunt's own current on vctrl (v/R). The pump itself was not changed.
