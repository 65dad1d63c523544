# line: pulses lost at the slow end at ss -40 C

With the symmetric stage the line held its pulses at every corner except ss -40 C at the slow preset
level. There vctrl is 0.40 vdd + 10 mV, 0.276 V, close to the threshold of the starve devices, and band
496 ran 230 ps a stage. The high phase shrank by 12 to 17 ps a stage, and by tap 14 the second rising
edge never came. At ff 125 C the same level gave only 52 ps a stage, so the slow end spread by 4.5 times
over the corners.

We raised the bottom of the window to vlo = 0.45 vdd (vps 0.464 vdd) and moved vpm to the middle of the
new range. At ff 125 C this alone would drop band 511 at the slow end to about 720 ps, so the unit grew
from 1.4 to 2.0 fF. Band 511 at ff 125 C then reached 934 ps and band 0 at the fast end of ss 125 C stays
at 386 ps. At ss -40 C band 496 at the slow end came to about 182 ps a stage and the line kept its
pulses after the first one (line-bench-first-pulse-lost.md). The steps there are far over 3 ps, which
the band overlap allows.
