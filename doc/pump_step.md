# Pump step over the lock points

The charge pump moves vctrl by Icp·T/Cf each input cycle while the loop dithers, so tap 16 moves by

    delta = Kd · Icp · T / Cf,    Kd = -dD/dvctrl at the lock point

Icp is mirrored from the line's starve current and flows for the whole cycle, so delta follows the
starve current of the band that holds the lock and grows with T squared. The plan sets delta at
0.035 to 0.18 ps. At the smallest steps the loss count K = 32 can no longer pull back a band
step of 2u (a loss needs 8·K·delta > 2u) and settling slows down, and at the largest the loop's
jitter-transfer bandwidth passes 50 MHz.

This note gives delta at every usable lock point of the model's measured tables, as built and with
Icp or Cf shaped in four ways that a circuit could give. Nothing here changes the pump, the line
or the model's loop.

## How the figures are made

`make pump-step` runs benches/pump_step.py on the model bench's folders at tt, ss and ff
(MODEL_RUN, by default those of the last sign-off run). It reads each corner's model.params and the
widest bandwidth run from its command.log. Every figure below comes from the CI run on 78b1580:
the model bench's parameter sets, whose line and pump tables were measured on the transistor
schematics at the corner (the tables are the same as those of the CI run on 4d81045). As built, the
study gives back exactly the model bench's own `model.step_min_ps` and `model.step_max_ps`
(0.0134 and 0.2195 ps at tt, 0.006225 and 0.1236 ps at ss, 0.0297 and 0.2554 ps at ff). The
tables below are the files that the study writes to build/pump_step, copied here unchanged.

The lock points are counted as the model bench counts them. Every band whose D reaches T inside
the usable window (the comparators' window less 10 mV at each end) gives one, at 1.2, 1.5 and
1.8 GHz and at -40 and 125 C, which makes 903, 889 and 804 lock points at tt, ss and ff, each taken
with the up and the down current. The columns are:

| Column | Meaning |
|---|---|
| delta min, max, ratio | over the corner's lock points at both temperatures |
| Loss bound | the largest 2u/(8·delta), with u the larger step to a neighbouring band at the lock point (K = 32 serves at 32 or less) |
| Slew | the largest delta·f_in in ps/ns, the rate at which the loop can follow |
| Bandwidth | the corner's widest model bandwidth run, scaled by the largest delta·f_in at the corner's own temperature over delta·f_in at that run's lock point |
| Margin | how far the worst lock point lies inside the limits, as a ratio (under 1, some step lies outside them at any scale) |

The bandwidth column is an estimate. The model's bandwidth is close to proportional to delta·f_in
while the detector's own noise linearises it, so 50 MHz asks for a slew under 0.224, 0.252 and
0.081 ps/ns at tt, ss and ff (145.1 MHz at 0.195 ps and 1.2 GHz at ff). The tt run locks next to
the middle point of the line table (0.4445 V), where Kd changes from one segment to the next, so its
scale is uncertain by the ratio of the two slopes.

The ways of shaping are:

| Shaping | What changes | Fitted |
|---|---|---|
| one scale on Icp or Cf | the mirror ratio or Cf, the same everywhere (the first attempt's kind) | one factor |
| own reference, I/rscale | Icp from a reference voltage over a resistor, flat over vctrl, band and temperature | the current |
| Icp legs on the coarse code | Icp times m(c), m from binary-weighted legs switched by the coarse code c = band/16 | a unit and the 32 settings |
| Icp legs on coarse code and preset level | as above, with m(c, level), the level being the preset nearest the lock point | a unit and up to 96 settings |
| Cf units on the coarse code | Cf made of binary-weighted units switched by the coarse code | a unit and the 32 settings |

For each count of legs from 1 to 6 the study fits the common scale and every setting so that the
worst margin is largest, and keeps the fewest legs that fit (or, when none fits, the fewest within
1 % of the best). The settings are the same at every corner, since the chip cannot tell its corner.

## The model's own line table

The model reads D as piecewise linear between five measured vctrl points, and these are the figures
that its loop runs with.

| Shaping | Legs | Corner | delta min (ps) | delta max (ps) | Ratio | Loss bound | K = 32 | Slew (ps/ns) | Bandwidth (MHz) |
|---|---|---|---|---|---|---|---|---|---|
| as built (margin 0.18) |  | tt | 0.0134 | 0.2195 | 16.4 | 49.0 | no | 0.263 | 64 |
|  |  | ss | 0.0062 | 0.1236 | 19.9 | 224.9 | no | 0.148 | 28 |
|  |  | ff | 0.0297 | 0.2554 | 8.6 | 13.1 | yes | 0.355 | 220 |
|  |  | all | 0.0062 | 0.2554 | 41.0 | 224.9 | no | 0.355 | 220 |
| one scale on Icp or Cf (margin 0.35) |  | tt | 0.0267 | 0.4369 | 16.4 | 24.6 | yes | 0.524 | 127 |
|  |  | ss | 0.0124 | 0.2460 | 19.9 | 113.0 | no | 0.295 | 56 |
|  |  | ff | 0.0591 | 0.5084 | 8.6 | 6.6 | yes | 0.706 | 438 |
|  |  | all | 0.0124 | 0.5084 | 41.0 | 113.0 | no | 0.706 | 438 |
| own reference, I/rscale (margin 0.23) |  | tt | 0.0103 | 0.6833 | 66.4 | 49.8 | no | 0.820 | 132 |
|  |  | ss | 0.0081 | 0.7810 | 96.8 | 63.0 | no | 0.937 | 59 |
|  |  | ff | 0.0122 | 0.6078 | 50.0 | 23.1 | yes | 0.729 | 453 |
|  |  | all | 0.0081 | 0.7810 | 96.8 | 63.0 | no | 0.937 | 453 |
| Icp legs on the coarse code (margin 0.84) | 6 | tt | 0.0294 | 0.2001 | 6.8 | 21.3 | yes | 0.336 | 73 |
|  |  | ss | 0.0295 | 0.2101 | 7.1 | 47.5 | no | 0.335 | 60 |
|  |  | ff | 0.0314 | 0.1937 | 6.2 | 12.7 | yes | 0.349 | 216 |
|  |  | all | 0.0294 | 0.2101 | 7.1 | 47.5 | no | 0.349 | 216 |
| Icp legs on coarse code and preset level (margin 0.86) | 5 | tt | 0.0301 | 0.1918 | 6.4 | 21.3 | yes | 0.340 | 72 |
|  |  | ss | 0.0305 | 0.2073 | 6.8 | 41.5 | no | 0.341 | 62 |
|  |  | ff | 0.0311 | 0.2067 | 6.6 | 16.3 | yes | 0.324 | 201 |
|  |  | all | 0.0301 | 0.2073 | 6.9 | 41.5 | no | 0.341 | 201 |
| Cf units on the coarse code (margin 0.84) | 5 | tt | 0.0294 | 0.2001 | 6.8 | 20.7 | yes | 0.338 | 75 |
|  |  | ss | 0.0300 | 0.2121 | 7.1 | 36.9 | no | 0.323 | 61 |
|  |  | ff | 0.0326 | 0.2005 | 6.1 | 12.7 | yes | 0.342 | 212 |
|  |  | all | 0.0294 | 0.2121 | 7.2 | 36.9 | no | 0.342 | 212 |

No way of shaping brings delta inside 0.035 to 0.18 ps here. The best leaves 6.9 times against the
5.14 times that the plan allows. The spread that remains sits at the table's knots. At tt and
-40 C, for example, Kd is 8.26 ps/mV just below the point at 0.378 V and 1.43 ps/mV just above it,
and tt's smallest and largest shaped steps of the coarse-and-level fit both lie at 0.378 V (band 215
at 1.8 GHz and band 353 at 1.2 GHz). A pump shaped by codes cannot follow a jump of that size in vctrl.

The own reference is worse than the mirror as built. S = -d ln D/dvctrl falls about 25 times from
the bottom of the window to the top, and the mirrored Icp rises about as fast, which is what keeps
the built spread within 9 to 20 times at one corner.

## A smooth reading of the same table

A real line has no knots. To see how much of the spread is the table's, the study also takes Kd
from a monotone cubic through the same five points, at the same lock points. This is an estimate,
not a measurement, and the model's loop does not run with it.

| Shaping | Legs | Corner | delta min (ps) | delta max (ps) | Ratio | Loss bound | K = 32 | Slew (ps/ns) | Bandwidth (MHz) |
|---|---|---|---|---|---|---|---|---|---|
| as built (margin 0.23) |  | tt | 0.0180 | 0.1046 | 5.8 | 37.2 | no | 0.126 | 33 |
|  |  | ss | 0.0082 | 0.0689 | 8.4 | 174.7 | no | 0.083 | 16 |
|  |  | ff | 0.0408 | 0.1667 | 4.1 | 9.8 | yes | 0.200 | 124 |
|  |  | all | 0.0082 | 0.1667 | 20.3 | 174.7 | no | 0.200 | 124 |
| one scale on Icp or Cf (margin 0.50) |  | tt | 0.0385 | 0.2243 | 5.8 | 17.4 | yes | 0.269 | 71 |
|  |  | ss | 0.0176 | 0.1477 | 8.4 | 81.5 | no | 0.177 | 35 |
|  |  | ff | 0.0875 | 0.3574 | 4.1 | 4.6 | yes | 0.429 | 266 |
|  |  | all | 0.0176 | 0.3574 | 20.3 | 81.5 | no | 0.429 | 266 |
| own reference, I/rscale (margin 0.24) |  | tt | 0.0093 | 0.7180 | 77.5 | 51.2 | no | 0.862 | 151 |
|  |  | ss | 0.0083 | 0.5984 | 71.9 | 58.9 | no | 0.718 | 66 |
|  |  | ff | 0.0118 | 0.7571 | 63.9 | 23.3 | yes | 0.909 | 564 |
|  |  | all | 0.0083 | 0.7571 | 91.0 | 58.9 | no | 0.909 | 564 |
| Icp legs on the coarse code (margin 1.04) | 4 | tt | 0.0363 | 0.1462 | 4.0 | 18.0 | yes | 0.197 | 55 |
|  |  | ss | 0.0415 | 0.1604 | 3.9 | 31.5 | yes | 0.206 | 41 |
|  |  | ff | 0.0380 | 0.1553 | 4.1 | 7.4 | yes | 0.231 | 143 |
|  |  | all | 0.0363 | 0.1604 | 4.4 | 31.5 | yes | 0.231 | 143 |
| Icp legs on coarse code and preset level (margin 1.09) | 3 | tt | 0.0395 | 0.1390 | 3.5 | 18.9 | yes | 0.169 | 56 |
|  |  | ss | 0.0382 | 0.1399 | 3.7 | 37.6 | no | 0.210 | 42 |
|  |  | ff | 0.0415 | 0.1429 | 3.4 | 8.9 | yes | 0.214 | 131 |
|  |  | all | 0.0382 | 0.1429 | 3.7 | 37.6 | no | 0.214 | 131 |
| Cf units on the coarse code (margin 1.04) | 3 | tt | 0.0363 | 0.1461 | 4.0 | 14.4 | yes | 0.197 | 59 |
|  |  | ss | 0.0423 | 0.1604 | 3.8 | 28.4 | yes | 0.280 | 56 |
|  |  | ff | 0.0407 | 0.1663 | 4.1 | 7.5 | yes | 0.200 | 124 |
|  |  | all | 0.0363 | 0.1663 | 4.6 | 28.4 | yes | 0.280 | 124 |

Read this way, the spread at each corner falls 2 to 3 times (from 16.4, 19.9 and 8.6 to 5.8, 8.4
and 4.1 times at tt, ss and ff), and three of the four ways of shaping fit the plan's range. Legs on the coarse code and the preset level fit with the fewest
legs (3, margin 1.09). Fitted for K = 32 as well, the same 3 legs keep margin 1.06 (unit 0.88 of
today's Icp, loss bound within 32 at every point).

## All three targets

The same fit against the plan's range alone, with K = 32 (delta at least 2u/(8·32) at every table
point), and with K = 32 and 50 MHz (delta·f_in under the corner's slew at its own temperature):

| Shaping | table, 0.035 to 0.18 ps | table, and K = 32 | table, and K = 32 and 50 MHz | smooth, 0.035 to 0.18 ps | smooth, and K = 32 | smooth, and K = 32 and 50 MHz |
|---|---|---|---|---|---|---|
| as built | 0.18 | 0.14 | 0.14 | 0.23 | 0.18 | 0.18 |
| one scale on Icp or Cf | 0.35 | 0.32 | 0.18 | 0.50 | 0.44 | 0.27 |
| own reference, I/rscale | 0.23 | 0.23 | 0.16 | 0.24 | 0.24 | 0.15 |
| Icp legs on the coarse code | 6 legs, 0.84 | 6 legs, 0.84 | 5 legs, 0.47 | 4 legs, 1.04 | 4 legs, 1.04 | 5 legs, 0.69 |
| Icp legs on coarse code and preset level | 5 legs, 0.86 | 6 legs, 0.86 | 5 legs, 0.47 | 3 legs, 1.09 | 3 legs, 1.06 | 5 legs, 0.85 |
| Cf units on the coarse code | 5 legs, 0.84 | 5 legs, 0.84 | 3 legs, 0.47 | 3 legs, 1.04 | 3 legs, 1.04 | 3 legs, 0.68 |

None meets 50 MHz at ff together with the plan's floor. At ff the slew for 50 MHz is 0.081 ps/ns,
which is 0.045 ps at 1.8 GHz and 0.067 ps at 1.2 GHz, so the plan's 0.035 ps leaves 1.28 times at
1.8 GHz for every lock point, both pump directions and the leg steps together. The same coarse
code and level hold 1.8 GHz at one corner and 1.2 GHz at another, so the legs cannot take out the
whole-cycle step's growth with T. The bandwidth row needs a step that stops growing with T (as the
pulsed pump's did) on top of the shaping.

## What each way costs

Legs on the coarse code and preset level (3 legs, 1, 2 and 4 units of 0.66 times today's Icp, so
0.66 to 4.6 times today's Icp): the settings run from 7 at the lowest coarse codes (the ss bands)
down to 1 or 2 above code 18, with the middle level one to three units above the slow level at
the same code. The level must be known while locked. dll_ctrl knows the level it released at, but
tracking moves vctrl across the window, so it would need two more comparators at the midpoints of
the ladder, with the offset and kickback questions that the window comparators still have
(pending rows crossing-cmp-kickback and kickback-vctrl-net), or a level taken from the release and
held. The map is 96 entries of 3 bits in dll_ctrl, or a register. Not every entry falls with the
code, so the legs cannot be wired straight to the coarse lines.

Legs on the coarse code alone (4 legs, 15 units of 0.47 times today's Icp, so 0.93 to 7.0 times):
no level is needed and the map is 32 entries of 4 bits. Built as output legs, it takes 15 copies
of the down source (four 1-fin devices in series) and of the up device (4 fins) with an enable
switch each, and the steering switches' charge grows with the units that are on. Built as switched
legs in the mirror that sets Icp (the second scaling step to nb), the steering switches stay as
they are, and each band change that switches a leg waits for the mirror to settle.

Cf units on the coarse code (3 units of 0.115, 0.23 and 0.46 pF times cscale, 0.8 pF in all): no
more capacitor than today, but three switches on vctrl, whose off leakage adds to the pump's, and
each parked unit must follow vctrl through the dummy buffer or share its charge at every switch. The smallest
setting (0.115 pF at the lowest codes) is close to the 0.1 pF that the node carries besides Cf (the
bias and stage loads, 0.735 against 0.64 pF at ff), which would compress the fitted ratios. With the
model's own table the same fit needs 0.033 pF, which the node cannot give.

In every way the step at one setting still depends on each leg's current. The fits leave 4 to 9 %
for leg ratio errors, the spread of Cf and the node's own capacitance, none of which is in the
parameter sets. The 1-fin stacks of the present pump run in weak inversion, where their mismatch is
larger than that, so the legs would need larger devices and a mismatch run.

## Limits of the study

The study uses measured tables only and runs no simulation. The smooth reading keeps each lock
point where the piecewise-linear table puts it and changes only Kd. The bandwidth column scales one
run per corner linearly. The preset level is the one nearest the lock point. The test file
tests/test_pump_step.py checks the figures on a line with a known step, the fit on groups with a
known answer in both orders, and that missing or garbled inputs fail.
