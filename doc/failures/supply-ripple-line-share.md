# Supply ripple: the line's share is three times the stretch row

The model bench gives supply_jitter_pp_ps = 23.9 ps at tt, 20.0 ps at ss and 24.8 ps at ff against
the specification's 8 ps for 10 mV of ripple (model, on sensitivities measured on the transistor
schematics at each corner). The row is a stretch row, so it gates nothing, but it is missed by a
factor of two and a half to three.

## Cause

At band 288 and vpm, 10 mV more supply makes the receiver 1.21 ps faster, the line 8.80 ps faster
(1.3 % of its 669 ps) and each tap buffer 0.73 ps faster. Open loop, 20 mV peak to peak of ripple
therefore moves tap 16 by 21.5 ps, and the line alone by 17.6 ps. The bias cell was on the same
supply in these runs, so the line's figure holds both the stages' own drive and any move of vn and
vp. The two were not measured apart.

The loop removes only the line's share, and only while the ripple is slow enough. A bang-bang loop
moves tap 16 by at most one pump step a cycle (about 0.045 ps at tt), which is 67 ps/µs at 1.5 GHz.
The line's 8.8 ps amplitude needs 2π f · 8.8 ps of slew, so the loop keeps up to about 1 MHz. The
per-frequency figures show it: 4.1 ps at 1 MHz, 11.1 ps at 2 MHz and 20 to 24 ps from 5 MHz up. At
499 MHz the figure is 2.4 ps above the open-loop sum. There the detector sees a large change of the
receiver's delay from one edge to the next, and we take the excess to be the pump's answer to it,
which this run does not show directly.

## Fix

Not made, because it changes the circuit and needs a design decision first. Meeting 8 ps needs
the line's sensitivity cut by about three. Two ways we see, neither simulated:

- the line, S0 and the bias cell on a local regulated or RC-filtered supply, which removes the
  ripple above the filter's corner but costs headroom at 0.665 V;
- a bias cell whose starve current falls as vdd rises, so that it cancels the stages' own faster
  edges.

The transistor check at 250 MHz (make ripple) agrees with the model open loop within 6 %, so the
figure is not an artefact of the model.
