# Model bench: the bandwidth runs stop once the detector has its timing noise

With `timing_noise_rms` set to σe from the jitter estimate (0.648 ps at ss), model_bw_tb stops with
"no -3 dB crossing among the measured points from 1 to 300 MHz" at 1.2, 1.5 and 1.8 GHz, and the
model bench exits with 1, so none of its rows is measured at that corner. The loop now turns over at
a few MHz to about 25 MHz, where 1 ps of modulation is too small against 0.65 ps of noise at every
decision. No point under 20 MHz reached the testbench's uncertainty of 0.1 within 32,768 cycles. At
1.5 and 1.8 GHz the first measured point already lies below -3 dB. At 1.2 GHz the 1 ps set brackets
a crossing near 24 MHz, but the 0.25 ps set has its first measured point at 30 MHz (0.632), below it.

| Run at ss (model.params of the model bench at commit 4932b92) | 5 MHz | 10 MHz | 20 MHz | 30 MHz | 50 MHz |
|---|---|---|---|---|---|
| 1.2 GHz, 1 ps | not measured | not measured | 0.772 | 0.580 | 0.360 |
| 1.5 GHz, 1 ps | not measured | not measured | 0.396 | 0.227 | 0.148 |
| 1.8 GHz, 1 ps | not measured | not measured | 0.578 | 0.411 | 0.195 |
| 1.5 GHz, 3 ps | 0.829 | 0.562 | 0.290 | 0.225 | 0.128 |
| 1.5 GHz, 1.5 ps (small set) | not measured | 0.679 | 0.350 | 0.258 | 0.127 |

At 1.5 GHz the 3 ps set crosses -3 dB near 7.5 MHz, close to the 11.3 MHz of the linearised loop in
the estimate, and the 1.5 ps set still has no measured point above 0.707, so the run stopped there
too. Raising max_point_cycles to 262,144 at 1 ps measured nothing more under 20 MHz. The runs were
vvp on the compiled model_bw_tb of that bench run, outside the bench.

Fix. model_bw_tb now modulates the input period by a fixed 0.25 ps at every point, so the phase
amplitude grows as the modulation frequency falls (48 ps at 1 MHz and 1.5 GHz) and the error the
detector sees stays below σe. One set is run, at lock points a quarter of the way up the usable window and at its
middle (the slow end as well until commit 2f23edd), and every point is measured within its cycle
limit. On the same ss parameter file the loop turns over at 5.4 to 11 MHz at 1.5 and 1.8 GHz and at
8.6 MHz at 1.2 GHz from the slow end (vvp outside the bench). With 0.1 ps instead of 0.25 ps at
1.5 GHz the -3 dB point moved from 5.4 to 7.0 MHz, so the measurement is close to small-signal.

The row is still missed, but at ff, where σe is only 0.33 ps and the pump step at the lock points
low in the window reaches about 0.19 ps (doc/failures/model-bandwidth-noiseless.md).
