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
     - rx_tb.sp, 1.8 GHz, 0.30 V common mode, 0.15 V swing
     - duty_pct, power_uw
     - plan: 50 ± 2 %, 250 µW
   * - detector
     - pd_tb.sp, 1.5 GHz
     - offset magnitude, window decisions at 0.4T, 0.7T, 1.3T, 1.6T, alternating decisions at 5, 1
       and 0.3 ps
     - plan: 1.2 ps; late, early, late, early; 24 of 24 right
   * - flags
     - flags_tb.sp, 1.5 GHz
     - divided cycles that missed both flags or the guard, late-only cycles in the all-late run,
       clear margin
     - 0 missed, 3 of 3, above 0
   * - pump
     - cp_tb.sp up to its transient runs
     - worst up/down mismatch and leakage of the nine levels from vlo + 10 mV to vhi - 10 mV
     - plan: 2 % of Icp each
   * - comparators
     - cmp_tb.sp, 225 MHz, common modes 0.54, 0.35 and 0.70 V
     - cases that decided, worst offset, worst kickback on inn (the ladder tap)
     - 3 of 3; plan: 10 mV, 0.2 mV
   * - divider
     - div8_tb.sp
     - output period over input period at 1.2 and 1.8 GHz
     - 8 (7.99 to 8.01)

The corner runs already cover one crossing. The ss corner's line bench sweeps -40 C at 0.665 V
with the passives at 1.2, which is slow_cold, and so do the pump currents of ``make pump`` at ss,
-40 C. Our slow_cold runs repeat both to the last digit (328.8 ps, 2930 ps and 99.61 % for the
line, 0.46 % and 0.24 % for the pump), which also shows that the crossing runner sets the same
conditions as signoff. The other three crossings are new.

Results
-------

All figures are transistors on the schematic netlists, from one ``make crossings`` run at commit
bdebd0c (benches/crossings.py, two simulators at a time, 3,416 CPU seconds in all). The runner
writes every run's command and CPU time to build/crossings/results.csv. The flags guard row and
the comparator's decided-cases row were added after that run, and their figures were read from the
same logs (``benches/crossings.py --judge-again``).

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
     - **1 of 8**
     - 0 of 8
     - 0 of 8
     - 0
   * - flags, late-only cycles in the all-late run
     - 3 of 3
     - **2 of 3**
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
     - 0.46
     - 0.07
     - 0.05
     - 0.09
     - at most 2
   * - pump leakage, worst (%)
     - 0.24
     - 0.02
     - 0.03
     - 0.05
     - at most 2
   * - comparator cases that decided
     - 3 of 3
     - **2 of 3**
     - 3 of 3
     - 3 of 3
     - 3 of 3
   * - comparator offset, worst (mV)
     - 0.019
     - 0.038
     - 5.76
     - 0.082
     - at most 10
   * - comparator kickback on inn, worst (mV)
     - 0.102
     - **0.202**
     - 0.110
     - **0.204**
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
     - 311
     - 309
     - 327
     - 337
   * - pd_tb.sp
     - 106
     - 121
     - 134
     - 123
   * - cmp_tb.sp
     - 81
     - 92
     - 87
     - 84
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
gives the right decision in every case. The pump is at its worst at slow_cold, where
Icp at vlo + 10 mV is only 1.5 nA.

Two side figures of the line bench are worth knowing. The largest band step u is 7.88 ps at
slow_cold and 3.78 ps at ss_light_rc, against the plan's 3 ps, which is the known miss at ss
(doc/failures/dstage-split-carry-step.md). The rise-minus-fall difference of D stays within ±2.7 ps.

What misses
-----------

Flags at fast_hot. One divided cycle of eight had no guard in the alternating run, and one of three
had early_seen in the all-late run. In both runs it is the first cycle counted. At this crossing the
clock tree's first rising edge comes one divided cycle earlier than at the other crossings (rise 3
of logic_clk at 5.00 ns here against 11.78 ns at slow_cold), so the bench's edge count starts in
the cycle that still holds the start-up from zero volts. A copy of the deck that counts from the
next edge gave 8 of 8 and 3 of 3 (doc/failures/crossing-flags-first-cycle-fast-hot.md).

Comparators at fast_hot. At the 0.70 V common mode the comparator never switched, so the offset
measure failed, and its kickback was 0.202 mV. That common mode lies 35 mV above the 0.665 V
supply, and the comparators never see it in the core, where vhi is 0.545 V at this supply. At the
two other common modes the offset is 0.04 mV and the kickback 0.16 mV, and a copy of the deck with
the third case at the supply itself decided normally. The same case gives the 5.76 mV offset at
ss_light_rc (doc/failures/crossing-cmp-common-mode-above-supply.md).

Comparators at ff_heavy_rc. Kickback on inn is 0.204 mV at 0.35 V common mode, the case left open
at ff, -40 C (doc/failures/cmp-preamp-node-caps.md). With 100 fF on the tap instead of 50 fF the
same deck gives 0.102 mV (doc/failures/crossing-cmp-kickback-ff-heavy-rc.md).

Only the kickback case needs a circuit change, a capacitor on the ladder taps in the bias cell. The
other two are bench changes in flags_tb.sp and cmp_tb.sp. None of the three is made here.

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
