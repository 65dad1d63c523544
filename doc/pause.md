# Input pauses on the whole core

The pump only moves vctrl during the pulse that pgen makes after each falling tap0 edge. When the
forwarded clock stops, tap0 stops with it, no pulse follows, and only leakage reaches Cf. A locked
loop should therefore come back from a pause where it left, with vctrl moved by the leakage alone,
and the pause bench checks this on transistors.

## Bench

benches/pause.py (`make pause`) runs the whole transistor core at tt, 1.5 GHz, with every tap
loaded by 2 fF, from the lock point of a loop bench run at tt: its band, the initial vctrl and
the pump node voltages of the last held and step deck in the loop run folder. The pump is enabled
at cycle 3, and the loop then runs 40 cycles before the first pause and 16 cycles after each. A
pause of P holds ckin_p low and ckin_n high through the same 50 ohm sources, so the cycle before it
is P longer. The preset lines are held low, so the core keeps its vctrl through every pause, which
the logic would not do for the longer ones (see below).

The run is limited by its count of input cycles and uses the loop bench's maximum step of T/200,
also through the quiet pauses, so a 200 ns pause costs some 60,000 time points. A step of T/50
would cost far fewer, but the receiver stopped that run with a timestep too small at its third
input edge. The pauses of one run follow each other, and `--pauses` picks the ones to run, so two
runs side by side can share them. `--measure-only` measures the waveforms already in `--out`
again, and refuses if the deck or the netlists there differ from the ones it would write.

While the line runs, vctrl carries a ripple of about ±50 µV that the switching line couples in
through the bias cell. Once the last edges have left the line (about 1.3 ns after the last
falling tap0 edge), vctrl settles some 250 µV below its clocked level, and the first edges back
raise it again. A comparison of vctrl at a falling tap0 edge with vctrl at the first rising edge
back reads this ripple, not charge. The bench therefore takes the pump's charge from the quiet
part of the pause, and compares vctrl before and after the pause at the same phase of the cycle.

| Figure | Definition |
|---|---|
| `pause_P_quiet_ns` | quiet window, from 1.5 ns after the last falling tap0 edge to the start of the first rising input edge back |
| `pause_P_quiet_drift_uv` | change of vctrl over the quiet window |
| `pause_P_quiet_charge_ac` | Cf times that change |
| `pause_P_quiet_current_pa` | that charge over the length of the window, the mean current into Cf |
| `pause_P_quiet_bend_uv` | largest departure of vctrl from the straight line between the ends of the window |
| `pause_P_vctrl_before_mv` | vctrl at the rising tap0 edge of the last cycle before the pause |
| `pause_P_vctrl_same_phase_change_uv` | vctrl at the rising tap0 edge of the second cycle after the pause less `vctrl_before` |
| `pause_P_pulse_end_after_last_fall_ps` | end of the pulse after the last falling tap0 edge, which must be the only pulse until the return |
| `pause_P_error_before_ps` | tap-16 error of the last cycle before the pause |
| `pause_P_error_K_ps` | tap-16 error of cycle K after the return, t(tap16, n) - t(tap0, n+1) |
| `pause_P_dither_low_ps`, `_high_ps` | least and largest error over the complete limit cycles among the last 12 cycles before the pause, widened by 0.05 ps |
| `pause_P_return_cycles` | cycles after the return until the error lies within that band for the rest of the run |

Note that the same-phase change spans two pump pulses, the one after the last falling tap0 edge
and the one after the first cycle back, so it holds the loop's own correction as well. A pump step
is Icp times the pulse, about 24 aC or 30 µV on Cf at the lock point. The quiet drift holds no pulse
and is the figure to hold against leakage.

A pause whose preceding cycles show no limit cycle has no dither band, and the bench then fails
after printing the other figures.

## Results

Transistors, at tt. The lock point is that of the loop bench's second held run at tt on 32592f7
(band 289, initial vctrl 0.449875 V). The 20 and 100 ns pauses ran as one run of 72 input cycles
(`python3 benches/pause.py --loop build/loop-tt/spec/loop/tt --out build/pause --pauses 20 100`),
which took 52,152 time points and 2,528 CPU seconds. The 200 ns pause ran beside it as a run of its
own (`--out build/pause200 --pauses 200`) of 56 input cycles, which took 72,570 time points and
3,195 CPU seconds. Both decks are those of the bench at cd5b936, and the figures below come from
`--measure-only` on their waveforms at ddf0667.

| Figure | 20 ns | 100 ns | 200 ns |
|---|---|---|---|
| Quiet window | 18.72 ns | 98.72 ns | 198.72 ns |
| vctrl drift over the quiet window | -4.88 µV | -25.22 µV | -50.69 µV |
| Charge into Cf (0.8 pF) | -3.90 aC | -20.18 aC | -40.55 aC |
| Mean current into Cf | -208.6 pA | -204.4 pA | -204.1 pA |
| Departure from a straight line | 0.11 µV | 0.10 µV | 0.14 µV |
| Pump leakage times the window over Cf | -0.28 µV | -1.45 µV | -2.93 µV |
| vctrl at the rising tap0 edge before the pause | 450.771 mV | 450.816 mV | 450.771 mV |
| Change at that edge, second cycle after the pause | -6.79 µV | -27.16 µV | -52.59 µV |
| End of the last pulse after the last falling tap0 edge | 174.1 ps | 174.1 ps | 174.1 ps |
| Tap-16 error in the last cycle before the pause | +0.449 ps | +0.425 ps | +0.449 ps |
| Tap-16 error of the first three cycles after the return | -0.172, +0.281, +0.481 ps | -0.227, +0.238, +0.537 ps | -0.081, +0.280, +0.479 ps |
| Dither band before the pause (with the 0.05 ps margin) | +0.307 to +0.537 ps | +0.301 to +0.514 ps | +0.307 to +0.537 ps |
| Limit cycle after the return (no margin) | +0.351 to +0.464 ps | +0.342 to +0.542 ps | +0.350 to +0.522 ps |
| Cycles until the error stays in the dither band | 2 | none within the 16 cycles | 7 |

The pump stops with the clock. In every pause the pulse after the last falling tap0 edge ends
174 ps after that edge, and no other pulse follows until the clock returns.

Over the quiet part of a pause vctrl falls along a straight line (it departs from one by 0.14 µV at
most) at the same rate in all three pauses, about -0.26 µV/ns. That is a steady current of about
205 pA out of Cf. The pump's own leakage at this level is -11.8 pA (the loop bench's pump block at
0.452 V), which alone would move vctrl by -0.28, -1.45 and -2.93 µV over the three windows. So the
pump accounts for about 6 % of the drift, and the rest leaves vctrl through its other loads (the
bias cell with vn and the line behind it, and the window comparators), which this run does not
separate. At a Kd of 0.62 ps/mV the drift moves tap 16 by 0.003, 0.016 and 0.032 ps over the three
pauses, well below the dither of about 0.11 ps.

At the same phase of the cycle, the change of vctrl from the last cycle before the pause to the
second cycle after it is within 2 µV of the quiet drift in every case. The last pulse before the
pause and the first pulse after it (some 30 µV each) therefore went in opposite directions and
cancel to within those 2 µV.

On return the first tap-16 edge is 0.5 to 0.65 ps early against the cycle before the pause, and
the second is within 0.2 ps of the lock. After the 20 ns pause the error stays in the dither band
from the third cycle on, in a limit cycle of +0.351 to +0.464 ps. After the 100 ns pause the loop
settles by the third cycle into a wider limit cycle of +0.342 to +0.542 ps (0.20 ps peak to peak
against 0.11 ps before the pause), whose top lies 0.03 ps over the band, so the bench reports no
return and fails. This is a different limit cycle rather than a loss of lock, but the 16 cycles
after the pause are too few to show whether the loop falls back into the narrower one. After the
200 ns pause the error leaves the band once more in the seventh cycle (+0.551 ps) and then stays
in it, in a limit cycle of +0.350 to +0.522 ps.

## Pauses with the logic

`locked` comes from the logic, which the transistor run does not hold. The logic bench
(benches/logic.py) has the same pauses on its behavioural core, and on cd5b936 with the tt model set
its cases pause_tt_20ns, pause_tt_100ns and pause_tt_200ns all pass:

| Case | Outcome | vctrl change (bound) | Tap-16 error on return |
|---|---|---|---|
| pause_tt_20ns | lock kept, `locked` stays asserted | +0.0771 mV (0.0793 mV) | -0.38 ps |
| pause_tt_100ns | watchdog finds clk_div absent and presets, lock regained after 832 input cycles | -3.1791 mV | -403.23 ps |
| pause_tt_200ns | the same as 100 ns | -3.1791 mV | -403.23 ps |

So with the logic in place, only the 20 ns pause is bridged by the pump holding vctrl. The 100 and
200 ns pauses end in a preset and a new lock, and the transistor figures for them show what the
core alone does through such a pause with the preset held off.
