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
| pump_gate | xpg (the pump gate, one inverter on every tap) |
| window | the two comparators |
| divider | the three TSPC stages |

S0 is the receiver's starved stage in the block diagram, but it sits in the line netlist, so it
counts with the line. The band-line drivers, the preset and cp_en drivers and the clock sources
belong to the bench. They run from their own supply and stay out of the total, and so does the
power that the 50 ohm clock sources deliver into ckin_p and ckin_n.

## How the bench gets to lock

Every run starts from the end of a three-period warm-up of its own deck with the pump off, as in the
loop bench, because the TSPC stages have no DC operating point and a start from zero volts kicks
vctrl through the comparators' wide pairs. All runs are at 1.8 GHz and together use
60 transistor cycles, or more when the band runs take more than five runs.

| Run | Cycles | What it gives |
|---|---|---|
| ladder | operating point | the preset levels |
| band runs | 5 each, two side by side | the preset level and band at which the start-up releases vctrl, as the loop bench finds them (README, Where the start-up releases vctrl) |
| kd run | 5 | D at the release band at the release level + 15 mV, so the local Kd with the band run there |
| pump state | operating point | bias and pump alone at the start level |
| held | the rest of the 60, at least 35 | the whole core with the pump enabled from cycle 2 |

The delay D is summed from the tap-to-tap steps (loop.band_delay, shared with the loop bench), so it
pairs without doubt at any band. A five-cycle band run reads three decisions of the core's detector,
and the search reads the last two, as it did when the runs started from zero volts.
As in the loop bench, the decisions are read only where D lies within 0.45T of T, and further out the
sign of the error decides. At ss band 511 of the fast level is so slow that the run ends before its
edges reach tap 16. The shortest steps of the stages they did reach then add up to a floor of D
(2.32T there), which reads late by its sign (failure note "Power bench at ss: the release search
stopped at 1.8 GHz").

The held run starts at the release band, where the pump would take vctrl from the release level, and
at the vctrl where the local Kd puts tap 16 0.2 ps late (`LOCK_ERROR` in the bench). The loop
settles between -0.1 and +0.5 ps over the corners, and the pump moves tap 16 by only about 0.03 ps a
cycle, so the start has to lie close to the lock point. Note that vctrl moves by a few tenths of a
millivolt while the core starts from zero (+0.14, -0.12 and +0.32 mV at tt, ss and ff in the runs
below), so the initial condition is lowered by the move that the free kd run shows. The pump's
replica and dummy take tens of nanoseconds to settle from zero, longer than the held run, so they
start from the operating point of the bias and pump cells at the start level.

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

Transistors (the schematic netlists), one run of `signoff sim signoff/dll.toml power --corner X` at
commit 76bc2b0 for each corner, outside CI. Each held run started where the start-up releases vctrl.
The tt figures equal, digit for digit, those of the bench before its band runs took the floor of D
(a run of 7ae4fe4), and the CI run's 1.020 mW. Shares are in % of the core's total at that corner.

| Figure | tt | ss | ff |
|---|---|---|---|
| Core power (`power_mw`, at most 1.2 mW at tt) | 1019.6 µW | 735.4 µW | 1412.1 µW |
| Line (S0 to S16, dummy stage, loads) | 744.2 µW, 73.0 % | 523.9 µW, 71.2 % | 1032.0 µW, 73.1 % |
| Pump and bias | 98.0 µW, 9.6 % | 64.6 µW, 8.8 % | 148.6 µW, 10.5 % |
| Receiver | 85.6 µW, 8.4 % | 63.6 µW, 8.6 % | 127.7 µW, 9.0 % |
| Tap buffers, 17 into 2 fF | 60.8 µW, 6.0 % | 55.0 µW, 7.5 % | 68.4 µW, 4.8 % |
| Pump gate | 13.4 µW, 1.3 % | 12.5 µW, 1.7 % | 14.6 µW, 1.0 % |
| Detector and flags | 10.1 µW, 1.0 % | 9.7 µW, 1.3 % | 11.1 µW, 0.8 % |
| Window comparators | 5.6 µW, 0.6 % | 4.5 µW, 0.6 % | 7.7 µW, 0.5 % |
| Divider | 1.8 µW, 0.2 % | 1.7 µW, 0.2 % | 2.0 µW, 0.1 % |
| Release band, fast level | 250 (0.5640 V) | 123 (0.5358 V) | 444 (0.5922 V) |
| Tap-16 error at the release band, pump off | +0.79 ps | +0.28 ps | +1.41 ps |
| Band runs, Kd at the release band | 4, 0.1705 ps/mV | 8, 0.1925 ps/mV | 6, 0.1190 ps/mV |
| Held run's start, cycles | 0.56701 V, 35 | 0.53564 V, 35 | 0.60208 V, 35 |
| Transistor cycles of the bench | 60 | 80 | 70 |
| Whole input cycles averaged | 24 (10 to 34) | 8 (22 to 30) | 24 (9 to 33) |
| Mean tap-16 error over them | +0.375 ps | -0.101 ps | +0.535 ps |
| CPU of the bench (band runs, held run) | 393.7 s (152.2, 241.0) | 498.7 s (279.1, 219.1) | 455.7 s (234.7, 220.5) |

Both decisions were read in the averaged cycles at every corner, so the loop was in lock there. The
row is met at tt with 180 µW to spare, which the logic's own power must fit into (the goal
total_power_mw). The plan's budget for the analog core (830 µW at tt and 1.8 GHz) is exceeded by 190
µW, and the line alone takes three quarters of the total. The receiver and the tap buffers are well
inside their budgets (250 and 150 µW). The bias cell's own budget (60 µW) cannot be checked from the
pump and bias share, which also holds the pump. The receiver's share agrees with the 86 µW of
rx_tb.sp at tt.

At ff the core draws 1.41 mW, above the 1.2 mW that the specification sets at tt alone, so the
figure only goes into the datasheet. The run at a8e3d0c gave 1.412 mW as well. The release point
there lies 0.4 mV over the high comparator's threshold, so the IP would step the band down to 443
before lock (failure note "power: at ff and 1.8 GHz the lock point of the release band lies over
cmp_hi").

At ss the held run read late for its first 18 cycles, since it starts about 0.3 ps later than the
loop settles there, and only one divided cycle was left to average, the least that the lock check
accepts.

### With the cascoded comparators

The window comparators then became the cascoded cell with its 192-fin preamplifier pairs (commit
7f4204e, document "Window comparators"). The same bench in the CI run on 4d81045 (tt) and by
`signoff sim` at 91e97bb (ss and ff), transistors, gave these figures. Every other block is within
2 µW of the table above.

| Figure | tt, CI run | ss | ff |
|---|---|---|---|
| Core power | 1060.0 µW | 767.8 µW | 1464.7 µW |
| Window comparators | 44.2 µW | 34.7 µW | 60.3 µW |
| Line | 745.8 µW | 525.7 µW | 1032.0 µW |
| Release band, fast level | 251 | 124 | 444 |
| Mean tap-16 error, cycles averaged | +0.385 ps, 16 | -0.099 ps, 8 | +0.512 ps, 16 |
| CPU of the bench | 471.7 s | 500.9 s | 462.0 s |

### With warm starts and the clock gates

Every whole-core run of the bench now starts from a short warm-up of its own deck. In the CI run on
4ea7a8b (its spec part, first run on fc57133) the bench released at band 250 of the fast level at
tt and gave 1058.1 µW for the core (line 744.2 µW, window 44.1 µW), with a mean tap-16 error of
+0.391 ps over 16 cycles and 679 CPU s. The routed logic, with clock gates on its idle register
groups, draws 0.129 mW (doc/flow.md), so the IP draws 1.187 mW at tt and meets the goal
total_power_mw of 1.2 mW. ss and ff were not run again with the warm starts.

### From the middle preset

Earlier versions of the bench and the pump started the held run from the middle preset (band 229
at tt, 105 at ss and 418 at ff), with 937.2 µW at tt, 662.8 µW at ss and 1314.8 µW at ff. At tt the
line draws 38 µW more at the release point (744.2 µW) than at the middle preset (705.9 µW in the CI
run on 4eeaef2), because vctrl lies high in the window there.
