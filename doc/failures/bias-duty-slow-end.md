# bias: rise and fall part at the slow end of the window

The replica bias sets vp so that a stage's pull-up matches its pull-down, but it holds only near the
fast end. At tt 25 C the rising D exceeds the falling D by 14 ps (band 0) to 40 ps (band 496) at vpm
and by 31 to 138 ps at vps. A stage chain at band 496 gives 0.3 ps a stage at vpf, 2.6 ps at vpm
and 5.5 ps at vps. In the colder and slower cases it reaches 12 to 20 ps a stage near 0.33 to 0.36 V of
control (tt -40 C, ss -40 C, ss 125 C, ff -40 C). The high phase loses that much in every stage, so
at tt -40 C and vps the pulses die out before tap14 and the line bench fails there.

Doubling the replica's pmos starve device (7 to 14 fins) moved the middle of the window by only 6 ps
over 16 stages, and raising vps alone does not help, since the mismatch is as large at 0.33 to
0.36 V.

## Fix

No replica tracks the mismatch over corners, so the stage no longer depends on it. Its two inverters
are now equal (slvt 20 P and 16 N fins, 32-fin starve devices), with the even coarse units on mid and
the odd ones and the fine unit on out. A rising stage delay is then the fall of mid plus the rise of
out, and a falling one the reverse, so any difference between pull-up and pull-down cancels in every
stage. The replica moved to 10/3/4/8 fins, which kept the chain's rise-minus-fall closest to zero over
corners with the old stage. In 8-stage chains at bands 0 and 496 and the three preset levels, rise
less fall is now within 0.5 ps a stage at tt, ss and ff at -40 and 125 C (tt also at 25 C), against up
to 10.7 ps before and pulses lost at the slow end. The exception is band 496 at the slow end of ss,
with +2.2 ps a stage at 125 C and -0.7 ps at -40 C, taken on the third rising and second falling
edges. There mid carries one unit more than out, and the pull-up to pull-down mismatch acts on that
difference. The line bench passes at tt -40 C and 125 C.
The split has a cost at carries from an even c, see dstage-split-carry-step.md.
