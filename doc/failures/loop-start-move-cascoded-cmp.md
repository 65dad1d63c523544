# Loop bench: the cascoded comparators kick vctrl at the start of every run

With the cascoded window comparators, every whole-core run that starts from zero volts under uic
sees vctrl jump by +2.6 to +5.6 mV in its first nanosecond, where the 4-fin cell gave -0.25 to
-0.55 mV (loop bench at tt, ss and ff, transistors, run folders of commit 7f4204e). We think the
slow first clk_div edge lets both latches evaluate slowly, and the wide pairs' gate capacitance
carries that onto vctrl, but this is not proven. Clamping the window's nodes, the ladder and vctrl
at their operating point at the start only cut the jump to 2.7 mV (scratch band runs).

The held runs measure the move in their kick run and start by it, so the loop rows stand. The band
runs do not, and a 5-cycle band run ends long before the preset has pulled vctrl back. The release
band moved from 310 to 311 at tt and from 339 to 344 at ff, and at tt the held vctrl lies 1.2 mV
over V_hi (CI run on 4d81045), where the IP's cmp_hi would assert. The fix is to start the band runs
from an operating point that holds the comparators' evaluated state, or to let them settle at the
preset first. It is not built (signoff/pending, loop-start-move).
