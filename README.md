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

RESULTS_TABLE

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
| `make plots` | redraws the PNG plots in doc/ from the last loop and line runs |

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells and the project's ASAP7 device symbols |
| spice/ | hand-written levels above the leaves: line, window, div8, dll_core |
| benches/ | benches (ngspice decks and the scripts around them) and the measurement library |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, failure notes, plots |
| tests/ | tests of the measurement code, their cases, planted faults |
