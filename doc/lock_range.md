# Input range that locks

The start-up locks on any input period that the line can reach from its preset levels, so inputs
outside 1.2 to 1.8 GHz can lock too. At the fast end, band 0 must read early at the fast preset
(D + tap_offset - pd_offset < T at vpf). A shorter period reads late from the first coarse code,
so the pass runs on to the crossing at 2T, where the guard stays low, and the start-up ends in FAIL
after its time-out. At the slow end, band 511 must read late at the slow preset (vps), or the last
pass finds no crossing and ends in FAIL.

The table gives these ends from the line tables of the model's parameter sets at both of their
temperatures (`python3 benches/lockrange.py`). The sets are tests/cases/model_tt.params from the
model bench at tt on commit 7885f54, and model_ss.params and model_ff.params from the model bench at
ss and ff on commit 3e01f36, each from `signoff sim signoff/dll.toml model --corner X` on the
transistor schematics. The line tables are transistor figures, but the ends are worked out by the
model's start-up rule, so every figure outside 1.2 to 1.8 GHz is model only.

| Corner | Temperature | Lowest input that locks | Highest input that locks | Specified and timed |
|---|---|---|---|---|
| tt | -40 °C | 0.561 GHz | 4.043 GHz | 1.2 to 1.8 GHz |
| tt | 125 °C | 0.650 GHz | 3.457 GHz | 1.2 to 1.8 GHz |
| ss | -40 °C | 0.301 GHz | 3.032 GHz | 1.2 to 1.8 GHz |
| ss | 125 °C | 0.399 GHz | 2.596 GHz | 1.2 to 1.8 GHz |
| ff | -40 °C | 1.007 GHz | 5.263 GHz | 1.2 to 1.8 GHz |
| ff | 125 °C | 1.043 GHz | 4.446 GHz | 1.2 to 1.8 GHz |

clk_div is tap0/8, and the logic is timed at 225 MHz, so an input above 1.8 GHz runs the logic
faster than it is timed. Every input above 1.8 GHz is therefore unspecified, even where the line
reaches it. Below 1.2 GHz the logic runs slower than its timing, and the table says where the
line still locks. At ff that is only 0.16 GHz below the specified range.

Over the whole temperature range, the inputs that lock at every temperature are those between the
higher of the two lowest figures and 1.8 GHz: from 0.650 GHz at tt, 0.399 GHz at ss and 1.043 GHz
at ff.

The logic bench checks both ends at each set's own temperature with one input 2 % past each end,
which must end in FAIL without a lock (cases past_fast and past_slow). The ends at those
temperatures are 0.593 to 3.790 GHz at tt (25 °C), 0.399 to 2.596 GHz at ss (125 °C) and 1.007 to
5.263 GHz at ff (-40 °C), interpolated in temperature as the model does. In the logic bench run at
commit 1a9ded0 all six ended in FAIL without a lock, past the fast end after 8618 to 8762 input
cycles and past the slow end after 2386 (model with dll_ctrl).

## Guard near 2T

Above the fast end a pass can release on the harmonic at 2T, and only the guard keeps that loop
from locking. The model's flags take every tap's duty as the receiver's (`rx_duty`), and a tap reads
high when its last rising edge lies less than duty·T back. With D = (2 + x)T, tap 4 is low and
tap 12 high when 0.5 - 3x/4 < duty ≤ 0.5 - x/4. For a duty above 50 % there is no such x near 2T.
For a duty under 50 % the guard reads high just past 2T, closer to it the nearer the duty is to 50 %.

| Tap duty | Guard high near 2T |
|---|---|
| 45 % | 2.067T to 2.200T |
| 47.5 % | 2.033T to 2.100T |
| 49.78 % (ss set) | 2.0030T to 2.0089T |
| 49.83 % (tt set) | 2.0023T to 2.0070T |
| 49.88 % (ff set) | 2.0017T to 2.0049T |
| 50 % and above | nowhere |

The model's loop on the harmonic sits where D + tap_offset - pd_offset = 2T, which is 0.02 ps
under 2T on the tt set, so its guard stays low and the past_fast cases end in FAIL. At the tt
set's fast end (3.87 GHz, T = 258.7 ps) the zone lies 0.6 to 1.8 ps past 2T. The logic bench case
harmonic_tt moves pd_offset to tap_offset + 0.0064T (1.66 ps) on a copy of the tt set, which puts
the harmonic lock point inside the zone. In a run of the case by hand with a probe on D/T, the loop
released at 2.010T and crawled to 2.0064T, because the pump gate runs only for about |D - 2T| of
each cycle there, and then locked on 2T and stayed locked. In the logic bench run at commit 1a9ded0
it locked once and stayed locked to the end of the run, and the model's window check fired 2028
times. The case is a listed miss. A shift of 1.66 ps is of the order of the detector's offset budget (1.2 ps) and its A/B path
asymmetry (0.8 ps), and the guard samplers' own offsets have not been measured. At a 45 % duty the
same lock would need a shift of about 0.067T, 17 ps at that input. Tap 6 is high at 2T and low at
T for any duty from 25 to 62.5 %, so a third guard sampler that wants it low would close the zone.
It is not built, because it changes the plan.
