# 16-phase receive DLL

This IP is a delay-locked loop for the receive side of a die-to-die link on ASAP7. It takes the
forwarded clock (1.2 to 1.8 GHz, differential) and splits each period into 16 taps for the lane
samplers, with tap 16 aligned to the next input edge. It runs from 0.7 V ±5 % over -40 to 125 °C.
The design is pre-layout, at transistor level on the kit's predictive models, with ideal resistors
and capacitors.

```
 ckin_p/n ─► RX ─► S0 ─► ck0 ─┬──► S1 ─► S2 ─► ··· ─► S16 ─► ck16 ──┬──► dummy stage input
                              │     │     │             │           │
                             TB0   TB1   TB2    ···    TB16         │
                            tap0  tap1  tap2          tap16         │
                              │                                     │
                              └──────► A ┌──────────┐ B ◄───────────┘
                                         │ PD: 3 RS │──► late ──► CP ──► vctrl ──► BIAS ──► vn, vp
                                         │ latches  │                  (Cf)
                                         └──────────┘──► FLAGS (late_seen, early_seen, guard)
  tap0 ─► DIV8 (TSPC) ─► clk_div ─► window comparators on vctrl (cmp_hi, cmp_lo)
  tap0..tap16 ─► PGATE ─► run ─► CP steering (Icp into Cf only while run is high)
  band lines c[30:0], f[14:0] ─► switched loads of S1..S16
```

The line is 16 current-starved inverter pairs. Each stage carries 32 equal switched capacitor
units, the even coarse ones on its first inverter's output and the odd ones and the fine unit on the
second's, so the band code b = 16c + f sets the load in single-unit steps (31 coarse lines shared by
all stages, 15 fine lines that add one unit to one stage each). The
control voltage vctrl moves the delay within a band. A bang-bang detector built from three
cross-coupled RS latches decides once per cycle whether tap 16 is late, and a current-steering
charge pump moves vctrl by a small fixed step. The detector locks only when the line delay lies
between half and one and a half periods, so harmonic lock cannot occur once start-up places the line
inside that window.

The pump only steers into Cf while the clock runs. The pump gate (pgate) hangs one 1-fin inverter
on every tap, so all seventeen taps keep the same load, and makes run = (tap0 XOR tap8) OR (tap4 XOR
tap12) from four of them. In lock tap8 is tap0 delayed by half a period, so the first XOR is high
except for short gaps at the edges, and the gaps of the second lie a quarter period away. run
therefore stays high for any input duty cycle from 25 to 75 %. When the forwarded clock stops, the
line brings every tap to tap0's level and run falls 3D/4 after the last tap0 edge. The pump's up and
down steering gates take run as a third input, so while run is low Icp flows into the dummy branch
and only leakage reaches Cf. Without the gate, a pause shorter than the watchdog's 16 APB cycles
kept Icp flowing into Cf by the static `late` (about 0.3 mV/ns at the top of the window) while
`locked` stayed asserted. Note that the two XORs' gaps overlap once |D - T| exceeds T/3, so far from
lock the pump runs for part of each cycle only. The loop is closed with |D - T| < u, where this
cannot happen. With the gate the loop bench's phase error and dither stay within 0.02 ps of the CI
run on c561f38 at every corner, and model_match within 1.4 points (CI run below), and the whole-core pause runs at tt (`make pause`,
transistors) show run falling 561 to 568 ps after the last tap0 edge and vctrl drifting by about
0.25 µV/ns through the pause, against about 0.12 mV/ns for the ungated pump there. `make pause` exits
non-zero on its parked-input case, whose limit cycle came back 0.036 ps below its band before the
pause. The pump bench and the pause runs are in doc/cp_currents.md and doc/pause.md.

## Results

Every figure below names its run and says whether it comes from transistors (ngspice on the
schematic netlists) or from the model (the real-number SystemVerilog model with dll_ctrl in Icarus,
on parameters that the model bench measured on transistors at the same corner). The analog core
has no layout. The logic's figures come from its routed layout in the kit's stock OpenROAD flow.
"CI run" is one run of `.ci/run` on a clean clone of commit 4ea7a8b with the lock beside it and an
empty HOME: `signoff run signoff/dll.toml` with every bench at the corners of its rows. pytest
passed 902 tests, the spec part ended OPEN after 1,534 s with 19 of 20 rows met (the miss is the
bandwidth at ff, pending), the goal total_power_mw was met at 1.187 mW, the four planted faults were
caught in 781 s, and the whole run took 2,458 s (41 minutes). The spec benches used 11,845 CPU
seconds and the faults' benches about 4,300 (doc/failures/ci-run-time.md). An earlier run of the
spec part on fc57133, which differs only in the pending list, gave every figure the same and was
stopped in its faults part once the goal was met. A last run on a clean clone of c0f719e (one wording change in the design review) gave every row the same figure, exit 0 in 2,454 s (spec 1,585 s, faults 4 of 4 in 730 s, 12,248 CPU s in the spec benches). Commits after it change only docs. The runs
before them (on 4d81045, 0576617 and 78b1580) had no warm starts, the five-point line table, the
detector driven from fast edges and no clock gates in the logic. Block benches are the decks in
benches/ at the corner named, run outside CI. The datasheet (doc/datasheet.rst) gives the same
figures for a user of the IP, with the ports and the register map.

### Sign-off rows

| Row | Limit | tt | ss | ff | Source, run | State |
|---|---|---|---|---|---|---|
| range_fast, tmin at -40 / 125 C | at most 555.6 ps | 246.4 / 289.8 ps | 328.8 / 385.5 ps | 191.9 / 225.5 ps | transistors, line bench, CI run | met |
| range_slow, tmax at -40 / 125 C | at least 833.3 ps | 1661 / 1491 ps | 2930 / 2404 ps | 931.1 / 934.5 ps | transistors, line bench, CI run | met |
| band_overlap at -40 / 125 C | at least 10 % | 99.44 / 98.65 % | 99.61 / 98.87 % | 99.05 / 98.68 % | transistors, line bench, CI run | met |
| lock and lock_typical at 1.5 GHz | 1 | 1 | 1 | 1 | transistors, loop bench at the start-up's release point (fast 310, fast 170, slow 338), CI run | met |
| phase_error (row at ss), magnitude of the mean | at most 3 ps | +0.41 ps | -0.11 ps | +0.47 ps | transistors, loop bench held cycles at the start-up's release point, CI run | met |
| dither | at most 4 ps | 0.20 ps | 0.15 ps | 0.43 ps | transistors, loop bench held cycles, CI run | met |
| model_match (1 ps period step) | at most 20 % | 6.1 % | 7.9 % | 19.1 % | transistors against the model, loop bench, CI run | met |
| power (row at tt), 1.8 GHz, every tap loaded | at most 1.2 mW | 1.058 mW | 0.768 mW | 1.465 mW | transistors, power bench at the release point; tt in the CI run, ss and ff from `signoff sim` at 91e97bb (cold starts) | met |
| spacing (row at ss), 30 seeds | at most 2 ps rms | | 1.95 ps | | transistors, mismatch bench at the release point, CI run | met |
| jitter (row at ss), 1 to 600 MHz | at most 1.5 ps rms | 0.421 ps | 0.586 ps | 0.295 ps | model, estimate from simulated sensitivities and device noise, model bench, CI run | met |
| lock_time at 1.2 GHz | at most 4,000 cycles | 1,097 | 729 | 2,873 | model, model bench, CI run | met |
| ramp_lock, six 165 C ramps | 0 drops | 0 | 0 | 0 | model, model bench, CI run | met |
| ramp_tap16 | at most 10 ps | 1.86 ps | 4.48 ps | 1.28 ps | model, model bench, CI run (the shift of an edge in flight at a carry is not in the model, see the line) | met |
| bandwidth, worst of 1.2, 1.5, 1.8 GHz at four lock points each, detector noise from the estimate | at most 50 MHz | 45.2 MHz | 14.9 MHz | 98.6 MHz | model, model bench, CI run | missed at ff, pending |
| supply_jitter (stretch), 10 mV at 1 to 499 MHz | at most 8 ps pp | 23.2 ps | 20.0 ps | 24.2 ps | model, noiseless, sensitivities from transistors, model bench, CI run | missed, gates nothing |
| logic_bench (failed checks) | 0 | 0 of 92 cases (20 listed misses, 2,001 missed checks) | | | model with dll_ctrl, logic bench, CI run | met |
| logic_reset (unknown outputs) | 0 | 0 | | | dll_ctrl in Icarus, logic bench, CI run | met |
| logic_setup, slow corner, 5 % derate | at least 0 | 0.493 ns | | | routed logic, flow bench, CI run | met |
| logic_hold, fast corner, 5 % derate | at least 0 | 0.0194 ns | | | routed logic, flow bench, CI run | met |
| logic_drc, router's violations | 0 | 0 | | | routed logic, flow bench, CI run | met |
| logic_power (stretch), 225 MHz, lock workload | | 0.129 mW | | | routed logic at the typical corner, flow bench, CI run | measured |
| goal total_power_mw, power plus logic_power | at most 1.2 mW | 1.187 mW | | | transistors (core) and routed logic, CI run | met |

The mean phase error and dither at tt and ff, and power at ss and ff, are printed for the datasheet;
the specification binds them at one corner. The four planted faults of signoff/dll.toml were caught
in the CI run: the restart pulse through a two-flop synchroniser fails logic_bench (596 failed
checks), the high window comparator with its inputs swapped fails lock_time (8,000 cycles at tt,
the model's limit, 7,713 at ss and 3,209 at ff), tap buffers drawn with one-fin inputs fail
spacing (3.81 ps against 2 ps), and band-line pins drawn as wide as the M5 track pitch fail
logic_drc (177 violations). Under the window fault the model bench at tt and ss ran no jitter
estimate or bandwidth runs, because some start-ups never locked, while at ff every start-up locked
late and the whole bench ran.

### Closed loop at 1.5 GHz

All figures are transistors, from the loop bench in the CI run. Each corner's runs start where the
sequencer's start-up releases vctrl (Where the start-up releases vctrl, below).

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| Lock (1 = locked) | 1 | 1 | 1 | 1 | settle run, then the held cycles on the whole transistor core |
| Release: preset level, band | fast (0.564 V), 310 | fast (0.536 V), 170 | slow (0.341 V), 338 | | band runs |
| Move of vctrl before the pump's enable | -0.03 mV | -0.04 mV | +0.004 mV | | kick run, after the warm-up |
| Mean phase error of tap 16 | +0.41 ps | -0.11 ps | +0.47 ps | 3 ps (row at ss) | held cycles, over complete limit cycles |
| Complete limit cycles in the held cycles | 3 | 3 | 1 | | held cycles |
| Dither of tap 16, peak to peak | 0.20 ps | 0.15 ps | 0.43 ps | 4 ps | held cycles |
| vctrl in the held cycles, and its distance under vhi | 0.5652 V, 8.8 mV | 0.5436 V, 1.7 mV | 0.3415 V, 261.2 mV | | held cycles |
| Kd = -dD/dvctrl at the held start | 0.20 ps/mV | 0.24 ps/mV | 5.45 ps/mV | | fit run |
| CPU per input cycle, whole transistor core | 8.4 s | 8.0 s | 8.8 s | 10 s (plan) | held and step run, with every bench of CI sharing eight cores |
| CPU of the whole loop bench | 1,549 s | 1,685 s | 1,662 s | | sum of its runs, warm-ups included |

The whole core has about 1,300 devices with the pump gate's 112, and the bench's drivers about 200
more. A cycle's CPU depends on what runs beside it and on the machine: 8.0 to 8.8 s in the CI run, 7.1
to 7.7 s in the run on 4d81045, and 14 to 17 s in the CI runs on 9778da8 to abb65ed. The model bench used 1,730 to 1,745 CPU s a corner in
the runs on 9778da8 to abb65ed and 837 to 866 s on 4d81045 for the same work, and 1,244 to 1,309 s
in the CI run, which adds the detector driven through the core's own stages and the eight-point
line table. The CPU of the same work has varied by up to two times between runs on this machine.

### Period step, model against transistors

A 1 ps step of the input period in lock, on the whole transistor core and in the model with the
parameters that the same bench measured at the corner (loop bench, CI run).

| Figure | tt | ss | ff |
|---|---|---|---|
| Recovery slope, transistors / model (ps a cycle) | 0.0410 / 0.0435 | 0.0295 / 0.0308 | 0.0616 / 0.0686 |
| Recovery time, transistors / model (cycles) | 26 / 25 | 38 / 35 | 21 / 17 |
| `step_error_pct` (limit 20 %) | 6.1 % | 7.9 % | 19.1 % |
| Held and step run length (transistor cycles) and its CPU | 75, 655 s | 88, 727 s | 63, 583 s |

At ff the model's limit cycle is three cycles a side against the transistors' five, and its
recovery slope is 14 % steeper. The model's Cf is the pump cell's own capacitor, while the gates on
vctrl add about 15 % to it (an AC run of the earlier pulsed-pump work, 0.735 against 0.64 pF at ff),
so the model's step is that much larger. This leaves model_match at ff close to its limit.

The model's step is built from the fit run's Kd and the pump run's Icp at the release point, so the
larger of the two differences sets model_match.

### Model

The model bench (benches/model.py) measures the analog blocks on transistors at the corner, writes
the model's parameter file from them, and runs the model with dll_ctrl. Every figure in this table is
from the model, in the CI run. Start-up, the ramps and the supply runs are noiseless. The bandwidth runs carry the detector's timing noise from the jitter
estimate.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Input cycles from reset to lock at 1.2 GHz | 1,097 | 729 | 2,873 | 4,000 |
| Input cycles from reset to lock at 1.5 GHz | 913 | 953 | 2,577 | |
| Input cycles from reset to lock at 1.8 GHz | 905 | 737 | 1,097 | |
| Lock drops in the six 165 °C ramps (1.2, 1.5, 1.8 GHz, rising and falling) | 0 | 0 | 0 | 0 |
| Largest tap-16 excursion in the ramps | 1.86 ps | 4.48 ps | 1.28 ps | 10 ps |
| Band changes in the rising ramps at 1.2 / 1.5 / 1.8 GHz | 74 / 61 / 60 | 51 / 50 / 49 | 0 / 0 / 90 | |
| Timing noise at the detector, sigma_e (estimate), bias noise included | 0.489 ps | 0.713 ps | 0.346 ps | |
| Bandwidth, worst of 1.2, 1.5, 1.8 GHz and the four lock points below | 45.2 MHz (1.2 GHz, band 233, the slowest lock point) | 14.9 MHz (1.2 GHz, band 137, the slowest lock point) | 98.6 MHz (1.2 GHz, band 511, middle of the window) | 50 MHz |
| Pump step Kd·Icp·T/Cf over every usable lock point at 1.2, 1.5, 1.8 GHz, -40 and 125 °C | 0.0234 to 0.0994 ps | 0.0069 to 0.0639 ps | 0.0415 to 0.161 ps | 0.035 to 0.18 ps (plan) |
| Detector window, decision delay, offset at the pins | 0.536T to 1.539T, 114.5 ps, +0.86 ps | 0.555T to 1.558T, 166.8 ps, +1.23 ps | 0.527T to 1.530T, 77.9 ps, +0.30 ps | |
| Pump up/down mismatch, worst over vlo to vhi at -40 and 125 °C | 1.4 % | 4.3 % | 0.6 % | 2 % (plan) |
| CPU of the model bench, jitter estimate included | 1,309 s | 1,285 s | 1,244 s | |

Start-up is slowest at ff, where the crossing lies on the slow preset level, so the fast and middle
passes run to their end first. Every start-up waits 16 divided cycles after each preset, 96 input
cycles more a preset than with the old wait of 4 (doc/preset.md). The falling ramps change no band at any corner, because every start-up
locks with vctrl near the top of the window and a cooling line only needs less current.

The bandwidth runs hold the band at a lock point and modulate the input period by 0.25 ps, which
stays small against the detector's own timing noise, so the bang-bang detector acts as a linear
gain of delta·sqrt(2/π)/sigma_e. Each frequency runs at four lock points: a quarter of the way up
the usable window, its middle, the lowest vctrl at which any band locks at the corner's temperature,
and the point where the model's start-up locked. At ss the widest loop is at 1.2 GHz where the
start-up locked (band 227, vctrl 0.5428 V), and the lowest points gave 5.2 to 6.7 MHz. At ff the
lowest points gave 21 to 38 MHz, and the widest loop is at 1.2 GHz in band 511, where the line must
lock at any vctrl. The bench also prints the smallest and the largest pump step over every band
that can lock at 1.2, 1.5 and 1.8 GHz inside the usable window at -40 and 125 °C (`step_min_ps`,
`step_max_ps`). At ss they are 0.0062 ps (band 11, 1.5 GHz, -40 °C, sourcing) and 0.124 ps (band 201,
1.2 GHz, -40 °C, sinking), a spread of 20 times at one corner.
The row is missed at ff, where sigma_e is smallest and at 1.2 GHz the line must lock low in the
window, where Kd is steep (band 511 is too fast at vpm). Neither a larger Cf nor a narrower window
fixes it without breaking loss-of-lock detection or settling at the smallest steps, which a fresh
review showed (doc/design_review.rst, review of the pump step). The fix is a pump current shaped
against Kd, not made yet (doc/failures/model-bandwidth-noiseless.md). A pump steered only during a
fixed pulse after each falling tap0 edge met the row in the model at every corner but failed lock and
model_match at ff on transistors, so it was not landed (doc/failures/pump-pulsed-not-landed.md). The model bench's pump
mismatch at ss comes from the sweep's bottom point, vlo itself, where Icp is about 1 nA. Over the
usable window the pump bench (`make pump` at commit c9e058b, with the pump gate and the faster preset) gives 0.68 % at worst
with its usual 1 TOhm shunts and 1.01 % at tt -40 C, the one run that needed 100 GOhm shunts.

The parameter file holds the ladder levels and Cf from the netlist, the comparators' thresholds and
senses, the detector's offset, window edges and latency, the receiver's duty cycle, D(b, vctrl) for
every band at eight vctrl levels from vlo - 3 mV to vhi + 3 mV (crowded at the starved end and read
as a monotone cubic, doc/failures/model-line-table-knots.md), and Icp up and down and leakage at
eight levels from vlo to vhi. The line and pump tables are measured at -40 and 125 °C at every
corner, and the model interpolates between them, at tt also for the corner's own 25 °C. D(b) is
summed from stage delays in short chains, as the line bench does, and two whole-line runs at the
middle vctrl across a carry from an even c give the carry step that the chains miss. The three files
are kept as tests/cases/model_tt.params, model_ss.params and model_ff.params for the logic bench.

The planted fault tests/faults/circuit_window_swap.patch swaps the inputs of the high comparator in
spice/window.spice. With it the bench measures cmp_hi's sense as -1, the model acts on it, and no
start-up locks within 8,000 cycles, so lock_time fails (a model bench run at tt on an earlier line
table, and the CI run).

![Start-up at 1.2 GHz, tt (model)](doc/plots/startup_tt.png)

### Jitter estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the random
jitter is an estimate from simulated sensitivities and device noise, made by benches/noise.py inside
the model bench at the corner and 1.5 GHz. Two transients, one schedule cut in time, with 90 small
charge kicks (in plus and minus pairs, 5 % of each node's charge swing and 10 % on the receiver's
small nodes) give the impulse sensitivity of the receiver, one line stage (standing for all 16), tap
buffer 16 and the detector's inputs. The kicks reach out until the sensitivity has fallen to a tenth
of its peak at both ends, and the estimate stops if it has not. `.noise` at each node's crossing
bias gives its white and flicker current noise. The control path (the pump's current noise into
vctrl and the bias cell's noise on vn and vp) is taken from the simulated spectra themselves,
interpolated between the sweep's points, because a white plus flicker fit missed the bias noise by
up to 43 times in the band at ss (doc/failures/noise-control-path-fit.md). The line, control and
receiver shares are shaped by the loop's linearised transfer from the model's own parameters, and
the total is integrated from 1 MHz to 600 MHz. The detector's timing noise sigma_e, which the
bandwidth runs use, carries the shared bias noise as the loop shapes it.

Every column comes from the CI run.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Added jitter at tap 16, rms, 1 to 600 MHz (estimate) | 0.421 ps | 0.586 ps | 0.295 ps | 1.5 ps (row at ss) |
| Timing noise at the detector, sigma_e (estimate), and its bias part | 0.489 ps, 0.227 ps | 0.713 ps, 0.305 ps | 0.346 ps, 0.158 ps | |
| Share of the line / receiver / tap buffer / detector / control path | 53 / 9 / 12 / 1 / 25 % | 55 / 11 / 9 / 0.4 / 24 % | 50 / 8 / 14 / 3 / 25 % | |

At every corner the line's flicker and white noise and the bias noise on vn and vp, which every
stage shares, set most of the jitter. The kit's models do give flicker noise, and every node class has it.

![Phase noise by source at ss (estimate)](doc/plots/phase_noise_ss.png)

### Supply ripple

The model bench measures how the receiver, the line and the tap buffers move with vdd on
transistors (three runs at vdd and ±10 mV) and the model then takes tap 16 against the input edge
with 10 mV amplitude of ripple (20 mV peak to peak) at ten frequencies from 1 to 499 MHz at 1.5 GHz,
noiseless, so the figure is the deterministic ripple response. The line moves by about 1.3 % of its
delay for 10 mV, and the loop follows only up to a few MHz, so the stretch row is missed at every
corner (CI run): 23.9, 20.0 and 24.8 ps peak to peak at tt, ss and ff against 8 ps. A
transistor run of the same deck with 10 mV at 250 MHz, open loop at tt (`make ripple`), gave 19.86 ps
against 20.95 ps in the model (run on the supply branch at commit 05ab7df). A regulated or filtered
supply for the line and bias would be the fix (doc/failures/supply-ripple-line-share.md).

### Logic

dll_ctrl closed around the model at the measured tt, ss and ff sets (tests/cases/model_*.params,
each naming the model bench run that made it), logic bench in the CI run: 92 cases, none failed
outside the 20 listed misses, no unknown output after reset. The cases include input pauses, input
steps while locked across the range, missing input edges, inputs past both ends of the range that
locks, a crossing early in each pass after its preset, and start-ups and a ramp with the
comparators' widest trip points under mismatch. The listed misses are the 19 steps that keep D
inside the guard's window, which only the loss count K = 288 catches, and a harmonic lock in the
guard's zone just past 2T (doc/lock_range.md). rtl/README.md lists the cases and the logic's own
figures.

### Line, range and bands

Transistors, line bench in the CI run, at each corner and temperature end.

| Run | tmin (ps) | tmax (ps) | overlap (%) | u max / min (ps) | rise minus fall D (ps) | line CPU (s) |
|---|---|---|---|---|---|---|
| line tt, -40 C | 246.4 | 1661 | 99.44 | 3.92 / 0.43 | +0.80 | 149 |
| line tt, 125 C | 289.8 | 1491 | 98.65 | 3.32 / 0.58 | -1.85 | 131 |
| line ss, -40 C | 328.8 | 2930 | 99.61 | 7.88 / 0.64 | -2.02 | 199 |
| line ss, 125 C | 385.5 | 2404 | 98.87 | 5.22 / 0.83 | +4.81 | 171 |
| line ff, -40 C | 191.9 | 931.1 | 99.05 | 2.02 / 0.20 | +0.20 | 120 |
| line ff, 125 C | 225.5 | 934.5 | 98.68 | 2.01 / 0.43 | +0.72 | 111 |
| Limit | at most 555.6 | at least 833.3 | at least 10 | plan: 0 < u at most 3, at most 1.6 at ss | | |

At band 0 and the fast end, the 20-80 % rising edge times of ck0, ck8 and ck16 are 9.6, 9.1 and
9.3 ps at tt and -40 C, and 12.7, 11.9 and 12.1 ps at 125 C, within the plan's 10 %, and tap buffers 0
and 16 differ by 0.01 and 0.06 ps. Half the units now sit on the stage outputs, so at the lock bands
the edges are slower: the loop's fit runs give 40, 42 and 34 ps for ck0 (mean of rise and fall) at tt,
ss and ff.
The band step misses the plan's 3 ps at tt and ss, and carries from an even coarse code are about
twice an ordinary step (doc/failures/dstage-split-carry-step.md). The ss -40 C slow-end runs stop
before tap 16 has settled, so u there is not trustworthy. The shift of an edge in flight at a
carry (`make carry` at commit 034db29, with a 10 ps coarse/fine skew) is 2.10 and 1.95 ps at ff
(-40 and 125 C), within the plan's 3 ps, but 6.99 and 7.33 ps at ss. The shift comes from units
switched under the edges in flight, which a carry does in every stage, rather than from the size
of a unit, and with the routed logic's 73.8 ps skew between coarse and fine lines a study deck at ss
gave 10.76 ps. Added to the model's largest ramp excursion at ss (5.77 ps, just after a carry) it
would give 12.8 ps against the ramp row's 10 ps, so the ramp row at ss is at risk on the real line.
Switching the lines that turn units on about 60 ps ahead of the others gave under 3 ps at one
point, and a fresh review of that change found five faults, so it is not built. The row is listed
in `signoff/pending` (doc/failures/line-carry-shift-ss.md).

### Power

The power bench (benches/power.py) runs the whole transistor core at 1.8 GHz with every tap loaded
by 2 fF, started at the band where the start-up releases vctrl and at the vctrl that the pump
reaches from there, both from its own short band runs, and averages each
block's supply current over whole divided cycles once both decisions have been seen. The band-line
drivers and the clock sources are the bench's and are left out. The tt column is the CI run. The
ss and ff columns come from `signoff sim signoff/dll.toml power --corner ss` (and `--corner ff`) at
commit 91e97bb, whose circuits and benches are those of the CI run. At ss a band run high in the
search ends before its edges reach tap 16 (D is about 3T at band 511), so the bench reads such a run
late from the shortest steps it saw, the floor of D (doc/failures/power-ss-release-search-beyond-2t.md).

| Block | tt, CI run | ss, 91e97bb | ff, 91e97bb |
|---|---|---|---|
| Whole analog core (row: at most 1.2 mW at tt) | 1.058 mW | 0.768 mW | 1.465 mW |
| Line (S0 to S16 and loads) | 744 µW | 526 µW | 1032 µW |
| Receiver | 86 µW | 64 µW | 128 µW |
| Pump and bias | 98 µW | 65 µW | 149 µW |
| Tap buffers | 61 µW | 55 µW | 68 µW |
| Pump gate | 13 µW | 13 µW | 15 µW |
| Detector and flags | 10 µW | 10 µW | 11 µW |
| Window comparators | 44 µW | 35 µW | 60 µW |
| Divider | 2 µW | 2 µW | 2 µW |
| Release band, fast level | 250 | 124 | 444 |

The line takes three quarters of the power, and the analog core is over the plan's 830 µW at tt.
At the release point (band 250 at the fast level, high in the window) the line draws more than at
the middle preset. ff draws 1.46 mW at its release point (band 444 of the fast level), which the
specification does not bind. At ss the held run averaged a single divided cycle, the least that
its lock check accepts, because it read late for its first 18 cycles. With the routed logic's
0.129 mW (flow bench, CI run) the IP draws 1.187 mW at tt, under the goal of 1.2 mW. The logic drew
0.214 mW before nine clock gates were placed on its idle register groups (APB registers, event
counters, the handshakes' data and the sequencer's search registers), most of it in the clock
network and the flops' clock pins (doc/failures/total-power-over-goal.md).

### Routed logic

The flow bench (flow/run.py, `make flow`, doc/flow.md) takes dll_ctrl through the kit's stock
OpenROAD flow on asap7, with clk_div at 225 MHz and pclk at 450 MHz, and times the routed layout one
corner at a time with a 5 % derate. In the CI run the logic has 1,991 cells in 285.6 µm² on a die
28.3 µm square. The worst setup slack at the slow corner is 0.469 ns (paddr through the read
multiplexer to prdata), the worst hold slack at the fast corner 0.0194 ns, and the router leaves no
violation. The 46 band lines reach their pins within 73.8 ps of each other at the slow corner and
30.7 ps at the fast one, and pre and cp_en within 59.2 and 24.3 ps. The flow's `make lvs` fails as
installed on this machine, so LVS of the logic is not run, and neither is the flow's KLayout DRC.

### Tap spacing under mismatch

The mismatch bench (benches/mismatch.py) runs line, bias and tap buffers open loop at 1.5 GHz at
ss, at the release band and the vctrl at which nominal devices lock there, over 30 seeds with every device's threshold
offset by agauss(0, 15 mV/sqrt(nfin)) through delvtrand. Rising edges only. Spacing error is
(t_k − t_k−1) − t_16/16 at the tap buffer outputs, pooled over 16 spacings and 30 seeds (CI run
unless named).

| Figure | Value | Budget (plan) |
|---|---|---|
| Spacing error, rms (row: at most 2 ps at ss) | 1.95 ps | 1.66 ps |
| Worst single spacing error | 5.75 ps | |
| With nominal devices (band and load) | 1.32 ps | |
| Line and bias alone, 30 seeds (`make mismatch`, mismatch branch at e8cd57f) | 0.51 ps | 1.2 ps |
| Tap buffers alone, 30 seeds (the same run) | 1.26 ps | 0.64 ps |
| Tap 16 against tap 0 over seeds, open loop | 2.95 ps rms | |

The row is met with 0.05 ps to spare at the release point (band 169, 0.5428 V), but the tap buffers are twice their budget and the band's share is larger than
planned because a code step is 2.7 ps at ss (doc/failures/mismatch-budget-contributors.md). The
loop locks ck16 to ck0, so the 1.41 ps rms skew of tap buffer 16 against tap buffer 0 stays as a
phase error under mismatch. The planted fault tests/faults/circuit_tapbuf_one_fin.patch draws the
buffers' first inverter with one fin a side, which takes the spacing to 3.81 ps (the fault's run
in the CI run), so the row fails.

### Crossings

Each block's shortest bench was run once, outside CI, at the crossings of the corner ranges: ss at
-40 C, ff at 0.665 V and 125 C, and the passives against the transistors (0.8 on ss, 1.2 on ff), see
doc/crossings.rst (`make crossings`). Every block works at every crossing. The cascoded window
comparators kick the bench's assumed 50 fF behind the ladder tap by 1.71, 0.59 and 0.69 mV at
fast_hot, ss_light_rc and ff_heavy_rc against the plan's 0.2 mV (`benches/crossings.py --block cmp`
at 7f4204e), and this is listed in `signoff/pending`; on the real ladder the taps settle before the
next decision (doc/window.md). Two testbench
faults found there (the flags bench counted a start-up cycle at ff and 125 C, the comparator bench
used a common mode above a 0.665 V supply) were fixed and rerun.

### Doubled wire load

Every bench was run again with cwire doubled to 0.3 fF (`make wires`), at every corner of its rows
(the power bench at tt and the mismatch bench at ss, where their rows are), and doc/wires.rst
compares every row's margin with the CI run on 132f173 and names the commit of each doubled run. At the doubled load the model bench at ff stopped inside its jitter estimate, whose
kicks on tap buffer 16 no longer cleared the read-out's scatter, so no model row at ff has a figure
there. Of the rows with figures the bandwidth fails first (61.3 MHz at tt against 43.4 MHz at the
nominal load on 132f173), and of the rows that are met, range_fast at ss and 125 C keeps the least margin:
504.5 ps against 555.6 ps (9.2 % left). Every transistor row of the loop, the power and the spacing
still holds.

### Blocks

| Figure | Value | Limit (plan) | Run |
|---|---|---|---|
| Receiver duty cycle at ck0, worst, into S0 and the line | 49.30 % | 50 ± 2 % | transistors, receiver bench (make rx) at f17147e, slow_cold, 0.40 V, 1.8 GHz, worst of 42 cases over tt, ss, ff, the four crossings, common modes 0.30 to 0.40 V at 150 mV a side and 1.2 and 1.8 GHz, band 256 at vpm (doc/receiver.md) |
| Duty cycle at ck16, worst, same cases | 48.80 % | 50 ± 5 % (delay stage) | same run, ss, 0.40 V, 1.8 GHz |
| Receiver power at 1.8 GHz | 86 µW | 250 µW | rx_tb.sp at tt |
| Detector offset, nominal devices | -0.002 ps | 1.2 ps | pd_tb.sp at tt, ss and ff at both temperatures, 1.5 GHz |
| Detector window | early from 0.55T to T, late from T to 1.49T, and late up to 0.53T at the lower edge | (0.5T, 1.5T) | pd_tb.sp and a sweep at tt |
| Both flags in every divided cycle | 8 of 8 | all | flags_tb.sp at tt, ss 125 C, ss at 1.8 GHz, ss -40 C, ff -40 C |
| Divider | divides by 8 from 1.2 to 1.8 GHz | every corner | div8 decks at tt, ss and ff at both temperatures |
| Pump Icp at vlo+10 mV, vpm, vhi-10 mV | 1.47, 41.1, 156 nA (ss -40 C) to 44.2, 179, 386 nA (ff 125 C) | | cp_corners.py --currents-only, tt, ss and ff at -40 and 125 C |
| Pump up/down mismatch and leakage over the window | 0.68 % and 0.33 % of Icp at 1 TOhm shunts (ss -40 C, vlo+10 mV), 1.01 % and 0.55 % at tt -40 C with 100 GOhm shunts, worst of nine levels in six runs | 2 % | `make pump` at c9e058b with the pump gate, the 17.5 kohm ladder and the 16-fin preset switches (doc/cp_currents.md); the four crossings pass too (doc/crossings.rst); doc/failures/cp-up-leakage.md, doc/failures/cp-tb-cold-sweep-run-gate.md |
| Pump current into vctrl with run low, charge of one run pulse | within 0.45 pA of the leakage; -7.9 to +6.1 aC | | the same runs |
| Comparator offset, kickback on the ladder tap | 0.45 mV, 0.51 mV | 10 mV, 0.2 mV | cmp_tb.sp at tt at 7f4204e (the cascoded cell), worst of three common modes; the kick misses (doc/window.md) |
| Comparator trip points under mismatch, 3 sigma | 7.51 mV (cmp_hi), 7.75 mV (cmp_lo) | 9.5 mV to the preset | `benches/cmp_mismatch.py --corner ss` at 7f4204e, 30 seeds (doc/window.md) |

The stand-ins were swapped for transistors one block at a time at tt (`make swaps`), and the loop
locked at every step: stand-in detector and pump, then the transistor detector, then the transistor
pump and bias (the settle run), then the whole core (the held run). The first two steps come from one
loop run at tt on the previous delay stage, and the last two from the loop run at tt above.

Every figure not met yet, and every row of the specification that is not built yet, is listed in
`signoff/pending` with its reason, and CI prints that list.

![Lock transient at tt](doc/plots/lock_transient_tt.png)
![Tuning curves at tt](doc/plots/tuning_tt.png)

The plots are generated by scripts/plots.py from the CSV files that the loop, line and model benches
write, here from the bench folders of the CI run (loop and line at tt, the model bench at tt for the
start-up and at ss for the phase noise). doc/plots/flow_layout.png is generated by `make
flow-plot` from the flow's GDS.

## How the closed loop is checked

A whole transistor run from a preset to lock would take hours at the loop's small step, so the loop
bench (benches/loop.py) splits it as the specification allows. The TSPC stages have no DC operating
point, and under `uic` the OSDI models' charges start from zero, so a node without a linear capacitor
to ground leaves its initial value in the first step and the wide comparator pairs then kicked
vctrl by several millivolts. Every whole-core run therefore begins with a three-period warm-up of its
own deck under `uic`, with the pump off, and starts from a DC operating point that holds every node
at the warm-up's last values, with vctrl at the run's level and, in the held runs, the pump and bias
cell at their operating point (doc/window.md, doc/failures/loop-start-move-cascoded-cmp.md).

| Run | What is transistors | What it gives |
|---|---|---|
| ladder | bias cell | the window and preset levels at the corner |
| band | whole core, pump off, vctrl held at a preset level | the preset level and band at which the start-up releases vctrl (below) |
| detector | detector between two line-like nodes with tap buffers | its offset and the delay from ck0 to the late output, for the model |
| fit | whole core, pump off, at the release band, vctrl from 7.5 mV under the release level to 15 mV over it | D(vctrl) of ck16 against ck0, Kd and the edge time |
| pump | bias cell and pump, vctrl swept in DC over five levels from 7.5 mV under the release level to 22.5 mV over it, by the model bench's method (benches/blocks.py) | Icp up and down and the leakage, for the model |
| settle | detector, pump and bias, with tap buffers on tap0 and tap16; receiver and line are a stand-in that follows the fit | held at the release level until cycle 60, then released at the release band with the pump on, until the loop has settled |
| kick | whole core, every tap loaded by 2 fF, for the three cycles before the pump's enable | how far the core's first edges move vctrl before the pump starts |
| held and step | whole core, every tap loaded by 2 fF | the loop started where the fit run puts tap 16 on the input edge, less the kick, and held until cycle 32 (the held figures), then the input period 1 ps longer from cycle 32 (the recovery) |
| model step | the real-number model, with parameters from the runs above | the same step in the model |

The detector run goes beside the first band runs, the pump run beside the fit runs and the settle
run beside the kick, held and step runs, so they add CPU time but little wall time. The held figures come from the cycles before the period step of the one transistor run; until
commit 8dd5d84 a separate 40-cycle held run repeated them beside the step run, at about 450 CPU
seconds a corner.

### Where the start-up releases vctrl

The sequencer releases vctrl at the preset level of the pass that found the crossing, in the first
code that its detector reads late, so every transistor run of the loop starts there. The bench
follows the same passes with open-loop runs of the whole core (`release_point` in
benches/benchcommon.py). A pass holds the crossing when band 511 reads late at its level, so band
511 is run at the fast level first, and at the middle and slow levels only while the level before
reads early. Band 256 at the fast level gives a second code for the secant of the tap-16 error, and
further codes follow the secant until a code that reads late has its neighbour below run and
reading early. That code is the release band. A pass that starts at another level scales the fast
level's D(b) to its own band 511, since a stage's delay is its load over its current.

A run reads late as the sequencer would read it, from the core's own detector after the first two
cycles, late if any decision is. Where D lies more than T/2 from T the detector is outside its
window, and the sign of the tap-16 error decides, because a pass meets its crossing long before
such a code. The detector's own reading matters, because in the core it still reads early while ck16
trails the next ck0 by a fraction of a picosecond, about 1.3 ps at ss
(doc/failures/loop-release-detector-reading.md).

The settle run is held at the release level until cycle 60 and then released with the pump on. From
the first late code the lock point lies within one code step, so the run is sized like the step
run: 1.4 times that step over the pump step expected at the release level, plus 24 cycles to reach
the limit cycle and the 64 cycles that lock is judged on, 600 cycles at most.

The held runs start at the vctrl where a quadratic through the fit runs' tap-16 errors crosses
zero. Those runs are the whole core, so the start includes the tap buffers' own offset (1.4 ps at
ss), which the settle run's behavioural line misses. A kick run of the same deck up to the pump's
enable measures how far the core's first edges move vctrl (under 0.05 mV with the warm starts), and
the held run starts higher by as much.

The held run must show both decisions before the step. If its decisions there are all one-sided,
its start is moved over Kd in the direction of the decisions, by its mean error less the error at
which the core's detector flipped in the band runs and at least 1 ps, and the whole run is
repeated once (two runs at most, since each costs about ten CPU minutes), so that a fit error
cannot leave the loop short of its lock point. Phase error and dither are taken over the complete limit
cycles of the held cycles only (`benches/dllmeas.py`). `locked` is 1 when the settle run stays
within 10 ps for its last 64 cycles and the held run for its 28 cycles between the pump's enable
and the step, both with both decisions. The loop reaches its six-cycle limit cycle about 15 cycles
after the enable at tt and ff and 7 at ss, so two or three whole limit cycles come before the step;
being periodic, they give the same phase error and dither as the three or four of a 40-cycle hold to 0.01 ps
(the held cycles of the CI run on 132f173 read both ways).

### Model against transistors on a period step

A DLL passes an input phase step straight through, so we compare the model with the transistors on
a step of the input period instead. The clock comes from two PWL sources behind the usual 50 ohm,
with 25 ps edges, and its period grows by 1 ps at cycle 40. The line is then 1 ps short, so the
detector reads early until the pump has slowed the line by about 1 ps, a pump step a cycle. With a
pump step near 0.045 ps at tt that takes about 22 cycles. We step by 1 ps rather than 2 ps because
every picosecond of step costs about 20 transistor cycles, four CPU minutes at tt. The bench sizes
the run from the pump step that it expects from Kd, Icp and Cf (1.4 times the recovery, plus 10
cycles for the return to the limit cycle).

The recovery is measured on the per-cycle phase error of tap 16 (`recovery()` in benches/loop.py).

| Piece | Definition |
|---|---|
| recovery time | cycles from the first stepped cycle to the first late decision |
| recovery slope | least-squares slope of the phase error over the early cycles, leaving out the first three, in which the pump still acts on decisions made before the step |
| `step_error_pct` | the larger of the two relative differences, model against transistors, in percent of the transistor value |

A recovery only counts when the loop showed both decisions before the step, every decision from
the step to the reversal is early, and both decisions follow the reversal. Otherwise the bench
prints `step_compared = 0` and no `step_error_pct`, and the row fails.

The model runs tb/model_step_tb.sv with a parameter file that the bench writes from its own runs at
the corner, and never from the step run.

| Model parameter | Source |
|---|---|
| line table | the fit run's D(vctrl) at the lock band, moved by the band run's step per code for the other bands |
| `tap_offset` | the fit run's tap-minus-node offset |
| pump up, down and leakage | the pump run |
| `cf` | Cf of the pump cell in the netlist, with cscale |
| `pd_offset` | the detector run's offset plus `tap_offset`, because the model compares the tap-level error |
| `pd_latency` | the detector's decision delay in whole periods, rounded up (1 at every corner), as the model bench takes it |
| ladder levels | the ladder run |
| comparator thresholds, window edges, duty | not measured here, since the band is held and D stays near T |

Both loops sit somewhere in their limit cycles when the step arrives, and that alone can move the
recovery time by L + 1 cycles either way. The model therefore runs once without a step, and the
step is then placed in the first model cycle whose last eight decisions (or fewer, down to two)
repeat the last ones before the transistor step. Both recoveries are written to
`step_recovery.csv` in the run folder, by cycle from the step.

## Building and testing

The project needs these tools on the machine: ngspice 45 with the ASAP7 BSIM-CMG OSDI model, xschem,
Python 3.11 with numpy, Icarus Verilog and Yosys, OpenROAD with the OpenROAD flow scripts in
$FLOW_HOME and KLayout for the logic's flow, and `signoff`, the project's sign-off command.
`signoff run signoff/dll.toml` prints a verdict as its last line, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`. After the
sign-off run, `make test` prints the CPU seconds of every bench run from the `cpu_s` figure that each
bench prints (scripts/bench_cpu.py), and fails if a run printed none. `make test` runs signoff
with nine jobs on eight cores (SIGNOFF_JOBS), so that the three loop corners start with the line
points and each planted fault gets three cores.

| Command | What it does |
|---|---|
| `make loop` | builds the netlists and runs the closed loop at typical, printing its figures |
| `make test` | the test command (CI runs it through `.ci/run`): netlists, the measurement tests, and `signoff run` on every configuration |
| `make plots` | redraws the PNG plots in doc/plots from the last loop, line and model runs at tt |
| `make swaps` | the loop at tt with the stand-in swap runs before it |
| `make carry` | the line bench with its carry-step runs, at ss and ff |
| `make logic` | the logic bench: dll_ctrl closed around the core model in Icarus, crossing cases and the reset test |
| `make synth` | synthesis of dll_ctrl with Yosys, which must give no latch and no error |
| `make flow` | dll_ctrl through the stock OpenROAD flow to a routed layout, then its timing at the slow and fast corners, the skews of the lines into the core and its power on the logic bench's lock case (doc/flow.md) |
| `make flow-plot` | redraws doc/plots/flow_layout.png from the GDS of the last `make flow` |
| `make pump` | the pump currents of cp_tb.sp with run high and low, and the charge of one run pulse, at tt, ss and ff, each at -40 and 125 C, with their table in doc/cp_currents.md |
| `make model` | the model bench at typical: block measurements, parameter file and model runs |
| `make power` | the power bench at typical: the whole core in lock at 1.8 GHz, with each block's share |
| `make mismatch` | the mismatch bench at ss, then the line alone and the tap buffers alone, 30 seeds each |
| `make ripple` | 10 mV of supply ripple at 250 MHz on transistors against the model (after `make model`) |
| `make crossings` | each block's shortest bench at the crossings of the corner ranges (doc/crossings.rst) |
| `make wires` | every bench at every corner with the wire load doubled, then doc/wires.rst |
| `make window` | the window comparators at typical: thresholds against the ladder (offset budget 10 mV) and their sense; fails on a miss |
| `make pause` | the whole transistor core at tt from the loop bench's lock point, with the input stopped for 20, 100 and 200 ns low, 100 ns high and 100 ns parked; figures in doc/pause.md |
| `make rx` | the receiver into S0 and the line at its real bias, three common modes, 1.2 and 1.8 GHz, every corner and crossing; figures in doc/receiver.md |
| `make preset` | vctrl's settling to each preset level after every change the sequencer makes, at tt, ss, ff and the crossings; fails when the wait is shorter than 1.5 times the slowest; doc/preset_settling.md |
| `make cmp-mismatch` | the window comparators with 30 seeded threshold offsets at ss: trip points against the ladder and the presets (doc/window.md) |
| `make kickback` | the comparators' net charge into vctrl on the pump's filter with the ladder in place, at tt, ss, ff and ff_heavy_rc (doc/window.md) |

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells and the project's ASAP7 device symbols; the leaves were first laid out by short scripts that are not kept, and are edited as schematics since |
| spice/ | hand-written levels above the leaves: line, window, div8, dll_core |
| benches/ | benches (ngspice decks and the scripts around them) and the measurement library |
| rtl/ | dll_ctrl, the SystemVerilog logic, with its own README (ports, registers, logic bench results) |
| model/ | the real-number SystemVerilog model of the analog core, with its own README (equations, parameter file, assertions) |
| tb/ | Icarus testbenches of the logic and the model |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, failure notes, plots |
| tests/ | tests of the measurement code, their cases, planted faults |
