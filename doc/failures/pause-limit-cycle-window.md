# Pause bench at ss and ff: limit cycles longer than the bench's window

At ss and ff the pause bench fails on its limit-cycle windows rather than on the pauses themselves
(transistors, whole core, decks of the pause bench at commit e0bd29f). The bench takes the dither
band before a pause from the complete limit cycles among the last 12 cycles, and asks the last 12
of the 16 cycles after the return to hold a complete limit cycle of both decisions. A complete limit
cycle needs two changes of decision in the same direction.

At ss and ff the loop's limit cycle takes 8 to 12 input cycles. The first stretch at ss read late
for 8 cycles as it pulled in, then early 4, late 4, early 4, late 3, early 3, and after the 20 ns
pause it read early 5 and late 5. At ff it read early 5 to 6 cycles and late 3 to 7. A window of 12
cycles then holds a complete cycle only when the changes fall near its start, so the bench finds no
band or no limit cycle in cases where the error stays within the range it held before the pause.

| Corner | Case | What the bench could not find |
|---|---|---|
| ss | 20 ns low | a limit cycle after the return |
| ss | 200 ns low | a band before the pause, from the end of the 20 ns pause's stretch |
| ff | 20 ns low, 100 ns low, 200 ns low, 100 ns high | a band before the pause and a limit cycle after it |
| ff | 100 ns parked | a band before the pause and a limit cycle after it |

The other three cases at ss met the bench's criterion. The bench's criterion is unchanged, so these
cases stay misses. The document on input pauses (Results at ss and ff) gives, beside the bench's
figures, the range of the tap-16 error over the same 12 cycles, widened by the same 0.05 ps, and
when the error came back inside it to stay, read from the per-cycle errors that the bench saves.
That reading is not a limit cycle and does not replace the criterion.

## What is left

Longer stretches after each pause, with windows of two whole limit cycles, would let the bench
judge ss and ff. That changes the bench's criterion and the decks, so it is left for review rather
than made here. The loop bench's held runs with the cascoded comparators find only 2, 3 and 2
complete limit cycles in their 48 held cycles at tt, ss and ff (Window comparators, section Closed
loop and power), so long limit cycles are not peculiar to the pause decks, and a rerun at tt may
well meet the same windows. Why the limit cycle takes so many cycles has not been traced. At tt
every case found its band and limit cycle, but the tt decks ran with the 4-fin comparators, and
their waveforms were not kept.
