# power: the first held run at tt reached lock too late to average

The first power run at tt started its held run where the open-loop runs put tap 16 exactly on the
next input edge (band 229, vctrl 0.44422 V). Every decision was early for 25 of the 27 read cycles,
so no whole cycles were left after lock and the bench failed. Two things added up. The loop settles
with tap 16 about 0.4 ps late, not at zero error (the loop bench's held runs give +0.37, -0.10 and
+0.47 ps at tt, ss and ff). And vctrl steps up by about 0.5 mV while the core starts from zero
volts, which put the start another 0.25 ps early. At 1.8 GHz the pump moves tap 16 by only 0.03 ps a
cycle, so 0.65 ps took most of the run.

Aiming at the ck16 node error instead does not help. The open-loop runs at tt and 1.8 GHz give a
tap-minus-node offset of -0.49 ps, so a node-level start would have been about 0.9 ps early.

The bench now lowers the held run's initial vctrl by the step that its free Kd run shows (+0.49 mV
at tt), and aims at a tap-16 error of +0.2 ps. Its own held runs at 1.8 GHz then settled at +0.36 ps
at tt, -0.10 ps at ss and +0.47 ps at ff, so the start lies within 0.3 ps of each. At ss the loop
still needed 13 one-sided cycles, and with six cycles a band run only one divided cycle was left to
average. The band runs now take five cycles, which moves their delays near the crossing by 0.04 ps
at most, and the held run gets 35 or 40 cycles. Every corner then averaged 16 cycles, and the window
needs at least one divided cycle (8 input cycles) after the first change of decision.
