# logic: top band case at ff ends in FAIL at band 496

The full run of the logic bench on the measured tt, ss and ff sets failed the top_band case on the
ff set: band 496, vctrl 0.467 V, two lock losses and no request for a higher band. Two faults
stacked up, one in the parameter set and one in the sequencer.

## Line table of the ff set

The ff set on this branch was made by the model bench before its line table was extended past the
window. Its table runs from 0.3408 V to 0.5927 V, just outside the preset levels, while the lower
comparator threshold is 0.3297 V. The model holds D flat past the table, so the 11 mV between the
table and the threshold have no loop gain. The loop locked at band 488 at 0.341 V, and as the case
drew the period out vctrl slid to 0.336 V with D frozen at 898.9 ps. The flags stayed early for
the 32 cycles of the loss count, so lock was lost before cmp_lo ever asked for a higher band. This
is the fault the ss set showed earlier (see the note on the flat line table).

The model now reports it by name. A loop that is locked with vctrl outside the line table gives an
error once per lock, so a set whose table is too short fails loudly instead of through a lock loss
somewhere else. With the stale ff set this also flags lock_ff_1.8GHz, which locks at 0.592 V, at
the top of the same table.

The sets re-measured on the model bench's branch (table from 3 mV under the window to 3 mV over
it) are the fix for the data. They are not merged here. With them in place of the three sets on a
copy of this branch, the bench gives 26 cases and no failure, and top_band holds band 511 at
0.328 V for 1500 divided cycles with no loss and 137 refused requests.

## Start-up at the top coarse code

After each loss the start-up ran again and ended in FAIL at band 496. The coarse pass reads codes
0 to 31 (bands 0 to 496), and the fine search only ever steps back from a coarse code that read
late. When T lies between the delays of bands 496 and 511, coarse code 31 reads early and the pass
ran out at every level, so the fine codes 497 to 511 were never tried. A loop that loses lock at
the top band could therefore never come back.

When coarse code 31 reads early, the sequencer now runs the fine search upward from it. The first
late releases as usual. If fine code 15 (band 511) still reads early there is no known late above,
so the search moves on to the next preset level, or to FAIL at the slow level. The new case
top_fine_ff puts T halfway between bands 503 and 504 at the slow level. The old sequencer ends it
in FAIL at band 496, and the new one locks at band 504.
