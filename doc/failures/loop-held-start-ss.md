# loop: the first held run at ss always started 1 ps early

At ss every run of the loop bench saw only early decisions in its first held run (mean error
-1.05 ps), moved the start by 1 ps over Kd and locked in the second. Each extra held run costs about
ten CPU minutes, and at ss it put the loop bench on the critical path of CI.

The settle run's line is behavioural up to the tap buffers, which are transistors, so it settles
where its node delay matches the period. The whole core locks where the tap-level error does, and
the fit run measures the tap buffers' offset from the node delay at 1.4 ps at ss (0.4 ps at tt,
0.2 ps at ff). At the settled vctrl the fit run already predicted a tap-16 error of about -1.3 ps.

The held runs now start at the settled vctrl moved by the fit run's tap-16 error there, over Kd
(`held_start` in benches/loop.py). In a loop run at ff after the change the first held run had a
mean error of +0.28 ps and showed both decisions. The one-sided retry stays as it was.
