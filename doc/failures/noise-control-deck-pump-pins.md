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

Until noise.py wires the pulse pin and uses pump_pulse in the step, the model bench hands the
estimate a copy of the netlist in which the pump is wrapped with its pulse tied to vdd
(`model.noise_netlist`, written to cells_noise.spice in the run folder). That is the static steering
which the control deck's DC and .noise runs assume. The pump's noise then reaches vctrl for the whole
cycle instead of only during the pulse, which overstates the control path's share by about T over
pump_pulse. The wrapper goes away by itself as soon as noise.py names the pulse pin. The jitter
figure and the loop gain of the estimate must be taken again once noise.py takes pump_pulse.
