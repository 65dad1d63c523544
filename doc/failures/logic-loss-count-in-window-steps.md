# logic: lock held for the loss count after a step inside the guard's window

The loss count K has to ride out the slowest recovery from a band step, 2u/(8δ) divided cycles at
the worst usable lock point, which the three model sets put at 224.7 (ss, band 15 at 1.5 GHz and
-40 °C). K now resets to 288. A step of the input that leaves D between about 2T/3 and 4T/3 keeps
the guard high, so only K can clear `locked`. In the logic bench run at commit 1a9ded0 (model with
dll_ctrl, every set), the steps from 1.5 to 1.25 GHz, from 1.2 GHz up by 10 and 25 % and from 1.8
GHz down by a factor of 1.1, 1.25 and 1.4 hold `locked` high with the error above 20 ps, for about
290 divided cycles until K runs out, or, in 9 of them, for 81 to 239 divided cycles while the pump
brings the line to the new period under lock. The bench's check on a locked loop allows 48 such
cycles, so these 18 cases fail. At ff the step from 1.8 to 1.2 GHz fails in the same way, because
it lands on the guard's edge at exactly 2T/3 and ff's pump carries D back inside within a divided
cycle. With K = 32 (a copy of the RTL run by hand on the six tt cases) lock falls after 34 or 35
divided cycles and the check passes, but two of the six still fail, because vctrl leaves the line
table while locked (1.5 to 1.25 GHz and 1.2 to 1.32 GHz).

## Attempts

1. K = 32 for every loss, on a copy of the RTL run by hand on the six tt cases (above). Lock fell
   in time in four of them, but K = 32 drops lock at a tracking step wherever 2u/(8 delta) is over
   32, which the measured sets reach at every corner (review of the pulsed pump, finding 1).
2. The loss count held off after a tracking step until 4 divided cycles in a row show both flags
   and the guard, K = 32 otherwise. It was built with the pulsed pump, whose step stays near the
   plan's, and left with it when that pump failed lock at ff on transistors
   (doc/failures/pump-pulsed-not-landed.md). With today's step spread it has the same fault as 3.
3. Two limits, a short K_s = 32 for every one-sided run and K = 288 only for a run started by a
   tracking step taken while the loop dithered. A fresh reviewer found five faults and it was not
   built (design review, review of a loss count long only after a band step). The binding one is
   that no short count serves both cases: the in-window steps need a loss within 48 divided
   cycles, while at the smallest step (0.0062 ps at ss) a 2 ps disturbance already takes 40.

So the row is out of reach while the pump step spreads from 0.0062 to 0.255 ps. The cases stay in
the bench as listed misses, and the fix waits on a pump step inside the plan's 0.035 to 0.18 ps
(pending pump-step-spread), with which K = 32 serves both.
