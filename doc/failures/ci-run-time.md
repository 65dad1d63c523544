# Sign-off run: over 45 minutes with the power, mismatch and jitter benches

The CI run on a clean clone of 132f173 took 3,622 s (60 minutes) on eight cores against the 45 minutes
we allow. The spec part took 2,058 s and the planted faults 1,540 s.

## Causes

- The power, mismatch and jitter benches added about 5,000 CPU seconds to the spec part.
- The loop bench ran a 40-cycle held run beside its step run, although the step run repeats the
  same start for its first 36 cycles (about 450 CPU seconds a corner).
- The model bench spent up to 97 CPU seconds a corner on cold pump sweeps with a 1 TOhm shunt that
  never converge, 159 s at ff on a window run in 2 ps steps, and a third supply run that does not
  move the least-squares slope of the other two.
- signoff gives each planted fault its share of the cores (8 over 3 faults, so 2), so the window
  fault's model bench ran two corners side by side and then the third: two model bench runs back to
  back, about 25 minutes.

## Mends

| Change | Effect |
|---|---|
| The held figures come from the cycles before the period step of the one transistor run, which now steps at cycle 32 and stops 6 cycles after the recovery | one whole-core run a corner instead of two, and 12 cycles fewer than the old step run |
| Cold pump sweeps start at 100 GOhm | 28 to 97 CPU s a corner in the model bench, and the failed sweep at ff in the loop bench |
| Careful window run in 5 ps gear steps | 65 s against 159 s at ff, thresholds equal to 0.1 uV |
| Supply runs either side of nominal only | one run of about 55 s a corner |
| The model bench's block runs share one pool, and the window run no longer holds up the second pass; the jitter estimate runs its .noise, gain and control decks on a pool | shorter model bench, same CPU |
| signoff runs nine jobs (`make signoff`, SIGNOFF_JOBS) | the three loop corners start at once, and each fault gets three cores, so the window fault runs its three model benches side by side |

Two other mends were tried and dropped:

- The kick transient split into one deck per tau failed the margin check at ff and doubled the
  kicks' CPU (doc/failures/noise-kick-decks-per-tau-scatter.md).
- With every bench job started at once (16 jobs), the run took 2,820 s. The fault part fell to
  722 s, but the spec part stayed at 2,069 s, because the benches at a lower priority cost about a
  fifth more CPU than with eight jobs (line 1,867 against 1,490 s, mismatch 1,479 against 1,196 s).

A window-comparator bench (benches/window.py, `make window`) was written to catch the window fault
in 30 CPU seconds, but one circuit fault must move a row of the model, so the window fault stays on
lock_time and the bench remains a block check outside CI.

## Result

The CI run on a clean clone of c561f38 (the kick schedule of the jitter estimate also cut in time
into two decks that run side by side) took 2,341 s (39 minutes) on eight cores with nothing else
running: spec part 1,567 s, faults 749 s, pytest and the netlists the rest. The benches used 12,043
CPU seconds. Every row's figure is the same as in the run on 132f173 or within the small moves that
the shorter held window and the split kick decks give (dither 0.195 against 0.20 ps at tt,
model_match 4.5 against 4.7 % at tt, jitter 0.264 against 0.262 ps at ff, bandwidth 171.3 against
172.3 MHz at ff).

In the fault part the window fault's three model benches and the one-fin tap buffer fault's
mismatch bench each take about twelve minutes side by side, so that part cannot shrink much more
while one circuit fault must move a model row. The run on 69925cf, without the split kick decks and
with an OpenROAD run of the logic beside it on two threads, took 2,812 s, which shows how little
room is left: the logic's flow and its layout fault, still to come, add about 780 and 700 CPU
seconds, so the next mends are the loop's band and fit runs on the line alone and its settle run
beside the held and step run.

A second CI run, on a clean clone of d8daa13 (the same benches, with the run-folder set-up of the
loop and window benches moved to benchcommon), gave the same figure for every row and took 2,277 s:
spec part 1,726 s, faults 528 s, 13,156 CPU seconds in the benches. The two runs differ by about
three minutes in each part with nothing else running, which is the spread to expect between runs.

## The run on 9778da8

The pump gate, the jitter estimate from the simulated spectra and the bandwidth at four lock points
a frequency made the run longer again. On a clean clone of 9778da8 it took 3,190 s (53 minutes):
pytest and the netlists about 34 s, the spec part 2,386 s and the faults 770 s. The spec benches
used 17,821 CPU seconds and the faults' benches 4,601, about 374 CPU minutes in all.

| Bench | CPU a corner on 9778da8 | On c561f38 | Why it grew |
|---|---|---|---|
| loop | 2,420 to 2,773 s | 1,606 to 1,895 s | 16.0 to 17.3 s a core cycle against 10.9 to 11.0 s, with the pump gate's 112 devices and heavier neighbours |
| model | 1,826 to 1,883 s | 1,174 to 1,197 s | 8 more kick cycles, 6 more bandwidth runs, the gated pump's tap copies in the model, about 700 to 760 s of estimate |
| mismatch (ss) | 1,515 s | about 1,200 s | neighbours only |
| line (6 points) | 2,072 s | about 1,490 s | neighbours only |

The load average stayed near 18 on eight cores through the spec part, because the nine signoff
jobs each run pools of their own (the model bench four workers and its estimate more, the mismatch
bench three, the line bench two), so every bench paid about a third more CPU than on an idle machine.

One mend was made here: the model bench starts its jitter estimate and bandwidth runs only once every
start-up has locked. Under the window fault the benches at tt and ss then took 698 and 737 CPU s
instead of about 1,800, while at ff the faulty start-ups still locked (late) and the bench ran in
full. The mends still to make are the loop's band and fit runs (about 880 CPU s a corner at ss on the
whole core), fewer pool workers per bench so that the machine is not oversubscribed, and a cheaper
kick schedule in the estimate.

A second run, on a clean clone of 4eeaef2 (the pause and ripple benches' set-up moved into
benchcommon, nothing in CI changed), gave every row the same figure and took 3,100 s: spec part
2,288 s, faults 775 s, 17,398 CPU seconds in the spec benches and 4,855 in the faults' benches.
