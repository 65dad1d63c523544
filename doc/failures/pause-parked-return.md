# Pause bench: the parked-input case counts as no return

With both inputs of the receiver parked at 0.35 V for 100 ns (whole transistor core at tt, pause
bench decks at commit 8da7c51), the pump gate stopped the pump as in the other pauses and vctrl
drifted by only -25.3 µV. After the return the loop settled into a limit cycle of both decisions
from +0.215 to +0.426 ps, which lies 0.036 ps below the dither band it held before the pause. The
bench asks the error to come back inside that band (widened by 0.05 ps) and stay there, so it
reports no return for this case and `make pause` exits non-zero.

## Cause

The shift is less than one pump step at tap 16 (about 0.04 ps), so the loop came back to a limit
cycle one step lower rather than to the same one. The parked stretch ends with half a period held
low before the next edge, which gives the first cycles after the return a different start from the
stopped pauses. Why this lands one step lower has not been traced.

## At ss and ff

The parked case ran again at ss and ff on the bench at commit e0bd29f, with the cascoded window
comparators, the kick run and the start clamps. At ss it met the bench's criterion: the error was
back in its band (-0.248 to +0.053 ps) after 3 cycles and the limit cycle after the return held both
decisions (-0.198 to +0.014 ps). At ff it fails, but on the bench's 12-cycle windows, which no case
at ff fills (doc/failures/pause-limit-cycle-window.md), not on a shifted limit cycle. tt was not run
again, so whether the shift at tt recurs with the present core is not known.

## Fix

None yet. The case stays in the bench as a miss, and its criterion is not widened. The open
questions about a parked receiver (noise, offset, a failsafe) are on the pending list under
pump-gate-corners and the receiver's finding.

## Rerun

With the cascoded comparators, the kick run and the start clamps (pause bench at tt on 255d9a9,
transistors), the parked case came back inside its band after two cycles and held a limit cycle,
and every case of `make pause` passed at tt. The shift in the earlier decks was not traced and may
come back with another start, so the note stays.

