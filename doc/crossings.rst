Crossings of the corner ranges
==============================

Our three corners tie each process to one supply, one temperature and one end of the passives'
spread (ss with 0.665 V, 125 C and rscale = cscale = 1.2, ff with 0.735 V, -40 C and 0.8). Real
parts can sit anywhere in those ranges, so before the corners count as closed we run each block's
shortest bench once at the crossings that pull them apart. These runs are outside CI.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply (V)
     - Temperature (C)
     - rscale, cscale
   * - slow_cold
     - ss
     - 0.665
     - -40
     - 1.2
   * - fast_hot
     - ff
     - 0.665
     - 125
     - 0.8
   * - ss_light_rc
     - ss
     - 0.665
     - 125
     - 0.8
   * - ff_heavy_rc
     - ff
     - 0.735
     - -40
     - 1.2

cwire stays at 0.15 fF in every crossing.

Benches and limits
------------------

Each block runs the bench behind its figures in the Blocks and Line tables of the project's
Results, with the deck's own stimulus and only the models, temperature and parameters changed. The
line goes through signoff (``signoff sim signoff/dll.toml line --corner ss --at vdd=0.665 --at
temp=-40 --at rscale=1.2 --at cscale=1.2``), so it gets exactly one temperature per crossing. The
pump runs the ladder and current part of cp_tb.sp, as ``make pump`` does. The divider had no kept
deck, so we wrote benches/div8_tb.sp: tap 0's driver, tap buffer and load into div8, at 1.2 and
1.8 GHz, started from zero volts.

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Figure
     - Limit
   * - line, bias, tap buffers
     - line bench
     - tmin_ps, tmax_ps, overlap_pct
     - rows range_fast (at most 555.6 ps), range_slow (at least 833.3 ps), band_overlap (at least
       10 %)
   * - receiver
     - rx_tb.sp, 1.8 GHz, 0.30 V common mode, 0.15 V swing (into a light load; ``make rx`` runs the
       receiver into S0 and the line at every crossing, doc/receiver.md)
     - duty_pct, power_uw
     - plan: 50 ± 2 %, 250 µW
   * - detector
     - pd_tb.sp, 1.5 GHz
     - offset magnitude, window decisions at 0.4T, 0.7T, 1.3T, 1.6T, alternating decisions at 5, 1
       and 0.3 ps
     - plan: 1.2 ps; late, early, late, early; 24 of 24 right
   * - flags
     - flags_tb.sp, 1.5 GHz, logic_clk edges counted from two divided cycles after the start
     - divided cycles that missed both flags or the guard, late-only cycles in the all-late run,
       clear margin
     - 0 missed, 3 of 3, above 0
   * - pump
     - cp_tb.sp up to its transient runs
     - worst up/down mismatch and leakage of the nine levels from vlo + 10 mV to vhi - 10 mV
     - plan: 2 % of Icp each
   * - comparators
     - cmp_tb.sp, 225 MHz, common modes 0.77, 0.5 and 1.0 of vdd
     - cases that decided, worst offset, worst kickback on inn (the ladder tap)
     - 3 of 3; plan: 10 mV, 0.2 mV
   * - divider
     - div8_tb.sp
     - output period over input period at 1.2 and 1.8 GHz
     - 8 (7.99 to 8.01)

The corner runs already cover one crossing. The ss corner's line bench sweeps -40 C at 0.665 V
with the passives at 1.2, which is slow_cold, and so do the pump currents of ``make pump`` at ss,
-40 C. Our slow_cold runs repeat both to the last digit (328.8 ps, 2930 ps and 99.61 % for the
line, 0.68 % and 0.33 % for the pump), which also shows that the crossing runner sets the same
conditions as signoff. The other three crossings are new.

Results
-------

All figures are transistors on the schematic netlists. The line, receiver, detector, pump and
divider rows come from one ``make crossings`` run at commit bdebd0c (benches/crossings.py, two
simulators at a time, 3,416 CPU seconds in all). The runner writes every run's command and CPU time
to build/crossings/results.csv.

The flags and comparator rows come from a rerun at commit 3f6e1bd, after the two bench fixes
described under Bench faults. Each block and crossing ran on its own, one simulator at a time, for
example ``benches/crossings.py --crossing fast_hot --block flags --out
build/crossings_fix/flags-fast_hot``, which leaves its results.csv in that folder. These eight
runs took 1,440 CPU seconds (1,180 for flags, 260 for the comparators).

The pump rows come from a rerun at commit c9e058b with the faster preset (the 17.5 kohm ladder and
the 16-fin preset switches), ``benches/crossings.py --block cp``, 222 CPU seconds.

The comparator rows are those of the 4-fin cell. The cascoded cell that replaced it decides every
case at every crossing too, with offsets up to 8.03 mV at fast_hot, and its kick on the stand-in is
given in the document "Window comparators" (commit 7f4204e). A later cell with input-following
cascodes and a clocked dummy on the preamplifier outputs (commit 2a91622) held the kick to 0.012,
0.122, 0.045 and 0.025 mV and the offset to 0.19 mV at most (``benches/crossings.py --block cmp``,
run folder /work/runs/cmp-kick/r1/crossings, 275 CPU seconds), but it was not landed (document
"Window comparators", section "Input-following cascodes").

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold
     - fast_hot
     - ss_light_rc
     - ff_heavy_rc
     - Limit
   * - line tmin (ps)
     - 328.8
     - 244.7
     - 337.4
     - 214.4
     - at most 555.6
   * - line tmax (ps)
     - 2930
     - 1082
     - 1721
     - 1302
     - at least 833.3
   * - line band overlap (%)
     - 99.61
     - 98.78
     - 98.95
     - 99.28
     - at least 10
   * - receiver duty cycle (%)
     - 50.10
     - 50.09
     - 50.17
     - 50.05
     - 48 to 52
   * - receiver power (µW)
     - 50.2
     - 108.7
     - 67.9
     - 114.9
     - at most 250
   * - detector offset (ps)
     - 0.002
     - 0.002
     - 0.002
     - 0.001
     - at most 1.2
   * - detector window decisions right
     - 4 of 4
     - 4 of 4
     - 4 of 4
     - 4 of 4
     - 4 of 4
   * - detector alternating decisions right
     - 24 of 24
     - 24 of 24
     - 24 of 24
     - 24 of 24
     - 24 of 24
   * - flags, cycles without both flags
     - 0 of 8
     - 0 of 8
     - 0 of 8
     - 0 of 8
     - 0
   * - flags, cycles without the guard
     - 0 of 8
     - 0 of 8
     - 0 of 8
     - 0 of 8
     - 0
   * - flags, late-only cycles in the all-late run
     - 3 of 3
     - 3 of 3
     - 3 of 3
     - 3 of 3
     - 3 of 3
   * - flags, clear margin (ps)
     - 133
     - 198
     - 132
     - 221
     - above 0
   * - pump mismatch, worst (%)
     - 0.68
     - 0.12
     - 0.10
     - 0.18
     - at most 2
   * - pump leakage, worst (%)
     - 0.33
     - 0.04
     - 0.05
     - 0.10
     - at most 2
   * - comparator cases that decided
     - 3 of 3
     - 3 of 3
     - 3 of 3
     - 3 of 3
     - 3 of 3
   * - comparator offset, worst (mV)
     - 0.019
     - 5.82
     - 5.79
     - 0.089
     - at most 10
   * - comparator kickback on inn, worst (mV)
     - 0.102
     - 0.167
     - 0.099
     - **0.203**
     - at most 0.2
   * - divider ratio at 1.2 / 1.8 GHz
     - 8 / 8
     - 8 / 8
     - 8 / 8
     - 8 / 8
     - 8

CPU seconds of each run:

.. list-table::
   :header-rows: 1

   * - Bench
     - slow_cold
     - fast_hot
     - ss_light_rc
     - ff_heavy_rc
   * - line bench
     - 356
     - 152
     - 183
     - 216
   * - flags_tb.sp
     - 267
     - 294
     - 317
     - 302
   * - pd_tb.sp
     - 106
     - 121
     - 134
     - 123
   * - cmp_tb.sp
     - 58
     - 56
     - 73
     - 73
   * - div8_tb.sp
     - 53
     - 48
     - 44
     - 46
   * - cp_tb.sp, currents
     - 49
     - 28
     - 43
     - 69
   * - rx_tb.sp
     - 4
     - 4
     - 4
     - 4

What works
----------

The line keeps its range at every crossing. The least room is tmax at fast_hot, 1082 ps against
833.3 ps, which is still more than the ff corner's own 931 ps, because the low supply slows the
line. The receiver, detector, pump and divider pass everywhere with wide margins, and the detector
gives the right decision in every case. With the fixed benches the flags are right in every counted
cycle at every crossing, and the comparators decide in every case. The pump is at its worst at
slow_cold, where Icp at vlo + 10 mV is only 1.5 nA.

Two side figures of the line bench are worth knowing. The largest band step u is 7.88 ps at
slow_cold and 3.78 ps at ss_light_rc, against the plan's 3 ps, which is the known miss at ss
(doc/failures/dstage-split-carry-step.md). The rise-minus-fall difference of D stays within ±2.7 ps.

What misses
-----------

Comparators at ff_heavy_rc. Kickback on inn is 0.203 mV at half the supply (0.368 V), the case left
open at ff, -40 C (failure note "cmp: capacitors on the preamplifier outputs"). Before the common
modes followed the supply it was 0.204 mV at 0.35 V. With 100 fF on the tap instead of 50 fF the
same deck gave 0.102 mV (failure note "cmp: kickback on the ladder tap over 0.2 mV at ff with heavy
passives"). This needs a circuit change, a capacitor on the ladder taps in the bias cell, which is
not made here.

Bench faults
------------

The first run found two faults in block testbenches, not in circuits. Both decks are fixed at
3f6e1bd, and the flags and comparator rows above are from the rerun.

Flags at fast_hot. One divided cycle of eight had no guard in the alternating run, and one of three
had early_seen in the all-late run. In both runs it was the first cycle counted. The bench counted
logic_clk's rising edges by number from time zero and started at the third. At this crossing the
clock tree's third rising edge comes one divided cycle earlier than at the other crossings (5.00 ns
here against 11.78 ns at slow_cold), so the count started in the cycle that still held the start-up
from zero volts. The deck now counts its edges from two divided cycles after the start (10.72 ns),
with the same number of cycles and the same figures. It now starts at 11.78 ns at slow_cold, as
before, and at 15.67 ns at fast_hot, where the edge at 10.33 ns falls just before the fixed time.
In the rerun every counted cycle was right at every crossing, and the clear margins did not change
(failure note "flags bench: the first counted cycle holds the start-up at ff, 0.665 V, 125 C").

Comparators at the 0.665 V crossings. The third common mode was a fixed 0.70 V, which lies 35 mV
above the supply there. At fast_hot the comparator never switched at that level, so the offset
measure failed. The three common modes are now 0.77, 0.5 and 1.0 of vdd, the old values at tt, and
in the rerun every case decided at every crossing. At the rail the offset is 5.82 mV at fast_hot and
5.79 mV at ss_light_rc (5.76 mV at 0.70 V before), against at most 0.04 mV at the lower common
modes. So the large offset at 125 C comes from the rail itself, and it is inside the 10 mV limit
(failure note "cmp bench: a common mode above the supply at 0.665 V").

Doubled wire load
-----------------

The wire study reruns the benches with cwire at 0.3 fF, and doc/wires.rst (generated by
scripts/wires.py) sets every row's margin beside the CI run's. So far the line and the loop have
run at all three corners. The line still holds everywhere, but its fast end moves by 38 to 119 ps,
most at ss, so range_fast at ss and 125 C keeps only 9.2 % of its limit (504.5 ps against
555.6 ps). The loop locks at tt and ff with figures close to the nominal ones (dither 0.14 and
0.24 ps, model_match 11.3 and 13.7 %). At ss the loop bench stopped before its held run, because
its band run extrapolated the crossing below its lowest sampled code
(doc/failures/wires-loop-ss-band-extrapolated.md). With the band run's codes moved to 96 and 192
in a copy of the bench, so that the secant no longer extrapolates, the loop locked at ss in band 96
with a phase error of 0.12 ps, 0.18 ps of dither and model_match at 9.7 % (1,816 CPU seconds).
That run is not in doc/wires.rst, because its bench differs from the one in the repository.

At ff and -40 C the line bench's smallest band step came out at -0.06 ps with doubled wires, so
D(b) there is no longer monotonic by a hair, against the plan's u > 0. The power, mismatch and model
benches have not been run with doubled wires.

Running it
----------

``make crossings`` runs everything and prints each figure as ``block.crossing.figure = value``, then
fails if any figure misses. The tables go to build/crossings/table.rst and results.csv.
``benches/crossings.py --crossing fast_hot --block flags`` runs a single case. ``make wires``
runs every bench with doubled wires, one run at a time, and then writes doc/wires.rst from
build/wires and the nominal run in NOMINAL (default build/signoff/dll). ``make wires-doc`` only
writes the document. The run took about
40 minutes on two cores with the machine otherwise busy.
