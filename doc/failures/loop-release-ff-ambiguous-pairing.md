# Loop bench at ff: a band run beyond the detector's reach

The first CI run with the release-point search (on d6d5e96) failed the loop bench at ff before its
first settle run. At ff the fast level is 0.592 V, and band 256 there gives D of about 0.54T, a
tap-16 error of -306 ps at 1.5 GHz. The bench read the detector's decisions for every run with the
error under T/2, but the phase-error measure pairs a tap-16 edge with a tap0 edge only within 0.45T,
so it stopped with "its pairing is ambiguous". The loop bench had been run at ss and tt only, where
band 256 at the fast level lies much nearer T.

The detector itself reads early only from 0.55T (pd_tb.sp at tt), so between 0.45T and 0.5T its
decisions say nothing that the error's sign does not. The search now reads decisions only within
0.45T of T (DETECTOR_REACH in benches/benchcommon.py) and takes the sign of the error beyond, in
the loop, power and mismatch benches alike, with known-answer tests at -306 and +306 ps.

## The settle run's cold pump at ff

With the search mended, the settle run at ff released at the slow level (vps 0.341 V, band 339, Kd
5.5 ps/mV) and read late in every cycle for its whole length. The pump's replica and dummy started
from zero volts (uic) and were still slewing 118 ns later (the replica at 0.386 V against 0.341 V at
its operating point), so the up current reached about a tenth of its 11.9 nA and vctrl moved 1 uV a
cycle instead of 12. At tt and ss the release lies where Kd is 0.2 ps/mV, so the same cold start
cost only a few cycles. The settle run now starts the pump's nodes from their operating point at the
release level, the same deck that the power bench uses for its held run. Rerun by hand on the ff
settle deck with those initial conditions, the loop reached its limit cycle with both decisions and
the error within 0.16 ps.

## The held run's start kick at ff

The CI run on a clean clone of abb65ed then failed lock at ff in the held runs. The settle run had
locked, but both held runs on the whole core read early in every cycle (mean errors -3.77 and -2.77
ps). At the start of a held run every node the bench does not set begins at 0 V, and in the first
100 ps vctrl rose from its initial 0.3418 V to 0.3425 V. The 16-fin preset switch onto vctrl, new
with the faster preset, couples its pmos gate's rise to the rail into vctrl, and the comparators'
inputs and the pump's steering add the rest. At the slow level at ff Kd is 5.4 ps/mV, so those
0.7 mV put tap 16 4 ps early, and the retry moved the start by only 1 ps. At tt and ss, where Kd is
0.2 ps/mV, the same kick is worth 0.15 ps.

Two mends followed. The held and power decks now start the preset switches' gates (rel, prea) and
their shared node (pset) at their released state, which took the kick from 0.75 to 0.55 mV in a
four-cycle run of the ff deck by hand, and a one-sided held run moves its start by at least its own
mean error over Kd. The loop bench at ff was run again on the mended bench outside CI
(`signoff sim signoff/dll.toml loop --corner ff` at 3f346be); no CI run has been made on it.

## The held window at ff

The mended bench's own run at ff (3f346be) locked its settle run and still missed lock. Its first
held run read early throughout (mean -2.71 ps, the kick now 0.55 mV). The retry, moved by that mean
error, started at -0.46 ps and rose to +0.74 ps over its 28 held cycles, but the core's detector
read late only from about +0.6 ps, so the first late came at cycle 22 and no whole limit cycle fit
before the step. The band runs had already shown where the detector flips: band 338 read early at
-0.20 ps and band 339 late at +1.29 ps. The retry now moves the start by the run's mean error less
that flip point (the mean of the release pair's tap-16 errors), so the second held run starts near
the detector's own lock point. tt and ss lock on their first held run and are not touched.

The power bench had long met the same kick by lowering its held run's initial condition by the kick
that its free Kd run shows. The loop bench now does the same with its free fit runs (+0.75 mV at ff
in the CI run on abb65ed, +0.2 mV at tt and under 0.1 mV at ss), so its first held run at ff should
start near its lock point, and the retry above remains for a run that is still one-sided.

## The held run's pump at ff

The bench with the kick correction above (94d45e0, run on its own at ff) missed lock again, now the
other way. Both held runs read late in every cycle, and vctrl stood at 0.34165 V for 30 cycles
while `late` was high, so the pump's up current was gone. The held deck set vctrl, vn and nine of
the pump's nodes with `.ic` under `uic`, and we found that those values do not hold. The kit's
BSIM-CMG models come in through OSDI, and their charges start from zero under `uic`, so in the
first step every node without a linear capacitor to ground leaves its initial value. In a deck of
the pump and bias alone, started from their own operating point, pb went from 0.44 to 0.73 V and vn
from 0.341 to 0.362 V within 33 fs. The replica amplifier that sets vpu runs on nA with a 10 fF
capacitor, so it needs about 100 ns to come back. After 8 ns vpu still stood at 0.61 V against
0.49 V, which turns the up source off at ff. At tt and ss the same start cost much less, because
Kd there is 0.2 ps/mV and the pump's current is ten times larger.

The held and power decks now hold each start node at its value through a switch for the first 50
ps (loop.start_clamps): vctrl, vn, every analog node of the pump and the bias cell's nodes, from an
operating point of the pump and bias at the start level. With the clamps the pump's nodes stayed
within 1 mV of that point over 12 ns, and vctrl rose by about 10 uV a cycle while `late` was high.
When the clamps open, the core's first edges still move vctrl, by -0.55 mV at ff, before the pump is
enabled. A three-cycle run of the same deck measures that move, and the held run starts higher by
as much. The free fit runs' kick is no longer used, since those runs have no clamps.

With this the held run at ff locked on its first attempt (phase error +0.49 ps, dither 0.40 ps),
but its period step was not compared. The recovery at ff ran about 15 % slower than the expected
step and the late half of its limit cycle lasts five cycles, so the run ended before the decisions
turned back. The step run now goes on for ten cycles after the expected recovery instead of six.

Two faults of the bench itself came up on the way. The first version of the parallel settle and
held runs reused the name of the band-run table for the list of held runs, so the printed
band_runs counted held runs (CI run on c3b6888, band_runs = 1); the name was changed in 5b19ddd.
A read of the change then found that the settle run's and the held runs' operating points of the
pump were written to the same deck name from two threads at once, so either run could have started
from the other's level. The settle run's operating point is now taken before the held runs' thread
starts (1332190). Both CI runs before that mend gave the same figures.
