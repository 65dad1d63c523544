# cmp: offset spread of the 4-fin pairs against the 10 mV to the presets

The window comparators were drawn with 4-fin input pairs in the preamplifier and in the latch. The
comparator mismatch bench at ss (30 seeds, transistors) gave a trip spread of 13.9 mV sigma for
cmp_hi and 11.3 mV for cmp_lo, 3 sigma of 41.6 and 33.9 mV, against the 9.5 mV that separate each
outer preset from its window edge at ss. 11 of the 30 seeds put cmp_hi's trip below the fast preset
(at worst 18.2 mV below, seed 16) and 5 put cmp_lo's above the slow preset (13.7 mV, seed 23), so
a loop released there starts with a comparator asserted. These figures come from the bench's
coarse ramp alone (3 mV a decision, upwards only, the ramp of commit 0f50482), because the fine
ramp of that first version was too narrow for a hysteresis of up to 4.6 mV that some seeds show
(seed 3, cmp_lo).

By hand, the preamplifier's pair alone gives 10.6 mV. The rest is the latch's own offset divided by
the preamplifier's gain, about 2.5 at ss (its 0.12 V drop over n kT/q), so a larger preamplifier
pair alone cannot bring 3 sigma under 10 mV.

Moving the presets inward by the spread was checked on the line tables of the CI run on 4eeaef2
(model bench, a cubic fit of D over the five vctrl levels, a hand calculation). The passes keep
hundreds of ps of overlap, but at ff and -40 C D(511) at the slow preset falls from 969 ps to
about 842 ps for a 25 mV move (864 ps for 20 mV) in the fitted table, whose value at the present
preset is 4 % above the line bench's 931 ps, so range_slow (833.3 ps) would fail for a move of
about 20 mV or more. The presets stay where they are.

A resize met the offset budget and was not landed. With a 192-fin preamplifier pair at eight
times the current and a 96-fin latch pair, 30 seeds at ss gave 2.42 and 1.81 mV sigma (3 sigma 7.3
and 5.4 mV) and every seed kept room to its preset (run folder mm_ss_r2). But the wide pair's gate
capacitance carries the latch's kick onto vctrl, 0.4 to 1.5 mV peak within a cycle on the real Cf
(kickback bench, against 0.011 to 0.037 mV for the 4-fin cell), 4.7 to 5.1 mV on cmp_tb.sp's 50 fF
stand-in at tt, and the clock-to-out grew to 100 ps. The document "Window comparators" has the
figures.

Open. The model locks and tracks at ss with the 4-fin cell's worst trips (logic bench case on the set
model_ss_cmp_spread), so the spread costs lock time, not function, at ss. Offset trimming at
start-up, or an input stage whose gate area does not grow with its accuracy, would close it, and
both change the plan.

## Cascoded preamplifier

The resize's kick came from the latch's swing on the preamplifier outputs, which reached the wide
pair's gates through their gate-drain capacitance. We kept the 192-fin pair and put a cascode, gate
at vdd, between each pair device and its load (commit 380d798 on a branch that was not merged,
transistors, schematic; the document "Window comparators" gives every device). With an rvt
pair, 96-fin rvt cascodes, 15 kohm loads and a 48-fin latch pair, 30 seeds at ss give 3 sigma of
7.5 mV for cmp_hi and 7.8 mV for cmp_lo, every seed keeps at least 2.8 mV of room to its preset,
and the nominal offset is +0.05 mV (run folder /work/runs/cmp2/mm_ss_b). The peak kick on vctrl
is 27 to 148 uV at tt, ss, ff and ff_heavy_rc. An lvt pair with lvt cascodes, tried first, left
too little headroom at V_hi and ss (3 sigma 9.6 mV for cmp_hi, kick 0.25 mV at ff).

This is not closed. The wide pair's gate leakage puts 24 pA into vctrl near V_lo at ss (0.6 pA for
the 4-fin cell), so the kickback bench's net charge there is 0.9 % of a pump step against 0.1 %.
The off device's drain floats on its own leakage and drifts for many cycles after vctrl moves,
which the bench reads as net charge at tt (4.6 %) and at ff from zero volts (50 %). cmp_tb.sp's
kick on its 50 fF tap stand-in reaches 0.23 to 0.47 mV at tt and up to 1.6 mV at fast_hot, the
clock-to-out is 77 to 81 ps at tt, and the two cells draw 41 uA more. A resistor bleed of about
0.5 uA from each drain to vss removed the drift in one scratch run at ff. Whether the leakage is
acceptable is a question for the loop's static phase error, not for this cell. The document
"Window comparators" has the figures.

The cascoded cell was not merged as drawn.

## Drain bleeds

The slow node had a plain cause. The off pair device carries no current, so its drain and the
cascode above it sit in deep subthreshold and settle through leakage alone. We put a 1 Mohm resistor
(times rscale) from each pair drain to vss, so the cascode always carries about 0.5 uA. The cell is
in cells/cmp.sch from commit 7f4204e (transistors, schematic, the document "Window comparators",
section "The bled cascoded cell", has every device and figure, with run folders under
/work/runs/cmp4). The bleed costs 4 mV of the cascode's room and 1 % of the preamplifier's gain at
V_hi and ss, and it holds the off drain lower, which also cuts the window's gate leakage into vctrl
at V_lo by a third at ss and by half at tt and ff.

| Figure | Cell without the bleed | With the bleed |
|---|---|---|
| 3 sigma of the trips at ss, cmp_hi / cmp_lo | 7.48 / 7.80 mV | 7.51 / 7.75 mV |
| Least room to the preset at ss, cmp_hi / cmp_lo | +3.95 / +2.85 mV | +3.95 / +2.85 mV |
| Net charge near V_lo over a pump step, tt / ss / ff | 4.6 / 0.86 / 50 % | 0.28 / 0.73 / 0.36 % |
| Window's gate leakage into vctrl at V_lo, tt / ss / ff | 12.3 / 24.2 / 6.1 pA | 5.8 / 15.9 / 2.8 pA |
| Peak kick on vctrl, largest over the corners | 148 uV | 151 uV |
| Kick on cmp_tb.sp's tap stand-in, tt | 0.23 to 0.47 mV | 0.25 to 0.51 mV |
| Window bench at ff | stopped in both numerical forms | passes |

The drift is gone. At tt and ss the net charge is now exactly the gate leakage, a steady 0.03 and
0.07 uV a divided cycle. At ff and ff_heavy_rc the kickback bench starts from zero volts and its
difference wanders by a few uV a cycle, because vctrl starts 3.5 mV away from the reference copy.
Over 36 cycles at ff_heavy_rc its fitted slope is 0.29 % of a pump step.

The loop bench ran with the cell at tt, ss and ff and met every loop row: lock 1/1/1, phase error
+0.40/-0.10/+0.44 ps, dither 0.14/0.18/0.37 ps and model_match 7.7/2.9/14.9 %, against
+0.38/-0.10/+0.49 ps, 0.20/0.17/0.40 ps and 4.9/5.4/19.1 % in the CI run. The leakage at the lock
point is 1.8e-4 of Icp at ff and a tenth of the pump's own leakage, and its effect on the mean phase
is about 1e-4 ps, so the 0.1 % rule on the net charge is missed without a cost that the loop shows.
The power bench gives 1.060 mW at tt, 40 uW more than the CI run.

Three things stay open with this cell. The kick on cmp_tb.sp's 50 fF tap stand-in misses the
0.2 mV budget at tt and at three crossings (up to 1.71 mV at fast_hot), although the real ladder
taps see less kick than with the 4-fin cell and keep none of it at the next decision. The net
charge near V_lo is 0.28 to 0.73 % of a pump step against 0.1 %. And in whole-core runs from zero
volts vctrl moves by up to 5.6 mV in the first nanosecond (-0.25 to -0.55 mV with the 4-fin cell),
which moved the loop bench's release band at tt from 310 to 311 and its tt lock point to 1.2 mV above
V_hi. We think the slow first edge of clk_div, as the divider starts, makes both latches evaluate
slowly and the wide pairs carry that onto vctrl, but this was not proven.
