# Model bench: the model's own check stopped a run, so the planted fault was not caught at ff

In the first CI run with the window-swap fault planted, the model bench at ff stopped: a ramp run
locked with vctrl 0.3277 V, at the very bottom of the line table, and the model's check that a
locked loop stays inside its table raised an error. The bench exited 1, lock_time had no value at
ff, and signoff counts a crash as no catch, so the fault failed (CI run on a clone of fcd9728).

The check was right to fire: with the high comparator swapped, band search pushes the loop to the
edge of what the table describes. But a failed check of the model is a failed run, not a bench
fault. The model bench now counts a start-up that trips one of the model's own checks (an $error
of model/*.sv) as a start-up that never locked, and a ramp that trips one as a ramp without
figures, so those rows fail. Compile errors, a bad parameter file ($fatal) and testbench errors
still stop the bench.

With the fault's ff parameters from that run, the model runs then gave 4,457 cycles to lock at
1.2 GHz (lock_time fails) and left out the ramp figures.
