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

Fix, not made yet: the row needs σe from the jitter estimate in the model's timing noise, and the
step needs a narrower spread, for example a pump current that also scales with the coarse code, or a
window that keeps the lock point off the steep bottom of D(vctrl). Both change the plan and go to a
fresh reviewer first. Until then the row stays pending with these figures.
