# dstage: carry steps with the units split between mid and out

With both inverters equal, the even coarse units load mid and the odd ones and the fine unit load
out. A code step still adds one unit to one stage, but at a carry from an even c (16c + 15 to
16c + 16) the fifteen stages that held the fine unit on out swap it for c[c] on mid. A unit on mid
and a unit on out are not worth exactly the same, so those carries move tap 16 by fifteen times the
difference on top of the unit itself.

At ss 125 C, 1.4 fF units and vctrl at 0.414 vdd, direct runs of the whole line gave 3.6 ps (rising D)
for 479 to 480, where the new unit goes to out, and 7.7 ps for 495 to 496, where it goes to mid. Both
edges moved alike, so this is not the pull-up against pull-down mismatch but the different fixed loads
of the two nodes, about 0.3 ps a stage.

Splitting every unit in halves on mid and out removed it (3.3 ps at both carries, rising less falling D
down from 36 to 14 ps) but doubled the CPU of the same decks (5.5 against 2.9 min) with 32 more
switches a stage, which the closed-loop deck cannot afford. We kept the even/odd split. The line bench
now measures levels 1, 15 and 31 also without the fine unit and sums each stage at the level it really
has, so its steps show these carries. The carry steps at the slow end stay over the 3 ps budget.
