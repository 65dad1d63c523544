# Pump bench: cold sweeps stopped once the pump had its run gate

With run as a third input of the pump's steering gates, the pump bench (`make pump`) stopped at
tt and -40 C. Its DC sweeps of the forced vctrl failed in the leakage sweep, once after four points
and once at the first, each time with a time step too small in the late input's driver pair. The
same deck and settings on the pump of commit 7a45af8, which steers with two-input gates, ran through
at tt and -40 C here, and the gated pump ran through at ff and -40 C and at tt and 25 C. So the
cold operating points were already close to failing, and the two extra devices of each gate tipped
them over.

More gmin and source steps made it worse (the first operating point failed). Driving the static
inputs straight from their sources moved the failure to the first point of the first sweep, at vp.
A 100 GOhm shunt on every node instead of 1 TOhm, with the sources driving the inputs straight,
converged at tt and -40 C, as it does in the model bench's pump sweeps.

## Fix

The currents-only decks (`make pump`, the crossing runs) hold every logic input static, so they now
take late, en and the preset lines straight from their sources, without the driver pairs that the
transient runs need. A run that stops is repeated once with the 100 GOhm shunt, and doc/cp_currents.md
names every run that needed it. Every sweep now adds the shunt's own current on vctrl back to the
figures (0.6 pA at 1 TOhm, 6 pA at 100 GOhm).

Note that the smaller shunt pulls on the pump's other nodes too. At tt and -40 C it gave a leakage of
-21.6 pA at vlo + 10 mV against -4.5 pA at 1 TOhm on the ungated pump, while Icp moved by 0.1 %. The
current with run low is measured the same way, so the two stay comparable within one run.
