# logic bench: an input sped up at once lost a detector decision

The first preset cases moved the input from below the earlier passes' reach to the case's crossing
frequency in one step, up to 4.5 times faster. The receiver model times tap0's falling edge from the
clock period of the cycle before, so the first short cycle's rising edge came while tap0 was still
high and was lost. The detector's count check then fired on every later cycle (583 errors a case),
although the crossing, the release and the lock were right.

The testbench now shortens the period in steps of at most 0.6 a cycle, which keeps tap0's high time
of the cycle before inside the next one, and the cases run with no model assertion.
