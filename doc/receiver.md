# Receiver

The receiver (cells/rx.sch) turns the differential forwarded clock into rxo, which S0 of the line
repeats as ck0. Its input stage is two self-biased complementary pairs with their inputs swapped, so
amp_a follows ckin_p and amp_b follows ckin_n. Both pairs take their tail bias from one shared net,
which the ckin_p branch of one pair and the ckin_n branch of the other drive in opposite directions,
so it sits near the trip point of the input common mode and sets both tails without a reference. A
3-fin inverter squares each pair's output, and two stages of cross-coupled 3-fin inverters pull the
crossings of the two complementary paths together, so a rise and fall difference in one path is
averaged with the other. The last inverter drives rxo into S0, a delay stage with its units switched
like S1's, and a spare inverter loads mid_a as that one loads mid_b.

## Bench

benches/rx.py (`make rx`) runs the receiver into its real load, open loop, on transistors. It is
outside CI.

| Part | Set-up |
|---|---|
| Input | ckin_p and ckin_n from 50 Ω sources, 25 ps edges, 150 mV peak to peak a side around the common mode, each side crossing its common mode with exactly 50 % duty |
| Load | rxo into spice/line.spice: S0 to S16, the dummy stage on ck16, the 17 tap buffers with 2 fF each and the detector on ck0 and ck16 |
| Bias | the bias cell with vctrl held at the corner's own middle preset level vpm, from an operating point of its ladder |
| Band | 256 (c = 16, f = 0), held |
| Corners | tt, ss and ff as the locked limits set them, and the four crossings of doc/crossings.rst, cwire 0.15 fF |
| Length | 3 input cycles to settle, then 8 measured. ngspice stops once ck16 has had its 13th rising edge, at the latest 13 periods and 4 ns after the start. Maximum step T/200 |

The pump gate, the divider and the flags hang on tap buffer outputs and are left out. Every case
runs in its own deck, two decks side by side.

| Figure | Definition |
|---|---|
| Duty at rxo, ck0, ck16 | mean high time over the period at vdd/2 in the 8 measured cycles. Each edge is found by following its input edge through ck0, ck1 to ck16, taking the first edge of the same direction after its source within T/2 (within T from the input to ck0) |
| Rise, fall | 10-90 % of vdd, from the last crossing of the start level before the half-supply crossing to the first crossing of the end level after it, mean of the measured edges |
| Input to ck0 | from the zero crossing of ckin_p - ckin_n at the receiver's pins to ck0's half-supply crossing, for rising and falling edges |
| Lost pulses | measured input edges with no edge at ck16 in that chain, plus, over the whole run, the input's rising edges due at ck0 and ck16 before the run ends less the rising edges there |
| Worst duty | the case farthest from 50 %, picked by \|duty - 50\| |

The bench exits non-zero when a case fails to run or to measure, loses a pulse, or leaves 50 ± 2 %
at ck0 or ck16. `--reuse` measures the waveforms of an earlier run again, and `--band` and
`--level` move the band and the preset level.

## Results

All 42 cases are from transistors (ngspice on the schematic netlists), receiver bench at commit
f17147e, 5,103 CPU seconds in all and 88 to 145 s a case. No case lost a pulse. The worst duty at
ck0 is 49.30 % (slow_cold, 0.40 V, 1.8 GHz) and at ck16 48.80 % (ss, 0.40 V, 1.8 GHz), both inside
50 ± 2 %. rxo itself stays between 49.72 and 49.92 %.

| Corner | Common mode (V) | Clock (GHz) | Duty ck0 (%) | Duty ck16 (%) | ck0 rise / fall (ps) | ck16 rise / fall (ps) | Input to ck0, rise / fall (ps) | Lost pulses | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.30 | 1.2 | 49.72 | 49.58 | 56.6 / 48.5 | 57.0 / 48.9 | 76.8 / 74.4 | 0 | 120 |
| tt | 0.30 | 1.8 | 49.56 | 49.36 | 56.5 / 48.4 | 56.8 / 48.8 | 76.5 / 74.0 | 0 | 122 |
| tt | 0.35 | 1.2 | 49.71 | 49.58 | 56.6 / 48.6 | 57.0 / 48.9 | 76.5 / 74.1 | 0 | 108 |
| tt | 0.35 | 1.8 | 49.55 | 49.35 | 56.5 / 48.4 | 56.8 / 48.8 | 76.2 / 73.7 | 0 | 99 |
| tt | 0.40 | 1.2 | 49.69 | 49.57 | 56.7 / 48.5 | 57.0 / 49.0 | 78.4 / 75.9 | 0 | 137 |
| tt | 0.40 | 1.8 | 49.54 | 49.33 | 56.5 / 48.4 | 56.7 / 48.8 | 78.2 / 75.7 | 0 | 125 |
| ss | 0.30 | 1.2 | 49.69 | 49.42 | 98.7 / 82.3 | 99.9 / 83.4 | 109.5 / 107.0 | 0 | 128 |
| ss | 0.30 | 1.8 | 49.53 | 48.84 | 98.5 / 82.3 | 99.8 / 83.4 | 109.2 / 106.5 | 0 | 123 |
| ss | 0.35 | 1.2 | 49.68 | 49.41 | 98.6 / 82.3 | 99.9 / 83.5 | 109.9 / 107.3 | 0 | 128 |
| ss | 0.35 | 1.8 | 49.51 | 48.82 | 98.6 / 82.3 | 99.8 / 83.4 | 109.6 / 106.9 | 0 | 115 |
| ss | 0.40 | 1.2 | 49.67 | 49.39 | 98.6 / 82.4 | 99.8 / 83.5 | 112.2 / 109.5 | 0 | 114 |
| ss | 0.40 | 1.8 | 49.49 | 48.80 | 98.5 / 82.3 | 99.8 / 83.4 | 111.9 / 109.0 | 0 | 112 |
| ff | 0.30 | 1.2 | 49.82 | 49.76 | 34.1 / 30.3 | 33.8 / 30.5 | 55.6 / 54.1 | 0 | 143 |
| ff | 0.30 | 1.8 | 49.72 | 49.64 | 33.7 / 30.1 | 33.9 / 30.3 | 55.7 / 54.1 | 0 | 139 |
| ff | 0.35 | 1.2 | 49.80 | 49.75 | 34.1 / 30.2 | 33.9 / 30.5 | 55.0 / 53.3 | 0 | 145 |
| ff | 0.35 | 1.8 | 49.71 | 49.63 | 33.8 / 30.0 | 33.8 / 30.3 | 54.6 / 53.0 | 0 | 120 |
| ff | 0.40 | 1.2 | 49.82 | 49.76 | 34.1 / 30.4 | 33.8 / 30.5 | 55.8 / 54.3 | 0 | 140 |
| ff | 0.40 | 1.8 | 49.70 | 49.63 | 33.7 / 30.1 | 33.9 / 30.2 | 56.0 / 54.4 | 0 | 136 |
| slow_cold | 0.30 | 1.2 | 49.56 | 49.42 | 76.5 / 64.5 | 76.7 / 65.0 | 95.5 / 91.8 | 0 | 121 |
| slow_cold | 0.30 | 1.8 | 49.34 | 49.07 | 76.4 / 64.5 | 76.6 / 64.9 | 95.4 / 91.7 | 0 | 106 |
| slow_cold | 0.35 | 1.2 | 49.55 | 49.42 | 76.5 / 64.6 | 76.6 / 65.1 | 97.5 / 93.8 | 0 | 100 |
| slow_cold | 0.35 | 1.8 | 49.32 | 49.05 | 76.4 / 64.5 | 76.5 / 64.9 | 97.2 / 93.4 | 0 | 94 |
| slow_cold | 0.40 | 1.2 | 49.53 | 49.39 | 76.4 / 64.5 | 76.7 / 65.0 | 105.2 / 101.2 | 0 | 140 |
| slow_cold | 0.40 | 1.8 | 49.30 | 49.02 | 76.4 / 64.5 | 76.5 / 64.9 | 104.9 / 101.0 | 0 | 118 |
| fast_hot | 0.30 | 1.2 | 49.75 | 49.63 | 47.3 / 41.3 | 47.7 / 41.7 | 70.7 / 68.6 | 0 | 136 |
| fast_hot | 0.30 | 1.8 | 49.63 | 49.42 | 47.2 / 41.2 | 47.6 / 41.6 | 70.4 / 68.3 | 0 | 130 |
| fast_hot | 0.35 | 1.2 | 49.74 | 49.62 | 47.3 / 41.2 | 47.6 / 41.8 | 71.0 / 68.8 | 0 | 143 |
| fast_hot | 0.35 | 1.8 | 49.61 | 49.41 | 47.2 / 41.1 | 47.5 / 41.6 | 70.7 / 68.5 | 0 | 135 |
| fast_hot | 0.40 | 1.2 | 49.74 | 49.60 | 47.2 / 41.2 | 47.8 / 41.9 | 72.4 / 70.3 | 0 | 136 |
| fast_hot | 0.40 | 1.8 | 49.61 | 49.41 | 47.1 / 41.2 | 47.5 / 41.6 | 72.1 / 70.0 | 0 | 127 |
| ss_light_rc | 0.30 | 1.2 | 49.71 | 49.48 | 70.4 / 59.2 | 71.1 / 59.8 | 98.0 / 95.6 | 0 | 126 |
| ss_light_rc | 0.30 | 1.8 | 49.55 | 49.18 | 70.3 / 59.1 | 70.9 / 59.7 | 97.9 / 95.4 | 0 | 111 |
| ss_light_rc | 0.35 | 1.2 | 49.69 | 49.47 | 70.5 / 59.1 | 71.2 / 59.8 | 98.5 / 95.9 | 0 | 116 |
| ss_light_rc | 0.35 | 1.8 | 49.53 | 49.16 | 70.3 / 59.1 | 70.9 / 59.7 | 98.3 / 95.7 | 0 | 121 |
| ss_light_rc | 0.40 | 1.2 | 49.68 | 49.46 | 70.3 / 59.2 | 71.1 / 59.8 | 100.7 / 98.0 | 0 | 100 |
| ss_light_rc | 0.40 | 1.8 | 49.52 | 49.15 | 70.3 / 59.1 | 70.9 / 59.7 | 100.5 / 97.8 | 0 | 88 |
| ff_heavy_rc | 0.30 | 1.2 | 49.77 | 49.72 | 46.8 / 41.1 | 47.0 / 41.8 | 61.0 / 59.1 | 0 | 112 |
| ff_heavy_rc | 0.30 | 1.8 | 49.64 | 49.54 | 46.7 / 41.1 | 46.9 / 41.5 | 61.1 / 59.1 | 0 | 111 |
| ff_heavy_rc | 0.35 | 1.2 | 49.76 | 49.69 | 46.7 / 41.4 | 46.9 / 41.8 | 60.1 / 58.1 | 0 | 120 |
| ff_heavy_rc | 0.35 | 1.8 | 49.63 | 49.53 | 46.7 / 41.2 | 46.8 / 41.4 | 60.2 / 58.1 | 0 | 124 |
| ff_heavy_rc | 0.40 | 1.2 | 49.76 | 49.69 | 46.8 / 41.1 | 47.0 / 41.8 | 61.5 / 59.5 | 0 | 110 |
| ff_heavy_rc | 0.40 | 1.8 | 49.63 | 49.52 | 46.7 / 41.2 | 46.9 / 41.5 | 61.3 / 59.3 | 0 | 120 |

The duty error at ck0 is the difference between the rising and falling delays from the input to
ck0, 1.5 to 4.0 ps with the rising edge slower, over the period. That is why 1.8 GHz reads 0.10 to
0.22 points further from 50 % than 1.2 GHz at every corner, and why slow_cold, with the largest
difference, is the worst. The common mode moves the delay by up to 10 ps (slow_cold, 95 ps at
0.30 V against 105 ps at 0.40 V) but the duty by at most 0.04 points. The line adds 0.05 to 0.7
points more towards low duty by ck16, most at ss and 1.8 GHz, where band 256 puts 988 ps of line
delay (1.8 periods) between ck0 and ck16. ck0's edge times match ck16's within 1.3 ps in every case,
so ck0 looks like a line node, as the architecture asks (Blocks, ports and budgets).

S0's units follow the band, so we also ran S0 at both ends of its load, transistors, receiver bench
at commit 0587ed9 with `--band` and `--level`: band 511 at the slow preset level vps at slow_cold
and 1.2 GHz, where S0 carries all 32 units and starves hardest, and band 0 at the fast preset level
vpf at fast_hot and 1.8 GHz. No pulse was lost, and every duty stays inside 50 ± 2 %.

| Corner, band, level | Clock (GHz) | Common mode (V) | Duty ck0 (%) | Duty ck16 (%) | ck0 rise / fall (ps) | Input to ck0, rise / fall (ps) | CPU (s) |
|---|---|---|---|---|---|---|---|
| slow_cold, 511, vps | 1.2 | 0.30 | 49.38 | 49.67 | 205.5 / 176.4 | 229.3 / 224.2 | 141 |
| slow_cold, 511, vps | 1.2 | 0.35 | 49.36 | 49.62 | 205.5 / 176.4 | 231.4 / 226.1 | 128 |
| slow_cold, 511, vps | 1.2 | 0.40 | 49.34 | 49.57 | 205.5 / 176.4 | 239.1 / 233.6 | 129 |
| fast_hot, 0, vpf | 1.8 | 0.30 | 49.67 | 49.54 | 17.4 / 13.3 | 58.4 / 56.5 | 112 |
| fast_hot, 0, vpf | 1.8 | 0.35 | 49.65 | 49.53 | 17.3 / 13.4 | 58.7 / 56.8 | 120 |
| fast_hot, 0, vpf | 1.8 | 0.40 | 49.64 | 49.52 | 17.6 / 13.2 | 60.2 / 58.2 | 99 |

The earlier block figure, 50.17 % worst from rx_tb.sp, was rxo into a 2-fin inverter. Into the real
load ck0 reads 49.30 % at worst, 0.7 points from 50 % instead of 0.17.

## Not run

- No case runs at a lock point. The line delay in the 42 cases is 380 to 992 ps, open loop, so
  ck16's duty in lock can differ from the table, although the two ends of S0's load above moved it
  by at most 0.25 points from the band-256 cases at the same corner and clock.
- Only 150 mV a side and a 50 % input duty. A larger swing, an input duty error and the input
  edge rate are not swept.
- Device mismatch, noise, a parked or decaying input and a failsafe are not run here.
- The receiver's power and jitter are not measured by this bench. Its power into S0 comes from
  the power bench.
