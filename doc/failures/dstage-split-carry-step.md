# dstage: carry steps with the units split between mid and out

With both inverters equal, the even coarse units load mid and the odd ones and the fine unit load
out. A code step still adds one unit to one stage, but at a carry from an even c (16c + 15 to
16c + 16) the fifteen stages that held the fine unit on out swap it for c[c] on mid. A unit is not
worth exactly the same on the two nodes, so those carries move tap 16 by fifteen times the difference
on top of the unit itself.

Direct runs of the whole line (rising and falling D at neighbouring codes):

| Corner, vctrl | Carry | Unit on | Rising step | Falling step |
|---|---|---|---|---|
| ss 125 C, 0.414 vdd, 1.4 fF | 479 to 480 | out | 3.56 ps | 3.01 ps |
| ss 125 C, 0.414 vdd, 1.4 fF | 495 to 496 | mid | 7.67 ps | 7.82 ps |
| ff -40 C, 0.464 vdd, 2.0 fF | 15 to 16 | mid | 3.06 ps | -1.27 ps |
| ff -40 C, 0.464 vdd, 2.0 fF | 47 to 48 | mid | 3.39 ps | -1.42 ps |

An ordinary step at ff -40 C and the slow end is about 1.3 ps, so a swap there adds about 0.15 ps a
stage to the rising D and takes about as much from the falling D.

Splitting every unit in halves on mid and out removed it (3.3 ps at both ss 125 C carries, rising
less falling D down from 36 to 14 ps) but doubled the CPU of the same decks (5.5 against 2.9 min) with
32 more switches a stage, which the closed-loop deck cannot afford. We kept the even/odd split.

We also tried to put the difference into the line bench's sums, from chain stages at levels 1, 15 and
31 with and without the fine unit. One chain stage is good to only about 0.5 ps at the slow end, and
fifteen times that gave steps of -25 ps at tt -40 C that the direct runs do not show. The sums now
ignore it, and the bench takes a direct run at 495 beside 496 at the slow end (carry_495_ps), which
is such a carry.
