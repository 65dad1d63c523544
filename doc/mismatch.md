# Mismatch bench

The spacing row is judged on the line, its bias and the 17 tap buffers, open loop at 1.5 GHz, with a
threshold offset drawn on every device of those cells. The deck is the line bench's: rxo from a 50 ohm
pulse source through two 2-fin inverters, S0 to S16 and the dummy stage, the detector on ck0 and
ck16, 2 fF on every tap, and the guard samplers' one-fin input pair on tap4 and tap12. The band lines
are tied and vctrl is held by a source.

## Lock point

We first find the point where the loop settles after the start-up, so that every seed runs at the
band and vctrl of the real loop. Runs with nominal devices follow the sequencer's passes as the loop
bench does (README, Where the start-up releases vctrl) and give the release band and preset level.
A run reads late from the decisions of the deck's own detector on ck0 and ck16, and the secant runs
on ck16 - ck0 - T. The runs at band 511 are 5.5 periods long, because there launch 2 reaches tap 16
about 2.6 T later at ss. From the release level and 10 mV above it at the release
band, vctrl then follows by secant, as the pump would move it, and a further run at that vctrl must
land within 0.2 ps of one period (up to three tries). The last run is the nominal reference for the
seeded ones.

## Seeds

The bench copies the netlist and rewrites the delvtrand of every device in dstage, bias and tapbuf as
`delvtrand='mm_line*agauss(0,0.015/sqrt(nfin),1)'` (`mm_tap` in tapbuf), with nfin read from the same
line. The detector and the bench's drivers keep no offset. Each seed is a copy of the corner header
with `.option seed=N`, for N from 1 to 30. Setting one switch to 0 leaves the draws of the other cells
unchanged, so the line-alone and buffers-alone sets see the same offsets as the full set (the buffer
delays of the full and buffers-alone sets correlate at 0.99 over the 30 seeds).

Two facts of the kit were checked on a small deck at ss before the bench was written. Three instances
of one subcircuit with `agauss` on their device drew three different offsets, a second seed drew
another set, and the same seed repeated its values. A 1-fin nmos_rvt at 0.35 V on the gate carries
1.32 uA with delvtrand = 0 and 2.43 uA with 0.03, and a 1-fin pmos_rvt 1.85 and 2.88 uA, so a
positive delvtrand lowers the threshold magnitude in this model. The draws are symmetric, so the sign
does not matter here.

## Measurement

Every run is 4.5 input cycles long. We use rising edges only. The first edge meets switched plates
that have not settled, so the edges launched by input cycles 2 and 3 are averaged, and a run fails if
any node or tap moves by more than 0.5 ps between them. Each node's edge is paired with the first
rising edge after the node before it, and each tap's with the first after its own node, within a
quarter period. A lost edge therefore fails the run instead of shifting a count.

With t_k the tap-k edge against tap 0, the spacing error is (t_k - t_{k-1}) - t_16/16 for k = 1 to 16,
pooled over the 16 spacings and 30 seeds. The same statistic at the line nodes ck_k gives the stage
and band part, and their difference is the buffers' part.

| Figure | Meaning |
|---|---|
| `spacing_rms_ps` | the row's figure, at the taps |
| `spacing_worst_ps` | largest magnitude of a single spacing error |
| `spacing_nominal_rms_ps` | nominal devices: band and load asymmetry |
| `spacing_node_rms_ps` | at the line nodes: stage mismatch and band |
| `spacing_buffer_rms_ps` | tap minus node |
| `spacing_random_rms_ps` | each seed's errors less the nominal ones |
| `tap16_spread_ps` | rms over seeds of t_16 about its mean, open loop |
| `tap16_buffer_spread_ps` | rms over seeds of the TB16 less TB0 delay, the part of the above that a locked loop keeps |
| `settle_ps` | largest move of an edge between the two launches |
| `cpu_s` | CPU seconds of every ngspice run of the bench |

`make mismatch` adds 30 seeds with offsets on the line and bias alone (`spacing_line_*`) and 30 on the
tap buffers alone (`spacing_taps_*`).

## Cost

A dry run of `signoff run` with a stand-in command showed that signoff runs a command bench only at
the corners of its rows, so CI runs this bench once, at ss. Each run is 860 devices for 4.5 cycles,
28 to 36 CPU seconds depending on the load of the machine.

| Run | Lock point | 30 seeds | Line alone and buffers alone | Total | Wall, two workers |
|---|---|---|---|---|---|
| `signoff sim ... mismatch --corner ss` (as in CI) | 172 s | 988 s | | 1,160 s | 10.4 min |
| `make mismatch` | 117 s | 829 s | 1,764 s | 2,711 s | 24.6 min |

## Results at ss

Transistors (schematic netlists), `signoff sim signoff/dll.toml mismatch --corner ss` and
`make mismatch` on commit 5e0a23d, which gave the same figures for the full set. The lock point is
band 150 (c = 9, f = 6) at vctrl 0.4179 V, where a code is worth 2.74 ps.

| Spacing error | Measured (ps rms) | Budget (ps rms) |
|---|---|---|
| At the taps, the row | 1.83 | 2 (plan 1.66) |
| Nominal devices: band and load | 1.29 | 0.94 (band 0.8, load 0.5) |
| At the line nodes: stage and band | 1.35 | 1.44 (stage 1.2, band 0.8) |
| Buffers' part, tap minus node | 1.29 | 0.64 |
| Less the nominal errors | 1.33 | 1.36 (stage 1.2, buffers 0.64) |
| Line and bias alone, less the nominal errors | 0.51 | 1.2 |
| Tap buffers alone, less the nominal errors | 1.26 | 0.64 |

| Other figure | Value |
|---|---|
| Worst single spacing error | 5.80 ps |
| Tap 16 over seeds, open loop | 3.20 ps rms |
| TB16 less TB0 over seeds | 1.30 ps rms |
| Largest edge move between launches | 0.16 ps |

The row is met with 0.17 ps to spare, but two contributors are over their budgets. The band's share
comes from the six stages that carry the fine unit, each 2.74 ps slower than the other ten. It is
largest at f = 8, and a scratch run of the full set at band 152 gave 1.87 ps there. The tap buffers
give about 0.9 ps each against 0.45 ps, while the line alone is well inside its budget, since the
starved devices have 16 to 32 fins. The failure note "Mismatch: tap buffers and band share over their
budgets" has the numbers and the changes that would restore the budget.

### At the release point

The bench now seeds at the point where the start-up leaves the loop. A run of
`signoff sim signoff/dll.toml mismatch --corner ss` on the branch at commit 881a8b5 (transistors,
outside CI) released at band 169 of the fast level (0.5358 V) and settled at 0.5428 V, near the top
of the window. The row is still met, with only 0.05 ps to spare.

| Figure | Release point (band 169, 0.5428 V) | Middle preset (band 150, 0.4179 V, CI run) |
|---|---|---|
| Spacing error at the taps, the row | 1.95 ps | 1.83 ps |
| Nominal devices: band and load | 1.32 ps | 1.29 ps |
| At the line nodes: stage and band | 1.35 ps | 1.35 ps |
| Buffers' part, tap minus node | 1.43 ps | 1.29 ps |
| Less the nominal errors | 1.48 ps | 1.33 ps |
| Worst single spacing error | 5.75 ps | 5.80 ps |
| TB16 less TB0 over seeds | 1.41 ps rms | 1.30 ps rms |
| CPU: search, 30 seeds, whole bench | 398, 1,349, 1,748 s | 196, 1,279, 1,476 s |

The tap buffers' share grows at the release point and the line's own share stays as it was. The
cause has not been looked into. The search in that run took eight runs of 5.5 periods (six band
runs, the vctrl probe and one vctrl step) against five of 4.5 periods before. Since commit bc486ad only
the run at band 511 is 5.5 periods long. A run there gave the same release point and the same
figures to the last digit, with 295 CPU seconds in the search and 1,479 in the whole bench.

The loop locks ck16 to ck0, so it removes the line's own spread of t_16 but keeps the skew of TB16
against TB0. That skew is 1.30 ps rms under mismatch, against 0.5 ps for both buffers in the plan's
phase error budget, which is set for nominal devices. The datasheet's phase error under mismatch
should carry it.
