# Real-number model of the DLL core

The model stands in for the analog core around the unchanged dll_ctrl, for the runs that are too
long for transistors: cold start, the temperature ramp and the jitter transfer. It steps once per
input edge. Every block is one module, and each reads its numbers from a parameter file that the
model bench measures at a corner.

## Cycle and equations

Cycle n runs from input edge n to edge n+1, and T[n] is its length. The band code b = 16c + f, the
control voltage v[n] and the temperature at edge n set the delay of that edge:

    D[n] = D(b, v[n], temp) + tap_offset          line table, linear in v and temp, clamped at its ends
    e[n] = D[n] - T[n]                            t(tap16, n) - t(tap0, n+1), the port error_s
    s[n] = late when e[n] + noise > pd_offset     decided at edge n+1
    v[n+1] = v[n] + I · T[n] / Cf                 clamped to [0, vdd]

The pump current in cycle n follows the decision about cycle n - L, where L is `pd_latency`. It is
`pump_up(v)` for a late decision and `-pump_down(v)` for an early one while cp_en is high. With cp_en
low it is `pump_leak(v)`, and under a preset (pre = 1, 2, 3) vctrl is set to vpf, vpm or vps at the
next edge. L = 1 is the fastest loop that can be built, since the decision about cycle n - 1 only
exists at edge n. For example, with L = 2 a period step at cycle 100 gives its first early decision
about cycle 100, and vctrl first moves in cycle 102, so v[103] is the first value that differs.

The detector reads late whenever D/T is below `pd_low_edge`. Above `pd_high_edge` it compares tap 16
with the edge after next (2T), and one more period for every further period of D. Gaussian timing
noise of `timing_noise_rms` is added to e[n] before the decision, from `$dist_normal` seeded with
`noise_seed`, so a run repeats exactly.

| File | Block | What it does |
|---|---|---|
| dll_model_pkg.sv | parameters | reads the file, holds the tables, interpolates D and Icp |
| dll_rx_model.sv | receiver | tap0 from ckin, period of the last cycle, duty `rx_duty` |
| dll_line_model.sv | line and tap buffers | band from c and f, D(b, v, temp) plus `tap_offset` |
| dll_pd_model.sv | detector | decision, window edges, noise, latency pipeline |
| dll_pump_model.sv | pump, bias, Cf | vctrl update, presets, leakage |
| dll_div_model.sv | divider | clk_div = tap0/8 |
| dll_flags_model.sv | flags | late_seen, early_seen, guard, registered on clk_div's rising edge |
| dll_cmp_model.sv | window comparators | cmp_hi, cmp_lo from thresholds and senses, registered on clk_div |
| dll_core_model.sv | top | joins the blocks, reads `+params=PATH` |

The guard is evaluated at every tap0 edge from D/T of the last cycle. Tap k is taken as high when its
last rising edge, k·D/16 after a tap0 edge, lies less than `rx_duty`·T back. A divided cycle has
guard high only when tap 4 was low and tap 12 high at all of its tap0 edges, so D = 2T and D = 3T
both read low.

The receiver delay is a module parameter (`DELAY_S`, default 0) and not an entry of the file, because
it moves every tap alike and the loop never sees it. Band lines that change at a clk_div edge act on
the edge that raised clk_div. The model does not show the shift of an edge in flight at a carry,
beyond the step in the table.

## Parameter file

The format is plain text, one entry a line, with SI units. benches/modelparams.py writes and reads
it, and the model has its own reader in dll_model_pkg.sv. Both stop on a missing, duplicated or
garbled entry, an index outside the stated table size and a grid that is not ascending. A comment
starts at a word that begins with `#`, so `vdd 0.7 # supply` is read and `vdd 0.7#supply` is
rejected. The model takes at most 32 vctrl points and 8 temperatures a table, and `pd_latency` must be
a whole number from 1 to 8.

tests/cases/model_dev.params is a development set typed in from the README's figures and block
benches, written by scripts/model_dev_params.py. It was not measured by the model bench, and its
line table is a fitted form. Its first lines say which figures it matches.

## Assertions

| Check | Where | Fires when |
|---|---|---|
| vctrl inside the rails | pump | vctrl below 0, above vdd, or not a number |
| one decision a cycle | detector | the decision count differs from the cycle count |
| band code legal | line | c or f unknown, or not a thermometer code, at a tap0 edge |
| window under lock | top | `locked` is high and D lies outside (0.5T, 1.5T) |
| parameters read | receiver | an input edge arrives before the file was read |

An assertion prints `ERROR`, which benches/modelrun.py turns into a failed run.

## Testbenches

Each testbench prints its figures as `name = value` and is run through `modelrun.run(top, params,
workdir, plusargs)`, which compiles model/, rtl/ and tb/TOP.sv with `iverilog -g2012` once per
workdir. Times are in fs, and runs are limited by cycle counts.

| Testbench | Plusargs | Figures |
|---|---|---|
| model_step_tb | band, vstart, period_fs, cycles, out; step_fs, step_cycle, temp_c | cycles, vctrl_start, vctrl_end, error_end_ps, late_fraction, guard_fraction, both_flags_fraction |
| model_lock_tb | freq_hz; max_cycles (8000), hold_cycles (512), temp_c, out | lock_cycles, fail, band, vctrl, error_ps, and dither_pp_ps once locked |
| model_ramp_tb | freq_hz, dir (1 or -1); max_cycles, settle_cycles (512), out | ramp_lock_drops, ramp_tap16_ps, ramp_band_changes, band_start, band_end, lock_cycles |
| model_bw_tb | freq_hz; vlock (vpm), temp_c, amplitude_ps (1), small_amplitude_ps (0.25), min_cycles (4096) | transfer_FMHZ, transfer_small_FMHZ, bandwidth_mhz, bandwidth_small_mhz, bw_amplitude_ps, bw_small_amplitude_ps |

The step bench writes one CSV row a cycle with the columns cycle, time_s, period_s, delay_s, error_s,
late and vctrl, where row n holds e[n], s[n], D[n] and v[n]. The loop bench compares it with the
transistors on the 2 ps period step.

The lock bench counts input cycles from the release of rst_n to the first cycle with `locked` high,
band search included. When that never happens within max_cycles, or dll_ctrl raises `fail`, it prints
the count reached and fail = 1. Its CSV holds band, vctrl, locked, pre and cp_en every eighth cycle
for the start-up plot.

The ramp bench locks at the starting temperature, waits settle_cycles, then ramps by 165 °C in
100 µs. ramp_tap16_ps is the largest |e[n]| over every cycle of the ramp, band changes included.
The temperature input moves every eighth cycle (by less than 0.01 °C), because every change costs
the line model a table look-up.

The bandwidth bench fixes the band whose D at vlock lies nearest T, lets the loop settle for 4096
cycles, and then modulates the input edges by A·sin(2π f_m t) at 13 frequencies from 1 to 300 MHz,
each a whole number of cycles long. The transfer is |D^|/|T^| at f_m, from the DFT of D and T over
whole modulation periods after two periods of settling. The -3 dB point is interpolated in log
frequency, searching down from 300 MHz, because at low f_m a noiseless loop's limit cycle swamps the
small period modulation. A bang-bang loop's bandwidth depends on the amplitude, so two are run. We
use 1 ps, about the rms jitter at tap 16 in the jitter budget (1.14 ps), so that the detector sees an
input of the size its own noise gives it, and 0.25 ps as the small-signal case. With timing noise in
the parameters the transfer at low f_m needs far more cycles than 4096 (about the square of the noise
over the period modulation), so min_cycles must be raised, or the crossing can land on a noisy point.

## Development runs

scripts/model_dev_runs.py runs every testbench on the development set with dll_ctrl from rtl/ (commit
c02a965). The figures below come from one run of it. They are model figures on typed-in parameters,
not the measured tt, ss and ff sets, so none of them is a sign-off figure. CPU is the Icarus run
with compile.

| Run | Figures | CPU |
|---|---|---|
| lock, 1.2 GHz, -40 / 25 / 125 °C | lock_cycles 841 / 1097 / 945, band 464 / 432 / 400, error_ps -0.005 / +0.012 / +0.005 | 1.3 s each |
| lock, 1.5 GHz, -40 / 25 / 125 °C | lock_cycles 1361 / 1081 / 1113, band 320 / 304 / 272, dither 0.16 / 0.15 / 0.14 ps | 1.2 s each |
| lock, 1.8 GHz, -40 / 25 / 125 °C | lock_cycles 985 / 745 / 1057, band 240 / 224 / 192 | 1.3 s each |
| ramp up, 1.2 GHz | ramp_lock_drops 0, ramp_tap16_ps 2.51, 58 band changes (464 to 406) | 11.4 s |
| ramp down, 1.2 GHz | ramp_lock_drops 0, ramp_tap16_ps 0.22, no band change | 7.6 s |
| ramp up, 1.8 GHz (180,000 cycles) | ramp_lock_drops 0, ramp_tap16_ps 2.54, 41 band changes (240 to 199) | 16.4 s |
| ramp down, 1.8 GHz | ramp_lock_drops 0, ramp_tap16_ps 0.10, no band change | 12.8 s |
| bandwidth, 1.2 / 1.5 / 1.8 GHz, 1 ps | bandwidth_mhz 73.7 / 71.0 / 60.9 | 8 to 9 s each |
| bandwidth, 1.2 / 1.5 / 1.8 GHz, 0.25 ps | bandwidth_small_mhz 160.5 / 153.3 / 126.8 | (same runs) |
| step, 1.5 GHz, band 289, +2 ps at cycle 200 | first late decision 55 cycles after the step, limit cycle of 10 cycles | 1.1 s |

The development set has no timing noise, so the bandwidth above is set by the slew of the bang-bang
loop alone. It falls as the square root of the amplitude (50.3 MHz at 2 ps, 1.5 GHz), and it is above
the specification's 50 MHz at 1 ps on these parameters. The same run at 1.5 GHz with 1 ps of timing
noise added and min_cycles 16384 gave 8.2 MHz at 1 ps in 40 s of CPU. Its 0.25 ps transfers below
20 MHz read 1.4 to 26, which is noise, so its small-amplitude crossing (20.1 MHz) is not trustworthy. The ramp downward never left the window, because every
lock at 125 °C ended well inside it. Supply ripple and the jitter estimate are not modelled yet.
