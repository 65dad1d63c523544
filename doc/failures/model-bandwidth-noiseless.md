# Model: jitter-transfer bandwidth above 50 MHz without the detector's own noise

The model bench measures the bandwidth by modulating the input edges with a sinusoid of 1 ps and
fitting how far D follows the period modulation. Without noise the bang-bang detector is a pure
sign, so its gain is set by the modulation alone. D then follows until the period changes faster
than one pump step δ a cycle, which puts the -3 dB point near

    f_bw ≈ f_in / 2π · sqrt(δ / A)

for a modulation amplitude A. With A = 1 ps this needs δ under 0.069 ps at 1.2 GHz and under
0.031 ps at 1.8 GHz to stay below 50 MHz, so even the plan's smallest step (0.035 ps) misses at
1.8 GHz. The plan sized δ for a detector linearised by the IP's own timing noise σe
(G = δ·sqrt(2/π)/σe), and that noise comes from the jitter estimate, which is not built yet.

Runs so far, all noiseless:

| Run | Parameter set | Bandwidth at 1 ps (worst of 1.2, 1.5, 1.8 GHz) | at 0.25 ps |
|---|---|---|---|
| model development script | typed-in development set | 73.7 MHz | 160.5 MHz |
| model bench, first pump | measured at tt, ss, ff | 96.3, 73.0, 119 MHz | |
| model bench, repaired pump, sign-off run on a clone of 55bd235 | measured at tt, ff | 76.1, 142.8 MHz | 247 MHz (ff) |
| model bench, pump latency fixed, CI run on a clone of 50f8fd9 | measured at tt, ss, ff | 98.7, 75.9, 131.0 MHz | 209, 164, 297 MHz |

The same parameter files also show that δ = Kd·Icp·T/Cf spreads far wider than the plan's 0.035 to
0.18 ps over the lock points of the window. Taking Kd from the line table and Icp from the pump table
at each band whose range holds T gives:

| Corner | 1.2 GHz | 1.5 GHz | 1.8 GHz |
|---|---|---|---|
| tt, -40 and 125 C | 0.020 to 0.182 ps | 0.013 to 0.119 ps | 0.008 to 0.080 ps |
| ss, -40 and 125 C | 0.005 to 0.123 ps | 0.003 to 0.082 ps | 0.008 to 0.051 ps |
| ff, -40 and 125 C | 0.055 to 0.271 ps | 0.036 to 0.208 ps | 0.025 to 0.148 ps |

The largest steps sit at the bottom of the window, where the starved line's Kd is highest. Icp
follows the starve current, but Kd grows faster than Icp falls there.

## With the detector's own noise

The jitter estimate now gives σe, the rms timing noise at the detector, and the model bench puts it
into the model before the bandwidth runs. The runs modulate the input period by 0.25 ps (small
against σe) and lock at two points of the usable window a frequency, a quarter of the way up and
the middle (doc/failures/model-bw-timing-noise.md). The window's slow end, run as well at commit
2f23edd, was never the worst point.

| Run | σe | Worst bandwidth, its lock point |
|---|---|---|
| model bench at tt, commit ae65af6 | 0.436 ps | 43.4 MHz, 1.5 GHz, band 288 at vpm |
| model bench at ff, commit 207de12 (before the runs beside the estimate) | 0.326 ps | 172 MHz |
| model_bw_tb by hand on the ss file of commit 834fd3d | 0.648 ps | 11.1 MHz, 1.8 GHz at vpm (8.6 MHz at 1.2 GHz, slow end) |

So the row is met at tt and ss and missed at ff, where the noise is smallest and the line locks low
in the window at 1.2 GHz (band 511 is too fast at vpm, so vctrl falls to about 0.37 V, where Kd is
about 3.5 ps/mV). With σe = 0.5 ps typed into the ff file the same runs gave 97 MHz at 1.2 GHz.

## A larger Cf, in the model only

Scaling Cf by 2.5 in the ff file (σe = 0.5 ps) took the worst bandwidth from 97 to 32 MHz, and start-up
(2,577 cycles at ff and 1.2 GHz) and the 165 C ramps (no lock drop, tap 16 within 5.83 ps at ss)
still held. A fresh review of that change (doc/design_review.rst, review of the pump step) showed
that Cf alone cannot serve both ends. The step spreads about 110 times over corners, lock points and
frequencies, so a Cf that brings the largest steps under 0.1 ps leaves the smallest near 0.001 ps,
far below what loss-of-lock detection with K = 32, settling and the loop bench's period step need.
With σe = 0.33 ps at ff the factor of 2.5 would not be enough either.

## Fix, not made

The pump current must follow 1/Kd closely enough to keep the step within about four times over the
window, for example a floor and a clamp on Icp, or Cf switched with the band group. That is a pump
redesign, and it would go to a fresh reviewer before the work. The row stays pending with the
figures above and those of the CI run.

A pump that steers into Cf only during a fixed pulse after each falling tap0 edge was then built
and run: the model's bandwidth was 8.47, 6.88 and 12.75 MHz at tt, ss and ff, but the transistor
loop at ff failed lock and model_match, so it was not landed (doc/failures/pump-pulsed-not-landed.md).
