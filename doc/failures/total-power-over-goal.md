# Total power over the 1.2 mW goal

With the routed logic measured, the IP draws 1.274 mW at tt and 1.8 GHz against the specification's
1.2 mW (CI run on 4d81045): the analog core 1.060 mW (transistors, power bench) and the logic 0.214 mW
(routed logic at the typical corner, 225 MHz, flow bench). The core was already 1.020 mW with the
4-fin window comparators, so the goal would have been missed by 34 µW without the cascoded ones, which
add 38 µW.

The line takes 0.746 mW, against the plan's 0.83 mW for the whole core. About half of the logic's
power is its clock network and most of the rest the flops' internal power, and the workload runs
pclk at 222 MHz. No attempt has been made yet to cut either: clock gating of the APB side and of the
sequencer's idle registers, and a less starved line at the release point, are the first candidates.
The goal stays on the pending list.
