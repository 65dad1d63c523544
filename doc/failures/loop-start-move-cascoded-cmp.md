# Loop bench: the cascoded comparators kick vctrl at the start of every run

With the cascoded window comparators, every whole-core run that starts from zero volts under uic
saw vctrl jump by +2.6 to +5.6 mV in its first nanosecond, where the 4-fin cell gave -0.25 to
-0.55 mV (loop bench at tt, ss and ff, transistors, run folders of commit 7f4204e). The held runs
measured the move in their kick run and started by it. The band runs did not, and a band run ends
long before the preset has pulled vctrl back. The release band moved from 310 to 311 at tt and from 339
to 344 at ff, and at tt the held vctrl lay 1.2 mV over V_hi (CI run on 4d81045), where the IP's
cmp_hi would assert.

## First trial: clamps at the operating point

Clamping the window's nodes, the ladder and vctrl at their operating point for the first 50 ps cut
the jump only to 2.7 mV (scratch band runs at tt, run folder /work/runs/cmp4/band_diag). The reason
showed up later: the clamps act through 100 ohm switches, which on the 0.8 pF Cf have an 80 ps time
constant, and the largest part of the jump comes in the first step (below), so half of it was still
there when the clamps let go.

## Cause

Short runs of the tt band deck at band 310 with the fast preset (transistors, scratch decks in
/work/runs/loop-start/exp/tt, commit 8c62b7f) split the move in two.

- The first time step. vctrl reads 0.5649 V at 33 fs and 0.5659 V at 2 ps against its initial
  0.5640 V. A single 192-fin rvt device with its gate on 0.8 pF at 0.564 V, source at 0.33 V and
  drain at 0.44 V (the pair's operating point) moves the gate by +4.05 mV in the first step under
  uic. It moves it by nothing with source and drain at 0 V, and by nothing without uic (a DC
  operating point first). With source and drain behind 1 kohm and set by `.ic`, the first step pulls
  them down to 0.04 and 0.07 V. We read this as the OSDI models starting under uic from charges that
  do not belong to the initial voltages. An initial condition on the model's inner drain node does
  not help. With the window's nodes clamped at their operating point, as in the first trial, this
  step is +6.5 mV.
- The preamplifiers' start. From zero volts the tail of cmp_hi comes up to 0.33 V in about 500 ps and
  that of cmp_lo to 0.31 V in about 1 ns, and the pair drains follow. The wide pairs' gate
  capacitance carries this onto vctrl, which rises from 0.5657 V at 50 ps to 0.5691 V at 500 ps.
  During the same time clk_div creeps from 0.26 to 0.54 V, since the divider starts from zero, and
  both latches evaluate on that slow edge until it falls at 0.9 ns.

The preset then pulls vctrl back with a time constant of about 7 ns (5.1 mV over vpf at 0.5 ns, 4.4
mV at 1.5 ns). Its current flows into the ladder, so vpf and V_hi also stand 3 to 4 mV high. The
bleeds were not separated from the rest. The 4-fin cell's pairs are 48 times narrower, and its
whole start move was -0.25 to -0.55 mV.

The IP itself does not see this. Its preamplifiers are biased whenever the supply is up, so they
settle long before a release. To bound the part that clk_div adds, a scratch run at tt let the core
warm up for 12 cycles with the input clock stopped (clk_div stood at 0.54 V), and then started the
clock with the pump and the preset off, so that nothing held vctrl. Over the next 8 ns vctrl moved
by +0.14 to +0.27 mV (run folder /work/runs/loop-start/exp/tt2, clockstart), part of which may be
the window's state, left by the warm-up with vctrl 7 mV higher. That is a one-off at
the first divided cycles, under the preset in the real start-up, so no circuit change is proposed.

## Fix: warm starts

Every whole-core run of the loop and power benches now starts where a short warm-up of its own deck
ended (commit abebff3). The warm-up is the same deck at the same band, level and preset, with the
pump off, run from zero volts under uic for three input periods, and it saves only its last point.
The run then starts from a DC operating point with every node held at those voltages (`.ic` without
uic), except that vctrl and vn are set to the run's own level and, for the held and step runs, the
pump and bias cell to their operating point. The window, the ladder and the divider thus start in
their running state, and the models' charges agree with the voltages. The start clamps are gone.

The warm-up must be at the run's own band. A band run at 310 warmed up at band 511 read +1.10 ps
against +0.61 ps warmed up at 310, and the difference stayed for 24 cycles. The load units switched
off at the start keep their plates' charge, which sets their load for a long time. The old runs from
zero volts agree with the warm-up at 310 once corrected for their vctrl (+0.52 to +0.62 ps a
cycle). Two, three and eight cycles of warm-up gave +0.613, +0.612 and +0.615 ps.

| Figure, loop bench | tt, cold start | tt, warm start | ff, cold start | ff, warm start |
|---|---|---|---|---|
| Release band | 311 (fast) | 310 (fast) | 344 (slow) | 338 (slow) |
| Move of vctrl before the pump's enable (kick run) | +5.59 mV | -0.03 mV | +2.55 mV | +0.004 mV |
| Held vctrl | 0.5752 V | 0.5652 V | 0.3431 V | 0.3415 V |
| Held vctrl under V_hi / over V_lo | -1.2 / 260.2 mV | 8.8 / 250.2 mV | 259.6 / 12.4 mV | 261.2 / 10.8 mV |
| Phase error of tap 16 | +0.40 ps | +0.41 ps | +0.44 ps | +0.47 ps |
| Dither, peak to peak | 0.14 ps | 0.20 ps | 0.37 ps | 0.43 ps |
| model_match | 7.7 % | 6.2 % | 14.9 % | 19.1 % |
| CPU of the loop bench | 1,246 s | 1,368 s | 1,213 s | 1,718 s |

The cold-start figures are the runs of commit 7f4204e (/work/runs/cmp4/loop_tt and loop_ff), the
warm-start ones `LOOP_WORKERS=2 signoff sim signoff/dll.toml loop --corner CORNER` at commit abebff3
(/work/runs/loop-start/loop_tt and loop_ff), all transistors. At tt the release band and the held
vctrl are back where the 4-fin cell had them (310, 0.5653 V in the CI run).

In the warm band runs vctrl stays within 0.16 mV of its preset level (band 310 at tt and 338 at ff),
so the band runs are free of the jump, and the held vctrl lies inside the window at both corners.
The warm-ups add three periods to every whole-core run. At ff model_match is back at the 19.1 % of
the 4-fin cell's CI run (14.9 % from the cold start), which still meets the 20 % row.

The power bench starts warm the same way. At tt it releases at band 250 (251 cold, 250 with the
4-fin cell) and gives 1.058 mW against 1.060 mW cold, with a start kick of -0.02 mV (`signoff sim
signoff/dll.toml power --corner tt` at commit 4e93aad, /work/runs/loop-start/power_tt, 790 CPU s
against 429 s cold).

## What is left

At ss the warm loop bench releases at band 170 and holds vctrl 1.7 mV under V_hi as before, with a
kick run of -0.04 mV, -0.11 ps of phase error and 7.9 % model_match (`LOOP_WORKERS=2 signoff sim
signoff/dll.toml loop --corner ss` at commit aa4cecf, /work/runs/loop-start/loop_ss, 1,561 CPU s
against 1,338 s cold). The power bench ran warm at tt only. The settle run still starts its transistor window from zero volts, but it holds the
preset for 60 cycles, about six of the preset's time constants, before the release. The pause bench
finds its own lock point with the loop bench's open-loop runs and still starts them from zero volts.
