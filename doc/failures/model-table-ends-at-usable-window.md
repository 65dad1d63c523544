# Model runs: the line table ended 10 mV inside the window

The model bench first measured D(b, vctrl) from vlo + 10 mV to vhi - 10 mV, and the model holds D
constant beyond the table's ends. The comparators only move the band once vctrl has crossed vlo or
vhi, so between the table's end and the window's edge the model's line had no gain at all.

At ff the loop locked at 1.2 GHz on band 444 with vctrl 0.341 V, right at the table's lowest level
(0.3408 V). In the falling ramp (125 to -40 C) vctrl drifted down to 0.3407 V, where D no longer
moved, and at -39.3 C the loop lost lock and started again from band 0 (643 ps of error at tap 16).
That failed ramp_lock and ramp_tap16 at ff, a fault of the table, not of the circuit. The logic
bench also stopped on those sets, since it needs the lower comparator threshold inside the table.

A table from vlo - 15 mV to vhi + 15 mV at six levels gave 0 drops and 2.8 ps at tt, but at ss
-40 C the chains at vlo - 15 mV lost their pulses (the stage delays fall after level 29, at about
250 ps a stage against a half period of 333 ps), and its CPU at tt rose to 752 s. The table now runs
from vlo - 3 mV to vhi + 3 mV at five levels, which puts both comparator thresholds inside it.
