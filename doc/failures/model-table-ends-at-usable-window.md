# Model runs: the line table ends 10 mV inside the window

The model bench measures D(b, vctrl) from vlo + 10 mV to vhi - 10 mV, and the model holds D
constant beyond the table's ends. The comparators only move the band once vctrl has crossed vlo or
vhi, so between the table's end and the window's edge the model's line has no gain at all.

At ff the loop locks at 1.2 GHz on band 444 with vctrl 0.341 V, right at the table's lowest level
(0.3408 V). In the falling ramp (125 to -40 C) vctrl drifted down to 0.3407 V, where D no longer
moved, and at -39.3 C the loop lost lock and started again from band 0 (643 ps of error at tap 16).
This fails ramp_lock and ramp_tap16 at ff. It is a fault of the table, not of the circuit.

We tried a table from vlo - 15 mV to vhi + 15 mV at six levels. At tt it gave 0 drops and 2.8 ps,
but at ss -40 C the chains at vlo - 15 mV lose their pulses (the stage delays fall after level 29,
at about 250 ps a stage against a half period of 333 ps), and the bench stopped. Its CPU at tt also
rose to 752 s. We went back to the table inside the window. A table that reaches the window's edges
needs chains that keep their pulses there, for example at a lower input frequency for the slow
levels, and was not done.
