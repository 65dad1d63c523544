# Input pauses on the whole core

The pump gate stops the charge pump with the clock. While the forwarded clock runs, run = (tap0 XOR
tap8) OR (tap4 XOR tap12) stays high and the pump steers Icp into Cf by `late` as before. When the
clock stops, the line brings tap4, tap8 and tap12 to tap0's level, run falls some 3D/4 after the
last tap0 edge, and both currents go to the dummy branch, so only leakage reaches Cf until the clock
returns. A locked loop should therefore come back from a pause where it left, and the pause bench
checks this on transistors.

## Bench

benches/pause.py (`make pause`, with `PAUSE_CORNER` at tt unless given) runs the whole transistor
core at one corner of the locked limits and 1.5 GHz with every tap loaded by 2 fF. Its lock point
comes from runs that the loop bench made before it moved to the start-up's release point: the band
run at the middle preset level gives the crossing and the band two codes past it, and the fit run at
that band gives the vctrl where tap 16 meets the next input edge. At ff and -40 °C the middle level
cannot reach the period at any band (band 511 is still 6 ps fast), so where its crossing lies above
band 511 the band and fit runs move to the slow preset level, which is also where the start-up
releases at ff. A crossing below band 0 would move them to the fast level in the same way.

Every whole-core run from zero volts sees vctrl jump by a few mV in its first nanosecond with the
cascoded window comparators (Window comparators, section Closed loop and power). The bench
therefore runs the deck up to the pump's enable once (the kick run), and every deck starts lower by
the move it measured, as the loop bench's held runs do. The pump, its replica and dummy and the bias cell start at their operating point at
that level and are held there through the loop bench's start clamps for the first 50 ps. The pump
is enabled at cycle 3, and the loop runs 30 cycles before the first pause of a deck and 16 after
each. The preset lines are held low, so the core keeps its vctrl through every pause, which the
logic would not do for the longer ones (its watchdog presets after 16 APB cycles).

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

## Results at tt

Transistors, at tt, from the pause decks of the bench at commit 8da7c51, measured again with
`--measure-only` by the bench at commit 3b9eed1, whose held-high return starts at the input's
falling edge. The lock point is band 289 (crossing at 287) and a start vctrl of 0.451336 V. The
loop bench's CI run at tt used the same band. These decks ran with the 4-fin window comparators,
before the bench had its kick run and start clamps, and were not run again.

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

### Rerun at tt with the cascoded comparators

The tt decks were run again with the cascoded window comparators, the kick run and the start
clamps (`python3 benches/pause.py --corner tt --jobs 3` at commit 255d9a9, transistors, 4,624 CPU s
for the decks and 414 s for the lock point). The lock point moved to band 290 and a start vctrl of
0.451357 V, after a start kick of +3.62 mV that the kick run measured.

| Figure | 20 ns low | 100 ns low | 200 ns low | 100 ns high | 100 ns parked |
|---|---|---|---|---|---|
| run falls after the last tap0 edge | 561.2 ps | 561.2 ps | 561.3 ps | 568.6 ps | 561.2 ps |
| vctrl drift over the quiet window | -5.19 µV | -27.40 µV | -55.23 µV | -27.18 µV | -27.40 µV |
| Mean current into Cf | -222 pA | -222 pA | -222 pA | -220 pA | -222 pA |
| Tap-16 error before, and first three after | +0.482; -0.252, +0.202, +0.404 ps | +0.482; -0.270, +0.275, +0.388 ps | +0.399; -0.061, +0.278, +0.488 ps | +0.451; +0.051, +0.246, +0.378 ps | +0.482; -0.269, +0.175, +0.486 ps |
| Cycles until the error stays in the band | 2 | 5 | 13 | 1 | 2 |
| Limit cycle after the return | yes | yes | yes | yes | yes |

Every case now returns to its band and holds a limit cycle after it, the parked one included, so
`make pause` passes at tt. The parked case's miss in the earlier decks was a limit cycle one pump
step lower, and in this run the loop came back to the same band.

## Results at ss and ff

Transistors, from the pause decks of the bench at commit e0bd29f. The lock-only run at ss and its
first deck ran on 2455577, which differs only in how the lock point's level is chosen at ff and
writes the same decks. At ss (125 °C, 0.665 V) the lock point is band 155 at the middle level, where
the fit gives 0.434923 V and Kd = 0.58 ps/mV, and the kick run moved vctrl by +3.005 mV, so the decks
start at 0.431918 V. At ff (-40 °C, 0.735 V) it is band 346 at the slow level, 0.343680 V with Kd =
5.4 ps/mV, a kick of +2.503 mV and a start at 0.341177 V. Cf is 0.96 pF at ss and 0.64 pF at ff.

The bench fails at both corners, on its limit-cycle windows only
(doc/failures/pause-limit-cycle-window.md). The loop's limit cycle takes 8 to 12 input cycles there,
so the 12 cycles before a pause often hold no complete limit cycle to take a band from, nor the 12
cycles at the end of the 16 after it. Where the bench found no band, the table gives in its place
the range of the error over the same 12 cycles, widened by the same 0.05 ps, and when the error came
back inside it to stay, read from the per-cycle errors that the bench saves. That reading is not the
bench's criterion.

| Figure at ss | 20 ns low | 100 ns low | 200 ns low | 100 ns high | 100 ns parked |
|---|---|---|---|---|---|
| tap0 edges during the pause | 0 | 0 | 0 | 0 | 0 |
| run falls after the last tap0 edge | 596.7 ps | 596.7 ps | 596.7 ps | 609.4 ps | 596.7 ps |
| Lowest run before the pause (vdd 0.665 V) | 0.664 V | 0.664 V | 0.664 V | 0.664 V | 0.664 V |
| vctrl drift over the quiet window | -7.48 µV in 18.70 ns | -40.94 µV in 98.70 ns | -82.67 µV in 198.70 ns | -39.98 µV in 98.69 ns | -40.94 µV in 98.70 ns |
| Mean current into Cf | -384 pA | -398 pA | -399 pA | -389 pA | -398 pA |
| vctrl at the rising tap0 edge before the pause | 435.180 mV | 435.180 mV | 435.172 mV | 435.263 mV | 435.180 mV |
| Change at that edge, second cycle after the pause | +86.8 µV | +53.1 µV | +11.3 µV | +73.4 µV | +52.9 µV |
| Tap-16 error in the last cycle before the pause | -0.010 ps | -0.010 ps | -0.000 ps | -0.051 ps | -0.010 ps |
| Tap-16 error of the first three cycles after the return | -0.704, -0.334, -0.067 ps | -0.680, -0.220, -0.044 ps | -0.489, -0.236, +0.040 ps | -0.491, -0.201, -0.047 ps | -0.680, -0.322, +0.057 ps |
| Dither band before the pause (bench) | -0.248 to +0.053 ps | -0.248 to +0.053 ps | none | -0.213 to +0.064 ps | -0.248 to +0.053 ps |
| Limit cycle after the return (bench) | none | -0.163 to +0.014 ps | -0.265 to -0.038 ps | -0.188 to +0.011 ps | -0.198 to +0.014 ps |
| Cycles until the error stays in the band (bench) | 2 | 5 | | 1 | 3 |
| Range of the last 12 cycles before (reading) | | | -0.285 to +0.051 ps, back after 7 cycles | | |
| Bench's verdict | miss, no limit cycle after | met | miss, no band before | met | met |

| Figure at ff | 20 ns low | 100 ns low | 200 ns low | 100 ns high | 100 ns parked |
|---|---|---|---|---|---|
| tap0 edges during the pause | 0 | 0 | 0 | 0 | 0 |
| run falls after the last tap0 edge | 546.2 ps | 546.2 ps | 546.3 ps | 549.8 ps | 546.2 ps |
| Lowest run before the pause (vdd 0.735 V) | 0.734 V | 0.734 V | 0.734 V | 0.734 V | 0.734 V |
| vctrl drift over the quiet window | -1.05 µV in 18.73 ns | -6.16 µV in 98.73 ns | -12.65 µV in 198.73 ns | -6.17 µV in 98.73 ns | -6.16 µV in 98.73 ns |
| Mean current into Cf | -36 pA | -40 pA | -41 pA | -40 pA | -40 pA |
| vctrl at the rising tap0 edge before the pause | 343.638 mV | 343.638 mV | 343.625 mV | 343.645 mV | 343.638 mV |
| Change at that edge, second cycle after the pause | -25.7 µV | -30.9 µV | -6.6 µV | +22.7 µV | -30.8 µV |
| Tap-16 error in the last cycle before the pause | +0.476 ps | +0.476 ps | +0.536 ps | +0.499 ps | +0.476 ps |
| Tap-16 error of the first three cycles after the return | -0.653, +0.333, +0.569 ps | -0.656, +0.418, +0.608 ps | -0.617, +0.266, +0.508 ps | -0.432, +0.169, +0.263 ps | -0.654, +0.320, +0.666 ps |
| Dither band before the pause (bench) | none | none | none | none | none |
| Limit cycle after the return (bench) | none | none | none | none | none |
| Range of the last 12 cycles before (reading) | +0.232 to +0.628 ps | +0.232 to +0.628 ps | +0.180 to +0.717 ps | +0.316 to +0.689 ps | +0.232 to +0.628 ps |
| Cycles until the error stays in that range (reading) | 10 | 11 | 1 | 12 | 11 |
| Bench's verdict | miss | miss | miss | miss | miss |

The pump stops with the clock at both corners. run falls 597 ps (ss) and 546 ps (ff) after the last
tap0 edge of a stopped-low or parked pause and a little later after the held-high one, and stays low
until the clock returns. While the clock runs it stays within 1.5 mV of the supply. Over the quiet
part of a pause vctrl falls by about 0.41 µV/ns at ss (384 to 399 pA out of Cf, at 125 °C) and by
0.06 µV/ns at ff (36 to 41 pA, at -40 °C), in every case alike. At each corner's Kd the 200 ns pause
moves tap 16 by 0.05 ps at ss and 0.07 ps at ff.

Beside the drift, vctrl steps down within a nanosecond of the last tap0 edge, as the last edges leave
the line, and comes back within about 1.5 ns of the return. Read from vctrl in the decks' waveforms
1.5 ns after the last edge, the step is 87 µV at ss (160 µV after the held-high pause) and 380 to
430 µV at ff. It comes back in full, so the change at the same phase stays within 87 µV at ss and
31 µV at ff. At ff's Kd the step is worth about 2 ps while it lasts, which fits the first cycle after
the return reading 0.43 to 0.66 ps early there, against a limit cycle of +0.2 to +0.7 ps.

After every stopped or parked pause at ss the error came back inside the band before it within one
to seven cycles and stayed there. At ff it came back into its range within one to three cycles, but
the limit cycle there swings over about 0.45 ps in 9 to 12 cycles, so a range of 12 cycles does not bound
it, and the cycle from which the error stays inside falls anywhere from 1 to 12.

With both inputs parked at 0.35 V the receiver's output stayed low at both corners, as at tt. tap0
stayed within 11 µV of ground at ss and 1 µV at ff for the whole 100 ns with no edge, run fell as in
the stopped-low pause, and the parked deck gives the same drift as the 100 ns low one to the last
digit. At ss the parked case met the bench's criterion (back in its band after 3 cycles, in a limit
cycle of both decisions after it), so the parked return of tt (doc/failures/pause-parked-return.md)
did not recur there. At ff it fails on the windows like every other case. The runs are noiseless,
so they still show only that the receiver's own asymmetry decides its level.

## Runs

| Corner | Deck | Pauses | Input cycles | Time points | CPU |
|---|---|---|---|---|---|
| tt | lock point (`--lock-only`) | band run of three codes, fit run at three levels, pump operating point | | | 724 s |
| tt | pause0 of build/pause-a | 20 ns low, then 200 ns low | 62 | 79,915 | 3,091 s |
| tt | pause0 of build/pause-b | 100 ns low, then 100 ns high | 62 | 73,914 | 2,854 s |
| tt | pause0 of build/pause-c | 100 ns parked | 46 | 40,451 | 1,636 s |
| ss | lock point and kick run (`--lock-only`) | band run of three codes at the middle level, fit run at three levels, kick run | | | 301 s |
| ss | pause0 of ss-a | 20 ns low, then 200 ns low | 62 | 79,923 | 1,540 s |
| ss | pause0 of ss-b | 100 ns low, then 100 ns high | 62 | 73,922 | 1,678 s |
| ss | pause0 of ss-c | 100 ns parked | 46 | 40,459 | 1,176 s |
| ff | lock point and kick run (`--lock-only`) | band runs of three codes at the middle and the slow level, fit run at three levels, kick run | | | 575 s |
| ff | pause0 of ff-a | 20 ns low, then 200 ns low | 62 | 79,924 | 1,638 s |
| ff | pause0 of ff-b | 100 ns low, then 100 ns high | 62 | 73,923 | 2,005 s |
| ff | pause0 of ff-c | 100 ns parked | 46 | 40,460 | 1,029 s |

At tt the commands were `python3 benches/pause.py --out build/pause-lock --lock-only --jobs 1`, then
for each deck `python3 benches/pause.py --out build/pause-X --lock build/pause-lock/lock.json
--pauses ...`, the three decks side by side, the first beside the loop bench at ss. At ss and ff they
were `python3 benches/pause.py --corner C --out C-lock --lock-only --jobs 1`, then for each deck
`python3 benches/pause.py --corner C --out C-X --lock C-lock/lock.json --pauses ... --jobs 1`, one
chain of lock point and three decks a corner, the two corners side by side. The first lock-only run
at ff, before the bench could move to the slow level, stopped in its fit run at the middle level and
printed no CPU figure. `make pause PAUSE_CORNER=C` runs the same lock point and decks from one
command.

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

## Ramps at a skewed input duty

The gate keeps run high in lock for any input duty from 25 to 75 %, and the guard reads tap 4 low
and tap 12 high over the same range. The model's receiver times tap0's fall by `rx_duty`, which the
model bench measures at a 50 % input. A model run at another input duty therefore shifts `rx_duty`
by the input's duty error, which takes the receiver to pass that error on one for one, and the ramp
testbench shapes ckin with the same duty (`input_duty` of benches/modelrun.py). benches/duty_ramps.py
runs the model bench's six 165 °C ramps (1.2, 1.5 and 1.8 GHz, rising and falling) on one parameter
set at one duty.

Model, on the tt set of the model bench at commit 7885f54 with its preset time constants
(tests/cases/model_tt.params), duty ramps at commit b5f16eb:

| Input duty | rx_duty | Lock drops in the six ramps | Largest tap-16 excursion | CPU |
|---|---|---|---|---|
| 30 % | 0.2983 | 0 | 2.67 ps | 71 s |
| 50 % | 0.4983 | 0 | 2.67 ps | 76 s |
| 70 % | 0.6983 | 0 | 2.67 ps | 76 s |

The excursion stays well inside ramp_tap16's ±10 ps. The three duties give the same start-up
lengths and bands and the same vctrl, band and error at every sample of every ramp, and differ only
in when the samples fall, since the testbench writes them at the input's falling edge. In lock D
stays within a few ps of T, where run is high for the whole cycle at either duty, so the pump's
charge per cycle does not depend on it. The 50 % runs on this older set give 2.67 ps, where the
model bench in the CI run gives 2.77 ps at tt on its own set. The commands were `python3
benches/duty_ramps.py --params tests/cases/model_tt.params --duty D --out ramps-D --jobs 1` for D
of 0.3, 0.7 and 0.5. A duty nearer 25 or 75 % and the other corners' sets are not run.
