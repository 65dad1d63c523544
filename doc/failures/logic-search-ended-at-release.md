# logic: band search ended before the loop had moved

The band search was first written to stop at the first comparator sample inside the window. vctrl
starts at a preset level, which lies inside the window, so the search always stopped on its first
sample, before the pump had moved anything. In a development run released at band 16 with the line
unable to reach T, vctrl then ran to the top rail with cmp_hi high, tracking did not act because
the loop had not locked, and the sequencer timed out into FAIL.

The search now runs for as long as the loop is released and not locked. Every sample outside the
window moves the band by one, followed by the usual wait of 8 divided cycles. Tracking with its
count of 4 samples takes over once lock is declared.
