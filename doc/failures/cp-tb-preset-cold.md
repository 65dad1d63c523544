# cp testbench: preset run stops at -40 C

At -40 C the preset run of benches/cp_tb.sp (fast level at 20 ns, slow level at 1020 ns) stops at
20.04 to 20.07 ns at tt, ss and ff, where the preset reaches the pump, with "timestep too small" and "trouble with node
xdrive_late.mid". ngspice then exits with code 1 and the preset figures stay empty, so
benches/cp_corners.py fails that run. It happened at ss -40 C on the old pump as well, and at tt
-40 C the old pump's run was stopped after ten minutes without an answer. The ladder, the pump
currents, the replica start-up and the step run all finish at -40 C.

At ss -40 C the run stops at the same time point with gear integration, a 50 ps maximum step, a
looser truncation tolerance (trtol=50) or the pump disabled. A tighter charge tolerance stops it
after 0.9 ps, and a start from uic after 28 ps.
The cause is not found yet, so the preset settling at -40 C has not been measured. At the hot corners and at tt 25 C
the run finishes.

The pump-current part did not converge at -40 C either at first. Each level was then solved on
its own, and the guesses on the late and en drivers were wrong whenever the bench drove those
inputs high or low against them. The bench now sweeps vctrl in half steps from the top of the window
down, drops those two guesses, and raises the DC iteration limits (itl1 and itl2 to 2000), after
which every level converges at all six runs.
