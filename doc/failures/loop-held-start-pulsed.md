# Loop bench: held runs one-sided with the pulsed pump

With the pulsed pump the loop moves tap 16 by only 0.014 to 0.020 ps a cycle at the loop bench's
lock point at 1.5 GHz, against 0.03 to 0.06 ps before. The held part of the transistor run must
reach the detector's balance point and show whole limit cycles, but its start can lie half a
picosecond off that point: the core's start from zero volts kicks vctrl up by 0.4 to 0.7 mV, and
the detector balances the line nodes, so the tap-16 error in lock is the tap buffers' offset (about
+0.3 to +0.5 ps at tt and ff), which the held start's correction by the fit run does not foresee.

| Run | Held cycles | Start off the balance | Result |
|---|---|---|---|
| loop at tt, 32592f7 (1 ps step, 28 held cycles) | 28 | about 0.9 ps | early throughout, second held run needed |
| loop at ff, cd5b936 (40 held cycles) | 36 after the enable | about 0.3 to 0.5 ps | early throughout, second held run needed |
| loop at tt and ss, cd5b936 | 36 after the enable | | both decisions, phase error 0.386 and 0.051 ps |

Every second held run costs a whole held and step run, about 1,300 CPU seconds.

## Fix

The held run's start now takes off the start kick that the fit runs show, the held part is 48 cycles
(45 after the pump's enable), and a second held run moves its start by 0.5 ps over Kd rather than
1 ps. The period step is 0.5 ps instead of 1 ps, so that the recovery stays near 30 cycles and the
whole run near 90 cycles.
