# Pulsed charge pump: built and run, not landed

The bandwidth row is missed at ff (171 MHz) because the whole-cycle pump's step
delta = T² · S(v) · Icp(v) / Cf, with S = -d ln D / d vctrl, spreads over corners and input
frequencies (doc/failures/model-bandwidth-noiseless.md). We built a pump that steers its currents
into Cf only during a pulse of fixed width after every falling tap0 edge, so that
delta = T · τ · S · Icp / Cf and the bandwidth no longer grows at low input frequency, and the pump
stops within a cycle when the input clock stops (third review, finding 15). The proposal and a fresh
reviewer's findings are in doc/design_review.rst (review of the pulsed pump). The design met the
bandwidth at every corner in the model, but its transistor loop failed two met rows at ff in the CI
run, so it was taken out again before landing. Its commits stay in the history of main, from
159cb92 to d087135, and the commit after d087135 restores the design of ac31d5c.

## What was built

| Part | Change |
|---|---|
| pgen (new leaf cell) | one 1-fin inverter on tap0, three 1-fin rvt inverters each into 2 fF × cscale, a NAND of the inverted tap0 and the delayed tap0, a 2-fin driver; pulse from about 25 ps after tap0 falls |
| cp | the steering NANDs take the pulse as a third input; reference mirror stack of five devices instead of nine |
| dll_core | `xpg tap0 pulse`, tap0's dummy 1.2 fF instead of 1.3 fF |
| model | `pump_pulse` (charge of one pulse over the DC current, per temperature); one pulse a cycle, cut at the next rising tap0, leakage over the whole cycle; the line table read as ln D linear in vctrl |
| model bench | `pump_pulse` from a transient of bias, pump and pgen; `step_min_ps`, `step_max_ps` over every usable lock point; bandwidth also at each frequency's lowest lock point and at the start-up's end point; detector latency against the pulse's start |
| jitter estimate | control path from the simulated .noise spectra, bias noise in sigma_e, kicks widened until the sensitivity falls under 10 % at both ends, the receiver's kicks at 10 % of the swing |
| sequencer | the loss count held off after a tracking step until 4 divided cycles in a row show both flags and the guard, for at most 255 divided cycles, ended by a second step |
| loop bench | pulse run for `pump_pulse`, a 0.5 ps period step, 48 held cycles, release one code off the crossing, 400 settle cycles |
| pause bench | the whole core at tt with the input stopped for 20, 100 and 200 ns |

## What it gave

Model bench runs outside CI (transistor schematics, commit 0c80525) and the CI run on a clean clone
of ce200f4 (spec part 2,426 s):

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Pulse width (`pump_pulse`) | 133 ps | 231 ps | 76 ps | |
| Loop step over every usable lock point (model) | 0.0067 to 0.046 ps | 0.0045 to 0.051 ps | 0.0076 to 0.042 ps | |
| Bandwidth, worst of four lock points a frequency (model) | 8.47 MHz | 6.88 MHz | 12.75 MHz | 50 MHz |
| Lock time at 1.2 GHz (model) | 1,025 | 721 | 2,441 | 4,000 |
| Jitter estimate (model, control path from the spectra) | 0.520 ps | 0.688 ps | 0.349 ps | 1.5 ps at ss |
| Lock on transistors (CI run) | 1 | 1 | 0 | 1 |
| Phase error, dither (CI run, transistors) | 0.386, 0.124 ps | 0.050, 0.180 ps | 0.445, 0.094 ps | 3 ps at ss, 4 ps |
| model_match, 0.5 ps period step (CI run) | 15.6 % | 1.3 % | 35.8 % | 20 % |
| Power at 1.8 GHz, tt (transistors, cd5b936) | 0.946 mW | | | 1.2 mW |

The whole-core pause runs at tt showed the last pulse ending 174 ps after the last falling tap0 edge
and vctrl drifting by 5, 25 and 51 µV over 20, 100 and 200 ns.

The CI run on ce200f4 was stopped in its fault part once the two failures were known. Only the
logic fault had finished there (caught, 589 failed checks); the window and tap buffer faults have
no result on the pulsed pump. The benches of its spec part used about 18,100 CPU seconds.

## Why it failed at ff

- lock = 0: at ff and 1.5 GHz the line needs band 511 at the middle preset, so the settle run
  cannot be released one code off the crossing. It started 5.2 ps off and, at 0.014 ps a cycle, had
  not reached its limit cycle within 400 cycles.
- model_match 35.8 %: the transistors recovered at 0.0106 ps a cycle, the model at 0.0143. Part of
  it is the model's Cf: vctrl carries 0.735 pF at ff (an AC run of the bias cell, pump and 18 stage
  loads at 0.458 V), not the 0.64 pF of Cf alone, because vn is vctrl through 1 kΩ and loads every
  starve gate, so the model's step is 15 % too large at every corner. The rest is a period-3
  wobble of about ±0.25 ps in tap 16's error after the step at ff, which the decisions follow
  (late at every third cycle near the end of the recovery), against a step of only 0.5 ps. We have
  not found its cause.

## Before it can land

- The model's Cf must be the whole capacitance on vctrl, measured at the corner.
- The settle run must allow for a release at the top band (600 cycles at ff).
- The period step must be large enough against the wobble at ff (1 ps at least), and the wobble
  itself explained, and the loop bench's CPU kept in bounds (about 2,500 to 2,800 CPU s a corner
  in the CI run, against 1,600 to 1,900 s for the whole-cycle pump).
- The model bench cost about 2,000 CPU s a corner in the CI run, against 1,200 s, and the window
  fault runs it three more times, so CI would exceed 45 minutes and 300 CPU minutes.
