# Mismatch: tap buffers and band share over their budgets

The spacing row is met at ss (1.83 ps rms against 2 ps), but two of its contributors are well over the
plan's budget, and the margin depends a little on which band the loop settles in. All figures are transistors,
from the mismatch bench at ss on commit 5e0a23d (`make mismatch`, 30 seeds a set, band 150,
vctrl 0.4179 V).

| Contributor | Measured | Budget |
|---|---|---|
| Tap buffer delay, sigma over seeds, mean of the 17 | 0.86 ps | 0.45 ps |
| Buffers' part of the spacing error | 1.29 ps rms | 0.64 ps rms |
| Tap buffers alone, spacing error less the nominal errors | 1.26 ps rms | 0.64 ps rms |
| Stage delay, sigma over seeds, mean of the 16 | 0.49 ps | 1.2 ps |
| Line and bias alone, spacing error less the nominal errors | 0.51 ps rms | 1.2 ps rms |
| Nominal devices (band and load) | 1.29 ps rms | 0.94 ps rms |

## Tap buffers

Each buffer takes about 32 ps at ss, most of it in the 3-fin rvt input inverter switching on a line
node whose edge is about 40 ps long. A threshold offset there moves the switching point on a slow
edge, so the buffer carries about twice the sigma that the plan gave it. The buffers also read the
band, since the nodes of the stages with the fine unit are slower. In the nominal run taps 0 to 6
take 32.7 ps and taps 7 to 16 take 31.4 ps.

## Band share

A code is worth 2.74 ps at this lock point, against the plan's 1.6 ps at ss. Band 150 has f = 6, so
S1 to S6 carry one unit more than the other ten stages, and the spacing error of nominal devices is
+1.6 ps on those six spacings and -1.0 ps on the rest. In general the share is u sqrt(f (16 - f))/16,
which peaks at f = 8 with u/2. We ran the full set once more at band 152 (f = 8), with vctrl found
again at 0.4261 V, as a scratch run of the bench's functions outside the repository. It gave 1.30 ps
rms for nominal devices, 1.35 ps less the nominal errors, 1.87 ps rms in all and 5.45 ps at worst.
The row therefore holds at the worst fine code too, with 0.13 ps to spare.

## Tap buffer variants

To size the fix we ran the buffers-alone set on copies of the netlist with tapbuf's devices changed,
10 seeds (1 to 10) each, at band 150 and vctrl 0.4179 V. The lock point was not found again, so the
line runs a little slow in the larger variants. These were scratch runs of the bench's functions
outside the repository, and no cell was changed.

| tapbuf devices | Buffer delay | Buffer sigma | Spacing error less nominal | ck16 - ck0 - T |
|---|---|---|---|---|
| rvt, 3 and 6 fins (present) | 31 to 33 ps | 0.80 ps | 1.32 ps rms | +0.2 ps |
| rvt, 6 and 12 fins | 26.6 ps | 0.53 ps | 0.87 ps rms | +11.0 ps |
| slvt, 3 and 6 fins | 19.3 ps | 0.49 ps | 0.81 ps rms | +2.8 ps |
| slvt, 6 and 12 fins | 15.8 ps | 0.34 ps | 0.56 ps rms | +16.1 ps |

Only slvt with twice the fins meets the 0.64 ps budget. It loads every line node more, so the band
table and the loop bench would have to be run again, and its power and leakage were not measured.

## Proposed changes

These change circuits, so they were not made here.

- Tap buffers in slvt with 6 and 12 fins, as in the last row above.
- A unit step at ss near 1.5 GHz that meets the plan's 1.6 ps would bring the band share to 0.8 ps.
