# logic: harmonic lock where the guard reads high just past 2T

The guard samples tap 4 and tap 12 at every tap0 edge. At D = 2T both sit on the same phase, but
with a tap duty under 50 % there is a narrow zone just past 2T where tap 4 is already low and tap
12 still high. In the model it runs from 2.0023T to 2.0070T at the tt set's duty of 49.83 %, and it
moves away from 2T as the duty falls (2.067T to 2.200T at 45 %). Above 50 % there is none. Now that
the guard also carries loss of lock, a loop that locks inside that zone is never lost.

The model's loop on a harmonic sits where D + tap_offset - pd_offset = 2T, 0.02 ps under 2T on the
tt set, so the measured sets never lock there. With pd_offset moved to tap_offset + 1.66 ps on a
copy of the tt set, an input 2 % past the fast end (3.87 GHz) released at 2.010T, slewed to
2.0064T and locked on 2T, and it stayed locked to the end of the run (logic bench case
harmonic_tt).

This is open and kept as a listed miss. The input is above 1.8 GHz and so unspecified, but the
shift that it needs is of the order of the detector's offset budget. A third guard sampler on tap
6, which is high at 2T and low at T, would close the zone. It changes the plan and is not built.

## Attempt

A third guard term, tap 6 low or tap 10 high at every tap0 edge, on a copy of the model's flags:
the harmonic case ended in FAIL after 8,730 input cycles and never locked, and every other case of
the logic bench gave its old result (model with the RTL, every set, branch run on 8bbca39). A fresh
review found the term's logic sound and four risks in building it (tap loads against the spacing
row, tap0's load against the phase error, the samplers' kick near lane edges, and the samplers'
own offsets at an input outside the range), so it is not built (design review, review of a third
guard term). One attempt is recorded.

