# logic: top band case loses lock on a line table that stops at the slow preset

We ran the top_band case on the model bench's measured ss set. The case draws the input period out
until band 510 can no longer reach T, so that tracking has to carry the band to 511. With the
development set this works: vctrl ends at 0.310 V, under the window, and the sequencer refuses 136
requests for a higher band in 1500 divided cycles without losing lock.

The measured ss set gives the line only from 0.309 V (the slow preset) to 0.535 V, and the lower
comparator threshold is 0.298 V. Between the two the model holds D at its value at 0.309 V, so the
flags stay one-sided while vctrl slides down to the threshold. The pump there gives only a few
nanoamperes, so the slide takes thousands of input cycles, well past the loss count of 256. The run
lost lock three times and ended at band 496, at 412 MHz, far under the specified range.

Nothing was changed in the logic. The case stays on the ff set. A measured ff set with the same
table form will fail it the same way, and the fix belongs in the model's line table, which would
need entries under the slow preset level for this case.
