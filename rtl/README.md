# dll_ctrl

`dll_ctrl` is the logic of the DLL. It finds the band at start-up with the detector alone, closes
the loop, declares lock and loss of lock, and keeps the band centred as the die warms or cools. The
sequencer and the output flops run on clk_div (tap0/8, at most 225 MHz). The registers run on their
own APB clock, which has no relation to clk_div.

| File | Module |
|---|---|
| dll_ctrl.sv | top: resets, crossings, watchdog, registers, sequencer and output flops |
| dll_sequencer.sv | start-up, lock and loss detection, band search and tracking (clk_div) |
| dll_band_out.sv | thermometer decode and the output flops of c, f, pre and cp_en |
| dll_regs.sv | APB registers and event counters (pclk) |
| dll_watchdog.sv | clk_div watchdog (pclk) |
| dll_sync_pulse.sv | toggle synchroniser with acknowledge, for pulses |
| dll_sync_bus.sv | handshake for multi-bit values |
| dll_sync_level.sv | two-flop synchroniser for levels |
| dll_reset_sync.sv | reset that asserts at once and releases on the clock |
| dll_clock_gate.sv | latch-based clock gate |

## Start-up

After reset the sequencer holds vctrl at the fast ladder level (pre = 1) with the band at 0 for
16 divided cycles (`PRESET_CYCLES`, 128 input cycles), so that vctrl settles. It then runs a coarse pass. Every
two divided cycles it raises the coarse code by one (16 band codes) and reads the flags of the
divided cycle that follows the step. A late flag before any early one means D < T/2, and the pass
simply goes on. The first late after an early marks the crossing of T. The sequencer then steps
back one coarse code and raises the fine code one step at a time, again every two divided cycles,
until the first late. At that band it releases the preset (pre = 0) and enables the pump (cp_en).
If the fine code reaches 15 without a late, the next code up (the coarse code that read late) is
used.

Coarse code 31 (band 496) has no code above it. When it reads early, the fine search runs upward
from it to band 511 and releases at the first late. Band 511 reading early too means T is beyond
the line at this level, so the search moves on like a pass without a crossing. A pass that reaches
coarse code 31 without a crossing moves on to the next level (middle, then slow, pre = 2 and 3).
At the slow level it ends in FAIL. The coarse code saturates at 31, so the band never wraps.

As an example, take the lock case at 1.5 GHz with the model's development set at 25 C. The fast
pass reads late at bands 0 to 64, where D < T/2, reads early from band 80 on and reads late again
at band 320. The fine search starts at 304 and releases at 312, its first late.

The first decision after a step still sees the old code, because an edge was in flight when the
code changed. Going up, that can only add an early flag. After the step back it would be a stale
late, so the first fine read waits one more divided cycle.

Every preset change (reset, each new level, a loss of lock, a restart) waits the same 16 divided
cycles before the first read. The wait is counted in divided cycles, so it is shortest at 1.8 GHz,
71.1 ns. The flags of the first read come from the divided cycle that began two edges earlier, so
vctrl must have settled 14 divided cycles (62.2 ns) after the change. On transistors it settles to
within 1 mV of every level in at most 39.2 ns, at the slow level at ss and -40 C with the passives
at 1.2 (`make preset`, doc/preset.md), which leaves 1.6 times that. With the earlier wait of 4
divided cycles, and the earlier ladder and switches that took up to 240 ns at ss, a pass read its
first codes on a line that was still moving. Each level costs 96 input cycles more than with 4
cycles, so the model's start-up at 1.2 GHz takes 1,081, 769 and 2,841 input cycles on the tt, ss
and ff sets (model, lock testbench on the committed sets), against the limit of 4,000.

## Lock, loss and FAIL

Once released, every divided cycle with late_seen, early_seen and guard all high counts towards
lock, and any other cycle restarts the count. Lock is declared after `lock_count` such cycles in a
row (32 by default). While locked, either of two counts declares a loss. Four divided cycles in a
row with the guard low mean that the line has left the guard's window, about 2T/3 to 4T/3, as after
a step of the input from 1.2 to 1.8 GHz (D = 1.5T). `loss_count` (K) cycles in a row without both
flags and the guard catch a loop that stays one-sided for any other reason. A loss clears `locked`,
counts an event and starts a new start-up from the fast level. If the loop has not locked 1024
divided cycles after its release, the sequencer ends in FAIL. That is what happens when a pass ends
on a harmonic (an input above the range), because the guard is then low in every cycle, unless the
loop's harmonic lock point lies in the guard's narrow high zone just past 2T (doc/lock_range.md).
FAIL holds the middle preset with the pump off until a restart, or until `enable` is cleared and set
again.

K must let the loop ride out a band step. When tracking moves the band, the line is off by the
band step u, and the pump takes u/δ input cycles to bring it back, all of them one-sided. So the
architecture asks for K·8·δ > 2u at every lock point. `python3 benches/lockrange.py` takes the
largest 2u/(8δ) over every usable lock point of the three model sets, at 1.2, 1.5 and 1.8 GHz and
at -40 and 125 °C, with u the larger step to a neighbouring band there. The worst is 224.7 divided
cycles at ss, in band 15 at 1.5 GHz and -40 °C, where the carry to band 16 is worth 6.84 ps and δ
is 0.0076 ps. tt needs 49.0 and ff 13.1. K resets to 288, about a quarter above the worst, which
takes a 10-bit field. tests/test_lockrange.py fails when the reset value in the RTL falls below
the bound of the committed sets.

The price of that K is paid on a step of the input that leaves D inside the guard's window, which
only K can catch. A step from 1.2 to 1.5 GHz, for example, leaves D = 1.25T. `locked` then stays
high for about 290 divided cycles with up to 166 ps of error, or for as long as the pump takes to
bring the line to the new period where it can do so within K. The logic bench keeps these cases as
listed misses (doc/failures/logic-loss-count-in-window-steps.md).

A missing input edge makes one cycle of 2T, so its divided cycle sees the guard low and a late,
and the next one is clean. Neither count comes near its limit, and the lock is kept. Two missing
edges 16 input cycles apart give two such divided cycles with a clean one between, and the lock is
kept too.

Inputs from the core (flags and comparators) are sampled on the falling edge of clk_div. The core
registers them on the rising edge, so the falling edge leaves half a divided cycle for the
clock-tree delay.

## Band search and tracking

From release until lock the band is searched: every comparator sample outside the window moves the
band by one (cmp_hi down, cmp_lo up), followed by a wait of 8 divided cycles. While locked, and with
`track_en` set, the band tracks: `track_count` consecutive samples on the same side (4 by default)
move the band by one, followed by the same wait. A locked cycle with the guard low clears that run,
because the comparator then says nothing about the band. The band saturates at 0 and 511. At either
end it simply holds, and lock is kept as long as the loop can still reach T.

With `force_band` set, the start-up skips the passes and releases at the forced code after the
preset phase. Search and tracking are off, and the band follows BAND.

## Crossings and the watchdog

Pulses cross by toggle synchronisers that return the toggle as an acknowledge. A pulse that
arrives while the previous one is in flight is held and sent next, so no pulse is dropped at any
clock ratio. Pulses held together merge, so restarts written closer together than one crossing
(about 3 cycles of each clock) count as one. Multi-bit values (LOCKCFG, BAND with `force_band`, and the status) cross by a handshake
that keeps resending the latest value. `enable` and `track_en` cross by two flops. Every crossing
is reset from both sides (rst_n or presetn), so neither side can see a stale toggle after a
one-sided reset.

The watchdog on pclk sends a toggle through two clk_div flops and back. When no echo has come
back for 16 pclk cycles, it reports clk_div absent. This holds the whole clk_div side (sequencer
and output flops) in reset, which clears `locked` at once and puts the outputs at their reset
values: band 0, fast preset, pump off. When clk_div returns, the echoes resume and the start-up
begins again. The echo takes about 3 cycles of each clock, so pclk may run up to about four
times faster than clk_div. An outage while locked counts as a lock loss in EVENTS.

## Clock gating

Most registers hold for long stretches: the APB registers between writes, the handshakes' data
between rounds, and the sequencer's search registers while the loop is locked. Each such group is
clocked through dll_clock_gate, which latches its enable while the clock is low and ANDs it with the
clock, so the gated clock cannot glitch. The flow maps the gate to the kit's integrated clock gate
(doc/flow.md). Nothing changes at the ports.

| Gate | Clock | Registers | Enable |
|---|---|---|---|
| config_gate (dll_regs) | pclk | CTRL but restart, BAND, LOCKCFG | an APB write to a mapped address |
| event_gate (dll_regs) | pclk | EVENTS, the status hold | a clear of EVENTS, a loss or restart event, an outage, the status hold still counting |
| source_gate (dll_sync_bus) | source | the value sent | a new round, when the acknowledge has come back |
| dest_gate (dll_sync_bus) | destination | the value received | a request that is not yet acknowledged |
| search_gate (dll_sequencer) | clk_div | state, level, timeout, good run, seen_early, top, locked, fail | any cycle but a locked one that stays in RUN |

The restart pulse and the outage flag stay on pclk. The band, the run counts that decide loss and
tracking, and the input samplers stay on clk_div, and so do the output flops, because a gate in
front of them spread the band lines' arrival (doc/failures/total-power-over-goal.md). The good run
only decides lock, so it stops counting once the loop has locked and holds with the other search
registers. An assertion in the sequencer checks that no search register would change while its
gate is off. A register added to a gated group must change only when the group's enable is high.

## Ports

| Port | Dir | Width | Meaning |
|---|---|---|---|
| clk_div | in | 1 | divided clock from the core, tap0/8 |
| rst_n | in | 1 | asynchronous reset, active low |
| late_seen, early_seen, guard | in | 1 | flags of the last divided cycle, sampled on the falling edge of clk_div |
| cmp_hi, cmp_lo | in | 1 | window comparators, sampled on the falling edge of clk_div |
| c | out | 31 | coarse thermometer lines, c[j] = (coarse > j) |
| f | out | 15 | fine thermometer lines, f[i] = (fine > i) |
| pre | out | 2 | 0 released, 1 fast, 2 middle, 3 slow preset level |
| cp_en | out | 1 | charge pump enabled |
| locked | out | 1 | lock declared |
| fail | out | 1 | start-up failed |
| pclk, presetn | in | 1 | APB clock and reset |
| psel, penable, pwrite | in | 1 | APB control |
| paddr | in | 5 | byte address |
| pwdata, prdata | in, out | 32 | APB data |
| pready | out | 1 | always 1 |
| pslverr | out | 1 | access to an unmapped address |

c, f, pre and cp_en come from flops on one rising edge of clk_div. Band b = 16 coarse + fine.

## Registers

| Address | Register | Bits | Field | Access | Reset |
|---|---|---|---|---|---|
| 0x00 | CTRL | 0 | enable | RW | 1 |
| | | 1 | restart, reads 0 | W | 0 |
| | | 2 | track_en | RW | 1 |
| | | 3 | force_band | RW | 0 |
| 0x04 | BAND | 8:0 | forced band code | RW | 0 |
| 0x08 | STATUS | 0 | locked | RO | 0 |
| | | 1 | fail | RO | 0 |
| | | 2 | clock_present | RO | 1 |
| | | 6:4 | state (table below) | RO | 0 |
| | | 24:16 | band | RO | 0 |
| 0x0C | LOCKCFG | 7:0 | lock_count | RW | 32 |
| | | 17:8 | loss_count (K) | RW | 288 |
| | | 23:20 | track_count | RW | 4 |
| 0x10 | EVENTS | 15:0 | lock losses, write 1 to bit 0 to clear | RW1C | 0 |
| | | 31:16 | restarts, write 1 to bit 16 to clear | RW1C | 0 |

A count of 0 in LOCKCFG acts as 1. The event counters saturate at 65535. STATUS comes through a
handshake, so it lags the logic by a few cycles of each clock. The handshake stops with clk_div,
so while clk_div is absent, and for 16 APB cycles after it returns, STATUS shows the sequencer as
the watchdog holds it: state PRESET, band 0, `locked` and `fail` 0. Unlisted bits read 0.

| State | Code |
|---|---|
| IDLE (enable low) | 0 |
| PRESET | 1 |
| COARSE | 2 |
| FINE | 3 |
| RUN (released) | 4 |
| FAIL | 5 |

## Verification

The logic bench (`benches/logic.py`, signoff bench `logic`) compiles three Icarus testbenches and
prints one line a case, then `failures` (failed checks and assertion errors over all cases) and
`reset_unknowns`. A compile error, a missing file, a crash or an output line it cannot read makes
it exit non-zero.

- `tb/dll_ctrl_tb.sv` closes the loop between dll_ctrl and the real-number core model. It runs
  one case per simulation and checks, in every case, that a locked loop never keeps a phase error
  above 20 ps for 48 divided cycles, that locked and fail are never high together, and that
  every release lands on the first late code: two input edges after cp_en rises, the error must
  lie between -2 and +10 ps of a whole number of periods.
- `tb/dll_ctrl_cross_tb.sv` runs the crossing cases. Their flags are forced, so the core model
  plays no part, and the testbench drives clk_div itself at the input frequency over 8.
- `tb/dll_ctrl_reset_tb.sv` is the reset test. Both resets come up unknown and are asserted, then
  the flags, comparators and APB bus are driven with random values (seed 7) for 400 cycles of each
  clock. Any unknown bit on any output at any sample counts.

The model's parameter sets are `tests/cases/model_tt.params`, `model_ss.params` and
`model_ff.params`. A set that is missing is replaced by the development set `model_dev.params`,
and the bench says so in its first lines. The out-of-range inputs and the end-band cases take
their frequencies from the set's line table.

| Case | What is checked |
|---|---|
| lock at 1.2, 1.5, 1.8 GHz, each set | lock within 6000 input cycles, held for 1000, STATUS and EVENTS agree |
| unreachable, above and below, each set | FAIL within 20000 input cycles, never locked (input 25 % beyond the line's whole table) |
| frequency_step (tt) | 1.5 to 1.44 GHz while locked: tracked, or lost and regained, with the loss counted |
| pause at 20, 100 and 200 ns, each set | ckin stopped low for the pause at 1.5 GHz while locked: vctrl within the pump's bound below, or at vpf when the watchdog has preset it, the watchdog quiet for a gap under 8 APB cycles and fired for one over 24, lock kept without a time-out and regained with one loss after it |
| clock_stop (tt) | ckin stopped for 3 us: locked falls within 22 APB cycles (16 silent cycles after the last echo), outputs at reset values, clock_present reads 0 and STATUS shows PRESET at band 0, fast preset and pump off for the whole outage, lock again after the clock returns, one loss counted |
| registers (tt) | reset values of CTRL and LOCKCFG, pslverr and zero data at 0x14, a write to 0x18 ignored, then a restart at a forced band (3 codes below the one found): lock there, the band held for 2000 input cycles, one restart counted |
| reset_in_pass (tt) | rst_n in a coarse pass: outputs at reset values at once, lock again |
| ramp (tt) | -40 to 125 C in 150000 input cycles (100 us at 1.5 GHz), no lost lock, the band moves |
| top_band (ff) | input period drawn out to halfway between the delays of bands 510 and 511 at the lowest usable vctrl: the band runs to 511 and holds for 1500 divided cycles without a wrap or a loss; the line counts the comparator's requests for a higher band that the saturation refused |
| bottom_band (tt) | the mirror image: from band 24 at the fast level, the period drawn in to a quarter of the step from band 0 to band 1 at 5 mV over the upper threshold, band 0 held for 1500 divided cycles without a wrap or a loss, refused requests for a lower band counted |
| top_fine (ff) | T halfway between the delays of bands 503 and 504 at the slow preset level: lock as in the lock cases, found by the upward fine search from coarse code 31 |
| step, each set | the input steps while locked from 1.2 to 1.8 GHz, 1.8 to 1.2 GHz, 1.5 to 1.25 GHz, and by 10, 25 and 40 % up from 1.2 GHz and down from 1.8 GHz: no tracking step in a locked cycle with the guard low, then lock at the new frequency within 6000 input cycles, held for 1000 with the error under 20 ps; the line gives the divided cycles until `locked` fell and the worst error while it was high |
| missing_edge (tt, 1.5 GHz) | one input edge left out while locked at each of the eight positions of a divided cycle, and two left out 16 input cycles apart: no loss, the watchdog quiet, still locked 800 input cycles later |
| past_fast and past_slow, each set | an input 2 % past each end of the range that locks (doc/lock_range.md): FAIL within 20000 input cycles, never locked |
| harmonic_tt | as past_fast at tt, on a copy of the set with pd_offset at tap_offset + 0.0064T, which puts the loop's lock point on 2T where the guard reads high: FAIL without a lock (a listed miss) |
| preset fast, middle and slow, each set | a crossing read right after a preset: from reset at 1.8 GHz (fast), or from an input beyond the passes before it that moves to a crossing at coarse code 2 of the middle or slow pass when its preset is set. Every flag read of that pass must come from decisions taken with vctrl within 1 mV of the level, and the crossing must be read at the expected level and coarse code, then lock |
| crossings, APB clock at half and twice clk_div, 1.2 and 1.8 GHz | 200 restarts and 200 forced losses at random phase, each counted exactly once, then cleared |

The clock_stop case stops ckin itself. The model's receiver stops toggling with it and starts
again on the first edge back, so clk_div stops and returns as it would on the die.

The pause cases check the pump's run gate. The gate falls 3D/4 after the last tap0 edge, so from the
last rising edge before the pause to the first one back the pump can charge Cf for less than
T + 3D/4, and the leakage flows for the whole gap. Unless the watchdog has preset vctrl, its change
over the gap must stay within

    (max(pump_up(v), pump_down(v)) · (T + 3D/4) + |pump_leak(v)| · gap) / Cf

with v and D taken in the cycle that carries the pause. The model evaluates its currents at that
same v, so the bound holds exactly and needs no margin. A pump steered for the whole cycle breaks it
about 17 times over at 20 ns. The case also prints the tap-16 error of the cycle before the pause and
of the first whole cycle back.

The bench prints its own CPU as `cpu_s`, the user and system time of the script and of every
Icarus run it waited for.

### Results

The logic bench in the CI run on a clean clone of commit 4d81045, with the measured tt, ss and ff
sets in tests/cases and the comparator-spread set, Icarus 13, one core, with every bench of CI
sharing the machine (model with dll_ctrl):

| Figure | Value |
|---|---|
| cases | 92 |
| cases_failed | 0 |
| cases_missed (listed misses that failed) | 20 |
| misses (their failed checks and assertions) | 2044 |
| failures | 0 |
| reset_unknowns | 0 |
| cpu_s | 84.3 |

The 92 cases are the 79 of the run on 1a9ded0 described below, the nine preset cases and the four
cases on the comparator-spread set (start-ups at 1.2, 1.5 and 1.8 GHz and the 165 C ramp).

The 36 cases that the bench had before the step, missing-edge, past-end and harmonic cases printed
the same lines as at commit f4a3444, except frequency_step_tt. With K = 288 the loop now tracks the
step from 1.5 to 1.44 GHz without a loss and ends at band 311, where K = 32 lost lock once and
found band 324. The bench took 167.1 s of CPU, where its 36 cases took 85.3 s in the CI run on
4eeaef2.

The steps gave the figures below (same run). Each cell gives the divided cycles from the step until
`locked` fell, or "kept" when it stayed high for the 1200 divided cycles watched while the loop
reached the new period, then the worst error while `locked` was high, and in parentheses the
divided cycles in which that error was over 20 ps. Every step ended locked at the new frequency
with the error under 1 ps, and no model window assertion fired. Tracking made no band step in a
locked cycle with the guard low. The steps down from 1.8 GHz divide the frequency by 1.1, 1.25 and
1.4.

| Step | D/T after it | tt | ss | ff |
|---|---|---|---|---|
| 1.2 to 1.8 GHz | 1.500 | fell after 6, 277.3 ps (5) | fell after 6, 277.0 ps (5) | fell after 6, 277.7 ps (5) |
| 1.8 to 1.2 GHz | 0.667 | fell after 6, 277.9 ps (5) | fell after 6, 278.3 ps (5) | kept, 277.8 ps (257) |
| 1.5 to 1.25 GHz | 0.833 | kept, 133.5 ps (226) | fell after 291, 134.0 ps (290) | fell after 291, 133.4 ps (290) |
| 1.2 to 1.32 GHz | 1.100 | fell after 291, 75.3 ps (290) | kept, 74.8 ps (239) | kept, 75.5 ps (89) |
| 1.2 to 1.5 GHz | 1.250 | fell after 291, 166.2 ps (290) | fell after 290, 165.8 ps (289) | kept, 166.5 ps (208) |
| 1.2 to 1.68 GHz | 1.400 | fell after 6, 237.6 ps (5) | fell after 6, 237.3 ps (5) | fell after 6, 237.9 ps (5) |
| 1.8 to 1.636 GHz | 0.909 | kept, 55.8 ps (118) | kept, 56.1 ps (194) | kept, 55.6 ps (81) |
| 1.8 to 1.44 GHz | 0.800 | fell after 290, 139.1 ps (286) | fell after 291, 139.5 ps (290) | kept, 138.9 ps (180) |
| 1.8 to 1.286 GHz | 0.714 | fell after 290, 222.4 ps (289) | fell after 291, 222.8 ps (290) | kept, 222.2 ps (219) |

The steps that leave D outside the guard's window (D/T 1.5 and 1.4, and 0.667 at tt and ss) clear
`locked` 6 divided cycles after the step: the rest of the divided cycle that carries it, four with
the guard low and one each to register and sample the flags. Every other step keeps the guard high
and is caught only by K, or not at all where the pump brings the line to the new period within K.
These 19 cases fail the check that a locked loop never keeps an error over 20 ps for 48 divided
cycles, and five of them also report vctrl outside the line table while locked. They are listed
misses. At ff the step from 1.8 to 1.2 GHz lands on the guard's edge at 2T/3, and its larger pump
step carries D back inside the guard's window within the first divided cycle.

One missing input edge, at any of the eight positions of a divided cycle, gave one divided cycle
with the guard low and a one-sided run of one, and kept the lock, with the error back within 0.5 ps
(missing_edge_tt_0 to _7). Two missing edges 16 input cycles apart gave two divided cycles with the
guard low, never two in a row, and kept the lock too. The inputs 2 % past each end of the range
that locks ended in FAIL without a lock at every set, past the fast end after 8618 (tt), 8666 (ss)
and 8762 (ff) input cycles and past the slow end after 2386. harmonic_tt locked on 2T and stayed
locked until the end of the run, and the model's window check fired in every divided cycle from
then on, which makes up most of the 2056 misses.

A later run of `make logic` at commit 7d5e37e, with the wait of 16 divided cycles, the model's
settling preset and the nine preset cases, gave 45 cases, none failed, no failures and no unknown
reset outputs in 105.5 s of CPU. Every start-up there takes 96 input cycles more for each preset it
passes through, so the watchdog's relocks in the pause cases below took 848, 768 and 2640 input
cycles on the tt, ss and ff sets, and lock_ff_1.2GHz 2838. The preset cases read every flag with
vctrl at most 0.008 mV from its level (model, same run).

At commit f4a3444 the bench had 36 cases, which took 80.4 s of CPU. The 27 cases other than the
pauses printed the same lines as the bench at commit 7a45af8, whose
pump was steered for the whole cycle and which took 60.2 s of CPU in a run on the same machine. The
rest of the difference is the model's copies of tap0 for the run gate, which add three events and
their time steps to every tap0 edge. Single runs of the ramp case took 1.2 to 1.8 times as long as
at 7a45af8, a spread that comes from the other simulations on the machine. The pause cases gave these figures (model, same run), all at 1.5 GHz:

| Case | Gap | Watchdog | Lock | vctrl change | Pump's bound | Tap-16 error before / on return |
|---|---|---|---|---|---|---|
| pause_tt_20ns | 20.67 ns, 3 APB cycles | quiet | kept | -0.273 mV | 0.382 mV | -0.41 / -0.29 ps |
| pause_tt_100ns | 100.67 ns, 18 APB cycles | fired | regained after 752 input cycles | preset to vpf | | -0.41 / -403.2 ps |
| pause_tt_200ns | 200.67 ns, 37 APB cycles | fired | regained after 752 input cycles | preset to vpf | | -0.41 / -403.2 ps |
| pause_ss_20ns | 20.67 ns, 3 APB cycles | quiet | kept | +0.157 mV | 0.221 mV | -0.65 / -0.73 ps |
| pause_ss_100ns | 100.67 ns, 18 APB cycles | fired | regained after 672 input cycles | preset to vpf | | -0.65 / -282.2 ps |
| pause_ss_200ns | 200.67 ns, 37 APB cycles | fired | regained after 672 input cycles | preset to vpf | | -0.65 / -282.2 ps |
| pause_ff_20ns | 20.67 ns, 3 APB cycles | quiet | kept | +0.017 mV | 0.025 mV | -0.14 / -0.24 ps |
| pause_ff_100ns | 100.67 ns, 18 APB cycles | fired | regained after 2352 input cycles | preset to vpf | | -0.14 / -476.8 ps |
| pause_ff_200ns | 200.67 ns, 37 APB cycles | fired | regained after 2352 input cycles | preset to vpf | | -0.14 / -476.8 ps |

At 20 ns the change is Icp over about 1.25T, the last high time of tap0 and the 3D/4 tail, and the
leakage over the gap moves vctrl by under 2 µV more, so the change comes to 0.66 to 0.71 of the
bound. After a time-out the first
error back is that of band 0 at the fast preset, where the start-up begins again. The same testbench
with the model of commit 7a45af8 fails pause_tt_20ns: its pump moves vctrl by -6.75 mV over the
20.67 ns gap, and its window check fires on the gap (doc/failures/model-window-check-pause.md).

The same case run by hand at tt with pauses of 50, 70 and 85 ns (gaps of 9, 13 and 15 APB cycles)
kept lock at 50 and 70 ns, with vctrl moved by -0.274 and -0.275 mV. At 85 ns the watchdog fired
after the clock had come back, because its silence also counts the echo's way back through the
crossings. vctrl had moved by -0.276 mV, within the bound, and the loop then started again from the
preset and locked after 752 input cycles with one loss counted.

An earlier run on this branch, with the ss set made at commit 4ce57c7 and the ff set at 2208f50,
gave 27 cases with 2 failed and 7 failures, in 32.2 s of CPU. Both failures come from the ff set, whose line table ends at the preset levels (0.341 to 0.593 V)
while the window runs from 0.330 to 0.602 V. The model reports every lock with vctrl outside the
table. In top_band_ff vctrl drifts under the table in each of five locks, and every one is lost
because D is flat there. The case ends in FAIL once the period lies beyond band 511 at the slow
level. lock_ff_1.8GHz locks at 0.592 V and crosses the top of the table. The failure note on the
top band at ff has the details.

The same bench on a copy of this branch with the sets re-measured on the model bench's branch
(line table from 3 mV under the window to 3 mV over it) gives 27 cases and no failure, with 37 s
of CPU. There top_band_ff holds band 511 at 0.328 V for 1500 divided cycles without a loss, and the
sequencer refuses 137 requests for a higher band. top_fine_ff locks at band 504 on both sets, and
the sequencer before the upward fine search ends it in FAIL at band 496.

The start-up on the ff set now takes about 240 input cycles longer when the crossing lies at the
slow level, because the fast and middle passes run the fine codes of coarse code 31 as well. In
lock_ff_1.2GHz the lock took 2574 input cycles, against 2094 before.

Band 0 is only used far above the specified range, at about 3.8 GHz on the tt set, so the case
checks the logic rather than a use of the line. bottom_band_tt holds band 0 at 0.576 V, over the
upper threshold, for 1500 divided cycles with no loss, and the sequencer refuses 136 requests for a
lower band.

The planted fault `tests/faults/logic_restart_two_flop.patch` passes the restart pulse through a
two-flop synchroniser. Applied to a copy of this branch at aeb341f, it gives 596 failures. Of these, 589 are in
the four crossing cases, where restarts are counted twice with the APB clock at half clk_div and
about half are lost at twice. The other 7 are the two ff failures above.

With the clock gates (commit 0f371a0) the logic bench printed exactly the lines that it prints at
8c62b7f for every case and for the reset test, apart from file paths and CPU times: 92 cases, none
failed, 20 listed misses with 2044 misses, no failure and no unknown reset output, in 75.8 s of
CPU (`signoff sim signoff/dll.toml logic`, model with dll_ctrl). The sequencer's assertion on its
gated registers never fired. `tests/faults/logic_restart_two_flop.patch` on a copy of 2f21ab4 still
gives 596 failures in four failed cases.

`yosys -p "read_slang rtl/*.sv; synth -top dll_ctrl"` gives 1622 generic cells (1569 at 8c62b7f), 336 of them flops,
and 9 latches, those of the clock gates in their plain form (`make synth` passes). Through the
kit's stock OpenROAD flow on asap7 (`make flow`, doc/flow.md) the gates become ICGx1 cells, and the
logic routes to 1962 cells with 0.493 ns of setup slack at the slow corner and 0.0193 ns of hold
slack at the fast one, both with a 5 % derate, and no router violation. It draws 0.129 mW on the
lock workload, against 0.214 mW before the gates (`make flow` at 2f21ab4, CI run on 4d81045). The
flow keeps dll_band_out as its own module in synthesis, so that every band line leaves its own
flop.
