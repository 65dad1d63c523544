# Real-number model of the DLL core

The model stands in for the analog core around the unchanged dll_ctrl, for the runs that are too
long for transistors: cold start, the temperature ramp and the jitter transfer. It steps once per
input edge. Every block is one module, and each reads its numbers from a parameter file that the
model bench measures at a corner.

## Cycle and equations

Cycle n runs from input edge n to edge n+1, and T[n] is its length. The band code b = 16c + f, the
control voltage v[n] and the temperature at edge n set the delay of that edge:

    D[n] = D(b, v[n], temp) + tap_offset          line table, monotone cubic in v, linear in temp, held at its ends
    e[n] = D[n] - T[n]                            t(tap16, n) - t(tap0, n+1), the port error_s
    s[n] = late when e[n] + noise > pd_offset     decided at edge n+1
    R[n] = time in cycle n with run high          run = (tap0 ⊕ tap8) | (tap4 ⊕ tap12)
    v[n+1] = v[n] + (I · R[n] + pump_leak(v) · (T[n] - R[n])) / Cf      clamped to [0, vdd]

The line table holds D of every band at a few vctrl points, crowded towards the starved end where
Kd rises fastest. Between the points the model takes the monotone cubic of Fritsch and Carlson: the
slope at an inner point is the weighted harmonic mean of the secants on either side, and at an end
point it comes from a three-point formula. D and Kd are then continuous in vctrl, so the pump step
of a lock point no longer depends on which side of a point it falls, and a straight table stays
straight. The model stops on a table that does not fall with vctrl at every band. The benches read
the table the same way through benches/linetable.py.

The pump steers Icp into Cf only while run is high, and into its dummy branch otherwise. Tap k is
tap0 delayed by k·D/16, and the model makes taps 4, 8 and 12 as transport delays of tap0, each
edge with the D of the cycle it was launched in. For a running clock run is high for the whole
cycle when 2T/3 ≤ D ≤ 4T/3, so R[n] = T[n] in lock and the loop is the same as with a pump
steered for the whole cycle. Below 2T/3 run is high for 3D/4 after each tap0 edge, which leaves
R/T = 0.75 at the window's fast edge D = T/2, and the same holds mirrored up to the slow edge
1.5T. Near D = 2T run is high for only about |D - 2T| of each cycle, so a loop released on that
harmonic hardly moves.

The current I in cycle n follows the decision about cycle n - L, where L is `pd_latency`. It is
`pump_up(v)` for a late decision and `-pump_down(v)` for an early one while cp_en is high. Both tables
are the net current into vctrl with the pump steering into Cf, so they carry the leakage of that
state, and `pump_leak(v)` covers the rest of the cycle. With cp_en low the whole cycle is leakage,
and under a preset (pre = 1, 2, 3) vctrl approaches vpf, vpm or vps at every edge as an RC,
v ← level + (v - level)·exp(-t/τ), with t the time since the edge before and τ the set's
`preset_tau_fast`, `preset_tau_middle` or `preset_tau_slow`. t spans a pause of the clock too, so a
preset forced by the watchdog has settled when the clock returns. L = 1 is the
fastest loop that can be built, since the decision about cycle n - 1 only exists at edge n. For
example, with L = 2 a period step at cycle 100 gives its first early decision about cycle 100, and
vctrl first moves in cycle 102, so v[103] is the first value that differs.

We checked the lock case against the whole-cycle pump of commit 7a45af8 with the step testbench: a
2 ps period step at 1.5 GHz from the band and vctrl where D = T, on the tt, ss and ff sets at their
own temperatures. Every cycle's vctrl agreed to the 1 nV that the testbench prints, so the recovery
slopes (0.0402, 0.0358 and 0.0389 ps a cycle) are unchanged (model, step testbench runs on this
branch).

The core supply enters through the port `supply_ripple_v`, the supply less the parameter file's
vdd. It defaults to 0, so a testbench that leaves it open runs at the nominal supply. The model
samples it at rising input edge n (u[n]) for the receiver and the tap buffers, and at the falling
edge half a period later (m[n]) for the line, since by then the edge is halfway down a locked line:

    D[n] = D(b, v[n], temp) · (1 + line_vdd_sens · m[n])
    r[n] = rx_vdd_sens · u[n]                               receiver shift of edge n
    e[n] = D[n] + tap_offset + r[n] - r[n+1] - T[n]         what the detector sees
    q[n] = D[n] + r[n] + tap_vdd_sens · u[n+1] - T[n]       t(tap16, n) - t(input, n+1), the port tap16_s

The receiver moves ck0 and ck16 of the same edge alike, so the detector sees only its change from
one edge to the next. Tap buffer 16 of edge n switches at about the time of edge n+1, so it takes
u[n+1], the sample that tap buffer 0 of edge n+1 takes too, and the buffers cancel in e[n]. q[n]
leaves out the nominal delays of the receiver and tap buffer 16, which are constant. The model reads
the supply only at input edges, so a testbench must hold it steady across each edge.

The detector reads late whenever D/T is below `pd_low_edge`. Above `pd_high_edge` it compares tap 16
with the edge after next (2T), and one more period for every further period of D. Gaussian timing
noise of `timing_noise_rms` is added to e[n] before the decision, from `$dist_normal` seeded with
`noise_seed`, so a run repeats exactly.

| File | Block | What it does |
|---|---|---|
| dll_model_pkg.sv | parameters | reads the file, holds the tables, interpolates D and Icp |
| dll_rx_model.sv | receiver | tap0 from ckin, period of the last cycle, duty `rx_duty`, resumes after a gap |
| dll_line_model.sv | line and tap buffers | band from c and f, D(b, v, temp) scaled by the supply, plus `tap_offset` |
| dll_pd_model.sv | detector | decision, window edges, noise, latency pipeline, receiver shift, tap16_s |
| dll_pump_model.sv | pump, bias, Cf | run gate from taps 4, 8 and 12, vctrl update, presets, leakage |
| dll_div_model.sv | divider | clk_div = tap0/8 |
| dll_flags_model.sv | flags | late_seen, early_seen, guard, registered on clk_div's rising edge |
| dll_cmp_model.sv | window comparators | cmp_hi, cmp_lo from thresholds and senses, registered on clk_div |
| dll_core_model.sv | top | joins the blocks, reads `+params=PATH`, samples the supply |

The guard is evaluated at every tap0 edge from D/T of the last cycle. Tap k is taken as high when its
last rising edge, k·D/16 after a tap0 edge, lies less than `rx_duty`·T back. A divided cycle has
guard high only when tap 4 was low and tap 12 high at all of its tap0 edges, so D = 2T and D = 3T
both read low. Every tap takes the receiver's duty, so the model cannot show a duty that changes
along the line. With a duty under 50 % the guard reads high just past 2T, from 2.0023T to 2.0070T
on the tt set, and a loop whose harmonic lock point lies there locks (doc/lock_range.md).

When the input stops, tap0 stops with it after its high time. A cycle more than twice as long as
the one before is taken as a gap. Its period (the port period_s, which the detector and pump use)
is the whole gap, but its high time is taken from the cycle before, so tap0 toggles again from the
first edge back. For example, after a 3 us stop at 1.5 GHz the first cycle back has D/T far under
`pd_low_edge`, so it reads late. Unless a preset holds vctrl, the first edge back integrates the
whole gap: run stays high through tap0's last high time and falls 3D/4 after its last falling edge,
and the leakage flows for the rest. At 1.5 GHz that is Icp for about 1.25T, where a pump steered for
the whole cycle would have charged Cf for the whole pause.

The window check under lock judges the line once a divided cycle, with the mean of D and of the
input period over its eight cycles. A gap counts with the clock's own period, which the receiver
holds through it, because the first cycle after a pause spans the whole pause and says nothing
about where the line sits against the clock. A single missing input edge, a cycle of 2T, then
moves the mean period by at most T/8 and cannot trip it, while a line outside the window for a
whole divided cycle still counts. The logic needs up to six divided cycles to clear `locked` once
the line has left (four with the guard low, one for the core to register the flags and one for
the logic to sample them), so the check fires only after more than six such divided cycles in a
row with `locked` high.

The model holds D flat past the ends of the line table, where the loop has no gain. A set whose
table stops short of the window can then lose lock for reasons the circuit does not have, so a lock
with vctrl outside the table is reported as an error.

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

The supply entries are `rx_vdd_sens` and `tap_vdd_sens` in s/V and `line_vdd_sens` in 1/V, relative
to D. They come all three or none, because the sets in tests/cases were measured before the supply
was modelled. Both readers take such a set with the three at zero, and the model stops with `$fatal`
when a nonzero supply ripple reaches a set without them.

The preset entries `preset_tau_fast`, `preset_tau_middle` and `preset_tau_slow` are in seconds and
also come all three or none, each positive. The model bench measures them at the corner from the
bias and pump cells with Cf: vctrl from 0 V to the fast level, then to the middle and the slow one
(benches/blocks.py, `preset_time_constants`), with τ fitted to the last 30 % of each approach. On
transistors the approach is an RC through the ladder and the preset switches, with no slew-limited
start, so one τ a level describes it (doc/preset.md). The logic bench's sets in tests/cases got
theirs from the same run at their own corner through scripts/preset_params.py, whose line at the
top of each set names the run. The model stops with `$fatal` on a preset with a set that has
none, and the logic bench refuses such a set.

tests/cases/model_dev.params is a development set typed in from the README's figures and block
benches, written by scripts/model_dev_params.py. It was not measured by the model bench, and its
line table is a fitted form. Its first lines say which figures it matches.

## Assertions

| Check | Where | Fires when |
|---|---|---|
| vctrl inside the rails | pump | vctrl below 0, above vdd, or not a number |
| one decision a cycle | detector | the decision count differs from the cycle count |
| band code legal | line | c or f unknown, or not a thermometer code, at a tap0 edge |
| window under lock | top | `locked` is high after more than six divided cycles in a row whose mean D lies outside (0.5T, 1.5T), with T their mean period and a gap taken at the clock's period |
| line table under lock | top | `locked` is high and vctrl lies outside the line table, once per lock |
| parameters read | receiver | an input edge arrives before the file was read |
| supply known | top | `supply_ripple_v` is nonzero on a set without supply entries ($fatal) |
| preset known | pump | a preset reaches the pump on a set without preset entries ($fatal) |

An assertion prints `ERROR`, which benches/modelrun.py turns into a failed run.

## Testbenches

Each testbench prints its figures as `name = value` and is run through `modelrun.run(top, params,
workdir, plusargs)`, which compiles model/, rtl/ and tb/TOP.sv with `iverilog -g2012` once per
workdir. Times are in fs, and runs are limited by cycle counts.

| Testbench | Plusargs | Figures |
|---|---|---|
| model_step_tb | band, vstart, period_fs, cycles, out; step_fs, step_cycle, temp_c, pause_fs, pause_cycle | cycles, vctrl_start, vctrl_end, error_end_ps, late_fraction, guard_fraction, both_flags_fraction |
| model_lock_tb | freq_hz; max_cycles (8000), hold_cycles (512), temp_c, out | lock_cycles, fail, band, vctrl, error_ps, and dither_pp_ps once locked |
| model_ramp_tb | freq_hz, dir (1 or -1); max_cycles, settle_cycles (512), out | ramp_lock_drops, ramp_tap16_ps, ramp_band_changes, band_start, band_end, lock_cycles |
| model_bw_tb | freq_hz; window_point (0.5) or vlock, temp_c, amplitude_ps (0.25, of the period), min_cycles (4096), max_point_cycles (32768) | transfer_FMHZ, bandwidth_mhz, bw_amplitude_ps, bw_noise_ps, bw_wander_ps, band, vlock, vctrl_end |
| model_supply_tb | freq_hz (1.5e9), temp_c, vlock (vpm), amplitude_v (0.01), ripple_mhz (0: all ten), cp_en (1) | supply_pp_FMHZ, supply_jitter_pp_ps, supply_worst_mhz, supply_amplitude_mv, band, vlock, vctrl_end |

The step bench writes one CSV row a cycle with the columns cycle, time_s, period_s, delay_s, error_s,
late and vctrl, where row n holds e[n], s[n], D[n] and v[n]. The loop bench compares it with the
transistors on the 2 ps period step. With pause_fs the input stops low after the normal high time of
cycle pause_cycle, which then lasts pause_fs longer.

The lock bench counts input cycles from the release of rst_n to the first cycle with `locked` high,
band search included. When that never happens within max_cycles, or dll_ctrl raises `fail`, it prints
max_cycles as lock_cycles, fail = 1, and the cycle at which it stopped as fail_cycle. Its CSV holds band, vctrl, locked, pre and cp_en every eighth cycle
for the start-up plot.

The ramp bench locks at the starting temperature, waits settle_cycles, then ramps by 165 °C in
100 µs. ramp_tap16_ps is the largest |e[n]| over every cycle of the ramp, band changes included.
The temperature input moves every eighth cycle (by less than 0.01 °C), because every change costs
the line model a table look-up.

The bandwidth bench fixes the band whose D at vlock lies nearest T, lets the loop settle for 4096
cycles, and then modulates the input period by a fixed amplitude (0.25 ps) at 13 frequencies from 1
to 300 MHz, each a whole number of cycles long, so the phase amplitude is 0.25 ps / (2 sin(π f_m /
f_in)). The transfer is |D^|/|T^| at f_m, from the DFT of D and T over whole modulation periods after
two periods of settling. The two DFT bins on either side of f_m carry no modulation, so their mean
|D^| over |T^| is the uncertainty of the point. A point is measured again with more cycles until that
uncertainty is under 0.1, and it is left out (with a comment line in the output) when it would need
more than max_point_cycles. The -3 dB point is interpolated in log frequency between measured points,
searching down from 300 MHz, and the run fails when no pair of measured points brackets it.

vlock is the usable window's slow end (vlo + 10 mV) plus window_point times the usable window, or
given outright. The model bench runs each frequency at four lock points: window_point 0.25 and 0.5,
the lowest vctrl at which any band reaches D = T inside the usable window at the corner's
temperature, and the vctrl where the model's start-up at that frequency locked (left out, with a
line in the log, when the start-up never locked). The last two wait for the start-up runs and the
line table, and the bench logs which run gave the widest loop. The runs use the parameter file with
the detector's timing noise from the jitter estimate, so the detector acts as a gain of
delta·sqrt(2/π)/sigma_e. A fixed period amplitude
keeps the error that the detector sees below sigma_e at every modulation frequency. With a fixed phase
amplitude of 1 ps instead, the points under 20 MHz were buried in the loop's own wander and the run
found no crossing (doc/failures/model-bw-timing-noise.md). On the ss file of that run, 0.1 ps instead
of 0.25 ps moved the -3 dB point at 1.5 GHz from 5.4 to 7.0 MHz, so the figure is close to the
small-signal one.

The lock points come from the parameter file alone (`lock_points` in benches/model.py). A band can
lock at a frequency when its D over the usable window, read as the model reads it (benches/linetable.py),
reaches T. The lock point is the vctrl where D + tap_offset - pd_offset = T, which is where the
model's detector reads late and early alike, and Kd is -dD/dvctrl of the cubic there. Over every such point at 1.2, 1.5 and 1.8 GHz,
at -40 and 125 °C and with the sourcing and sinking currents in turn, the bench prints the smallest
and the largest pump step Kd·Icp·T/Cf as `step_min_ps` and `step_max_ps`, and logs where each lies.
At ss (commit 005429c) the 889 lock points give 0.0062 ps (band 11, 1.5 GHz, -40 °C, Kd 5.0 ps/mV,
Icp 1.8 nA) to 0.124 ps (band 201, 1.2 GHz, -40 °C, Kd 14.0 ps/mV, Icp 10.2 nA).

The supply bench locks the way the bandwidth bench does: the band whose D at vlock lies nearest T,
vctrl set to vlock, and 4096 cycles with the pump on. It then applies a sinusoidal ripple of 10 mV
amplitude (20 mV peak to peak, which is how we read the specification's "10 mV of ripple") at 1, 2,
5, 10, 20, 50, 100, 200, 350 and 499 MHz in turn. Each frequency starts at zero phase and settles
for 2048 cycles or three ripple periods, whichever is longer. q[n] is then taken over whole ripple
periods, at least four of them and at least 2048 cycles, and `supply_pp_FMHZ` is its peak to peak.
`supply_jitter_pp_ps` is the worst of the ten. The top frequency is 499 MHz because 500 MHz is a
third of 1.5 GHz, where every edge would see the same three phases of the ripple and the figure
would depend on where the ripple started. The bench sets the timing noise to zero whatever the set
holds, so its figure is the deterministic response to the ripple and never random jitter. With
cp_en = 0 the pump is held off and the run is open loop.

## Supply ripple

The model bench measures the supply sensitivities on transistors at the corner's own temperature.
The deck holds the receiver (driven as in the receiver bench, 50 Ω sources with 25 ps edges), the
line with S0, the detector and the dummy stage, all 17 tap buffers into 2 fF, and the bias cell, all
on one supply source. vctrl is held at vpm by a source to ground, as the filter capacitor holds it,
and the band lines are tied to the same supply. The band is the one whose chain sum lies nearest
666.7 ps at the middle vctrl, interpolated to the corner's temperature. Three runs at vdd - 10 mV,
vdd and vdd + 10 mV, six input cycles each, give the delays of input edges 2 to 4, and a straight
line through the three gives each slope. The receiver's delay runs from the input crossing at the
sources to ck0, so it includes S0. `tap_vdd_sens` is the mean of tap buffers 0 and 16.

Model bench runs on this branch (`signoff sim signoff/dll.toml model --corner X`), transistor
schematics, each corner at its own supply and temperature. Delays are at the corner's vdd, and the
change is for 10 mV more supply:

| Corner | Band, vctrl | Receiver, input to ck0 | Line, ck0 to ck16 | Tap buffers 0 / 16 |
|---|---|---|---|---|
| tt, 0.70 V, 25 °C | 288, 0.4445 V | 78.02 ps, -1.212 ps | 669.09 ps, -8.798 ps | 25.65 / 25.60 ps, -0.740 / -0.728 ps |
| ss, 0.665 V, 125 °C | 151, 0.4223 V | 96.13 ps, -1.561 ps | 666.63 ps, -7.543 ps | 32.80 / 31.53 ps, -0.875 / -0.809 ps |
| ff, 0.735 V, -40 °C | 511, 0.4667 V | 67.58 ps, -0.871 ps | 661.66 ps, -8.608 ps | 19.42 / 19.15 ps, -0.561 / -0.537 ps |

| Corner | rx_vdd_sens | line_vdd_sens | tap_vdd_sens | CPU of the three supply runs | CPU of the whole bench |
|---|---|---|---|---|---|
| tt | -1.212e-10 s/V | -1.315 /V | -7.34e-11 s/V | 120 s | 659 s |
| ss | -1.561e-10 s/V | -1.132 /V | -8.42e-11 s/V | 84 s | 643 s |
| ff | -8.71e-11 s/V | -1.301 /V | -5.49e-11 s/V | 142 s | 743 s |

At ff and -40 °C even band 511 is 5 ps short of T at vpm, so the runs sit at the top band. The bench
ran twice at tt and twice at ss with the same figures, because each `signoff sim` empties the folder
of the corner before, and the table holds the second runs (893 s and 722 s of CPU in the first
ones). These runs set MODEL_WORKERS=2, which lets the bench run two simulations at a time instead of
three, and the CPU figures were taken with other simulations sharing the machine. In a development
run of the same decks at tt the line's delay was not quite linear in the supply: it moved by 8.97 ps
from 0.69 to 0.70 V and by 8.62 ps from 0.70 to 0.71 V.

Tap 16 against the next input edge, peak to peak, for 10 mV amplitude at 1.5 GHz, noiseless, from
the same runs (model):

| Ripple | 1 MHz | 2 MHz | 5 MHz | 10 MHz | 20 MHz | 50 MHz | 100 MHz | 200 MHz | 350 MHz | 499 MHz |
|---|---|---|---|---|---|---|---|---|---|---|
| tt (ps) | 4.12 | 11.13 | 20.33 | 21.28 | 21.52 | 21.85 | 21.66 | 21.16 | 20.50 | 23.88 |
| ss (ps) | 5.44 | 15.98 | 19.49 | 19.86 | 19.97 | 19.96 | 19.86 | 19.49 | 18.69 | 19.65 |
| ff (ps) | 3.17 | 4.47 | 17.83 | 19.85 | 20.25 | 20.77 | 20.61 | 20.06 | 19.86 | 24.81 |

`supply_jitter_pp_ps` is 23.88 ps at tt, 19.97 ps at ss and 24.81 ps at ff, against the
specification's 8 ps. The row is a stretch row and is missed at every corner. At tt the open-loop
sum of the three shares is 21.5 ps, of which the line holds 17.6 ps. The loop takes out the line's
share only up to a few MHz, since a bang-bang loop slews by one pump step a cycle.
doc/failures/supply-ripple-line-share.md has the cause and the changes we see.

### Transistor check

`make ripple` (benches/ripple.py, outside CI) puts 10 mV of ripple at 250 MHz on the supply source
of the same deck as the sensitivity runs, at tt, 25 °C and 1.5 GHz, with the band and vctrl of the
model's open-loop run. The ripple starts at zero phase on input edge 2, and tap 16 against the next
input edge is taken over edges 8 to 37, five whole ripple periods, in a 40-cycle run. The model runs
model_supply_tb at the same frequency with cp_en = 0, on the parameter file of the last model bench
run at tt. At 250 MHz each ripple period is six input cycles, so both see the same six phases.

| Figure | Value |
|---|---|
| Transistors, tap 16 peak to peak | 19.86 ps |
| Model, open loop, same frequency | 20.95 ps |
| Model less transistors | +5.4 % |
| CPU of the transistor run | 255 s (40 cycles, about 880 devices) |

The model is 5.4 % high. It takes the line's supply at one instant, while a real edge crosses the
line over a whole D, which averages a sine by sinc(π f D): 0.955 at 250 MHz and 669 ps. That
accounts for most of the difference, and it makes the model's figure pessimistic. At 499 MHz the
same factor is 0.83, so the model overstates the line's share there by about 20 %. The check was
run once, at tt only.

## Jitter estimate

ngspice has no periodic noise analysis, and its devices are silent in transient, so the random
jitter of tap 16 is an estimate built from simulated impulse sensitivities and device noise
(benches/noise.py). The model bench runs it after its block measurements, at the corner and
1.5 GHz, at the band and vctrl where its own line table gives D = T. The same estimate gives σe,
the timing noise that the detector sees once per decision, which the bench writes into
`timing_noise_rms` before the bandwidth runs. Every deck of the estimate runs in the run folder's
noise/ subfolder. After the timing run, the .noise, gain and control decks and the two kick decks
run side by side on a pool.

The circuit that carries the edge is simulated alone: receiver, line with its bias at the fixed
vctrl, tap buffers and the detector, with the pump off. A five-cycle timing run gives the crossing
and the 20-80 % time of every kicked node, and the voltages of its cell at that moment. A second
transient then carries the kicks, each a 2 ps triangular current pulse of 5 % of the node's charge
swing, placed at τ times a time scale from the crossing. The receiver's small, fast nodes get 10 %
of their swing, because at ff 5 % moved rxo by only about five times the read-out's scatter. The
time scale is the node's own 20-80 % time, or that of the line node in
front of it for the tap buffer and the detector, whose fast nodes stay sensitive for as long as the
slow edge that drives them. Each kick is applied once with each sign, and half the difference of
the two shifts gives h(τ). That cancels the second order and most of what the kick's own time
points add, which was as large as the shift itself for the small receiver nodes when only one sign
was used (doc/failures/noise-single-sign-kicks.md).

The kicks reach out until h has fallen off at both ends.

| Class | τ | Why |
|---|---|---|
| receiver | -1.8 to +1.8 in steps of 0.9 | a third of the peak at -1.2 and half at +0.6; h is broad, and steps of 0.6 change its white variance by under 3 % |
| line stage | -2.4 to +1.8 in steps of 0.6 | the mid node keeps 11 % of its peak at -1.8; h peaks sharply |
| tap buffer 16 | -1.8 to +0.6 in steps of 0.6 | tap16 read up to 15 % of its peak at -1.2 |
| detector | -1.2 to +0.6 in steps of 0.6 | |

The receiver's group waits for the detector's and sets the schedule's length, which is why it has
the coarser steps (doc/failures/noise-control-path-fit.md). The estimate stops when the shift at
the first or the last τ of a class is still above 10 % of its largest shift, unless it is within
twice the scatter, where it cannot be told from zero. `noise_kick_lead_pct` and
`noise_kick_tail_pct` give the largest share at each end.

One kick of each group shares a cycle, since each group's shift is read between two edges that no
other group's kick reaches, and every fourth cycle is left unkicked. The detector's inputs switch
together in lock, so its kicks reach ck0, and the receiver's kicks only start once the detector's
are done (doc/failures/noise-detector-kick-coupling.md). The unkicked cycles give the reference,
interpolated between neighbours because the line drifts by a few tenths of a ps over the run, and
the scatter, from their second differences. The estimate stops with an error when no kick of a class
moves its edge by five times that scatter. The schedule has 90 kicks in 52 cycles after 5 settling
cycles. It is cut in two at the unkicked cycle 29, where every group has finished its pairs, and
each half runs as a deck of its own with its own 5 settling cycles (30 and 33 cycles), so the two
run side by side. The scatter is pooled over both decks. Cut per τ instead, each deck had only four
unkicked cycles and the check failed at ff (doc/failures/noise-kick-decks-per-tau-scatter.md).

| Class | Node | Shift read as | Time scale | Counted in |
|---|---|---|---|---|
| rx_pair_a, rx_pair_b | amp_a, amp_b of the receiver | ck4 | own edge | receiver |
| rx_out | rxo | ck4 | own edge | receiver |
| stage_mid, stage_out | mid and out of S8 | ck12 less ck4 | own edge | 16 times line, once receiver (S0) |
| tapbuf_mid, tapbuf_out | mid and out of tap buffer 16 | tap16 less ck16 | ck16 | tap buffer |
| detector_a | an of the detector | an less ck0 | ck0 | detector |
| detector_b | bn of the detector | not kicked, takes h of an | ck16 | detector |

For each class, a copy of its cell is biased as it is at the node's crossing. The node is held at
mid-swing by a source, and the cell's pins and the driving gate are held at their transient values.
A 1 ohm CCVS on that source makes .noise print the noise current S_i(f) in A²/Hz, from 1 kHz to
100 GHz, and S_i = S_white + K/f is fitted up to 10 GHz. The kit's models give flicker noise on
every node, with corners of a few MHz. The node's capacitance from an AC run at 1 GHz, with the next
stage's input on output nodes, sizes its kick. The timing noise of one edge then follows as

    σ² = ½ · S_white · ∫ h(τ)² dτ            white, one value per edge
    S_t(f) = (∫ h(τ) dτ)² · K / f            flicker, slow against the edge

with each sample of h standing for the interval halfway to its neighbours. A white per-edge
sequence of variance σ² has the one-sided density 2σ²/f_in up to f_in/2.

The control path is the pump's noise current into vctrl (the mean of its up and down states),
integrated on Cf for the whole cycle, and the bias cell's noise on vn and vp with vctrl held. The
rising edge's delay is split evenly between the falling mid node (vn) and the rising out node (vp)
of each stage, so vn and vp are referred to vctrl through half of their gains from vctrl, and both
reach tap 16 through Kd, taken across the two line-table segments around the lock point. Both are
taken from the .noise spectra themselves, interpolated in log-log between the sweep's points (10 a
decade), and a frequency outside the sweep stops the estimate. A white plus K/f fit does not
describe them. The bias noise is nearly flat from 10 to 200 MHz and halves near 600 MHz, and at ss
such a fit missed it by 4 times at 10 MHz and up to 43 times near 400 MHz
(doc/failures/noise-control-path-fit.md). The log gives the factor by which a fit would miss each
spectrum in the band, and `noise_control_sweep_low_hz` and `noise_control_sweep_high_hz` give the
span that the interpolation covers.

The loop shapes each source as the model's own equations do. With x the white noise at the
detector and w the control path's drift per cycle, e[n] = D[n] + x[n] and D[n+1] = D[n] - g·e[n-L]
+ w[n], where L is `pd_latency` and g = δ·sqrt(2/π)/σe with δ = Kd·Icp·T/Cf at the lock point. The
noise of a line edge reaches both tap 16 and the detector, the receiver's enters the detector as
r[n] - r[n+1], and tap buffer 16 is outside the loop.

| Source | Transfer to tap 16 |
|---|---|
| line, control path | E(z) = (z - 1) / (z - 1 + g·z^-L) |
| receiver and S0 | 1 + g·z^-L (z - 1) / (z - 1 + g·z^-L) |
| detector | E(z) - 1 |
| tap buffer 16 | 1 |

σe² is line + 2 × receiver + detector, white parts only, plus the shared bias noise as the detector
sees it, which is its open-loop density through |E|² integrated up to f_in/2, the Nyquist frequency
of the decisions. E depends on g and so on σe itself, and the two are solved together by iteration.
The bias part is printed as `noise_sigma_e_bias_ps`. The pump's part and the flicker parts are left
out of σe, because the loop follows them and what is left lies near the loop's bandwidth. The total
density is integrated from 1 to 600 MHz for `jitter_rms_ps`, and the bench also prints `sigma_e_ps`,
each source's share of the variance (`jitter_share_SOURCE_pct`), the control path's rms at tap 16
(`noise_control_rms_ps`), the loop gain g (`noise_loop_gain`), the -3 dB frequency of the linearised
closed loop (`noise_bandwidth_mhz`), the number of kicks and the largest reference scatter.
phase_noise.csv in the run folder holds the density by source, and `scripts/plots.py --noise
RUN_FOLDER` draws it as phase noise.

The estimate leaves some things out. The device noise is taken at the bias of the crossing, so its
cyclostationary shape is carried by h alone. One stage stands for all sixteen, and only tap buffer 16
is kicked. The receiver's latch nodes (inv_a, inv_b, mid_a and mid_b) are not kicked, so the
receiver's figure misses their part. The even split of Kd between vn and vp is assumed, not measured.
The bias noise is taken to move every stage at once, while an edge really crosses the sixteen
stages over one period and so averages it. That averaging would lower the bias share at tap 16 by
about 7 % at ss. Bias noise above f_in/2 is not folded into σe.

### Results

Each column is one run of `signoff sim signoff/dll.toml model --corner X` on the schematic
transistors, at the commit named. The ss column is the method above. The ff column is the earlier
method, which fitted the control path with white plus K/f, left the bias noise out of σe and kicked
every class from -1.2 to +0.6. That run stopped after the estimate, in the bandwidth runs of the time
(doc/failures/model-bw-timing-noise.md), so signoff recorded no model row there.

| Figure | ss (commit 005429c) | ff (commit 42354da, earlier method) |
|---|---|---|
| `jitter_rms_ps`, 1 to 600 MHz (the specification's limit is 1.5 ps at ss) | 0.621 ps | 0.262 ps |
| `sigma_e_ps`, and its bias part `noise_sigma_e_bias_ps` | 0.745 ps, 0.375 ps | 0.326 ps, none |
| Share of the variance: line, receiver, tap buffer 16, detector, control path | 49.2, 10.2, 8.3, 0.4, 31.8 % | 66.0, 10.2, 11.1, 8.7, 4.0 % |
| Control path at tap 16, rms: pump, bias, together | 0.018, 0.350, 0.351 ps | |
| White rms per edge: line (S8 × 16), receiver with S0, tap buffer 16, detector | 0.479, 0.220, 0.200, 0.298 ps | 0.216, 0.088, 0.098, 0.209 ps |
| Lock point from the line table: band, vctrl, Kd, Icp | 151, 0.4221 V, 0.749 ps/mV, 69.1 nA | 511, 0.4661 V, 0.570 ps/mV, 139.2 nA |
| Pump step δ, latency L, loop gain g | 0.0359 ps, 1, 0.0385 | 0.0826 ps, 1, 0.2025 |
| -3 dB of the linearised loop (`noise_bandwidth_mhz`), and -ln(1 - g)·f_in/2π | 9.76 and 9.36 MHz | 75.6 and 54.0 MHz |
| Largest share of the peak at the first and the last τ | 6.7 and 1.4 % | |
| Kicks, largest scatter of the unkicked cycles | 90, 0.048 ps | 64, 0.130 ps (detector read-out) |
| CPU of the estimate's ngspice runs (`noise_cpu_s`), of its kick decks | 638 s, 560 s | 416 s |

At ss the line's own edges and the bias noise on vn and vp, which every stage shares, set most of
the jitter. Both pass the loop almost unchanged above its 10 MHz. Below it, the detector's noise,
which the loop follows, takes over (doc/plots/phase_noise_ss.png). The flicker corners of the nodes
lie under 6 MHz at ss (under 16 MHz at ff), so flicker adds little in the band. The model's own
bandwidth runs in the same run at ss gave 4.3 to 12.2 MHz over twelve lock points, around the
9.8 MHz of the linearised loop.

At ff and -40 °C the lock point sits on the top band, where the pump step is 0.083 ps, and σe is
half that of ss. On the earlier method the linearised loop then has g = 0.20 and a -3 dB point of
75.6 MHz at 1.5 GHz, so the bandwidth row would still miss the specification's 50 MHz at ff with the
detector's own noise in place. At ff the unkicked cycles scatter by 0.13 ps at the detector's an
node, and the largest an kick cleared that by 5.8 times. We have not traced that scatter. The
latches deciding at D = T and kicking back onto an is the likely cause.

![Phase noise of tap 16 at ss (estimate)](../doc/plots/phase_noise_ss.png)

## Development runs

scripts/model_dev_runs.py runs every testbench on the development set with dll_ctrl from rtl/ (commit
49f5b91). The figures below come from one run of it. They are model figures on typed-in parameters,
not the measured tt, ss and ff sets, so none of them is a sign-off figure. CPU is the Icarus run
with compile.

| Run | Figures | CPU |
|---|---|---|
| lock, 1.2 GHz, -40 / 25 / 125 °C | lock_cycles 849 / 953 / 889, band 465 / 441 / 406, error_ps -0.001 / +0.002 / -0.005 | 0.9 to 1.1 s each |
| lock, 1.5 GHz, -40 / 25 / 125 °C | lock_cycles 937 / 817 / 777, band 334 / 312 / 281, dither 0.08 / 0.08 / 0.12 ps | 1.0 to 1.3 s each |
| lock, 1.8 GHz, -40 / 25 / 125 °C | lock_cycles 713 / 617 / 721, band 245 / 226 / 199 | 1.1 to 1.4 s each |
| ramp up, 1.2 GHz | ramp_lock_drops 0, ramp_tap16_ps 2.51, 59 band changes (465 to 406) | 11.6 s |
| ramp down, 1.2 GHz | ramp_lock_drops 0, ramp_tap16_ps 0.22, no band change | 10.4 s |
| ramp up, 1.8 GHz (180,000 cycles) | ramp_lock_drops 0, ramp_tap16_ps 2.54, 46 band changes (245 to 199) | 20.4 s |
| ramp down, 1.8 GHz | ramp_lock_drops 0, ramp_tap16_ps 0.10, no band change | 16.3 s |
| bandwidth, 1.2 / 1.5 / 1.8 GHz, 1 ps | bandwidth_mhz 73.7 / 71.0 / 61.0 | 17.8 / 20.2 / 14.5 s |
| bandwidth, 1.2 / 1.5 / 1.8 GHz, 0.25 ps phase | 160.5 / 153.3 / 126.8 MHz | (same runs) |
| step, 1.5 GHz, band 289, +2 ps at cycle 200 | first late decision 55 cycles after the step, limit cycle of 10 cycles | 1.5 s |

Every lock ended with vctrl between 0.564 and 0.574 V, just under vhi, because each crossing was
found at the fast preset level and the band search stops once vctrl is inside the window. A ramp
upward therefore steps the band from its start, and a ramp downward has the whole window to use.
The CPU times were taken with other simulations sharing the machine, and they vary by about 30 %
from run to run.

The development set has no timing noise, so the bandwidth above is set by the slew of the bang-bang
loop alone. It falls as the square root of the amplitude (50.3 MHz at 2 ps and 106.7 MHz at 0.5 ps,
1.5 GHz), and it is above the specification's 50 MHz at 1 ps on these parameters. With 1 ps of
timing noise added to the set, the 1.5 GHz run at 1 ps failed because no measured pair of points
bracketed the crossing. At 5 ps and 2.5 ps it gave 8.3 and 12.8 MHz (21 s of CPU), and two earlier
versions of the bench gave 9.6 to 10.2 and 10.6 to 12.4 MHz, so a single figure carries about 20 %
of scatter. These runs predate the supply ripple model and the jitter estimate, and the bandwidth
bench has since changed to a fixed period amplitude.
