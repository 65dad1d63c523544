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

## Where the model and line benches spend their CPU

In the CI run on 4eeaef2 the spec part's length was set by the loop bench at ss. The file times of
its run folders give each bench's start and end, counted from the start of the spec part:

| Bench | Started | Ended | Wall | cpu_s |
|---|---|---|---|---|
| loop tt, ss, ff | 0 s | 1,884, 2,288, 1,830 s | 1,830 to 2,288 s | 2,266 to 2,656 s |
| line, six points | 0 s | 541 to 843 s | 541 to 843 s | 254 to 423 s |
| power tt | 541 s | 2,253 s | 1,712 s | 980 s |
| mismatch ss | 583 s | 1,950 s | 1,367 s | 1,476 s |
| model ss, tt, ff | 610 to 735 s | 2,114 to 2,201 s | 1,466 to 1,512 s | 1,876 to 1,918 s |
| logic | 843 s | 930 s | 87 s | 85 s |
| window fault: model ff, ss, tt | 0 s in the fault part | 772, 391, 382 s | 382 to 772 s | 813 to 1,727 s |
| tap buffer fault: mismatch ss | 0 s in the fault part | 699 s | 699 s | 1,373 s |

The line points each averaged half a core over their two workers, and the power bench 0.6 of one,
because they run below the loop's priority on a machine loaded near 18.

That run logged the line bench's CPU deck by deck. Each point runs eight direct runs of the whole
line (four of them at vps) and six chain runs, and the direct runs take about three quarters of it.

| Point | 8 direct runs | of which the 4 at vps | 6 chain runs | Bench (cpu_s) |
|---|---|---|---|---|
| tt -40 C | 239.9 s | 136.0 s | 85.0 s | 324.9 s |
| tt 125 C | 220.7 s | 121.4 s | 71.5 s | 292.1 s |
| ss -40 C | 336.7 s | 227.0 s | 86.4 s | 423.2 s |
| ss 125 C | 284.3 s | 177.5 s | 84.7 s | 369.1 s |
| ff -40 C | 205.5 s | 112.9 s | 64.5 s | 270.1 s |
| ff 125 C | 202.7 s | 109.0 s | 50.9 s | 253.7 s |

Of the model bench it logged only the total (1,876 s at ss), the two supply runs (123 s at ss, 133
at tt, 128 at ff) and the jitter estimate (716 s at ss, of which 635 s in the two kick decks, and
703 and 729 s of kicks at tt and ff). The model bench now logs its CPU by part, so the split below
comes from our run of it at ss on this branch (`signoff sim signoff/dll.toml model --corner ss`,
two simulators at once, the machine loaded near 8 to 12 by other work). Every figure it printed
but cpu_s and noise_cpu_s was the same as in the CI run, and its CPU was 1,888 s against 1,876 s.

| Part | Runs | CPU s at ss | Share |
|---|---|---|---|
| Chains of the line table (5 vctrl levels at -40 and 125 C) | 30 | 380 | 20 % |
| Direct lines across a carry | 4 | 109 | 6 % |
| Supply runs on transistors | 2 | 117 | 6 % |
| Detector bisection | 1 (27 transients) | 52 | 3 % |
| Window comparators | 1 | 40 | 2 % |
| Pump sweeps, receiver, ladder | 4 | 16 | 1 % |
| Estimate: kick decks | 2 | 637 | 34 % |
| Estimate: timing run | 1 | 54 | 3 % |
| Estimate: control path, bias gains, device noise of 9 node classes | 11 | 38 | 2 % |
| Start-ups (Icarus) | 3 | 3 | |
| Ramps (Icarus) | 6 | 198 | 10 % |
| Bandwidth runs (Icarus) | 12 | 230 | 12 % |
| Supply model run (Icarus) | 1 | 12 | 1 % |
| Compiles and the bench itself | | 3 | |

The same deck costs very different CPU on this machine depending on what else runs on it. A direct
run of the CI run's folder (ss, -40 C, band 207) took 36.1 s at 01:52 and 18.6 s an hour later, and
the kick deck that the CI run logged inside 635 s for two took 284 s alone at a load near 5, against
637 s for two in our run at a load near 10. The CI run's load near 18 cost more than any one deck's
own work, so a change to a deck is judged on its instruction count or on pairs of runs started side
by side.

## Mends in the model and line benches

The mends change how many simulators run at once and what a deck keeps in memory, and nothing that
a row reads. Every printed figure of the model bench at ss and ff and of the line bench at ss (-40
and 125 C) on this branch is the same, digit for digit, as in the CI run on 4eeaef2, cpu_s and the
estimate's own CPU aside, and so is every line of the model bench's log but the CPU figures (runs
`signoff sim signoff/dll.toml model --corner ss` and `--corner ff`, and `line --corner ss -j 2`).

| Change | Effect |
|---|---|
| The line bench runs one deck at a time (LINE_WORKERS, default 1), before two | the six line points of CI start six simulators beside the loop corners instead of twelve; our two ss points ran side by side in 421 s wall (404 and 355 CPU s, against 423 and 369 s and 843 and 734 s wall in the CI run) |
| The model bench holds at most three simulators at once over its block runs, its model runs and the estimate (MODEL_WORKERS, default 3, one limit for every pool) | its own pool ran four and the estimate's pool up to four more beside it, so the three model corners could run 24 simulators at once in the spec part; now at most 9 |
| The model runs start with the three start-ups, which the estimate waits for | the estimate no longer waits behind the ramps |
| Transient decks of the line bench, the model bench's block runs and the estimate keep only the vectors they write (`.save`) | the waves are the same byte for byte, and a direct run needs 22 MB instead of 72 MB; no CPU (below) |
| The model bench and the estimate log their CPU by part, and the CPU table after `make signoff` gives each bench run's wall seconds beside its CPU | the tables above come from the logs and the run folders |

The `.save` lines gave 0.4 % fewer instructions on a chain deck (cachegrind, 23.54 against 23.64
billion), so they do not cut CPU. Pairs of the CI run's decks started side by side had suggested
otherwise, from 27 % less on a chain deck to 11 % more on the slowest direct run, which is the
scatter of this machine. They stay because every transient then needs a fraction of the memory, with
up to twenty simulators at once in a CI run, and because the waves do not change (checked on a
chain, two direct runs, a supply run, the timing run, a kick deck and both window decks at ff, where
the first still stops at the same time point and hands over to the careful run).

Our model benches ran with two simulators at once (MODEL_WORKERS=2), on a machine loaded near 8 to
12 by other work. At ss the bench took 1,168 s wall and 1,888 CPU s, against 1,504 s and 1,876 s in
the CI run, and at ff 896 s and 1,755 CPU s, against 1,466 s and 1,901 s. At two, the window fault's
full bench at ff (1,727 CPU s and 772 s wall at four in the CI run) would take about as long as our
ff run and set the fault part's length, so three is the default. Three has not been run. The CPU
that CI gains comes from the lower load, which only a CI run can show: in the CI run on 4eeaef2 the
spec part's benches used 17,398 CPU s, about a third more than on an idle machine.

Three cuts were looked at and not made, because each would move a printed figure:

- The kick schedule is as short as the estimate's rule allows. The receiver's 30 kicks must follow
  the detector's 8, since a kick on the detector's input node moves ck0, and that chain of 38 kicks
  sets the schedule's length. None of its taus can go: in the CI run at ss the receiver's pair at
  +0.9 still moved its edge by 25 % and rxo by 30 % of the peak, and the detector's node at -0.6 by
  66 %, far above the 10 % that the first and last tau must reach. The line stage's last tau (+1.8,
  under 1 % of its peak at every corner) could go, but the stage group does not set the length.
- A bandwidth run's length is set by the testbench's own counts (4,096 settling cycles, at least
  4,096 a point, more until the point's uncertainty is under 0.1), and its figure moves with its
  noise when they are cut.
- The ramps are 100 us long by the specification, and the detector's bisection steps set the
  resolution of the offset and window edges that go into the model's parameters.

## The run on abb65ed

With the release point, the faster preset and the new benches' cases, a clean clone of abb65ed ran
its spec part in 2,833 s (47 minutes). The spec benches used 17,560 CPU seconds, about as many as
on 4eeaef2, but the load stayed near 12 instead of 18, because the line bench now runs one deck at a
time and the model bench at most three simulators over all its pools. The model bench took 1,730
to 1,745 CPU s a corner (about 1,900 before) and the line points 233 to 397 s. The loop bench set
the length: at ff its first held run read early in every cycle and the second did too, so it ran
two held and step runs (3,194 CPU s, 2,833 s wall), and at ss it took 2,232 s. The run was stopped
before its faults to free the machine for the mended loop bench. The mends left are the loop's
second held run (its start now moves by the first run's own mean error, so a repeat should be rare),
its band runs (597 to 861 CPU s a corner), and a cheaper kick schedule in the estimate.

## The run on c3b6888

The loop bench at ff now locks on its first held run (the start clamps and the kick run of the
failure note "Loop bench at ff: a band run beyond the detector's reach"), and its settle run goes
beside the kick, held and step runs, since the held start now comes from the fit runs. On a clean
clone of c3b6888 the whole CI run took 1,421 s (24 minutes): pytest and the netlists about 30 s,
the spec part 1,070 s and the planted faults 330 s. The spec benches used 8,422 CPU seconds and the
faults' benches 2,090, about 175 CPU minutes in all, so the run is inside both of our bounds.

| Bench | CPU a corner on c3b6888 | On abb65ed | Wall on c3b6888 |
|---|---|---|---|
| loop | 1,160 / 1,334 / 1,210 s (tt / ss / ff) | 2,188 / 2,585 / 3,194 s | 838 / 989 / 894 s |
| model | 861 / 866 / 837 s | 1,734 / 1,745 / 1,730 s | 744 / 765 / 652 s |
| mismatch (ss) | 731 s | about 1,500 s | 762 s |
| line (6 points) | 881 s | about 2,000 s | 220 to 509 s each |

The loop's gain at ff comes from one held run instead of two. Everywhere else the same runs cost
about half the CPU of the earlier runs: the model bench did exactly the runs of abb65ed and printed
the same figures. We do not know what made the machine that much faster for this run, so a later
run on a busier machine may take longer again. The margin is about 20 minutes.

A second run on a clean clone of e070b9b (the same benches, with the loop's band_runs count mended)
gave every row the same figure and took 2,345 s (39 minutes): spec part 1,760 s, faults 551 s. Its
spec benches used 13,662 CPU seconds and the faults' benches 3,524, about 286 CPU minutes, so the
same work cost 1.6 times the CPU of the run on c3b6888. Both runs are inside 45 minutes and 300 CPU
minutes, the second with little to spare, so the CPU of the spec benches is the figure to watch
when the flow is added.

A third run on a clean clone of 1332190 (the loop bench's settle run now takes its pump operating
point before the held runs start) again gave every row the same figure. It took 1,507 s (25
minutes): spec part 1,134 s and faults 342 s, with 8,854 and 2,148 CPU seconds (183 CPU minutes).
So the CPU of the same work has varied by 1.6 times between runs on this machine, and the budget
for the flow has to be kept against the dearer of them.

The run on 4d81045 adds the flow bench and the layout fault, and has the cascoded window
comparators. It took 1,790 s (30 minutes): spec part 1,206 s and faults 558 s. The spec benches used
9,336 CPU seconds (the flow bench 520 of them, with two cores) and the faults' benches about 3,040
(the layout fault's flow 768), about 206 CPU minutes in all. The flow bench's two threads raised the
load to about 16 for the first quarter of an hour.
A second run on a clean clone of 0576617 (docs and the pending list changed since 4d81045) gave every
row the same figure in 1,730 s (29 minutes), with 8,952 and 3,055 CPU seconds (200 CPU minutes).
A third run on a clean clone of 78b1580 gave every row the same figure in 1,622 s (27 minutes), with
8,428 and 2,914 CPU seconds (189 CPU minutes).

The CI run on a clean clone of 4ea7a8b took 2,458 s (41 minutes): spec part 1,534 s and faults
781 s, with 11,845 CPU seconds in the spec benches and about 4,300 in the faults' (the window
fault's three model corners 2,229, the layout fault's flow 1,210, the tap buffer fault's mismatch
bench 777, the logic fault 86), about 269 CPU minutes in all. Both are inside 45 minutes and 300 CPU
minutes, with less to spare than before. The new cost is the warm-up of every whole-core run (the
loop bench 1,448 to 1,583 CPU s a corner, from 1,160 to 1,334), the detector driven through the
core's stages and the eight-point line table in the model bench (1,257 to 1,340 s, from 837 to
866), the power bench's warm-ups (686 s, from 429) and the clock gates in the flow (872 s, from
520). The loop and model benches are where a later change must save first.
