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

This is open. The cases stay in the bench as listed misses. A count that stays long only for the
cycles after a band step, and short otherwise, would serve both, and so would a pump step that
does not spread 20 times over a corner, which the pending row pump-step-spread keeps.
