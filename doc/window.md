# Window comparators

Two clocked comparators watch vctrl and tell the logic when the loop has run out of control range
for its band. cmp_hi is asserted while vctrl is above V_hi (the line is too slow for the band even at
full current) and cmp_lo while vctrl is below V_lo. Both are the cell cmp, placed in spice/window.spice
with vctrl on the positive input of the high one and the negative input of the low one, and both
evaluate on the rising edge of clk_div. The levels come from the resistor ladder in the bias cell,
which also gives the three preset levels. The fast and slow presets sit 10 mV inside the window
edges (vpf = V_hi - 10 mV, vps = V_lo + 10 mV, about 9.5 mV at ss), so that a loop released at a
preset starts inside the window that the comparators see.

The cell is a cascoded, resistively loaded preamplifier, a StrongARM latch on the preamplifier's
outputs and a NAND SR latch that holds the decision through the reset phase. The preamplifier keeps
the latch's kick away from vctrl and from the ladder taps, and it sets the latch's input common mode
whatever the level of vctrl. The first cell's 4-fin pairs missed the offset budget, and three wider
cells followed (below). The fourth, a 192-fin pair with cascodes and a bleed from each pair drain,
is the one in cells/cmp.sch (The bled cascoded cell). It meets the offset budget but kicks the
ladder taps and leaks into vctrl. A fifth cell with cascode gates that follow their own input,
capacitors on the preamplifier outputs and a clocked dummy met both on the block benches, but it was
not landed, because its slow start from zero volts kept the power bench's loop from locking at tt
(Input-following cascodes).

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
was not merged, so the table below gives the whole change against the 4-fin cell. The headroom sets the sizes. At V_hi and ss the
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

Transistors, the 4-fin cell (cells/cmp.sch before commit 7f4204e), `benches/kickback.py` at commit 83fc392, run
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

The cascoded cell therefore did not land as drawn. It met the offset, but it added gate leakage and
a slow node on vctrl near V_lo, where the loop at ff locks (0.342 V against V_lo 0.331 V), and its
kick on the ladder stand-in missed at three crossings. The next section adds the bleed to the cell
and judges the leakage against the loop's static phase error.

## The bled cascoded cell

The cell in cells/cmp.sch (commit 7f4204e) is the rvt cascoded cell above with one resistor from
each pair drain to vss. The off device's drain no longer floats on leakage, since the bleed keeps
about 0.5 uA in its cascode, and the drain settles within a cycle after vctrl moves. The bleed also
holds that drain lower (85 mV at ss, 139 mV at tt and ff), which cuts the window's gate leakage into
vctrl at V_lo by a third at ss and by half at tt and ff. Every resistor scales with rscale.

| Device | Size | Reason |
|---|---|---|
| Rb | 37.5 kohm | about 10 uA of bias, eight times the 4-fin cell |
| Nbd (bias diode) | rvt, 8 fins | for that current |
| Npt (tail) | rvt, 16 fins | twice the diode |
| Npa, Npb (preamplifier pair) | rvt, 192 fins | pair sigma 1.5 mV, and its lower tail makes room for the cascode at V_hi |
| Nka, Nkb (cascodes, gate at vdd) | rvt, 96 fins | pair and cascode keep 0.089 and 0.068 V at V_hi, ss, with the bleed |
| Rla, Rlb (loads) | 15 kohm | 0.15 V drop with the bleed, gain 3.5 at V_hi, ss |
| Rda, Rdb (bleeds, dn and dp to vss) | 1 Mohm | about 0.5 uA keeps the off cascode on, so dn and dp settle within a cycle |
| Nsa, Nsb (latch pair) | rvt, 48 fins | its offset over the preamplifier's gain under 1 mV |
| Nca, Ncb, Nqa, Nqb (cross-coupled) | 6 fins | the latch's own offset |
| Nst, Nra to Nrd, SR latch, output and dummy inverters | as in the 4-fin cell | clk_div's load stays as it was |

All figures in this section are transistors on the schematic netlists, from the tree of commit
7f4204e. The runs were made just before that commit, from a cells/cmp.sch with the same netlist and
an earlier wording of one label. Run folders are under /work/runs/cmp4.

### Bleed and headroom

The bleed adds its current to the load, so the load's drop grows and the cascode at V_hi, ss loses
some of its room. Operating points of one preamplifier with both inputs at the level, clk_div low
(scratch decks, run folders op/sweep_tt, op/sweep_ss and op/sweep_ff), gave these figures for three
bleeds. The leakage is the current that the whole window puts into vctrl with vctrl at V_lo.

| Bleed, each drain | none | 2 Mohm | 1 Mohm | 0.5 Mohm |
|---|---|---|---|---|
| Gain at V_hi, ss | 3.53 | 3.51 | 3.49 | 3.44 |
| Gain at V_lo, ss | 3.37 | 3.36 | 3.35 | 3.33 |
| Load drop at V_hi, ss | 0.146 V | 0.149 V | 0.153 V | 0.159 V |
| Pair / cascode drain-source voltage at V_hi, ss | 0.092 / 0.073 V | 0.090 / 0.070 V | 0.089 / 0.068 V | 0.087 / 0.064 V |
| Window leakage into vctrl at V_lo, ss / tt / ff | 24.2 / 12.3 / 6.1 pA | 17.7 / 6.5 / 3.1 pA | 15.9 / 5.8 / 2.8 pA | 14.2 / 5.3 / 2.6 pA |

1 Mohm takes most of the leakage cut and the settling for 4 mV of the cascode's room and 1 % of the
gain, so the headroom at V_hi, ss still holds. A mismatch of 1 % between the two bleeds would move
about 5 nA, which the pair's transconductance turns into some 20 uV at the input.

### Thresholds, offset spread and the block bench

The window bench (`signoff sim signoff/dll.toml window --corner CORNER`) puts both thresholds on the
ladder levels with the right sense at every corner. At tt and ff the run from the operating point
stopped with a time step too small and the bench's own careful form (5 ps gear steps from zero
volts) measured the comparators, so the bench passes where the cell without the bleed had failed at
ff.

| Corner | cmp_hi offset | cmp_lo offset | Senses | CPU | Run folder |
|---|---|---|---|---|---|
| tt | 0.00 mV | 0.00 mV | +1, -1 | 56 s | window_tt |
| ss | 0.00 mV | 0.00 mV | +1, -1 | 23 s | window_ss |
| ff | 0.00 mV | 0.00 mV | +1, -1 | 44 s | window_ff |

The comparator mismatch bench (`benches/cmp_mismatch.py --corner ss --out /work/runs/cmp4/mm_ss`, 30
seeds, fine ramp) took 1,572 CPU s and meets the spread with every seed inside its preset.

| Figure, ss | cmp_hi | cmp_lo |
|---|---|---|
| Offset with nominal devices | +0.05 mV | +0.05 mV |
| Mean offset over the seeds | -0.17 mV | -0.07 mV |
| Sigma / 3 sigma | 2.50 / 7.51 mV | 2.58 / 7.75 mV |
| Largest offset | -5.55 mV | +6.65 mV |
| Least room to the preset (seed) | +3.95 mV (16) | +2.85 mV (15) |
| Seeds past the preset | 0 of 30 | 0 of 30 |
| Largest hysteresis | 1.20 mV | 1.20 mV |

cmp_tb.sp ran at tt from a copy in run folder cmp_tb_tt whose include names the cell's netlist by
its absolute path (51 CPU s). Its comparator rows at the crossings come from `benches/crossings.py
--block cmp --out /work/runs/cmp4/crossings` (204 CPU s).

| Figure | cm054 | cm035 | cm070 |
|---|---|---|---|
| Offset, tt | 0.24 mV | 0.19 mV | 0.45 mV |
| Clock-to-out, tt | 77 ps | 78 ps | 82 ps |
| Kick on the 50 fF tap stand-in, tt | 0.32 mV | 0.25 mV | 0.51 mV |

| Crossing | Cases decided | Largest offset | Kick on the stand-in (row at most 0.2 mV) |
|---|---|---|---|
| slow_cold | 3 of 3 | 0.07 mV | 0.09 mV, met |
| fast_hot | 3 of 3 | 8.03 mV (cm070) | 1.71 mV, missed |
| ss_light_rc | 3 of 3 | 0.50 mV | 0.59 mV, missed |
| ff_heavy_rc | 3 of 3 | 0.57 mV | 0.69 mV, missed |

The bleed does not change the stand-in's kick, which is within 0.07 mV of the cell without it. A
scratch copy of the tt deck at cm070 (run folder cmp_tb_look) shows it as a dip of 0.5 mV on inn
about 100 ps after every rising clk_div edge, gone before the next decision, which points to the
latch's kick coming back through the cascodes and the wide pair's gate-drain capacitance. The
stand-in (50 kohm with 50 fF) is a harder load than the real taps. On the real ladder the kickback bench below
reads 0.3 to 4.0 mV on the taps, less than the 4-fin cell's 4.0 to 10.4 mV, and nothing of it is
left at the next decision. The 0.2 mV block budget is still missed on the stand-in at tt and at
three crossings.

### Kickback and leakage into vctrl

`benches/kickback.py --corner CORNER --out /work/runs/cmp4/kick/CORNER`. ff and ff_heavy_rc ran with
5 ps steps from zero volts, since their runs from the operating point stopped.

| Corner | Level | Net charge a divided cycle | Step on Cf | Net over Icp*T | Peak on vctrl | Peak on V_hi / V_lo, left at the next decision | CPU |
|---|---|---|---|---|---|---|---|
| tt | V_lo + 2 mV | -24.9 zC | +31.2 nV | 2.8e-3 | 29.8 uV | 2.3 / 1.4 mV, under 0.1 uV | 64 s |
| tt | V_hi - 2 mV | -1.9 zC | +2.4 nV | 8.7e-6 | 104 uV | 0.7 / 0.6 mV, under 0.1 uV | |
| ss | V_lo + 2 mV | -67.9 zC | +70.7 nV | 7.3e-3 | 56.3 uV | 2.1 / 2.0 mV, under 0.1 uV | 58 s |
| ss | V_hi - 2 mV | -0.6 zC | +0.7 nV | 4.3e-6 | 107 uV | 1.3 / 1.5 mV, under 0.1 uV | |
| ff | V_lo + 2 mV | -27.6 zC | +43.2 nV | 3.6e-3 | 33.3 uV | 2.4 / 1.3 mV, under 0.1 uV | 177 s |
| ff | V_hi - 2 mV | +19.4 zC | -30.3 nV | 5.9e-5 | 151 uV | 0.3 / 0.4 mV, under 0.1 uV | |
| ff_heavy_rc | V_lo + 2 mV | +267 zC | -278 nV | 3.4e-2 | 33.3 uV | 4.0 / 2.0 mV, under 0.1 uV | 154 s |
| ff_heavy_rc | V_hi - 2 mV | +12.1 zC | -12.6 nV | 3.7e-5 | 121 uV | 0.8 / 0.7 mV, under 0.1 uV | |

The slow node is gone. From the operating point, at tt and ss, every cycle after the first steps
vctrl by the same 0.03 uV (tt) or 0.07 uV (ss), where the cell without the bleed stepped by 8.4 uV
at tt, shrinking about four times in four cycles. That steady step is the gate leakage: 5.8 pA at tt
and 15.9 pA at ss (operating points above) over a divided cycle are 26 and 71 zC, against 24.9 and
67.9 zC measured. The peak on vctrl stays under the 0.2 mV budget at every corner, at most 0.15 mV
at ff, V_hi - 2 mV. The net charge near V_lo is still over 0.1 % of a pump step at every corner,
0.28 % at tt and 0.73 % at ss, and since it is a steady leakage it is judged against the loop below.

At ff and ff_heavy_rc the runs start from zero volts, and the difference vctrl - vctrl_ref wanders
by up to 5.7 uV a cycle in both signs instead of drifting, which gives the largest cycle at ff
(-3.7 aC) and the 3.4 % at ff_heavy_rc. A 40-cycle scratch copy of the ff_heavy_rc deck (run folder
kick_diag) shows that the window's own nodes (dn, dp and both tails) stay within 0.1 mV from the
fifth cycle on, while vctrl starts 3.5 mV above vctrl_ref, which we put down to the wide pairs' gate
charge landing on vctrl as the window powers up from zero volts. The two pumps then sit at different
levels, and their leakage and slow settling at -40 C no longer cancel. The slope over cycles 4 to 39
is +0.023 uV a cycle (-22 zC, 0.29 % of a pump step). The same deck with the 4-fin cell starts 0.11
mV apart and wanders by under 0.1 uV a cycle. A twin window on the reference ladder changed nothing,
so the ladder's load is not the cause.

### Closed loop and power

The loop bench ran at every corner (`signoff sim signoff/dll.toml loop --corner CORNER -j 3`, run
folders loop_tt, loop_ss, loop_ff), and every loop row is met. The CI figures are those of the CI
run with the 4-fin cell.

| Figure | tt | ss | ff | CI run, tt / ss / ff |
|---|---|---|---|---|
| Lock | 1 | 1 | 1 | 1 | 1 / 1 / 1 |
| Mean phase error of tap 16 (row at ss, at most 3 ps) | +0.40 ps | -0.10 ps | +0.44 ps | +0.38 / -0.10 / +0.49 ps |
| Complete limit cycles in the held cycles | 2 | 3 | 2 | 3 / 3 / 1 |
| Dither, peak to peak (at most 4 ps) | 0.14 ps | 0.18 ps | 0.37 ps | 0.20 / 0.17 / 0.40 ps |
| model_match (at most 20 %) | 7.7 % | 2.9 % | 14.9 % | 4.9 / 5.4 / 19.1 % |
| Release band | 311 | 170 | 344 | 310 / 170 / 339 |
| vctrl in the held cycles, and its distance under V_hi | 0.5752 V, -1.2 mV | 0.5436 V, 1.8 mV | 0.3431 V, 259.6 mV | 0.5653 V, 8.7 mV / 0.5436 V, 1.7 mV / 0.3418 V, 260.9 mV |
| Move of vctrl before the pump's enable (kick run) | +5.59 mV | +4.13 mV | +2.55 mV | -0.25 / -0.26 / -0.55 mV |
| CPU of the whole loop bench | 1,246 s | 1,338 s | 1,213 s | 1,160 / 1,334 / 1,210 s |

The leakage does not show in the phase error. At the held vctrl the window puts -3.5 pA (tt), -7.4
pA (ss) and +2.3 pA (ff) into vctrl (operating points, run folder op/lock_CORNER, against -0.03,
-0.08 and +0.20 pA for the 4-fin cell). That is 1.8e-4 of Icp at ff (12.7 nA at the held start) and
less at tt and ss, and a tenth or less of the pump's own leakage, which the loop bench's pump block
puts at about 30 pA at ff, 55 pA at tt and 75 pA at ss. Over a divided cycle at 1.5 GHz the 2.3 pA
at ff move vctrl by 19.5 nV, or 1.0e-4 ps of delay at Kd 5.3 ps/mV, against 0.07 ps for one pump
step. The bang-bang loop cancels that with one extra pump decision in about 700 at most, and the
mean phase moves by a similar fraction of a step, about 1e-4 ps. The measured phase errors differ
from the CI run by +0.02, 0.00 and -0.05 ps, which is within what the different release bands and
limit-cycle counts give.

The cell changed the loop bench's start, though. In every whole-core run from zero volts vctrl
moved by +2.6 to +5.6 mV in the first nanosecond, against -0.25 to -0.55 mV with the 4-fin cell.
The held runs took the move out through their kick run, but the band runs did not, so at tt they
read band 310 early and released at 311, and the loop then held vctrl 1.2 mV above V_hi, where cmp_hi
would be asserted in the real loop. At ff the release moved from band 339 to 344. The runs now start
warm (next section), and the table above is the record of the cold start.

The power bench (`signoff sim signoff/dll.toml power --corner tt -j 2`, run folder power_tt, 429 CPU
s) gives 1.060 mW for the whole analog core, 40 uW more than the 1.020 mW of the CI run and within
the 1.2 mW row. The window comparators draw 44.2 uW (6 uW before), the line 745.8 uW (744 uW, at
release band 251 instead of 250), and the other blocks as before. The goal total_power_mw then
leaves 140 uW for the logic. The bleeds take about 1.8 uA of this at tt, 1.3 uW.

### Warm starts of the whole-core runs

The move came from the simulation's start, not from the cell at work. Under uic the OSDI models do
not start from charges that belong to the initial voltages, so the wide pairs move vctrl in the
first time step, and the preamplifiers' tails and drains then come up from zero volts through the
same gate capacitance (failure note "Loop bench: the cascoded comparators kick vctrl at the start of
every run"). In the
IP the preamplifiers are biased as long as the supply is up. Starting the clock on a biased window,
with nothing holding vctrl, moved it by 0.3 mV at most (scratch run at tt).

Every whole-core run of the loop and power benches therefore starts where a three-period warm-up of
its own deck, at the same band and level, ended (`warm_up` in benches/loop.py). A DC operating point
holds every node at those voltages, with vctrl, vn and (in the held runs) the pump set to the run's
own values, and the run starts from it without uic. In the band runs vctrl now stays within 0.16 mV
of its preset level, and the kick run reads under 0.03 mV.

| Figure, loop bench, transistors | tt | ss | ff |
|---|---|---|---|
| Lock | 1 | 1 | 1 |
| Release band | 310 (fast level) | 170 (fast level) | 338 (slow level) |
| vctrl in the held cycles | 0.5652 V | 0.5436 V | 0.3415 V |
| Its distance under V_hi / over V_lo | 8.8 / 250.2 mV | 1.7 / 244.3 mV | 261.2 / 10.8 mV |
| Mean phase error of tap 16 | +0.41 ps | -0.11 ps | +0.47 ps |
| Complete limit cycles in the held cycles | 3 | 3 | 1 |
| Dither, peak to peak | 0.20 ps | 0.15 ps | 0.43 ps |
| model_match | 6.2 % | 7.9 % | 19.1 % |
| Move of vctrl before the pump's enable (kick run) | -0.03 mV | -0.04 mV | +0.004 mV |
| CPU of the whole loop bench | 1,368 s | 1,561 s | 1,718 s |

The runs are `LOOP_WORKERS=2 signoff sim signoff/dll.toml loop --corner CORNER` (two simulators at a
time, run folders /work/runs/loop-start/loop_CORNER), at commit abebff3 for tt and ff and at aa4cecf,
with the same bench code, for ss. The held vctrl lies inside the window at every corner, and at tt
the release band and the held vctrl are those of the 4-fin cell's CI run again. At ss they are as
they were from the cold start (band 170, 1.8 mV under V_hi). At ff model_match is 19.1 %, as in that CI run, where the cold start
had given 14.9 %. It is the recovery time, 21 transistor cycles against 17 in the model, and it is
met with little room.

The power bench starts warm in the same way. At tt (`signoff sim signoff/dll.toml power --corner tt`
at commit 4e93aad, run folder /work/runs/loop-start/power_tt, transistors) it releases at band 250,
as in the CI run with the 4-fin cell (251 from the cold start), and gives 1.058 mW for the whole
analog core, with 44.1 uW in the window comparators and 744.2 uW in the line. Its start kick is
-0.02 mV.

The warm-ups add three periods to every whole-core run, and a start from zero volts is the slowest
part of a run. The loop bench took 10 % more CPU at tt, 17 % more at ss and 42 % more at ff, and the power
bench 790 CPU s against 429 s. On an equal load a five-period power band run took 43 s cold and 45 s warm, and
its warm-up 36 s.

### Open with this cell

The fifth cell closed the first two items on the block benches but was not landed (next section).

- The kick on cmp_tb.sp's 50 fF tap stand-in is 0.25 to 0.51 mV at tt and 0.59 to 1.71 mV at three
  crossings, against the 0.2 mV budget.
- The net charge near V_lo is the pair's gate leakage, 0.28 to 0.73 % of a pump step against the
  0.1 % of the review of the pump step. The loop shows no effect of it.
- The clock-to-out is 77 to 82 ps at tt and up to 114 ps at ss_light_rc (44 ps for the 4-fin cell),
  well inside a divided cycle.

## Input-following cascodes

The cell of commit 2a91622 is the bled cascoded cell with three additions, one against the gate
leakage into vctrl and two against the latch's kick. It was reverted in commit 3d138ae, and
cells/cmp.sch holds the bled cell again (Whole-core start, below). The failure note "cmp: the
bled cascoded cell's kick on the tap and its gate leakage into vctrl" gives the mechanisms and the
attempts that were dropped.

The leakage is edge tunnelling from the pair drains into the gates. Near V_lo the drains sat 0.13 to
0.25 V above vctrl, the off device of cmp_hi highest, because its cascode carries only the bleed.
Each cascode gate now follows its own input instead of sitting at vdd. A pmos source follower lifts
the input by about 0.2 V onto the cascode gate (vka, vkb), so near V_lo the pair drains sit close to
vctrl and the tunnelling from drain and source nearly cancels. Near V_hi the follower has no room
left and its resistor pulls the gate up to vdd, which keeps the old cell's headroom there.

The kick starts in the latch. As clk_div rises, the StrongARM tail and inner nodes fall by 0.4 to
0.7 V, and the latch pair's gate capacitance pulls both preamplifier outputs down by about 70 mV
(tt). The cascodes passed 9 % of that to the pair drains, and 30 to 40 % at fast_hot, where the
cascode has only 50 mV and sits in triode. The 192-fin pair then carried it onto the tap. Now 60 fF
on each output divides the charge, and a 32-fin dummy on each output, with its source and drain on a
local copy of the clock (clkd), gives back the channel charge that the latch pair takes. The dummy
follows the latch pair's own charge over the corners, where a fixed capacitor from the clock could
not.

| Device | Size | Reason |
|---|---|---|
| Nfa, Nfb (followers, gate on inp / inn) | pmos rvt, 4 fins | lift the input by 0.23, 0.17 and 0.27 V at tt, ss and ff near V_lo, and 4 fins keep the lift's own mismatch near 7.5 mV |
| Rfa, Rfb (vdd to vka / vkb) | 500 kohm | 0.2 to 0.3 uA near V_lo, and the gate at vdd once the follower turns off near V_hi |
| Cfa, Cfb (vka / vkb to vss) | 20 fF | hold the cascode gate against the latch's kick |
| Nka, Nkb (cascodes) | as before, gates on vka / vkb | |
| Cla, Clb (an / ap to vss) | 60 fF | divide the latch's charge; 15 kohm times 60 fF settles in 0.9 ns at tt and 1.4 ns at ss, inside a clock phase |
| Nbap, Nban, Nbbp, Nbbn (clkb, clkd) | rvt, 1 and 2 fins | the dummies' clock, so clk_div sees 10 fins of gate a comparator instead of 8 |
| Nna, Nnb (dummies, gate on an / ap) | nmos rvt, 32 fins | cancel best at tt and fast_hot (24 and 48 fins were tried) |

Every other device is as in the bled cell. All figures below are transistors on the schematic
netlists of commit 2a91622, each bench run alone with one simulator at a time, run folders under
/work/runs/cmp-kick.

### Operating points

The window on the bias cell's ladder, clk_div held low, a zero-volt source in series with the
window's vctrl pins (run folders var/base and var/new). Current drawn from vctrl is positive, so a
negative figure pushes vctrl up. The preamplifier's gain is (ap - an) over a 1 mV input step
around the level.

| Figure | tt | ss | ff |
|---|---|---|---|
| Window's current from vctrl at V_lo + 2 mV, bled cell / now | -5.68 / +0.06 pA | -15.55 / +0.08 pA | -2.75 / -0.05 pA |
| Same at V_hi - 2 mV | +3.54 / +3.53 pA | +7.42 / +7.62 pA | +1.78 / +1.77 pA |
| Largest over the window as a share of a pump step, at nine levels from V_lo to V_hi | 0.37 / 0.018 % | 0.80 / 0.045 % | 0.28 / 0.030 % |
| Gain at V_hi / V_lo, bled cell | 5.13 / 4.28 | 3.49 / 3.35 | |
| Gain at V_hi / V_lo, now | 5.15 / 4.32 | 3.50 / 3.39 | |
| Pair / cascode drain-source voltage at V_hi, bled cell / now | 0.108 / 0.112, 0.104 / 0.116 V | 0.092 / 0.071, 0.068 / 0.099 V | 0.119 / 0.135, 0.118 / 0.135 V |

The share of a pump step is the current times a divided cycle (4.44 ns) over Icp times an input
period at 1.2 GHz, with Icp from the model parameter set at the level. At V_hi and ss the follower
still conducts a little and holds the cascode gate 27 mV under vdd, so the room moves from the pair
to the cascode, while the gain stays as it was.

### Thresholds, offset spread and the block bench

The window bench (`signoff sim signoff/dll.toml window -j 1 --corner CORNER`, run folders
r1/window_CORNER) puts both thresholds on the ladder levels with the right sense at every corner.
At ff the bench's own careful form measured them.

| Corner | cmp_hi offset | cmp_lo offset | Senses | CPU |
|---|---|---|---|---|
| tt | 0.00 mV | 0.00 mV | +1, -1 | 26.5 s |
| ss | 0.00 mV | 0.00 mV | +1, -1 | 26.1 s |
| ff | 0.00 mV | 0.00 mV | +1, -1 | 49.6 s |

The comparator mismatch bench (`benches/cmp_mismatch.py --corner ss --out
/work/runs/cmp-kick/r1/mm_ss`, 30 seeds, fine ramp, one simulator at a time) took 2,131 CPU s. It
meets the spread with every seed inside its preset, with more room than the bled cell.

| Figure, ss | cmp_hi | cmp_lo | Bled cell, cmp_hi / cmp_lo |
|---|---|---|---|
| Offset with nominal devices | -0.15 mV | -0.15 mV | +0.05 / +0.05 mV |
| Mean offset over the seeds | -0.26 mV | -0.39 mV | -0.17 / -0.07 mV |
| Sigma / 3 sigma | 2.30 / 6.89 mV | 1.92 / 5.77 mV | 2.50 / 7.51, 2.58 / 7.75 mV |
| Largest offset | -4.55 mV | -3.35 mV | -5.55 / +6.65 mV |
| Least room to the preset (seed) | +4.96 mV (16) | +6.65 mV (21) | +3.95 (16) / +2.85 mV (15) |
| Seeds past the preset | 0 of 30 | 0 of 30 | 0 / 0 of 30 |
| Largest hysteresis | 2.00 mV | 1.20 mV | 1.20 / 1.20 mV |

The largest hysteresis of cmp_hi grew by one step of the fine ramp (0.8 mV). We have not separated
its cause, and the output capacitors' memory of the last decision at ss is the likely one. The trip
is the mean of the up and down changes, so the hysteresis stays out of the offsets.

cmp_tb.sp at tt ran from a copy whose include names the cell's netlist by its absolute path (run
folder r1/cmp_tb_tt, 65 s). Its comparator rows at the crossings come from `benches/crossings.py
--block cmp --out /work/runs/cmp-kick/r1/crossings` with one simulator at a time (275 CPU s).

| Figure | cm054 | cm035 | cm070 |
|---|---|---|---|
| Offset, tt | -0.002 mV | -0.003 mV | +0.010 mV |
| Clock-to-out, tt | 74 ps | 75 ps | 78 ps |
| Kick on the 50 fF tap stand-in, tt | 0.021 mV | 0.019 mV | 0.028 mV |

| Crossing | Cases decided | Largest offset | Kick on the stand-in (at most 0.2 mV) | Clock-to-out | CPU |
|---|---|---|---|---|---|
| slow_cold | 3 of 3 | 0.007 mV | 0.012 mV, met | 96 to 101 ps | 70 s |
| fast_hot | 3 of 3 | 0.194 mV (cm070) | 0.122 mV, met | 70 to 75 ps | 69 s |
| ss_light_rc | 3 of 3 | 0.127 mV | 0.045 mV, met | 103 to 109 ps | 68 s |
| ff_heavy_rc | 3 of 3 | 0.006 mV | 0.025 mV, met | 53 to 57 ps | 69 s |

The kick on the stand-in now meets the 0.2 mV budget at tt and at every crossing. The largest,
0.122 mV, is at fast_hot with both inputs at the supply, where the pair and cascode are both in
triode. The offsets that the bled cell showed at fast_hot (up to 8.03 mV at the supply) came from
the same kick and are gone.

### Kickback and leakage into vctrl

`benches/kickback.py --corner CORNER --out /work/runs/cmp-kick/r1/kick/CORNER`, one level at a time.
At tt and ss the runs start from the operating point (with a 5 ps step limit where the first form
stopped). At ff and ff_heavy_rc the operating point fails, as it did for the bled cell, so they run
from zero volts.

| Corner | Level | Net charge a divided cycle | Net over Icp*T | Peak on vctrl | Peak on V_hi / V_lo, left at the next decision | CPU |
|---|---|---|---|---|---|---|
| tt | V_lo + 2 mV | +1.6 zC | 1.7e-4 | 1.9 uV | 0.27 / 0.13 mV, under 0.1 uV | 99 s |
| tt | V_hi - 2 mV | +15.7 zC | 7.0e-5 | 7.3 uV | 0.04 / 0.04 mV, under 0.1 uV | |
| ss | V_lo + 2 mV | +0.5 zC | 5.6e-5 | 2.2 uV | 0.18 / 0.08 mV, under 0.1 uV | 98 s |
| ss | V_hi - 2 mV | +31.0 zC | 2.1e-4 | 6.8 uV | 0.04 / 0.06 mV, under 0.1 uV | |
| ff | V_lo + 2 mV | -76 zC | 9.8e-3 | 6.7 uV | 0.43 / 0.24 mV, 0.02 mV | 165 s |
| ff | V_hi - 2 mV | -6,565 zC | 2.0e-2 | 153 uV | 0.09 / 0.07 mV, 0.02 mV | |
| ff_heavy_rc | V_lo + 2 mV | -16,987 zC | 2.19 | 337 uV (over 0.2 mV) | 0.43 / 0.19 mV | 188 s |
| ff_heavy_rc | V_hi - 2 mV | -76,663 zC | 0.23 | 898 uV (over 0.2 mV) | 0.24 / 0.23 mV | |

At tt and ss the net charge near V_lo is now 0.017 % and 0.0056 % of a pump step, against 0.28 and
0.73 % for the bled cell, and it matches the operating points above (0.06 and 0.08 pA times a
divided cycle are 0.3 and 0.4 zC). The peak on vctrl fell from 30 to 107 uV to 2 to 7 uV, and the
kick on the real taps from 0.6 to 2.3 mV at tt and ss to under 0.3 mV.

The ff and ff_heavy_rc rows are the start from zero volts, not the window's steady charge. As the
wide pairs' channels leave inversion, their gates give up charge onto vctrl. On the ff deck at
V_hi - 2 mV that moves vctrl 12.9 mV above vctrl_ref, and the bled cell moves it by 12.8 mV on the
same deck (run folder conv/old_ff). The bled cell did it before the first clock edge, while this
cell takes 5 divided cycles at ff and about 10 at ff_heavy_rc, because the cascode gate node (500
kohm and 20 fF) charges slowly from zero volts and the wide pairs' drains follow it. The bench's 4
settling cycles then end inside the move. Scratch copies of the two V_lo decks run for 56 cycles
(run folder long, 178 and 175 CPU s) show the move over by cycle 5 at ff and by cycle 12 at
ff_heavy_rc. After it, vctrl - vctrl_ref wanders by up to 9 uV with no steady slope, as it did with
the bled cell, since the two pumps then sit 3 to 4 mV apart and their own slow settling at -40 C no
longer cancels. Fitted over cycles 12 to 56 the net charge is 0.97 % (ff) and 0.096 % (ff_heavy_rc)
of a pump step, and over cycles 24 to 56 it is 1.2 % and 0.94 %, so the fit reads the wander, not
the window, whose DC current at ff is 0.05 pA (operating point, 0.003 %). The peak on vctrl after
cycle 12 is 6 and 3 uV.

### Power

A transient of the window alone on the bias cell's ladder at tt, vctrl held at 0.565 V (the loop's
lock point at tt) and clk_div at 225 MHz, averaged over 16 divided cycles (run folder pw). The
bled cell reads 44.17 uW there, the power bench's 44.2 uW.

| Cell | Window power, tt |
|---|---|
| Bled cell | 44.17 uW |
| Followers and capacitors only | 44.30 uW |
| This cell | 45.75 uW |

The cell adds 1.6 uW, 3.6 % of the window and 0.15 % of the core. The followers take 0.1 uW, and
the dummies' clock takes 1.45 uW, since clkd moves the channel charge of two 32-fin gates every
cycle.

### Whole-core start

The power bench (`signoff sim signoff/dll.toml power -j 1 --corner tt`, run folder r1/power_tt, 477
CPU s) ran with this cell and failed: the loop was not in lock over the averaged cycles. The
release point was as before (fast preset, band 250, tap-16 error +1.06 ps), and the kick run read a
start move of -0.33 mV, against +5.59 mV for the bled cell in the loop bench. In the held run,
which starts from zero volts like every whole-core run, vctrl then rose by 2.4 mV between 4 and
14 ns. We put that down to the cascode gates of cmp_hi (500 kohm and 20 fF, with the follower off
near V_hi) charging up with the wide pairs' drains behind them, as in the kickback bench at ff. The kick run is too short to see that, and the 60 held
cycles were too few for the pump to bring the loop back, so every decision read the same way.

In the chip the window settles long before a release, so the slow start does not reach the loop
there. The benches start from zero volts, though, and the power row is a sign-off row, so the cell
was not landed. A faster cascode gate node would have to come with a rerun of every bench above:

- Cfa of 5 fF instead of 20 fF kept the kick on cmp_tb.sp's stand-in at fast_hot at 0.16 mV
  (scratch, cm054 and cm070 only) and cuts the time constant about four times.
- A smaller Rfa with a wider follower keeps the lift and shortens it further, for about 1 uA more
  in the window.
- The output capacitors and the clocked dummy have no slow node, so they could go in without the
  followers, which would fix the kick and leave the leakage as it is. That cell (commit c57a59c,
  reverted) met the kick at tt and every crossing (0.102 mV at worst, fast_hot), the offset at ss
  (3 sigma 7.08 and 6.57 mV) and the power bench's lock at tt (45.7 uW in the window), and the
  window bench at ss and ff, but at tt the window bench stopped in both numerical forms, so it was
  not landed (failure note, section "The capacitors and the dummy alone").

Besides the start, this cell left:

- The kickback bench at ff and ff_heavy_rc starts from zero volts and reads the end of the slow
  start, so it misses 0.1 % there.
- The window draws 1.6 uW more at tt.
- The leakage cancellation rests on the kit's tunnelling model at drain and source, and each
  follower's own mismatch (7.5 mV sigma on its lift) moves the leakage near V_lo at ss by about
  0.5 pA, a quarter of the 0.1 % share.

## Not run

The mismatch bench ran at ss only. tt and ff, the 192-fin cell at any corner but ss, and the
cascoded cells at tt and ff were not run. `--sensitivity` (one device's threshold at a time) is built
and its pieces are tested, but it has not been run, and its list of devices does not yet hold the
cascodes, the followers or the dummies. The kickback bench ran at two levels a corner, not at the
presets, and not at the other crossings. With the bled cell, the model bench (which measures the
comparators' thresholds for the model) and the power bench at ff were not run, and the logic bench
still uses parameter sets measured with the 4-fin cell. With the cell of commit 2a91622, the loop
and model benches and the mismatch bench at tt and ff were not run, and the power bench ran at tt
only.
