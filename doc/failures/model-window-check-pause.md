# model: window check tripped on the first cycle after a pause

The model checks, while `locked` is high, that the line's delay lies inside the detector's window
(0.5T, 1.5T). It took T from the receiver's period_s, which for the first cycle after a pause of the
input is the whole gap. A 20 ns pause at 1.5 GHz on the tt set kept `locked` high, since the
watchdog needs 16 silent APB cycles, and the check fired once with D = 666.7 ps against a
"period" of 20.7 ns. That is a property of the pause, not of the loop, which stayed locked with a
tap-16 error of -0.29 ps on the first whole cycle back.

The receiver now puts out the clock's own period, which it holds through a gap as it already did
for tap0's high time, and the window check compares D with that. The check still fires for a
locked line outside the window of the running clock. The pause cases of the logic bench (20, 100
and 200 ns on every set) run with no model assertion.
