# Line: an edge in flight moves by 7 ps at a carry at ss

`make carry` runs the line bench with its carry runs: the band steps across a carry from an even
coarse code while rising edges are in the line, with the coarse lines 10 ps ahead of and behind the
fine lines, and the bench reports the largest shift of an edge in flight against the steady edges
of the two bands. The plan allows 3 ps. Run at commit 034db29 (line bench unchanged since the last
CI run), transistors on the schematic netlists:

| Corner | carry_shift_ps at -40 C | at 125 C | largest unit step u at -40 / 125 C |
|---|---|---|---|
| ss, 0.665 V | 6.99 ps | 7.33 ps | 7.88 / 5.22 ps |
| ff, 0.735 V | 2.10 ps | 1.95 ps | 2.02 / 2.01 ps |

At ff the shift stays within the budget. At ss it is about one unit step, because a unit there is
worth up to 7.9 ps, five times the plan's 1.6 ps, and a carry from an even coarse code moves two
units' worth on different nodes of a stage (doc/failures/dstage-split-carry-step.md). The ss -40 C
slow-end runs stop before tap 16 has settled, so carry_495_ps there (-56.5 ps) is not a real step.

The model's 165 C ramps step the band through the measured carry steps once per input edge, so they
do not see an edge in flight, and they give tap 16 within 5.78 ps at ss. An edge in flight adds
up to the 7 ps above on the cycle of the carry, which would take the ramp's excursion at ss to
about 13 ps against the row's 10 ps if the two fall on the same cycle.

Fix, not made: smaller units at ss (more units a stage, or a lighter unit with the range carried by
the preset levels), or band changes held back to the part of the cycle where no edge is in the
stages that switch. Either changes the line and goes to a fresh reviewer first. Listed in
signoff/pending.
