# Pump step spread over corners, lock points and frequencies

The pump mirrors Icp from the line's starve current and steers it into Cf for the whole cycle, so
the step delta = Kd·Icp·T/Cf follows the starve current of the band that holds the lock and grows
with T squared. Over the usable lock points at 1.2, 1.5 and 1.8 GHz and -40 and 125 C it spans
0.0134 to 0.2195 ps at tt, 0.0062 to 0.1236 ps at ss and 0.0297 to 0.2554 ps at ff
(`model.step_min_ps` and `model.step_max_ps` in the CI runs on 4eeaef2 and 78b1580, model on the
measured tables), 41 times in all against the plan's 0.035 to 0.18 ps. With that spread the loss
count K = 32 drops lock at a tracking step wherever 2u/(8·delta) passes 32 (up to 224.9 at ss on the tables of the CI run on 78b1580),
settling at the smallest steps takes thousands of cycles, and the bandwidth at ff is 145.1 MHz
against 50 MHz (dll:spec:bandwidth). The in-window steps of the logic bench wait on it too
(pending lock-in-window-steps).

## Attempts

1. Cf times 2.5, in the model only. On the ff parameter file with the detector's timing noise typed
   in at 0.5 ps, the worst bandwidth fell from 97 to 32 MHz, and start-up (2,577 cycles at ff and
   1.2 GHz) and the 165 C ramps still held (failure note on the model's bandwidth without the
   detector's noise, section A larger Cf, in the model only). Its fresh review showed that no Cf
   serves both ends, because a Cf that brings the largest steps under 0.1 ps leaves the smallest
   near 0.001 ps, far under what K = 32, settling and the loop bench's period step need (design
   review, review of the pump step, findings 1 to 4). It was not made. Fitted as one scale on the plan's
   range, this kind does best at twice today's step (Cf halved, not raised), with margin 0.35.
2. A pulsed pump, steered into Cf only during a fixed pulse after each falling tap0 edge, so that
   delta = T·tau·S·Icp/Cf. Built from 159cb92 to d087135 and run: the model bench at 0c80525 gave
   steps of 0.0067 to 0.046, 0.0045 to 0.051 and 0.0076 to 0.042 ps and bandwidths of 8.47, 6.88
   and 12.75 MHz at tt, ss and ff, but in the CI run on ce200f4 the transistor loop at ff failed
   lock (the settle run from the top band did not settle in 400 cycles) and model_match (35.8 %).
   It was taken out again before landing (failure note Pulsed charge pump: built and run, not
   landed, and design review, review of the pulsed pump).
3. A study of Icp and Cf shaped by the coarse code and the preset level, on the model bench's
   tables of the CI run on 78b1580 (`make pump-step`, the note Pump step over the lock points).
   Icp legs on the coarse code, Icp legs on the coarse code and preset level, Cf units on the
   coarse code and an Icp from its own reference were each fitted, with 1 to 6 binary-weighted
   legs, to put every lock point of tt, ss and ff inside 0.035 to 0.18 ps with the same settings at
   every corner. Nothing was built or simulated.

| Shaping (fewest legs) | Model's line table: delta, ratio, margin | Smooth reading: delta, ratio, margin |
|---|---|---|
| as built | 0.0062 to 0.2554 ps, 41.0, 0.18 | 0.0082 to 0.1667 ps, 20.3, 0.23 |
| own reference, I/rscale | 0.0081 to 0.7810 ps, 96.8, 0.23 | 0.0083 to 0.7571 ps, 91.0, 0.24 |
| Icp legs on the coarse code | 6 legs, 0.0294 to 0.2101 ps, 7.1, 0.84 | 4 legs, 0.0363 to 0.1604 ps, 4.4, 1.04 |
| Icp legs on coarse code and preset level | 5 legs, 0.0301 to 0.2073 ps, 6.9, 0.86 | 3 legs, 0.0382 to 0.1429 ps, 3.7, 1.09 |
| Cf units on the coarse code | 5 legs, 0.0294 to 0.2121 ps, 7.2, 0.84 | 3 legs, 0.0363 to 0.1663 ps, 4.6, 1.04 |

The margin is how far the worst lock point lies inside the plan's range (1 or more fits). The
smooth reading takes Kd from a monotone cubic through the same five measured vctrl points. It is
an estimate, and the model's loop does not run with it.

## Why the row is not in reach

On the model's own line table no shaping by codes fits. The table holds D at five vctrl points and
the model interpolates linearly, so Kd jumps at each point, by 2.7 to 6.9 times at the lowest one
(8.26 to 1.43 ps/mV at 0.378 V at tt and -40 C). Lock points on both sides of a jump share a coarse code and
a preset level, and the best fit leaves 6.9 times against the 5.14 times that the plan allows.

Read smoothly, the spread at each corner falls 2 to 3 times, and 3 legs on the coarse code and
preset level fit with margin 1.09 (1.06 when K = 32 must serve at every point as well). That
margin leaves 4 to 9 % for the legs' ratio errors, the spread of Cf and the 0.1 pF that vctrl
carries besides Cf, none of which is in the parameter sets, and the present pump's 1-fin stacks
in weak inversion mismatch by more than that.

The bandwidth at ff is not in reach by shaping at all. Scaled from the widest model run at ff
(145.1 MHz at 0.195 ps and 1.2 GHz), 50 MHz needs delta·f_in under 0.081 ps/ns, which is 0.045 ps at
1.8 GHz against the plan's floor of 0.035 ps. The same coarse code and level hold 1.8 GHz at one
corner and 1.2 GHz at another, so no setting of the legs takes out the whole-cycle step's growth
with T. The best margin with K = 32 and 50 MHz together is 0.85 (smooth) and 0.47 (model's table).

So the row stays pending. The best figure is 0.0301 to 0.2073 ps (6.9 times) on the model's table
with 5 Icp legs on the coarse code and preset level, against 0.0062 to 0.2554 ps as built.

## Next step

First the model bench should measure the line table at more vctrl points (nine, say, instead of
five), so that the model's Kd no longer jumps at the knots and the shaping can be judged on the
model that the loop runs with. If the spread then comes out as the smooth reading estimates, the
circuit step is three binary-weighted Icp legs set by dll_ctrl from the coarse code and the preset
level, switched in the mirror that sets Icp so that the steering switches stay as they are, with
larger devices than the present 1-fin stacks and a mismatch run of the legs. For the bandwidth at
ff the step must also stop growing with T, as with the pulsed pump, whose transistor loop at ff
first needs the fixes its failure note lists. Both change the plan's pump and go to a fresh
reviewer first.
