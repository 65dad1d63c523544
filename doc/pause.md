# Input pauses on the whole core

The pump gate stops the charge pump with the clock. While the forwarded clock runs, run = (tap0 XOR
tap8) OR (tap4 XOR tap12) stays high and the pump steers Icp into Cf by `late` as before. When the
clock stops, the line brings tap4, tap8 and tap12 to tap0's level, run falls some 3D/4 after the
last tap0 edge, and both currents go to the dummy branch, so only leakage reaches Cf until the clock
returns. A locked loop should therefore come back from a pause where it left, and the pause bench
checks this on transistors.

## Bench

benches/pause.py (`make pause`) runs the whole transistor core at tt and 1.5 GHz with every tap
loaded by 2 fF. It takes the loop bench's lock point at tt from the same runs that the loop bench
makes: the band run at the middle preset level gives the crossing and the band two codes past it,
and the fit run at that band gives the vctrl where tap 16 meets the next input edge. The pump's
replica and dummy start at their operating point there, as in the power bench. The pump is enabled
at cycle 3, and the loop runs 30 cycles before the first pause of a deck and 16 after each. The
preset lines are held low, so the core keeps its vctrl through every pause, which the logic would
not do for the longer ones (its watchdog presets after 16 APB cycles).

| Pause | Input during the pause |
|---|---|
| stopped low | ckin_p low and ckin_n high through the usual 50 ohm sources, the cycle before the pause P longer |
| stopped high | the high half of the cycle before the pause P longer |
| parked | both inputs at 0.35 V for P, from the end of the cycle before the pause, then low for half a period before the next edge |

The decks are limited by their count of input cycles and use the loop bench's maximum step of T/200
through the quiet pauses too, because at T/50 the receiver once stopped a run with a timestep too
small. The pauses of one deck follow each other, and the decks run side by side. `--measure-only`
measures the waveforms already in `--out` again, and refuses if the decks or netlists there differ.

| Figure | Definition |
|---|---|
| `run_fall_after_last_tap0_ps` | the fall of run after the last tap0 edge before the input's return, which must be its only crossing until then |
| `run_min_before_v` | the lowest level of run from the third cycle of the stretch before the pause up to its last tap0 edge |
| `quiet_drift_uv`, `quiet_current_pa` | change of vctrl from 1.5 ns after the last tap0 edge to the input's return, and the mean current into Cf that it stands for |
| `vctrl_same_phase_change_uv` | vctrl at the rising tap0 edge of the second cycle after the pause less vctrl at the rising tap0 edge of the last cycle before it |
| `error_before_ps`, `error_K_ps` | tap-16 error t(tap16, n) - t(tap0, n+1) of the last cycle before the pause and of cycle K after the return |
| `dither_low_ps`, `dither_high_ps` | least and largest error over the complete limit cycles among the last 12 cycles before the pause, widened by 0.05 ps |
| `return_cycles` | cycles after the return until the error stays within that band to the end of the stretch |
| `limit_cycle_after` | 1 when the last 12 cycles after the return hold a complete limit cycle of both decisions |

## Results

Transistors, at tt, from the pause decks of the bench at commit 8da7c51, measured again with
`--measure-only` by the bench at commit 3b9eed1, whose held-high return starts at the input's
falling edge. The lock point is band 289 (crossing at 287) and a start vctrl of 0.451336 V. The
loop bench's CI run at tt used the same band.

| Figure | 20 ns low | 100 ns low | 200 ns low | 100 ns high | 100 ns parked |
|---|---|---|---|---|---|
| tap0 edges during the pause | 0 | 0 | 0 | 0 | 0 |
| run falls after the last tap0 edge | 560.8 ps | 560.8 ps | 560.9 ps | 568.0 ps | 560.8 ps |
| Lowest run before the pause (vdd 0.7 V) | 0.699 V | 0.699 V | 0.699 V | 0.699 V | 0.699 V |
| Quiet window | 18.72 ns | 98.72 ns | 198.72 ns | 98.72 ns | 98.72 ns |
| vctrl drift over the quiet window | -4.92 µV | -25.26 µV | -50.64 µV | -25.23 µV | -25.26 µV |
| Mean current into Cf (0.8 pF) | -210 pA | -205 pA | -204 pA | -204 pA | -205 pA |
| vctrl at the rising tap0 edge before the pause | 450.857 mV | 450.857 mV | 450.708 mV | 450.798 mV | 450.857 mV |
| Change at that edge, second cycle after the pause | -61.4 µV | -81.7 µV | +42.4 µV | -141.9 µV | -81.8 µV |
| Tap-16 error in the last cycle before the pause | +0.365 ps | +0.365 ps | +0.425 ps | +0.396 ps | +0.365 ps |
| Tap-16 error of the first three cycles after the return | -0.225, +0.229, +0.431 ps | -0.244, +0.300, +0.414 ps | -0.125, +0.218, +0.429 ps | +0.095, +0.367, +0.501 ps | -0.243, +0.202, +0.512 ps |
| Dither band before the pause (with the 0.05 ps margin) | +0.251 to +0.485 ps | +0.251 to +0.485 ps | +0.260 to +0.492 ps | +0.222 to +0.487 ps | +0.251 to +0.485 ps |
| Limit cycle after the return (no margin) | +0.310 to +0.442 ps | +0.272 to +0.437 ps | +0.292 to +0.456 ps | +0.287 to +0.451 ps | +0.215 to +0.426 ps |
| Cycles until the error stays in the dither band | 2 | 5 | 2 | 3 | none within the 16 cycles |

The pump stops with the clock. run falls 561 ps after the last tap0 edge of every stopped-low and
parked pause, and 568 ps after the last (rising) tap0 edge of the held-high one. That is 3D/4
(500 ps) and the gate's own delay, and run then stays low until the clock returns. While the clock runs,
run never leaves the supply rail by more than 1 mV, so the gate takes nothing from the pump in
lock.

Over the quiet part of a pause vctrl falls at the same rate in every case, about -0.26 µV/ns, a
steady 205 pA out of Cf, as in the pause runs of the pulsed pump (in the history of main at
d087135). The pump's
own current into vctrl with run low is -12 pA at this level and temperature (the pump bench's
current with run low lies within 0.4 pA of its leakage at every level, corner and temperature end),
so the rest leaves vctrl through its other loads, the bias cell and the window comparators, which
this run does not separate. An ungated pump would have moved vctrl by Icp/Cf, about 0.12 mV/ns here
(Icp 92 nA at vpm in the full cp_tb.sp run at tt and 25 °C), which is some 450 times the drift.
At the fit run's Kd of 0.57 ps/mV the drift of the 200 ns pause moves tap 16 by 0.03 ps.

Note that the change at the same phase spans the last cycle before the pause and the first cycle
after it, each with a whole pump step of some 77 µV (Icp times T over Cf), so it mostly reads the
loop's own decisions around the pause. The charge that one run pulse injects by its switching
(-5.2 aC at tt and 25 °C, about 7 µV) is too small to see beside them.

On return the first tap-16 edge is 0.55 to 0.61 ps early against the cycle before a stopped-low or
parked pause and 0.30 ps early after the held-high one, and the second is back in the limit cycle.
After every stopped pause, low or high, the error comes back inside the dither band within two to
five cycles and stays there, and the decisions fall back into a limit cycle of both signs.

With the input parked at 0.35 V on both sides, the receiver did not sit at its trip point in this
run. Its output stayed low when the inputs moved from their low levels to 0.35 V, tap0 stayed
within 1 µV of ground with no edge for the whole 100 ns, and run fell as in the stopped-low pause. Note that the run is
noiseless and the receiver's inputs sit exactly at its common mode, so it shows only that the
receiver's own asymmetry decides the level. Whether a real receiver chatters there with noise and
offset is still open. After the park the loop settled into a limit cycle of both decisions
(+0.215 to +0.426 ps) that lies 0.036 ps below the band before the pause, so the bench reports no
return for it and fails. This is a shift of the limit cycle by less than one pump step (about
0.04 ps at tap 16), not a loss of lock.

## Runs

| Deck | Pauses | Input cycles | Time points | CPU |
|---|---|---|---|---|
| lock point (`--lock-only`) | band run of three codes, fit run at three levels, pump operating point | | | 724 s |
| pause0 of build/pause-a | 20 ns low, then 200 ns low | 62 | 79,915 | 3,091 s |
| pause0 of build/pause-b | 100 ns low, then 100 ns high | 62 | 73,914 | 2,854 s |
| pause0 of build/pause-c | 100 ns parked | 46 | 40,451 | 1,636 s |

The commands were `python3 benches/pause.py --out build/pause-lock --lock-only --jobs 1`, then for
each deck `python3 benches/pause.py --out build/pause-X --lock build/pause-lock/lock.json --pauses
...`, the three decks side by side, the first beside the loop bench at ss. `make pause` runs the same decks from
one command.

## Pauses with the logic

`locked` comes from the logic, which the transistor run does not hold. The logic bench holds the
same pauses on the model, whose pump integrates run and the leakage over time (cases
`pause_tt_20ns` to `pause_ff_200ns`, logic bench at commit f4a3444, model).

| Set | 20 ns | 100 ns | 200 ns |
|---|---|---|---|
| tt | vctrl -0.273 mV, lock kept | watchdog preset, relock after 752 cycles | watchdog preset, relock after 752 cycles |
| ss | vctrl +0.157 mV, lock kept | watchdog preset, relock after 672 cycles | watchdog preset, relock after 672 cycles |
| ff | vctrl +0.017 mV, lock kept | watchdog preset, relock after 2,352 cycles | watchdog preset, relock after 2,352 cycles |

The pauses of 100 and 200 ns are longer than the watchdog's 16 APB cycles, so the logic presets vctrl
and starts again, as it should. A 20 ns pause keeps lock, and vctrl moves by less than Icp over
T + 3D/4 and the leakage over the gap allow.
