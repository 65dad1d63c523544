# Mismatch: tap buffers and band share over their budgets

The spacing row is met at ss (1.83 ps rms against 2 ps), but two of its contributors are well over the
plan's budget, and the margin depends on which band the loop settles in. All figures are transistors,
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
which peaks at f = 8 with u/2, about 1.37 ps here. With the mismatch part unchanged (1.33 ps rms) that
lock point would give about 1.91 ps. This is an estimate from the figures above and was not run.

## Proposed changes

These change circuits, so they were not made here.

- Larger or lower-threshold tap buffers. Sigma falls about as one over the square root of the input
  fins, so four times the fins would meet 0.45 ps, at the cost of four times the gate load on every
  line node and of buffer power.
- A unit step at ss near 1.5 GHz that meets the plan's 1.6 ps would bring the band share to 0.8 ps.
