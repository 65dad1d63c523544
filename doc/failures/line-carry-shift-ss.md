# Line: an edge in flight moves by 7 ps at a carry at ss

At a carry (16c + 15 to 16c + 16 and back) the coarse line c[c] switches one unit on or off in every
stage, S0 and the dummy included, while the fifteen fine lines switch the fine unit of S1 to S15 the
other way. So fifteen stages swap one unit for another and S16 gains or loses one. `make carry` runs
the line bench with its carry runs: the band toggles across 255/256 and 127/128 at vpm and 1.5 GHz
while rising and falling edges are in the line, with the coarse line at the same time as, 10 ps ahead
of and 10 ps behind the fine lines. The bench reports the largest excess of an edge in flight over
the interval between the steady D of the two codes. The plan allows 3 ps.

| Corner | carry_shift_ps at -40 C | at 125 C | largest unit step u at -40 / 125 C |
|---|---|---|---|
| ss, 0.665 V | 6.99 ps | 7.33 ps | 7.88 / 5.22 ps |
| ff, 0.735 V | 2.10 ps | 1.95 ps | 2.02 / 2.01 ps |

These are transistors on the schematic netlists at commit 034db29. The line bench at ss and -40 C
alone on commit 360ea5c gave the same 6.99 ps and 7.88 ps (run below). The ss -40 C slow-end runs
stop before tap 16 has settled, so carry_495_ps there (-56.5 ps) is not a real step.

## Where the shift comes from

An earlier version of this note put the shift down to the size of a unit at ss (up to 7.9 ps, at the
slow end) and to the even-c carries, which swap units across mid and out. The runs below show that
neither is the cause. The bench's two carries are from odd c, where c[c] and the fine unit both sit
on out, and a unit there is worth only 3.2 ps (255/256) and 1.9 ps (127/128), yet the shift is
6.99 and 6.54 ps. The shift comes from the switching itself. A unit switched under an edge moves
that edge by more than the unit is worth, and because a carry switches units in every stage but S16,
every edge in flight meets it.

We measured this with study decks built from the line bench's deck pieces (the same line, bias,
detector, clock and band-line drivers, an inverter of 2 fins for c and 1 fin for f), with every tap
and the switched lines probed. For each edge in flight the decks give the stage that held it when the
lines crossed vdd/2, its D, the bench's excess, and its deviation from the sum of the steady stage
delays of the old code behind it and the new code ahead of it. All runs are transistors at ss,
0.665 V, -40 C, 1.5 GHz, with vctrl at vpm (0.4223 V). The steady unit steps are 3.2 ps at 255/256,
3.6 ps at 239/240 (an even-c carry, c[14] on mid) and 1.9 ps at 127/128.

- Position. With the lines switched together at 255/256, falling edges arrived 6.1 to 7.5 ps early
  and rising edges 0.2 to 3.0 ps early wherever they were in S1 to S15 (13 edges of each, from the
  first stage to the fourteenth). Only the two edges caught past 14.6 stages (at the taps) kept
  within 0.5 ps. Most of the deviation, up to 4.4 ps, lies in the stage that held the edge.
- A plain fine step (250/251, f[10] only) moved edges by at most 1.31 ps beyond the interval. Only
  the edge entering S11, the switched stage, was hit, 4.3 ps early while its unit switched on.
- The even-c carry behaves like the odd ones: 7.47 ps at 239/240 with the bench's skews. There the
  rising edges take the larger share (up to 10.9 ps early on the step up), where the swap spans mid
  and out.
- Bias. vn and vp stayed within the 2 mV ripple that they show without a step, so the shared bias is
  not the path.

The rising and falling edges at D = T lie eight stages apart, so there is no moment in which no stage
that switches holds an edge. Band-out flops clocked from a tap, or any other choice of the switching
time, cannot bring a carry under 3 ps. The order of the lines does matter (below).

## Order and skew of the coarse and fine lines

The same decks at 255/256 with the coarse line moved against the fine lines (positive means coarse
later; one or two edges of each polarity at each setting):

| Coarse less fine | -74 ps | -37 ps | -10 ps | 0 | +10 ps | +37 ps | +74 ps |
|---|---|---|---|---|---|---|---|
| Step down, 256 to 255 | 10.76 ps | 8.08 ps | 6.60 ps | 6.66 ps | 5.85 ps | 3.81 ps | 1.97 ps |
| Step up, 255 to 256 | 0.94 ps | 1.73 ps | 3.32 ps | 4.35 ps | 4.77 ps | 5.74 ps | 6.79 ps |

A step is best when the line that switches units on leads the one that switches them off, a make
before break, and worst in the other order. The routed logic's band lines reach their pins within
73.8 ps of each other at the slow corner in no set order (doc/flow.md), so on the present line an
edge in flight can move by about 10.8 ps, more than the bench's 10 ps skew shows.

## Attempts

All three are on copies in the run folder, none in the product.

1. Make before break at a set delay d. The line that switches units on (c[c] on a step up, the fine
   lines on a step down) leads the other by d. At 255/256, d = 30, 60, 90 and 120 ps gave 3.47,
   0.90, 2.09 and 4.17 ps. At d = 45 to 75 ps the three carries gave (239/240 from two runs, the
   second with 13 edges at 60 ps and 12 at 70 ps):

   | d | 255/256 | 127/128 | 239/240 |
   |---|---|---|---|
   | 45 ps | | 2.15 ps | 4.00 ps |
   | 60 ps | 0.90 ps | 1.08 ps | 2.80 and 2.99 ps |
   | 70 ps | | | 2.59 ps |
   | 75 ps | | 1.60 ps | 2.88 ps |

   The unit step is unchanged (3.2, 1.9 and 3.6 ps). Below d of about 50 ps the early edges are
   back, and above about 90 ps the overlap, in which fifteen stages carry both units, makes edges
   late. At this corner the window that keeps all three carries under 3 ps lies between about 55 and
   80 ps, and the cross-node carry keeps only just under it (2.6 to 3.0 ps). The window is narrower
   than the routed skew.
2. A carry split into two steps of clk_div. Any split keeps either both units or neither in fifteen
   stages for a divided cycle, a code 16 steps (about 50 ps) away, so the ramp row would fail on every
   carry. Not run. Attempt 1 is the same split with the two steps 60 ps apart.
3. A half unit (1.0 fF for every unit), which stands for 64 units a stage, at 479/480 (c[29] on out,
   D = 882 ps, close to the 836 ps of 255/256 with full units). The shift fell to 2.19 ps with the
   bench's three skews, and the unit step to 1.57 ps. With 32 half units the slow end at ff would fall
   from 931 ps to roughly 500 ps (scaled by the ss stage delays at 16 and 32 full units, not run at
   ff), under range_slow's 833.3 ps, so it needs 64 units a stage, a 10-bit band code and 1,024
   switches.

## Runs

Transistors on the schematic netlists of commit 360ea5c, ss, 0.665 V, -40 C, one simulator at a time.
The study decks and their script are scratch files in /work/runs/carry-shift/study and are not kept
in the project.

| Run | Figure | CPU |
|---|---|---|
| line bench, `LINE_CARRY=1 signoff sim -j 1 --corner ss --at temp=-40 signoff/dll.toml line` | carry_shift_ps 6.99 (6.99 at 255/256, 6.54 at 127/128), u_max 7.88 ps | 570 s (carry decks 193 and 219 s) |
| 255/256, lines together, 12 steps | 6.66 ps | 145 s |
| 255/256, coarse -74 to +74 ps against fine | 10.76 ps | 152 s |
| 250/251, fine step | 1.31 ps | 101 s |
| 239/240, bench's skews | 7.47 ps | 171 s |
| 255/256, make before break, d = 30 to 120 ps | 0.90 ps at 60 ps | 221 s |
| 127/128, make before break, d = 45 to 75 ps | 1.08 ps at 60 ps | 184 s |
| 239/240, make before break, d = 45 to 75 ps | 2.80 ps at 60 ps | 177 s |
| 239/240, make before break, d = 60 and 70 ps, 24 steps | 2.99 ps at 60 ps, 2.59 ps at 70 ps | 190 s |
| 479/480, half unit, bench's skews | 2.19 ps, u 1.57 ps | 164 s |
| one carry with vn and vp probed | vn, vp within their ripple | 25 s |

The study decks count the same excess as the bench but place each step by the measured crossing of
the switched lines. At 255/256 with the bench's skews they gave up to 6.66 ps against the bench's
6.99 ps at other phases. Each setting caught only one to three edges of each polarity, so the
figures are samples, not bounds. The ff corner, 125 C and other vctrl levels were not run.

## The ramp row

The model's 165 C ramps step the band through the line table once per input edge, so they cannot
see an edge in flight. We ran the three rising ss ramps on the model parameters of the CI run on
78b1580 at ss (model, a copy of the ramp testbench that logs the error around every band change, 35
CPU s, with the CI run's ramp figures). Every band change at ss is a step down, and the ramp's largest
excursion, 5.77 ps, comes just after the carry 272 to 271 at -24 C (1.2 GHz). The other
carries reach 2.6 to 4.8 ps. An edge in flight on that cycle lands beyond the new code's D by the
shift above, so adding it gives 5.77 + 6.99 = 12.8 ps with the bench's skews and 5.77 + 10.76 = 16.5
ps with the routed skew, against the row's 10 ps. The row is at risk on the present line (a model
figure with a transistor shift at -40 C and 1.5 GHz added, not a run of both together). With the
make before break of attempt 1 at d = 60 ps the same sum is 5.77 + 2.99 = 8.8 ps.

## Proposal, not built

Make before break at the line. Every band line is retimed next to the line on one clock node, so the
lines arrive within about 10 ps of each other, and drives its switches through a gate whose rising
output follows at once while its falling output waits about 60 ps (the line OR a delayed copy of
itself). A step then switches the new unit on before the old one off, whichever way it goes. It
costs 46 retiming flops, 46 gates and their delay chains in the core, roughly 1,100 devices beside
about 1,300, with the loop bench's CPU per cycle and the core's power not yet measured. The window of
d is measured only at ss, -40 C, 1.5 GHz and vpm, and it must hold at ff and 125 C and over vctrl and
band, so the delay may have to follow the line's own stage delay (the window here is one to one and a
half stage delays of 52 ps, and a delay taken from the taps is a candidate, not tried). It changes
the plan, so it goes to a fresh reviewer first. A 64-unit stage (attempt 3) would also meet 3 ps here,
at twice the switches, which the closed-loop deck can hardly afford. The row stays in signoff/pending.
