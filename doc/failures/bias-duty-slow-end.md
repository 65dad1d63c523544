# bias: rise and fall part at the slow end of the window

The replica bias sets vp so that a stage's pull-up matches its pull-down, but it holds only near the
fast end. At tt 25 C the rising D exceeds the falling D by 14 ps (band 0) to 40 ps (band 496) at vpm
and by 31 to 138 ps at vps. A stage chain at band 496 gives 0.3 ps a stage at vpf, 2.6 ps at vpm
and 5.5 ps at vps. In the colder and slower cases it reaches 12 to 20 ps a stage near 0.33 to 0.36 V of
control (tt -40 C, ss -40 C, ss 125 C, ff -40 C). The high phase loses that much in every stage, so
at tt -40 C and vps the pulses die out before tap14 and the line bench fails there.

Doubling the replica's pmos starve device (7 to 14 fins) moved the middle of the window by only 6 ps
over 16 stages, and raising vps alone does not help, since the mismatch is as large at 0.33 to
0.36 V. This is not fixed yet. A replica that copies the stage's own pull-down as it is loaded in a
transition, or an asymmetry in the second inverter that offsets the first, is the next thing to try.
