# Window comparators

Two clocked comparators watch vctrl and tell the logic when the loop has run out of control range
for its band. cmp_hi is asserted while vctrl is above V_hi (the line is too slow for the band even at
full current) and cmp_lo while vctrl is below V_lo. Both are the cell cmp, placed in spice/window.spice
with vctrl on the positive input of the high one and the negative input of the low one, and both
evaluate on the rising edge of clk_div. The levels come from the resistor ladder in the bias cell,
which also gives the three preset levels. The fast and slow presets sit 10 mV inside the window
edges (vpf = V_hi - 10 mV, vps = V_lo + 10 mV, about 9.5 mV at ss), so that a loop released at a
preset starts inside the window that the comparators see.

The cell is a resistively loaded preamplifier, a StrongARM latch on the preamplifier's outputs and a
NAND SR latch that holds the decision through the reset phase. The preamplifier keeps the latch's
kick away from vctrl and from the ladder taps, and it sets the latch's input common mode whatever the
level of vctrl. Its 4-fin pairs miss the offset budget. Two wider cells were drawn and measured
(below), and neither is in cells/cmp.sch.

| Block | Budget (the architecture, Blocks) |
|---|---|
| Comparator | offset at most 10 mV, kickback at most 0.2 mV |

## Trip points under mismatch

The kit has no mismatch models, so the comparator mismatch bench (benches/cmp_mismatch.py,
`make cmp-mismatch`) draws the threshold offsets itself in the way the mismatch bench does: every
device of cmp gets `delvtrand='mm_cmp*agauss(0,0.015/sqrt(nfin),1)'`, and each sample is the corner
header with its own `.option seed=N`, N from 1 to 30. Both comparators are placed on the bias cell's
ladder as in the window, but each has its own input ramp, so one run measures both. The devices of
the bias cell and of the bench keep no offset.

Each seed runs twice. A coarse ramp moves the input up from 48 mV below V_hi and V_lo to 48 mV above
in steps of 3 mV a clk_div cycle, and a fine ramp then moves it up and back down 8 mV either side of
the coarse trip in 0.8 mV steps. The trip point is the mean of the midpoints where the decision
changes on the fine ramp, so the latch's hysteresis (the previous decision's memory) averages out,
and their spread is the hysteresis. The room of a comparator is the distance
from its trip to the preset level inside it (trip minus vpf for cmp_hi, vps minus trip for cmp_lo),
and it must stay positive, or the loop starts with the comparator already asserted.

| Figure | Meaning |
|---|---|
| `cmp_hi_mean_offset_mv`, `cmp_lo_mean_offset_mv` | mean of trip minus V_hi (V_lo) over the seeds |
| `cmp_hi_sigma_mv`, `cmp_hi_three_sigma_mv` | standard deviation of the trips over the seeds, and three times it |
| `cmp_hi_largest_offset_mv` | the trip offset of largest magnitude |
| `cmp_hi_preset_room_mv` | the ladder's room, V_hi - vpf (vps - V_lo for cmp_lo) |
| `cmp_hi_least_room_mv`, `_seed`, `_trip_v` | the least room over the seeds, its seed and its trip |
| `cmp_hi_seeds_past_preset` | seeds whose trip lies beyond the preset, so the room is negative |
| `cmp_hi_largest_hysteresis_mv` | the largest spread between the up and down changes of a seed |
| `cpu_s` | CPU seconds of the bench and its ngspice runs |

`--sensitivity` moves one device's threshold at a time by 2 mV (in both comparators, without the
drawn offsets) and prints each device's gain to the trip and the spread that the gains predict.

A run at ss stops now and then with a time step too small where an output flips (the failure note
"cmp benches: time step too small where an output flips"), so each run is tried with step limits of
10, 5 and 3 ps from the operating point and then 5 ps from zero volts, and the first that passes
is used.

### Results at ss

Transistors (schematic netlists), corner ss (0.665 V, 125 C, passives at 1.2), 30 seeds. The ladder
gives V_hi 0.5453 V, vpf 0.5358 V, vps 0.3088 V and V_lo 0.2993 V, so each outer preset sits 9.5 mV
inside its edge.

The 4-fin cell is far outside the budget (failure note "cmp: offset spread of
the 4-fin pairs against the 10 mV to the presets"). Its figures come from the coarse ramp alone,
3 mV a decision and upwards only, so each trip carries up to 1.5 mV of rounding and half the seed's
hysteresis, which reaches 4.6 mV (seed 3, cmp_lo). The run is `benches/cmp_mismatch.py --corner ss`
with the ramps of commit 0f50482, run folder mm_ss2. Its fine ramps were stopped, so the bench
printed no cpu_s, and the coarse trips were read from its wave files with the bench's own functions.

| Figure, 4-fin pairs (coarse ramp) | cmp_hi | cmp_lo |
|---|---|---|
| Offset with nominal devices | -0.75 mV | -0.80 mV |
| Mean offset over the seeds | -1.65 mV | -1.50 mV |
| Sigma / 3 sigma | 13.9 / 41.6 mV | 11.3 / 33.9 mV |
| Largest offset | -27.7 mV | +23.2 mV |
| Least room to the preset (seed) | -18.2 mV (16) | -13.7 mV (23) |
| Seeds past the preset | 11 of 30 | 5 of 30 |

The spread has two parts. The preamplifier's pair adds its own offset at the input, 10.6 mV sigma
for two 4-fin devices. The latch's offset is divided by the preamplifier's gain, which is only about
2.5 at ss because the gain is the load's drop (0.12 V) over n kT/q, and the drop cannot grow without
starving the pair of the high comparator, whose input sits at 0.55 V on a 0.665 V supply. cmp_hi
spreads more than cmp_lo for that reason. Moving the presets inward by the spread would cost
range_slow at ff (the failure note has the numbers), so we tried larger devices:

| Device | Tried | Reason |
|---|---|---|
| Npa, Npb (preamplifier pair, lvt) | 192 fins | pair sigma 1.5 mV, and lvt still works at V_lo (0.30 V) |
| Npt (tail), Nbd (bias diode), Rb | 16 fins, 8 fins, 37.5 kohm | eight times the current, so the wide pair runs at the same current a fin and keeps its headroom at V_hi |
| Rla, Rlb (loads) | 12.5 kohm | a third of Rb, the same 0.12 V drop and gain, and a node time constant well inside the reset phase |
| Nsa, Nsb (latch pair) | 96 fins | its offset over the preamplifier's gain near 1 mV |
| Nca, Ncb, Nqa, Nqb (cross-coupled) | 6 fins | the latch's other offset |
| Nst, reset devices, SR latch | unchanged | they decide nothing, and clk_div's load stays as it was |

| Figure, 192-fin pairs (fine ramp) | cmp_hi | cmp_lo |
|---|---|---|
| Offset with nominal devices | -2.75 mV | -2.35 mV |
| Mean offset over the seeds | -2.95 mV | -2.62 mV |
| Sigma / 3 sigma | 2.42 / 7.27 mV | 1.81 / 5.42 mV |
| Largest offset | -7.95 mV | -6.35 mV |
| Least room to the preset (seed) | +1.55 mV (16) | +8.45 mV (23) |
| Seeds past the preset | 0 of 30 | 0 of 30 |
| Largest hysteresis | 1.20 mV | 1.20 mV |

That run (`benches/cmp_mismatch.py --corner ss` at commit 6c11c2e with the resized cell, run folder
mm_ss_r2) took 3,305 CPU seconds. The nominal offset of -2.5 mV, the same way for both comparators,
comes from the latch's kick on the ladder tap through the wide pair's gate capacitance during the
decision, since the tap has only its wire load behind about 20 kohm. A first resize (96-fin
preamplifier pair at four times the current, 32-fin latch pair) gave 4.3 and 3.2 mV sigma on the
coarse ramp (run folder mm_ss_resized), so cmp_hi still missed.

The resized cell meets the offset budget but was not landed. The wide pair's gate capacitance
carries the latch's kick onto vctrl: 0.4 to 1.5 mV peak within a cycle on the real Cf, against
0.011 to 0.037 mV for the 4-fin cell (next section). A kick of that size moves the line's delay
by Kd times the kick once a divided cycle, up to several ps low in the window at ss where Kd reaches
14 ps/mV. cmp_tb.sp at tt gave 4.7 to 5.1 mV of kick on its 50 fF ladder stand-in (0.14 mV before)
and a clock-to-out of 100 ps (44 ps before), and the two comparators draw about 27 uW more at ss
(operating points of the two cells). That cell was not landed, and the cascoded cell below takes its
wide pair.

### Cascoded preamplifier

A second attempt kept the 192-fin pair at eight times the current and put a cascode, gate at vdd,
between each pair device and its load. It was drawn on a branch (commits 1178f6f and 380d798) that
was not merged, so the table below gives the whole change against cells/cmp.sch. The headroom sets the sizes. At V_hi and ss the
input sits only 0.12 V under the supply, and the load's drop, the cascode and the pair share what is
left above the tail. An lvt pair leaves the tail so high that the cascode and the pair get about
60 mV each, so the cascode isolates poorly and the gain falls to 2.6. An rvt pair sits about 70 mV
lower on its tail, which leaves room for a larger drop and a cascode in saturation. The price is at
V_lo, where the tail keeps 0.12 V at ss but only 68 mV at ff and -40 C. The tail then gives about
80 % of its current there, and the gain is still 5.5.

| Device | Size | Reason |
|---|---|---|
| Npa, Npb (preamplifier pair) | rvt, 192 fins | pair sigma 1.5 mV, and its lower tail makes room for the cascode at V_hi |
| Nka, Nkb (cascodes, gate at vdd) | rvt, 96 fins | pair and cascode keep 0.09 and 0.07 V at V_hi, ss |
| Rla, Rlb (loads) | 15 kohm | 0.145 V drop, gain 3.5 at V_hi and 3.4 at V_lo, ss |
| Npt, Nbd, Rb | 16 fins, 8 fins, 37.5 kohm | as in the 192-fin resize |
| Nsa, Nsb (latch pair) | 48 fins | its offset over the preamplifier's gain under 1 mV, half the kick of 96 fins |
| Nca, Ncb, Nqa, Nqb | 6 fins | as in the 192-fin resize |
| Nst, reset devices, SR latch | unchanged | clk_div's load stays as it was |

The gain and the isolation (the swing at a pair drain for a swing at the load node, at low
frequency) come from operating points of the preamplifier alone, both inputs at the level:

| Preamplifier, ss | Gain at V_hi | Gain at V_lo | Isolation at V_hi |
|---|---|---|---|
| 192-fin lvt pair, no cascode, 12.5 kohm | 2.87 | 2.92 | 1 |
| lvt pair, 48-fin lvt cascodes, 12.5 kohm | 2.60 | 3.01 | 0.22 |
| rvt pair, 96-fin rvt cascodes, 15 kohm | 3.53 | 3.37 | 0.14 |

The first cascoded try used the lvt pair (commit 1178f6f, run folder /work/runs/cmp2/mm_ss). It
missed the spread by a little and its kick at ff reached 0.25 mV, so the rvt pair replaced it.

| Figure (fine ramp, transistors, schematic) | lvt pair, cmp_hi | lvt pair, cmp_lo | rvt pair, cmp_hi | rvt pair, cmp_lo |
|---|---|---|---|---|
| Offset with nominal devices | +0.05 mV | +0.05 mV | +0.05 mV | +0.05 mV |
| Mean offset over the seeds | -0.32 mV | -0.06 mV | -0.19 mV | -0.09 mV |
| Sigma / 3 sigma | 3.20 / 9.61 mV | 2.99 / 8.96 mV | 2.49 / 7.48 mV | 2.60 / 7.80 mV |
| Largest offset | -7.55 mV | +8.25 mV | -5.55 mV | +6.65 mV |
| Least room to the preset (seed) | +1.95 mV (16) | +1.25 mV (15) | +3.95 mV (16) | +2.85 mV (15) |
| Seeds past the preset | 0 of 30 | 0 of 30 | 0 of 30 | 0 of 30 |
| Largest hysteresis | 1.20 mV | 1.20 mV | 1.20 mV | 1.20 mV |
| CPU seconds | 1,725 | | 1,588 | |

The rvt cell's figures are `benches/cmp_mismatch.py --corner ss` at commit 380d798, run folder
/work/runs/cmp2/mm_ss_b. Both comparators now meet 3 sigma under 9.5 mV. The nominal offset fell from
-2.5 mV to +0.05 mV, which we take to mean that the cascodes also keep the kick off the ladder taps.
The two comparators draw 40.9 uA more than the 4-fin cells at ss (27 uW) and 39.7 uA more at tt
(28 uW), from operating points of the two cells with clk_div low.

The window bench (benches/window.py, ramps of 2 mV a decision) puts both thresholds on the ladder
levels at every corner. At ff both of its numerical forms stopped with a time step too small, so
the ff figures come from its own deck rerun by hand with gear steps of at most 3 ps from the
operating point (run folder /work/runs/cmp2/window_ff_manual).

| Corner | cmp_hi offset | cmp_lo offset | Senses | Run folder |
|---|---|---|---|---|
| tt | 0.00 mV | 0.00 mV | +1, -1 | /work/runs/cmp2/window_tt |
| ss | 0.00 mV | 0.00 mV | +1, -1 | /work/runs/cmp2/window_ss |
| ff | 0.00 mV | +0.05 mV | +1, -1 | /work/runs/cmp2/window_ff_manual (the bench failed) |

cmp_tb.sp at tt (run folder /work/runs/cmp2/cmp_tb_tt) gives offsets of 0.17 to 0.41 mV, a
clock-to-out of 77 to 81 ps (44 ps for the 4-fin cell) and 0.23 to 0.47 mV of kick on its 50 fF
tap stand-in. Its comparator rows at the crossings (`benches/crossings.py --block cmp`, run folder
/work/runs/cmp2/crossings) decide every case, with offsets up to 7.96 mV at fast_hot, but the kick
on the stand-in is 0.55 to 1.64 mV at three of the four crossings, over the 0.2 mV row. Two of the
tt maxima fall on the first measured cycle, so part of them may be the slow drain node of the next
section settling, which we have not separated.

### Start-up and tracking at the worst trips

The logic bench runs dll_ctrl around the model with the ss set whose comparator thresholds are moved
to the least-room trips of the 4-fin cell (tests/cases/model_ss_cmp_spread.params: cmp_hi 0.51755 V,
18.2 mV below the fast preset, and cmp_lo 0.32250 V, 13.7 mV above the slow one). Every start-up
still locks, because band search steps the band until vctrl lies inside the narrowed window, and
band tracking follows the 165 C ramp without a loss (model, logic bench on commit 74915d0, 88.6 CPU
seconds for all 40 cases).

| Case | Result | Same case on the ss set |
|---|---|---|
| Start-up at 1.2 GHz | lock after 894 input cycles, band 223, vctrl 0.511 V | 670 cycles, band 227, 0.542 V |
| Start-up at 1.5 GHz | lock after 942 input cycles, band 165, vctrl 0.512 V | 718 cycles, band 169, 0.544 V |
| Start-up at 1.8 GHz | lock after 1,014 input cycles, band 117, vctrl 0.502 V | 630 cycles, band 121, 0.537 V |
| Ramp -40 to 125 C at 1.5 GHz | band 213 to 165 over 150,000 input cycles, 0 losses | not run on the ss set |

The loop then works about 30 mV lower in the window, where Kd and Icp differ, and the lock takes up
to 380 cycles longer. The same cases with the resized cell's least-room trips (0.53735 and
0.30030 V) locked after 686, 710 and 726 cycles and tracked the ramp without a loss (scratch runs of
the same testbench). Trips outward of the window, for example cmp_lo 6.8 mV below V_lo, take vctrl
past the model's line table, which ends 3 mV beyond each edge, so the model cannot judge them.

## Kickback into vctrl

When the latch fires, its inner nodes swing by the whole supply, and a little of that charge
couples back through the input pair to the inputs. On the ladder side it disturbs the level that the
next decision compares against, and on vctrl it adds to the pump's charge. The review of the pump
step (item 7) asks for the charge, not the voltage: 0.2 mV on the 0.8 pF filter is 0.16 fC a divided
cycle, which, if all of one sign, would act like 24 nA at 1.2 GHz, more than Icp near V_lo at ff
-40 C. The block bench cmp_tb.sp measures the kick on a 50 fF stand-in for the ladder tap. The
kickback bench (benches/kickback.py, `make kickback`) measures it on the real nodes instead.

The bench places the bias cell, the pump cell and the window as in the core. vctrl sits on the pump
cell's own Cf (0.8 pF times cscale) and is released after the operating point at its level (`.ic`).
The pump is enabled with run low, so Icp goes into its dummy branch and only the pump's leakage
reaches Cf. A second bias cell and pump cell without the window hold vctrl_ref from the same level,
so the pump's leakage and settling drop out of the difference. The ladder taps are the bias cell's
own, so V_hi and V_lo see their real impedance (about 21 and 35 kohm at rscale 1, with wire load
only). clk_div runs at 225 MHz, the fastest divided clock (1.8 GHz input), through the same driver
as in the window bench. After 4 settling cycles the bench takes vctrl - vctrl_ref a fifth of a period
before each of 17 rising edges, when both latches are in reset, and fits its slope. The net charge
is that step per divided cycle times Cf.

A first version read the charge from a zero-volt source in series with the window's vctrl pins. Its
trapezoidal integral of the gear solution's current spikes left up to 13 uV a cycle that vctrl itself
never moved (both from the same runs), so it was dropped.

| Figure | Meaning |
|---|---|
| `LEVEL_net_charge_c` | net charge drawn from vctrl per divided cycle, Cf times the step (positive lowers vctrl) |
| `LEVEL_largest_cycle_charge_c` | the single cycle's charge of largest magnitude |
| `LEVEL_net_step_mv` | the fitted step of vctrl - vctrl_ref per divided cycle |
| `LEVEL_vctrl_peak_mv` | the largest excursion of vctrl within a cycle from its value at the cycle's start |
| `LEVEL_vhi_peak_mv`, `LEVEL_vlo_peak_mv` | the same on the ladder taps |
| `LEVEL_vhi_cycle_change_mv` | the largest change of a tap from one cycle's start to the next, what the next decision sees |
| `LEVEL_icp_na`, `LEVEL_pump_charge_c` | the smaller of Icp up and down at the level, from the model parameter set of the process at the corner's temperature, and Icp times one input period at 1.2 GHz |
| `LEVEL_net_to_pump` | magnitude of the net charge over Icp*T |

LEVEL is `vlo_inside` (V_lo + 2 mV) or `vhi_inside` (V_hi - 2 mV). The bench fails if the net step or
the peak on vctrl exceeds 0.2 mV.
### Results

Transistors, the 4-fin cell of cells/cmp.sch, `benches/kickback.py` at commit 83fc392, run
folders kick_present_ref/CORNER. vctrl sits 2 mV inside V_lo or V_hi. ff and ff_heavy_rc ran with 5 ps
steps from zero volts, since their runs from the operating point stopped. A zC is 1e-21 C.

| Corner | Level | Net charge a divided cycle | Step on Cf | Icp, Icp*T at 1.2 GHz | Net over Icp*T | Peak on vctrl | Peak on V_hi / V_lo, left at the next decision | CPU |
|---|---|---|---|---|---|---|---|---|
| tt | V_lo + 2 mV | -1.5 zC | +1.9 nV | 10.8 nA, 9.0 aC | 1.7e-4 | 18.6 uV | 4.0 / 5.6 mV, under 0.1 uV | 151 s |
| tt | V_hi - 2 mV | -3.3 zC | +4.2 nV | 268 nA, 224 aC | 1.5e-5 | 15.4 uV | 4.6 / 6.5 mV, under 0.1 uV | |
| ss | V_lo + 2 mV | -2.2 zC | +2.3 nV | 11.2 nA, 9.3 aC | 2.3e-4 | 10.7 uV | 2.4 / 3.6 mV, under 0.1 uV | 152 s |
| ss | V_hi - 2 mV | -7.6 zC | +7.9 nV | 181 nA, 151 aC | 5.0e-5 | 8.9 uV | 2.8 / 4.0 mV, under 0.1 uV | |
| ff | V_lo + 2 mV | +2.5 zC | -3.9 nV | 9.3 nA, 7.8 aC | 3.2e-4 | 36.7 uV | 6.2 / 10.3 mV, under 0.1 uV | 277 s |
| ff | V_hi - 2 mV | -3.4 zC | +5.2 nV | 396 nA, 330 aC | 1.0e-5 | 28.7 uV | 8.1 / 10.4 mV, under 0.1 uV | |
| ff_heavy_rc | V_lo + 2 mV | +6.0 zC | -6.3 nV | 9.3 nA, 7.8 aC | 7.8e-4 | 23.3 uV | 5.7 / 8.9 mV, under 0.1 uV | 327 s |
| ff_heavy_rc | V_hi - 2 mV | -5.2 zC | +5.4 nV | 396 nA, 330 aC | 1.6e-5 | 17.8 uV | 7.6 / 9.9 mV, under 0.1 uV | |

The net charge stays below 0.1 % of one pump step near V_lo at every corner, so even if it kept one
sign it would act like a few pA, far below the pump's own leakage. The peak on vctrl is 11 to 37 uV,
within the 0.2 mV budget by five times or more, so the kick that cmp_tb.sp reads on its 50 fF
stand-in (0.143 mV at tt, 0.203 mV at ff_heavy_rc) does not reach vctrl. Icp comes from the model
parameter sets in tests/cases (ff_heavy_rc takes the ff set, whose passives are at 0.8), so the
ratio there is indicative. The largest single cycle at ff near V_lo drew 221 zC, still under 3 % of
a pump step.

The ladder taps carry only their wire load, so the kick there is 2 to 10 mV, far more than on the
stand-in, but it dies within the cycle behind the ladder's 21 and 35 kohm and less than 0.1 uV is
left when the next decision samples. Its effect on the decision itself is part of the trip points
that the window and mismatch benches measure on the same ladder (nominal offsets of -1.0 and
-1.1 mV in the model bench's window run at ss in the CI run on 4eeaef2).

The same runs with the 192-fin cell gave peaks of 0.42 to 1.55 mV on vctrl and 22 to 75 mV on the
taps (run folders kick_resized_runs, read with the first version of the bench, whose peak figures
come from vctrl itself and stand).

### Results of the cascoded cell

Transistors, the rvt cascoded cell (not merged), `benches/kickback.py` at commit 380d798, run
folders /work/runs/cmp2/kick_b/CORNER. ff and ff_heavy_rc again ran with 5 ps steps from zero volts.

| Corner | Level | Net charge a divided cycle | Net over Icp*T | Peak on vctrl | Peak on V_hi / V_lo | CPU |
|---|---|---|---|---|---|---|
| tt | V_lo + 2 mV | +417 zC | 4.6e-2 | 26.9 uV | 2.1 / 1.4 mV | 127 s |
| tt | V_hi - 2 mV | +4.8 zC | 2.2e-5 | 102 uV | 0.6 / 0.6 mV | |
| ss | V_lo + 2 mV | -80 zC | 8.6e-3 | 51.7 uV | 2.2 / 1.9 mV | 65 s |
| ss | V_hi - 2 mV | -0.5 zC | 3.1e-6 | 105 uV | 1.3 / 1.4 mV | |
| ff | V_lo + 2 mV | -3,877 zC | 0.50 | 29.5 uV | 2.4 / 1.4 mV | 169 s |
| ff | V_hi - 2 mV | +21 zC | 6.5e-5 | 148 uV | 0.3 / 0.3 mV | |
| ff_heavy_rc | V_lo + 2 mV | -3,513 zC | 0.45 | 30.0 uV | 3.7 / 2.0 mV | 175 s |
| ff_heavy_rc | V_hi - 2 mV | +14 zC | 4.3e-5 | 119 uV | 0.7 / 0.6 mV | |

The peak on vctrl stays under 0.2 mV at every corner, but it is 3 to 15 times the 4-fin cell's and
reaches 0.15 mV at ff, V_hi - 2 mV, where cmp_hi is balanced and decides slowly. The kick on the taps
is smaller than the 4-fin cell's, and nothing is left of it at the next decision.

The net charge misses 0.1 % of a pump step near V_lo at every corner, for two reasons:

- Gate leakage. The wide pair of cmp_hi, whose gate is vctrl, is off near V_lo, and its gate sits
  about 0.2 V under its drain. The edge tunnelling there puts 23.6 pA into vctrl at ss and 12.0 pA at
  tt (operating points, against 0.6 and 0.35 pA for the 4-fin cells). Near V_hi the cells draw 7.4 pA
  at ss. At ss this is the whole net charge, 0.21 % of Icp near V_lo and close to the pump's own
  leakage of about 30 pA. It scales with the pair's gate area, so any pair wide enough for the offset
  has it.
- A slow node. The off device's drain (dn or dp) has no current but the off device's leakage, so
  after a move of vctrl it settles through the cascode in deep subthreshold, and the wide pair's
  gate-drain capacitance carries its drift onto vctrl. At tt the bench's run from the operating point
  shows it as steps of 8.4 uV a cycle that shrink about four times in four cycles. At ff the runs
  start from zero volts, and the drift is still 60 uV a cycle after four cycles, which is where the
  0.50 comes from. Neither is a steady current, but a move of vctrl is followed by a charge of up to
  the gate-drain capacitance times the drain's move, which the 4-fin cell never had.

A scratch run at ff, V_lo + 2 mV (run folder /work/runs/cmp2/var) with 1 Mohm from each of dn and
dp to vss, so that the cascode always carries about 0.5 uA, brought the drift from 66 uV in the
first cycle to under 6 uV in every cycle, with the same peak. It was not put in the cell or run
through the other benches.

The cascoded cell therefore stays off main. It meets the offset, but it adds gate leakage and a slow
node on vctrl near V_lo, where the loop at ff locks (0.342 V against V_lo 0.331 V), and its kick on
the ladder stand-in misses at three crossings. cells/cmp.sch keeps its 4-fin pairs, and finding 18
stays open (signoff/pending, finding-18-cmp-mismatch). The next try adds the bleed to the cell,
reruns the kickback bench and cmp_tb.sp, and then runs the loop bench at ff with the cell to judge
the leakage against the loop's static phase error.

## Not run

The mismatch bench ran at ss only. tt and ff, the 192-fin cell at any corner but ss, and the
cascoded cell at tt and ff were not run. `--sensitivity` (one device's threshold at a time) is built and its pieces are tested, but it
has not been run. The kickback bench ran at two levels a corner, not at the presets, and not at the
other crossings.
