# line bench: stage sums off at the ends of the line

The first stage-sum runs treated all 16 stages alike. S16 came out about 11 ps slower than its
neighbours at tt, because ck16 carries the detector's B input and the dummy stage on top of its tap
buffer, and S1 is about 1 ps faster from tap0 to tap1 because ck0 carries the A input. Levels measured
in S1 or S16 were therefore wrong by that much.

The bench now takes every unit level from stages 2 to 15 only, sets S1 and S16 to a level measured in
the same run, and adds their excess as two end corrections to every sum.
