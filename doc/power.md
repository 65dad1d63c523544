# Power of the analog core

The power bench (benches/power.py, `make power`) runs the whole transistor core in lock at 1.8 GHz,
with every tap loaded by 2 fF, and averages the supply current over whole input cycles. The core
has one vdd pin, so the bench writes its own copy of spice/dll_core.spice and spice/line.spice into
the run folder, in which every block has its own supply net. Each of these nets is fed from the core
supply through a 0 V source, so the shares add up to the total exactly. The bench checks that they
do, to 0.1 %, which catches a supply path that no source senses.

| Share | Instances |
|---|---|
| receiver | xrx (the differential pair and its output stage, as in rx_tb.sp) |
| line | S0 to S16 and the dummy stage, with their switched loads |
| tap_buffers | the 17 tap buffers, each driving its 2 fF (tap0's load is the divider, the flags and ctap0) |
| detector | xpd and xflags |
| pump | xcp and xbias (replica bias and ladder) |
| window | the two comparators |
| divider | the three TSPC stages |

S0 is the receiver's starved stage in the block diagram, but it sits in the line netlist, so it
counts with the line. The band-line drivers, the preset and cp_en drivers and the clock sources
belong to the bench. They run from their own supply and stay out of the total, and so does the
power that the 50 ohm clock sources deliver into ckin_p and ckin_n.

## How the bench gets to lock

Every run starts from zero volts except vctrl (and the pump's replica and dummy nodes in the held
run), because the TSPC stages have no DC operating point. All runs are at 1.8 GHz and together use
60 transistor cycles, or more when the band runs take more than five runs.

| Run | Cycles | What it gives |
|---|---|---|
| ladder | operating point | the preset levels |
| band runs | 5 each, two side by side | the preset level and band at which the start-up releases vctrl, as the loop bench finds them (README, Where the start-up releases vctrl) |
| kd run | 5 | D at the release band at the release level + 15 mV, so the local Kd with the band run there |
| pump state | operating point | bias and pump alone at the start level |
| held | the rest of the 60, at least 35 | the whole core with the pump enabled from cycle 2 |

The delay D is summed from the tap-to-tap steps, so it pairs without doubt at any band. A five-cycle
band run reads three decisions of the core's detector, and the first of them still carries the start
from zero volts, so the search reads the other two. The held run starts at the release band, where
the pump would take vctrl from the release level, and at the vctrl where the local Kd puts tap 16 0.2 ps late
(`LOCK_ERROR` in the bench). The loop settles between -0.1 and +0.5 ps over the corners, and the
pump moves tap 16 by only about 0.03 ps a cycle, so the start has to lie close to the lock point.
Note that vctrl steps up by about half a millivolt while the core starts from zero, so the initial
condition is lowered by the step that the free kd run shows. The pump's replica and dummy take tens
of nanoseconds to settle from zero, longer than the held run, so they start from the operating point
of the bias and pump cells at the start level.

The average starts at the first whole input cycle after the detector's first change of decision,
and never before cycle 6. It runs over whole divided cycles (8 input cycles), because the
comparators and the divider run on clk_div. The loop counts as locked when both decisions are read
inside the averaged cycles, tap 16 stays within 10 ps there, and at least one divided cycle is
averaged. The bench exits non-zero when a run fails or the loop is not locked.

## Figures

| Figure | Meaning |
|---|---|
| `power_mw` | core supply power, the row power (at most 1.2 mW at tt) |
| `power_BLOCK_mw` | each share of the table above |
| `band`, `vctrl_start_v`, `kd_ps_per_mv` | the held run's band, its start level and the local Kd |
| `release_band`, `release_level`, `release_vctrl_v`, `release_error_ps`, `band_runs` | the release point: band, preset code (1 fast, 2 middle, 3 slow), the level's voltage, the tap-16 error there with the pump off, and the band runs it took |
| `cycles_averaged`, `both_decisions`, `locked` | the averaged window and the lock check |
| `phase_error_mean_ps` | mean tap-16 error over the averaged cycles |
| `transistor_cycles` | cycles of every run together |
| `band_cpu_s`, `held_cpu_s`, `cpu_s` | CPU seconds of the band runs, of the held run, and of the whole bench |

## Results

Transistors (the schematic netlists), one power bench run at each corner with `signoff sim`, outside
CI, while other benches shared the eight cores. Every figure below comes from the same version of
the bench, and each run used exactly 60 transistor cycles. Shares are in % of the core's total at
that corner.

| Figure | tt | ss | ff |
|---|---|---|---|
| Core power (`power_mw`, at most 1.2 mW at tt) | 937.2 µW | 662.8 µW | 1314.8 µW |
| Line (S0 to S16, dummy stage, loads) | 705.9 µW, 75.3 % | 486.4 µW, 73.4 % | 992.1 µW, 75.5 % |
| Receiver | 85.6 µW, 9.1 % | 63.6 µW, 9.6 % | 127.7 µW, 9.7 % |
| Pump and bias | 69.2 µW, 7.4 % | 43.5 µW, 6.6 % | 108.3 µW, 8.2 % |
| Tap buffers, 17 into 2 fF | 59.2 µW, 6.3 % | 53.7 µW, 8.1 % | 66.2 µW, 5.0 % |
| Detector and flags | 10.1 µW, 1.1 % | 9.6 µW, 1.5 % | 11.0 µW, 0.8 % |
| Window comparators | 5.5 µW, 0.6 % | 4.4 µW, 0.7 % | 7.5 µW, 0.6 % |
| Divider | 1.8 µW, 0.2 % | 1.7 µW, 0.3 % | 2.0 µW, 0.2 % |
| Band of the held run | 229 | 105 | 418 |
| Kd at the kd runs' code (217, 112, 422) | 0.467 ps/mV | 0.499 ps/mV | 0.362 ps/mV |
| Band runs, held run cycles | 5, 35 | 5, 35 | 5, 35 |
| Whole input cycles averaged | 16 (12 to 28) | 16 (18 to 34) | 16 (13 to 29) |
| Mean tap-16 error over them | +0.36 ps | -0.10 ps | +0.47 ps |
| CPU of the bench (band runs, held run) | 522 s (207, 314) | 505 s (203, 301) | 602 s (229, 372) |

Both decisions were read in the averaged cycles at every corner, so the loop was in lock there. The
row is met at tt with 263 µW to spare, which the logic's own power must fit into (the goal
total_power_mw). The plan's budget for the analog core (830 µW at tt and 1.8 GHz) is exceeded by 107
µW, and the line alone takes three quarters of the total. The receiver and the tap buffers are well
inside their budgets (250 and 150 µW). The bias cell's own budget (60 µW) cannot be checked from the
pump and bias share, which also holds the pump. The receiver's share agrees with the 86 µW of
rx_tb.sp at tt.

At ff the core draws 1.31 mW, above the 1.2 mW that the specification sets at tt alone, so the
figure only goes into the datasheet. The line takes three quarters there as well.

### At the release point

The table above comes from runs that started from the middle preset. A run of
`signoff sim signoff/dll.toml power --corner tt` on the branch at commit b269381 (transistors,
outside CI) started where the start-up releases vctrl at 1.8 GHz: band 250 of the fast level
(0.5640 V), from which the pump brings vctrl up to 0.5670 V. The model bench's start-up at tt and
1.8 GHz ended in the same band in the CI run on 4eeaef2.

| Figure | Release point (band 250, 0.5670 V) | Middle preset (band 229, 0.4437 V, CI run on 4eeaef2) |
|---|---|---|
| Core power (the row) | 995.0 µW | 952.3 µW |
| Line | 744.2 µW | 705.9 µW |
| Pump and bias | 73.5 µW | 69.2 µW |
| Receiver, tap buffers, detector, pump gate, window, divider | 85.6, 60.8, 10.1, 13.4, 5.6, 1.8 µW | 85.6, 60.8, 10.1, 13.4, 5.5, 1.8 µW |
| Kd at the held band | 0.170 ps/mV | 0.467 ps/mV |
| Runs before the held run (5 cycles each), held run cycles | 5, 35 | 5, 35 |
| Whole input cycles averaged | 16 (13 to 29) | 16 (12 to 28) |
| Mean tap-16 error over them | +0.39 ps | +0.36 ps |
| CPU of the bench (band runs, held run) | 913 s (360, 552), 14.4 min wall | 980 s (378, 601) |

The row is met with 205 µW to spare. The line draws 38 µW more at the top of the window.

A run at ff on the branch at commit bc486ad released at band 444 of the fast level (0.5922 V) after
six band runs and held the loop from 0.6021 V: 1.378 mW (line 1,032 µW, receiver 128 µW, pump and
bias 115 µW, tap buffers 68 µW), mean tap-16 error +0.52 ps over 16 cycles, 70 transistor cycles,
1,012 CPU seconds and 14.7 minutes. That point lies 0.4 mV over the high comparator's threshold, so
the IP would step the band down to 443 before lock (doc/failures/release-ff-over-cmp-hi.md). ss has
not been run at the release point.
