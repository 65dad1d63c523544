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

Each figure names the run that made it and whether it comes from transistors (schematic netlists
simulated in ngspice), a behavioural stand-in or the model.

All figures are from ngspice runs of the schematic netlists (transistors) unless a row says
otherwise. No figure here comes from the model yet, and there is no layout. "loop tt" is the loop
bench at tt (`make loop`, that is `signoff sim signoff/dll.toml loop --corner tt`); "line tt" is the
line bench run at tt and 25 °C outside `signoff`, with the same deck generator; block benches are
the decks in benches/ at the corner named.

| Figure | Value | Limit | Run |
|---|---|---|---|
| Lock at 1.5 GHz, tt | 1 (locked) | 1 | loop tt: settle run, then held run on the whole transistor core |
| Mean phase error of tap 16, tt | 0.34 ps | 3 ps (row at ss) | loop tt, held run, over 4 complete limit cycles |
| Dither of tap 16, tt | 0.22 ps peak to peak | 4 ps | loop tt, held run |
| Dither in the settle run, tt | 0.12 ps peak to peak | | loop tt, settle run (behavioural line, transistor detector, pump and bias) |
| Settling from a 4.7 ps preset error | about 85 cycles after release | | loop tt, settle run |
| Kd = -dD/dvctrl at the middle preset | 0.953 ps/mV | | loop tt, fit run |
| Tap-16 step per cycle (delta) near the middle preset | 0.056 ps | 0.035 to 0.18 ps (plan) | loop tt, settle run, slope of the error before lock |
| CPU per input cycle, whole transistor core (about 1,200 devices, 200 more in the bench's drivers) | 14.4 s | 10 s (plan) | loop tt, held run, 40 cycles in 577 s |
| D at band 0, usable fast end (tmin) | 307 ps | at most 555.6 ps | line tt |
| D at band 511, usable slow end (tmax) | 1804 ps | at least 833.3 ps | line tt |
| Least overlap of adjacent bands | 99.75 % | at least 10 % | line tt |
| Largest and smallest band step u | 4.10 and 0.40 ps | 0 < u at most 3 ps (plan) | line tt |
| D(0) and D(496) at the fast, middle and slow presets | 307/733, 324/811, 586/1767 ps | | line tt |
| Edge times 20-80 % rising, ck0, ck8, ck16 | 12.4, 11.4, 12.0 ps | within 10 % (plan) | line tt |
| TB0 against TB16 delay | 0.04 ps | | line tt |
| Rising minus falling D at the middle preset | +40.6 ps | | line tt |
| Largest tap-16 shift of an edge in flight at a carry, with a 10 ps coarse/fine skew | 2.08 ps (255 to 256), 1.85 ps (127 to 128) | 3 ps (plan) | line bench carry runs at tt, middle preset, before the S0 and dummy stage took the band |
| Receiver duty cycle, worst | 50.17 % | 50 ± 2 % (plan) | rx_tb.sp, ss 125 °C, 1.8 GHz, 40 cases over corners, common mode and swing |
| Receiver power at 1.8 GHz | 86 µW | 250 µW (plan) | rx_tb.sp at tt |
| Detector offset, nominal devices | -0.002 ps | 1.2 ps (plan) | pd_tb.sp at tt, ss, ff and both temperatures, 1.5 GHz |
| Detector window | early for 0.55T to T, late for T to 1.49T; late up to 0.53T at the lower edge | (0.5T, 1.5T) | pd_tb.sp and a sweep at tt |
| Both flags in every divided cycle | 8 of 8 | all | flags_tb.sp at tt, ss 125 °C, ss 1.8 GHz, ss -40 °C, ff -40 °C |
| Divider | divides by 8 from 1.2 to 1.8 GHz | every corner | div8 decks at tt, ss and ff at both temperatures |
| Pump Icp at vlo+10 mV, vpm, vhi-10 mV | 3.8, 74, 251 nA; up/down mismatch 0.06 % at most | 2 % (plan) | cp_tb.sp at tt |
| Comparator offset, kickback on the ladder tap | 0.015 mV, 0.023 mV | 10 mV, 0.2 mV (plan) | cmp_tb.sp at tt |

The stand-ins were swapped for transistors one block at a time at tt (`make swaps`), and the loop
locked at every step: stand-in detector and pump, then the transistor detector, then the transistor
pump and bias (the settle run), then the whole core (the held run). The first two steps come from one
loop run at tt and the last two from the next, after the pump's current was corrected
(doc/failures/cp-icp-too-small.md).

Figures at ss and ff, and every row of the specification that is not met yet, are listed in
`signoff/pending` with the reason, and printed by CI.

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

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells and the project's ASAP7 device symbols; the leaves were first laid out by short scripts that are not kept, and are edited as schematics since |
| spice/ | hand-written levels above the leaves: line, window, div8, dll_core |
| benches/ | benches (ngspice decks and the scripts around them) and the measurement library |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, failure notes, plots |
| tests/ | tests of the measurement code, their cases, planted faults |
