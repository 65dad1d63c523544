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
  band lines c[30:0], f[14:0] ─► switched loads of S1..S16
```

The line is 16 current-starved inverter pairs. Each stage carries 32 equal switched capacitor
units on its first inverter's output, so the band code b = 16c + f sets the load in single-unit
steps (31 coarse lines shared by all stages, 15 fine lines that add one unit to one stage each). The
control voltage vctrl moves the delay within a band. A bang-bang detector built from three
cross-coupled RS latches decides once per cycle whether tap 16 is late, and a current-steering
charge pump moves vctrl by a small fixed step. The detector locks only when the line delay lies
between half and one and a half periods, so harmonic lock cannot occur once start-up places the line
inside that window.

## Results

All figures come from ngspice runs of the schematic netlists (transistors) unless a row says
otherwise. No figure comes from the model yet, and there is no layout. "loop" is the loop bench at
each corner in a run of `.ci/run` on a clean clone of commit 195a767 (`make loop` repeats it at tt);
"line X" is the line bench at corner X and the temperature named, in the same run; block benches are
the decks in benches/ at the corner named, run outside CI.

### Closed loop at 1.5 GHz

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| Lock (1 = locked) | 1 | 1 | 1 | 1 | loop: settle run, then held run on the whole transistor core |
| Mean phase error of tap 16 | +0.36 ps | -0.11 ps | +0.47 ps | 3 ps (row at ss) | loop, held run, over complete limit cycles |
| Complete limit cycles in the held run | 1 | 2 | 3 | | loop, held run |
| Dither of tap 16, peak to peak | 0.14 ps | 0.15 ps | 0.23 ps | 4 ps | loop, held run |
| Dither in the settle run, peak to peak | 0.09 ps | 0.06 ps | 0.13 ps | | loop, settle run (behavioural line, transistor detector, pump and bias) |
| Band used | 289 | 155 | 511 | | loop, band run (two codes and a secant step, then 2 codes off the crossing) |
| Phase error at release from the middle preset | +4.5 ps | +9.4 ps | -5.1 ps | | loop, settle run |
| Kd = -dD/dvctrl at the middle preset | 0.62 ps/mV | 0.68 ps/mV | 0.47 ps/mV | | loop, fit run |
| Held runs needed before both decisions showed | 1 | 2 | 1 | | loop, held runs |
| CPU per input cycle, whole transistor core | 16.1 s | 14.9 s | 16.3 s | 10 s (plan) | loop, held run, with eight benches sharing eight cores |
| CPU of the whole loop bench | 1,832 s | 2,324 s | 1,847 s | | loop, sum of its runs |

The whole core has about 1,200 devices, and the bench's drivers about 200 more. At ss the first held
run started 1.05 ps early of the detector's lock point and saw only early decisions, so the bench moved
its start by 1 ps over Kd and the second run locked. The same loop at tt on the previous delay stage,
whose units all sat on the first inverter, gave a phase error of 0.34 ps and a dither of 0.22 ps.

### Line, range and bands

| Run | tmin (ps) | tmax (ps) | overlap (%) | u max / min (ps) | rise minus fall D (ps) | line CPU (s) |
|---|---|---|---|---|---|---|
| line tt, -40 C | 246.4 | 1661 | 99.44 | 3.92 / 0.43 | +0.80 | 303 |
| line tt, 125 C | 289.8 | 1491 | 98.65 | 3.32 / 0.58 | -1.85 | 266 |
| line ss, -40 C | 328.8 | 2930 | 99.61 | 7.88 / 0.64 | -2.02 | 396 |
| line ss, 125 C | 385.5 | 2404 | 98.87 | 5.22 / 0.83 | +4.81 | 333 |
| line ff, -40 C | 191.9 | 931.1 | 99.05 | 2.02 / 0.20 | +0.20 | 250 |
| line ff, 125 C | 225.5 | 934.5 | 98.68 | 2.01 / 0.43 | +0.72 | 229 |
| Limit | at most 555.6 | at least 833.3 | at least 10 | plan: 0 < u at most 3, at most 1.6 at ss | | |

At band 0 and the fast end, the 20-80 % rising edge times of ck0, ck8 and ck16 are 9.6, 9.1 and
9.3 ps at tt and -40 C, and 12.7, 11.9 and 12.1 ps at 125 C, within the plan's 10 %, and tap buffers 0
and 16 differ by 0.01 and 0.06 ps. Half the units now sit on the stage outputs, so at the lock bands
the edges are slower: the loop's fit runs give 40, 42 and 34 ps for ck0 (mean of rise and fall) at tt,
ss and ff.
The band step misses the plan's 3 ps at tt and ss, and carries from an even coarse code are about
twice an ordinary step (doc/failures/dstage-split-carry-step.md). The ss -40 C slow-end runs stop
before tap 16 has settled, so u there is not trustworthy. The shift of an edge in flight at a
carry (`make carry`) was 2.08 ps at tt with a 10 ps coarse/fine skew on the previous stage, whose
units all sat on the first inverter; it has not been run on the present stage.

### Blocks

| Figure | Value | Limit (plan) | Run |
|---|---|---|---|
| Receiver duty cycle, worst | 50.17 % | 50 ± 2 % | rx_tb.sp, ss 125 C, 1.8 GHz, worst of 40 cases over corners, common mode and swing |
| Receiver power at 1.8 GHz | 86 µW | 250 µW | rx_tb.sp at tt |
| Detector offset, nominal devices | -0.002 ps | 1.2 ps | pd_tb.sp at tt, ss and ff at both temperatures, 1.5 GHz |
| Detector window | early from 0.55T to T, late from T to 1.49T, and late up to 0.53T at the lower edge | (0.5T, 1.5T) | pd_tb.sp and a sweep at tt |
| Both flags in every divided cycle | 8 of 8 | all | flags_tb.sp at tt, ss 125 C, ss at 1.8 GHz, ss -40 C, ff -40 C |
| Divider | divides by 8 from 1.2 to 1.8 GHz | every corner | div8 decks at tt, ss and ff at both temperatures |
| Pump Icp at vlo+10 mV, vpm, vhi-10 mV | 1.47, 41.1, 156 nA (ss -40 C) to 44.2, 179, 386 nA (ff 125 C) | | cp_corners.py --currents-only, tt, ss and ff at -40 and 125 C |
| Pump up/down mismatch and leakage over the window | 0.46 % and 0.24 % of Icp, worst of nine levels in six runs (ss -40 C, vlo+10 mV) | 2 % | the same runs; doc/failures/cp-up-leakage.md |
| Comparator offset, kickback on the ladder tap | 0.015 mV, 0.023 mV | 10 mV, 0.2 mV | cmp_tb.sp at tt |

The stand-ins were swapped for transistors one block at a time at tt (`make swaps`), and the loop
locked at every step: stand-in detector and pump, then the transistor detector, then the transistor
pump and bias (the settle run), then the whole core (the held run). The first two steps come from one
loop run at tt on the previous delay stage, and the last two from the loop run at tt above.

Every figure not met yet, and every row of the specification that is not built yet, is listed in
`signoff/pending` with its reason, and CI prints that list.

![Lock transient at tt](doc/plots/lock_transient_tt.png)
![Tuning curves at tt](doc/plots/tuning_tt.png)

The plots are generated by scripts/plots.py from the CSV files that the loop and line benches write.

## How the closed loop is checked

A whole transistor run from a preset to lock would take hours at the loop's small step, so the loop
bench (benches/loop.py) splits it as the specification allows. Every run starts from zero volts on
every node except vctrl, which is set to its starting level (`uic`), because the TSPC stages have no
DC operating point.

| Run | What is transistors | What it gives |
|---|---|---|
| ladder | bias cell | the window and preset levels at the corner |
| band | whole core, pump off, vctrl at the middle preset | the band at which T lies, from two codes |
| fit | whole core, pump off, vctrl at three levels | D(vctrl) of ck16 against ck0, Kd and the edge time |
| settle | detector, pump and bias, with tap buffers on tap0 and tap16; receiver and line are a stand-in that follows the fit | release from the middle preset with the band four codes off the crossing, until the loop has settled |
| held | whole core, every tap loaded by 2 fF | the loop started at the settled vctrl and held for 40 cycles |

The held run must show both decisions. If its decisions are all one-sided, its start is moved by
1 ps over Kd in the direction of the decisions and the run is repeated, up to three times, so that
a fit error cannot leave the loop short of its lock point. Phase error and dither are taken over the
complete limit cycles of the held run only (`benches/dllmeas.py`). `locked` is 1 when the settle
run stays within 10 ps for its last 64 cycles and the held run for its last 32, both with both
decisions.

## Building and testing

The project needs these tools on the machine: ngspice 45 with the ASAP7 BSIM-CMG OSDI model, xschem,
Python 3.11 with numpy, Icarus Verilog and Yosys, and `signoff`, the project's sign-off command.
`signoff run signoff/dll.toml` prints a verdict as its last line, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`.

| Command | What it does |
|---|---|
| `make loop` | builds the netlists and runs the closed loop at typical, printing its figures |
| `make test` | the test command (CI runs it through `.ci/run`): netlists, the measurement tests, and `signoff run` on every configuration |
| `make plots` | redraws the PNG plots in doc/plots from the last loop and line runs at tt |
| `make swaps` | the loop at tt with the stand-in swap runs before it |
| `make carry` | the line bench with its carry-step runs, at ss and ff |
| `make pump` | the pump currents of cp_tb.sp at tt, ss and ff, each at -40 and 125 C, with their table in doc/cp_currents.md |

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells and the project's ASAP7 device symbols; the leaves were first laid out by short scripts that are not kept, and are edited as schematics since |
| spice/ | hand-written levels above the leaves: line, window, div8, dll_core |
| benches/ | benches (ngspice decks and the scripts around them) and the measurement library |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, failure notes, plots |
| tests/ | tests of the measurement code, their cases, planted faults |
