# Jitter estimate: the control deck wires the pump without its pulse pin

The pump gained the pin `pulse` (second) when pgen was added, but the control-path decks of the
jitter estimate (benches/noise.py) still instantiate it as `xcp late en pre1 pre0 ...`. ngspice then
stops on the first control deck with too few nodes for the subcircuit, and the model bench ends
after its block runs, without sigma_e or any model row.

The estimate also takes the loop step as Kd · Icp · T / Cf. With the pulse the step is
Kd · Icp · pump_pulse / Cf, about five times smaller at 1.5 GHz, so its loop gain g and its
linearised bandwidth (`noise_bandwidth_mhz`) come out too large by the same ratio, and the loop
filters the line's noise over a band that is too wide. σe is a sum of white parts and does not depend
on the step.

## Fix

The control deck now wires the pump's pulse pin to vdd through its own source, which is the static
steering that its DC and .noise runs assume, and the estimate takes the loop step as
Kd · Icp · pump_pulse / Cf and the pump's noise with a duty of pump_pulse over T, both at the lock
point's temperature and cut at the low phase of tap0 as the model cuts them. For a while the model
bench wrapped the pump for the estimate with its pulse held high; that wrapper is gone.
