16-phase receive DLL
====================

The IP is a delay-locked loop for the receive side of a die-to-die link on ASAP7. It takes the
forwarded clock (1.2 to 1.8 GHz, differential) and delivers 16 sampler clocks spaced by T/16, with
tap 16 aligned to the next input edge. It runs from 0.7 V ±5 % over -40 to 125 °C. The line is 16
current-starved inverter pairs with switched capacitor loads, set by a 9-bit band code and by the
control voltage vctrl. A bang-bang detector of three RS latches decides once per cycle whether tap
16 is late and drives a charge pump onto one filter capacitor. A gate made from the taps lets the
pump steer only while the clock runs, so a pause of the input leaves vctrl where it was. The detector reads late or early only
while the line delay lies between half and one and a half periods, so the loop cannot lock on a
harmonic once start-up has placed the line there. The SystemVerilog logic dll_ctrl finds the band at start-up, declares lock and tracks temperature. This
version is pre-layout, at transistor level on the kit's predictive models, with ideal resistors and
capacitors.

::

    ckin_p/n ─► RX ─► S0 ─► ck0 ─┬─► S1 ─► S2 ─► ··· ─► S16 ─► ck16 ─┬─► dummy stage
                                 │    │     │             │          │
                                TB0  TB1   TB2    ···    TB16        │
                                tap0 tap1  tap2          tap16       │
                                 │                                   │
                                 └────► A ┌───────────┐ B ◄──────────┘
                                          │ detector  │─► late ─► pump ─► vctrl ─► bias ─► vn, vp
                                          │ 3 RS      │                   (Cf)         (S0..S16)
                                          └───────────┘─► flags: late_seen, early_seen, guard
    tap0 ─► divide by 8 (TSPC) ─► clk_div ─► window comparators on vctrl: cmp_hi, cmp_lo
    dll_ctrl on clk_div, registers on pclk (APB)
          ─► c[30:0], f[14:0] (band b = 16c + f, switched loads of S1..S16)
          ─► pre[1:0], cp_en (pump), locked, fail

Operating conditions
--------------------

The sign-off runs at three corners. The line bench also runs each corner at both ends of the
temperature range.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - R and C scale
   * - tt
     - tt
     - 0.70 V
     - 25 °C
     - 1.0
   * - ss
     - ss
     - 0.665 V
     - 125 °C
     - 1.2
   * - ff
     - ff
     - 0.735 V
     - -40 °C
     - 0.8

Every local net carries 0.15 fF of wire. The input clock comes from a 50 Ω source with 25 ps edges,
a common mode of 0.30 to 0.40 V and at least 150 mV a side. Every tap drives 2 fF.

Ports
-----

The IP has two parts, the analog core (``dll_core``, SPICE) and the logic (``dll_ctrl``,
SystemVerilog), which meet at the band, preset, pump, flag and comparator ports.

.. list-table:: Analog core, dll_core
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - ckin_p, ckin_n
     - in
     - forwarded clock
   * - tap1 to tap16
     - out
     - sampler clocks, 2 fF each (tap0 is internal and clocks the divider and the guard samplers)
   * - c[30:0], f[14:0]
     - in
     - band b = 16c + f as thermometer lines, larger is slower
   * - pre1, pre0
     - in
     - 0 released, 1 to 3 vctrl held at the fast, middle or slow ladder level with the pump
       steered to its dummy
   * - cp_en
     - in
     - charge pump enabled
   * - late_seen, early_seen, guard
     - out
     - flags of the last divided cycle, registered on the rising edge of clk_div
   * - cmp_hi, cmp_lo
     - out
     - vctrl above the window (line too slow for the band) or below it
   * - clk_div
     - out
     - tap0/8, at most 225 MHz
   * - vdd, vss
     - supply
     - 0.7 V ±5 %

.. list-table:: Logic, dll_ctrl
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Meaning
   * - clk_div
     - in
     - 1
     - divided clock from the core
   * - rst_n
     - in
     - 1
     - asynchronous reset, active low
   * - late_seen, early_seen, guard, cmp_hi, cmp_lo
     - in
     - 1 each
     - sampled on the falling edge of clk_div
   * - c
     - out
     - 31
     - coarse lines, c[j] = (coarse > j)
   * - f
     - out
     - 15
     - fine lines, f[i] = (fine > i)
   * - pre
     - out
     - 2
     - 0 released, 1 fast, 2 middle, 3 slow preset level
   * - cp_en
     - out
     - 1
     - charge pump enabled
   * - locked
     - out
     - 1
     - lock declared
   * - fail
     - out
     - 1
     - start-up failed
   * - pclk, presetn
     - in
     - 1 each
     - APB clock and active-low reset
   * - psel, penable, pwrite
     - in
     - 1 each
     - APB control
   * - paddr
     - in
     - 5
     - byte address
   * - pwdata, prdata
     - in, out
     - 32 each
     - APB data
   * - pready
     - out
     - 1
     - always 1
   * - pslverr
     - out
     - 1
     - access to an unmapped address

c, f, pre and cp_en leave flops clocked on one rising edge of clk_div, so the lines of a carry
switch together. pclk has no relation to clk_div and may run up to about four times faster.

Registers
---------

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Bits
     - Field
     - Access
     - Reset
   * - 0x00
     - CTRL
     - 0
     - enable
     - RW
     - 1
   * -
     -
     - 1
     - restart, self-clearing, reads 0
     - W
     - 0
   * -
     -
     - 2
     - track_en
     - RW
     - 1
   * -
     -
     - 3
     - force_band
     - RW
     - 0
   * - 0x04
     - BAND
     - 8:0
     - forced band code
     - RW
     - 0
   * - 0x08
     - STATUS
     - 0
     - locked
     - RO
     - 0
   * -
     -
     - 1
     - fail
     - RO
     - 0
   * -
     -
     - 2
     - clock_present
     - RO
     - 1
   * -
     -
     - 6:4
     - state (IDLE 0, PRESET 1, COARSE 2, FINE 3, RUN 4, FAIL 5)
     - RO
     - 0
   * -
     -
     - 24:16
     - band
     - RO
     - 0
   * - 0x0C
     - LOCKCFG
     - 7:0
     - lock_count
     - RW
     - 32
   * -
     -
     - 17:8
     - loss_count (K)
     - RW
     - 288
   * -
     -
     - 23:20
     - track_count
     - RW
     - 4
   * - 0x10
     - EVENTS
     - 15:0
     - lock losses, cleared by writing 1 to bit 0
     - RW1C
     - 0
   * -
     -
     - 31:16
     - restarts, cleared by writing 1 to bit 16
     - RW1C
     - 0

Unlisted bits read 0. A count of 0 in LOCKCFG acts as 1, and the event counters saturate at 65535.
STATUS crosses from clk_div by a handshake, so it lags the logic by a few cycles of each clock.
While clk_div is absent, and for 16 APB cycles after it returns, STATUS shows the logic as the
watchdog holds it: state PRESET, band 0, locked and fail 0, clock_present 0 while the clock is
absent. An access to any other address sets pslverr and reads 0.

The reset value of loss_count is set by the band step. After a band step of u picoseconds the loop
must pull in without a loss, so K * 8 * delta must exceed 2u at every lock point, where delta is the
pump step there. The largest bound over the model's parameter sets is 224.7 divided cycles (ss, band
15 next to the carry to 16, 1.5 GHz, -40 C, u = 6.84 ps, delta = 0.0076 ps), so K is 288, which
needs ten bits (``benches/lockrange.py``; a test holds the RTL's reset value to the bound).

Performance
-----------

Unless a table says otherwise, a figure comes from the CI run, which is one run of ``.ci/run`` on a
clean clone of commit 4ea7a8b. It runs ``signoff run signoff/dll.toml`` with every bench at the
corners of its rows. "Transistors" means ngspice on the schematic netlists. "Model" means the real-number
SystemVerilog model with dll_ctrl in Icarus, on parameters that the model bench measured on
transistors at the same corner. Every limit is the specification's. A blank limit means that the
specification does not bind the figure at that corner, or at all. The CI run's spec part met 19 of
its 20 rows. The bandwidth at ff was missed and is on the pending list. The goal for the IP's total
power was met.

Range and bands
~~~~~~~~~~~~~~~

.. list-table:: Transistors, line bench, CI run. Each cell gives -40 °C / 125 °C.
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - Shortest tap-16 delay in the usable window, tmin (range_fast)
     - at most 555.6 ps
     - 246.4 / 289.8 ps
     - 328.8 / 385.5 ps
     - 191.9 / 225.5 ps
   * - Longest tap-16 delay in the usable window, tmax (range_slow)
     - at least 833.3 ps
     - 1661 / 1491 ps
     - 2930 / 2404 ps
     - 931.1 / 934.5 ps
   * - Least overlap of adjacent bands (band_overlap)
     - at least 10 %
     - 99.44 / 98.65 %
     - 99.61 / 98.87 %
     - 99.05 / 98.68 %
   * - Band step u, largest
     -
     - 3.918 / 3.321 ps
     - 7.876 / 5.215 ps
     - 2.017 / 2.009 ps
   * - Band step u, smallest
     -
     - 0.429 / 0.581 ps
     - 0.642 / 0.833 ps
     - 0.204 / 0.428 ps

The usable window is the comparator window less 10 mV at each end. A carry from an even coarse code
moves tap 16 by about twice an ordinary step. The slow-end runs at ss and -40 °C stop before tap 16
has settled, so the largest u there is not trustworthy. The shift of an edge in flight at a carry is
2.10 and 1.95 ps at ff and 6.99 and 7.33 ps at ss, at -40 and 125 °C (``make carry`` at commit
034db29, transistors, with a 10 ps skew between coarse and fine lines). With the routed logic's
73.8 ps skew between the lines a study deck at ss and -40 °C gave 10.76 ps. The model's ramps do
not hold this shift, so at ss the ramp's largest tap-16 excursion could reach about 12.8 ps on the
real line, over the 10 ps of its row.

Closed loop at 1.5 GHz
~~~~~~~~~~~~~~~~~~~~~~

The loop bench finds where the sequencer's start-up releases vctrl (the preset level of the pass
that holds the crossing and the first band that its detector reads late) from open-loop runs of the
whole core, and releases the loop there, with a behavioural line fitted at the corner and the
detector, pump and bias on transistors. It then runs the whole transistor core
from the point where its fit runs put tap 16 on the input edge, held in lock and then with the
input period 1 ps longer. The phase error is
the signed mean of t(tap16, n) - t(tap0, n+1) over whole limit cycles, and the row judges its
magnitude.

.. list-table:: Transistors, loop bench, CI run (model_match also runs the model)
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - Lock, 1 = locked (lock, and lock_typical at tt)
     - 1
     - 1
     - 1
     - 1
   * - Mean phase error of tap 16 (phase_error)
     - magnitude at most 3 ps at ss
     - +0.406 ps
     - -0.106 ps
     - +0.473 ps
   * - Dither of tap 16, peak to peak (dither)
     - at most 4 ps
     - 0.201 ps
     - 0.148 ps
     - 0.432 ps
   * - Model against transistors on a 1 ps period step (model_match)
     - at most 20 %
     - 6.14 %
     - 7.89 %
     - 19.05 %
   * - Recovery time after the step, transistors / model
     -
     - 26 / 25 cycles
     - 38 / 35 cycles
     - 21 / 17 cycles
   * - Release point: preset level and band
     -
     - fast, 310
     - fast, 170
     - slow (0.341 V), 338

model_match is the larger of the relative differences of the recovery time and of the recovery
slope, model against transistors.

Start-up and temperature ramps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table:: Model, model bench, CI run (noiseless)
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - Input cycles from reset to lock at 1.2 GHz (lock_time)
     - at most 4000
     - 1097
     - 729
     - 2873
   * - Input cycles from reset to lock at 1.5 GHz
     -
     - 913
     - 953
     - 2577
   * - Input cycles from reset to lock at 1.8 GHz
     -
     - 905
     - 737
     - 1097
   * - Lock drops in six 165 °C ramps in 100 µs, up and down at 1.2, 1.5 and 1.8 GHz (ramp_lock)
     - 0
     - 0
     - 0
     - 0
   * - Largest tap-16 excursion in the ramps (ramp_tap16)
     - at most 10 ps
     - 1.863 ps
     - 4.475 ps
     - 1.278 ps

Start-up is slowest at ff and 1.2 or 1.5 GHz, where the crossing lies at the slow preset level, so
the fast and middle passes run to their end first.

After reset and after every preset change the sequencer waits 16 divided cycles (128 input cycles,
71.1 ns at 1.8 GHz and 106.7 ns at 1.2 GHz) before it reads the flags. vctrl comes within 1 mV of a
preset level in 22.8, 33.4 and 14.3 ns at tt, ss and ff, and in 39.2 ns at worst over the crossings
(slow_cold, middle to slow level; transistors, ``make preset`` at 7d5e37e, doc/preset.md). Counting
every term of the sequencer (three preset waits, two passes without a crossing, a whole crossing
pass, the fine steps, the loop's settling at the smallest step and the lock count), a start-up
takes at most 2,997 input cycles (hand calculation from the model's parameter sets, doc/preset.md).

Range that locks
~~~~~~~~~~~~~~~~

The start-up locks on any period that the line reaches from its preset levels, so inputs outside
1.2 to 1.8 GHz can lock too. The ends below come from the line tables of the model's parameter sets
by the start-up's own rule (doc/lock_range.md, ``python3 benches/lockrange.py``). They are model
figures outside 1.2 to 1.8 GHz. An input beyond them ends in FAIL without a lock, which the logic
bench shows with one input 2 % past each end at every set (run on 1a9ded0). Above 1.8 GHz clk_div
runs faster than the 225 MHz at which the logic is timed, so every input above 1.8 GHz is
unspecified even where the line reaches it.

.. list-table:: Model, line tables of the parameter sets (tt on 7885f54, ss and ff on 3e01f36)
   :header-rows: 1

   * - Corner
     - Lowest input that locks, -40 / 125 °C
     - Highest input that locks, -40 / 125 °C
   * - tt
     - 0.561 / 0.650 GHz
     - 4.043 / 3.457 GHz
   * - ss
     - 0.301 / 0.399 GHz
     - 3.032 / 2.596 GHz
   * - ff
     - 1.007 / 1.043 GHz
     - 5.263 / 4.446 GHz

Above the fast end a pass can end on the harmonic at 2T, where only the guard keeps the loop from
locking. At a tap duty under 50 % the guard reads high in a narrow zone just past 2T (2.0023T to
2.0070T at the tt set's duty), and in the logic bench one input 2 % past the fast end locked on 2T
at tt with the detector moved 1.66 ps past the tap offset (case harmonic_tt, a listed miss). A third
guard sampler on tap 6 would close the zone and is not built.

Input steps while locked
~~~~~~~~~~~~~~~~~~~~~~~~

While locked, four divided cycles in a row with the guard low declare a loss, so a step of the input
that takes D out of the guard's window (about 2T/3 to 4T/3) restarts the start-up within six divided
cycles. A step that leaves D inside the window is caught only by the loss count K = 288, and
``locked`` can then stay high with a large error until the loop has pulled in or K has run out.
One missing input edge costs no lock, and neither do two edges 16 input cycles apart. Every step
below ended locked at the new frequency within 1 ps.

.. list-table:: Model, logic bench on 1a9ded0: divided cycles until locked fell, or "kept", and the worst tap-16 error while locked
   :header-rows: 1

   * - Step
     - D/T
     - tt
     - ss
     - ff
   * - 1.2 to 1.8 GHz
     - 1.500
     - fell after 6, 277.3 ps
     - fell after 6, 277.0 ps
     - fell after 6, 277.7 ps
   * - 1.8 to 1.2 GHz
     - 0.667
     - fell after 6, 277.9 ps
     - fell after 6, 278.3 ps
     - kept, 277.8 ps
   * - 1.2 to 1.68 GHz
     - 1.400
     - fell after 6, 237.6 ps
     - fell after 6, 237.3 ps
     - fell after 6, 237.9 ps
   * - 1.2 to 1.5 GHz
     - 1.250
     - fell after 291, 166.2 ps
     - fell after 290, 165.8 ps
     - kept, 166.5 ps
   * - 1.8 to 1.286 GHz
     - 0.714
     - fell after 290, 222.4 ps
     - fell after 291, 222.8 ps
     - kept, 222.2 ps
   * - 1.8 to 1.44 GHz
     - 0.800
     - fell after 290, 139.1 ps
     - fell after 291, 139.5 ps
     - kept, 138.9 ps
   * - 1.5 to 1.25 GHz
     - 0.833
     - kept, 133.5 ps
     - fell after 291, 134.0 ps
     - fell after 291, 133.4 ps
   * - 1.2 to 1.32 GHz
     - 1.100
     - fell after 291, 75.3 ps
     - kept, 74.8 ps
     - kept, 75.5 ps
   * - 1.8 to 1.636 GHz
     - 0.909
     - kept, 55.8 ps
     - kept, 56.1 ps
     - kept, 55.6 ps

Nineteen of these cases keep ``locked`` high with the error over 20 ps for longer than the logic
bench allows (48 divided cycles) and stand as listed misses (doc/failures/logic-loss-count-in-window-steps.md).

Input pauses
~~~~~~~~~~~~

The pump steers into vctrl only while run = (tap0 XOR tap8) OR (tap4 XOR tap12) is high. While the
clock runs, run stays high, and when the input stops the line brings the taps to tap0's level, so
run falls about 3D/4 after the last tap0 edge and only leakage reaches Cf. A pause of 16 APB cycles
or more sets off the watchdog, which presets vctrl and starts again.

.. list-table:: Transistors, whole core at tt and 1.5 GHz, pause bench (decks at commit 8da7c51, doc/pause.md), loop held in lock through the pause
   :header-rows: 1

   * - Pause
     - run falls after the last tap0 edge
     - vctrl drift over the pause
     - Cycles back into the dither band
   * - 20 ns, input stopped low
     - 560.8 ps
     - -4.92 µV
     - 2
   * - 100 ns, stopped low
     - 560.8 ps
     - -25.26 µV
     - 5
   * - 200 ns, stopped low
     - 560.9 ps
     - -50.64 µV
     - 2
   * - 100 ns, held high
     - 568.0 ps
     - -25.23 µV
     - 3
   * - 100 ns, both inputs parked at 0.35 V
     - 560.8 ps
     - -25.26 µV
     - limit cycle 0.036 ps below its band before the pause

In the model (logic bench at commit f4a3444, each parameter set at 1.5 GHz), a 20 ns pause moved vctrl by -0.273,
+0.157 and +0.017 mV at tt, ss and ff with lock kept, and pauses of 100 and 200 ns set off the
watchdog, after which the loop locked again.

Jitter and bandwidth
~~~~~~~~~~~~~~~~~~~~

ngspice has no periodic noise analysis, and its devices are silent in transient. The jitter is
therefore an estimate from simulated sensitivities and device noise, not a simulated jitter. The
model bench takes the impulse sensitivity of each node from small charge kicks in one transient and
the node's white and flicker current noise from ``.noise`` at its crossing bias. The bias noise on
vn and vp, which every stage shares, is taken from its simulated spectrum itself. The loop's
linearised transfer from the model's own parameters then shapes each share, at 1.5 GHz. The
bandwidth runs carry the detector's timing noise sigma_e from the same estimate, bias noise
included, and modulate the input period by 0.25 ps at four lock points a frequency: a quarter up and
the middle of the usable window, the slowest point at which the frequency can lock, and the point
where its start-up locked.

.. list-table:: Model, model bench, CI run
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - Added jitter at tap 16, rms, 1 to 600 MHz, estimate (jitter)
     - at most 1.5 ps at ss
     - 0.4206 ps
     - 0.586 ps
     - 0.2954 ps
   * - Timing noise at the detector, sigma_e, estimate
     -
     - 0.4891 ps
     - 0.7132 ps
     - 0.3455 ps
   * - Jitter-transfer bandwidth, worst of 1.2, 1.5 and 1.8 GHz (bandwidth)
     - at most 50 MHz
     - 45.21 MHz
     - 14.91 MHz
     - 98.63 MHz, missed

The line's flicker and white noise give 50 to 55 % of the jitter variance and the control path,
mostly the bias noise on vn and vp that every stage shares, 24 to 25 %. The model reads its line
table of eight vctrl points as a monotone cubic, so Kd follows the measured curve between the points
(doc/failures/model-line-table-knots.md). The bandwidth is missed at ff because the detector's noise
is smallest there and at 1.2 GHz the line must lock at band 511, where Kd and with it the pump step
are largest. The fix is a pump current shaped against Kd, which is not made in this version.

Input receiver and window comparators
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Into S0 and the line at band 256 and the middle preset level, the duty at ck0 stays between 49.30
and 49.82 % and at ck16 between 48.80 and 49.76 % for common modes of 0.30 to 0.40 V at 150 mV a
side, at 1.2 and 1.8 GHz, at tt, ss, ff and the four crossings, and no pulse is lost along the line
(transistors, ``make rx`` at f17147e, 42 cases, doc/receiver.md). The input to ck0 delay is 53 to
112 ps.

Each window comparator has a 192-fin preamplifier pair with cascodes and a small bleed from each
pair drain, so that its offset stays well inside the 9.5 mV between each outer preset level and its
window edge. Over 30 seeds of threshold mismatch at ss, 3 sigma of the trip points is 7.51 mV for
cmp_hi and 7.75 mV for cmp_lo, and every seed keeps at least 2.85 mV of room to its preset
(transistors, ``benches/cmp_mismatch.py --corner ss`` at commit 7f4204e, doc/window.md). The
thresholds sit on the ladder levels with the right sense at tt, ss and ff (window bench). On the
real vctrl node the comparators move vctrl by at most 0.15 mV within a cycle. Their gate leakage
puts 3 to 16 pA into vctrl near V_lo, a steady 0.28 to 0.73 % of a pump step a divided cycle at tt
and ss, and at the loop's lock points a tenth or less of the pump's own leakage (transistors,
``make kickback`` at tt, ss, ff and ff_heavy_rc, commit 7f4204e). The two comparators draw about
44 µW at tt and 1.8 GHz.

Supply ripple
~~~~~~~~~~~~~

The model bench measures how the receiver, the line and the tap buffers move with vdd on
transistors. The model then takes tap 16 against the input edge at 1.5 GHz with 10 mV of ripple
(20 mV peak to peak) at ten frequencies from 1 to 499 MHz. The run is noiseless, so the figure is
the deterministic ripple response.

.. list-table:: Model, sensitivities from transistors, model bench, CI run
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - Supply-induced jitter at tap 16, peak to peak (supply_jitter, stretch)
     - at most 8 ps
     - 23.87 ps, missed
     - 19.97 ps, missed
     - 24.81 ps, missed

The stretch row gates nothing. The line moves by about 1.3 % of its delay for 10 mV, and the loop
follows only up to a few MHz. A regulated or filtered supply for the line and bias would be the fix,
and it is not part of this version. A transistor run of the same ripple at 250 MHz, open loop at
tt, gave 19.86 ps against 20.95 ps in the model (``make ripple`` at commit 05ab7df).

Tap spacing under mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~

The mismatch bench runs the line, its bias and the tap buffers open loop at 1.5 GHz and ss, at the
band and vctrl where the start-up releases vctrl and the pump then brings it (band 169 at the fast
level, 0.5428 V). Every device gets a threshold offset of
agauss(0, 15 mV/sqrt(nfin)) over 30 seeds. The spacing error is (t_k - t_k-1) - t_16/16 at the
tap buffer outputs, rising edges, pooled over 16 spacings and 30 seeds, untrimmed.

.. list-table:: Transistors, mismatch bench at ss
   :header-rows: 1

   * - Figure
     - Limit
     - Value
     - Run
   * - Spacing error, rms (spacing)
     - at most 2 ps
     - 1.948 ps
     - CI run
   * - Largest single spacing error
     -
     - 5.754 ps
     - CI run
   * - Spacing error with nominal devices (band and load)
     -
     - 1.316 ps
     - CI run
   * - Line and bias alone, rms
     -
     - 0.51 ps
     - ``make mismatch`` at commit e8cd57f
   * - Tap buffers alone, rms
     -
     - 1.26 ps
     - ``make mismatch`` at commit e8cd57f

The loop locks ck16 to ck0, so the skew of tap buffer 16 against tap buffer 0 under mismatch stays
as a phase error.

Power
~~~~~

The power bench runs the whole transistor core in lock at 1.8 GHz with every tap loaded by 2 fF,
and averages each block's supply current over whole divided cycles. The held run starts where the
start-up releases vctrl at 1.8 GHz (band 250 at the fast level at tt). The clock sources and the
band line drivers belong to the bench and are left out. The tt column is from the CI run. The ss
and ff columns come from ``signoff sim signoff/dll.toml power --corner ss`` (and ``--corner ff``)
at commit 91e97bb, whose circuits and benches are those of the CI run. Each run is held at its own
release point (band 250, 124 and 444 at the fast level at tt, ss and ff). The tt run starts every
whole-core run from a short warm-up of its own deck, the ss and ff runs from zero volts.

.. list-table:: Transistors, power bench at 1.8 GHz
   :header-rows: 1

   * - Block
     - Limit
     - tt
     - ss
     - ff
   * - Whole analog core (power)
     - at most 1.2 mW at tt
     - 1.058 mW
     - 0.768 mW
     - 1.465 mW
   * - Line, S0 to S16 with their loads
     -
     - 744.2 µW
     - 525.7 µW
     - 1032.0 µW
   * - Receiver
     -
     - 85.6 µW
     - 63.6 µW
     - 127.7 µW
   * - Pump and bias
     -
     - 98.0 µW
     - 64.8 µW
     - 148.6 µW
   * - Tap buffers
     -
     - 60.8 µW
     - 55.0 µW
     - 68.4 µW
   * - Detector and flags
     -
     - 10.1 µW
     - 9.7 µW
     - 11.1 µW
   * - Window comparators
     -
     - 44.1 µW
     - 34.7 µW
     - 60.3 µW
   * - Divider
     -
     - 1.8 µW
     - 1.7 µW
     - 2.0 µW
   * - Pump gate
     -
     - 13.4 µW
     - 12.5 µW
     - 14.6 µW

At tt the line draws more at the release point, high in the window, than at the middle preset
(746 against 706 µW in the CI run on 4eeaef2), and the two window comparators draw 44 µW, for their
wide preamplifier pairs.

With the logic's 0.129 mW at 225 MHz (routed logic with its clock gates, flow bench, CI run), the IP
draws 1.187 mW at tt and 1.8 GHz, under the specification's total of 1.2 mW. The line takes most of
it.

Wire load and corner crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every bench was run again with the wire load doubled to 0.3 fF at the corners of its rows, and the
document "Doubled wire load" compares each row with the CI run of commit 132f173 and names the
commit of each doubled run. Of the rows with a figure, the bandwidth at tt fails first (61.3 MHz
against 43.4 MHz at the nominal load). Of the rows that are met, range_fast at ss and 125 °C keeps
the least margin (504.5 ps against 555.6 ps, 9.2 % left). At ff the model bench stopped inside its
jitter estimate at the doubled load, so no model row at ff has a figure there. Every transistor row
of the loop, the power and the spacing still holds.

Each block's shortest bench was also run once, outside CI, at the crossings of the corner ranges
(ss at -40 °C, ff at 0.665 V and 125 °C, and the passives against the transistors), with
``make crossings`` and a rerun of the flags and comparator decks at commit 3f6e1bd. Every block
works at every crossing. The figures over their budget are the window comparators' kicks on the
comparator bench's 50 fF stand-in for a ladder tap, 1.71, 0.59 and 0.69 mV at fast_hot,
ss_light_rc and ff_heavy_rc against 0.2 mV (``benches/crossings.py --block cmp`` at 7f4204e). The document "Crossings of the
corner ranges" holds the figures.

Logic
-----

After reset, dll_ctrl holds vctrl at the fast ladder level with band 0 for 16 divided cycles. A
coarse pass then raises c by one (16 band codes) every two divided cycles and reads the flags. A
late before any early means D < T/2, and the pass goes on. The first late after an early marks the
crossing of T. The sequencer steps back one coarse code, raises f one code at a time to the first
late, then releases the preset and enables the pump. In the model bench at tt and 1.2 GHz, for
example, the loop locked at band 398 after 1081 input cycles (CI run). A pass that
reaches c = 31 without a crossing moves on to the middle and then the slow level, and the slow level
ends in FAIL. Once released, lock is declared after lock_count divided cycles in a row that each
saw both flags and the guard. While locked, loss_count cycles in a row without them declare a loss,
count an event and start again from the fast level. With track_en set, track_count window samples
on the same side move the band by one. The guard keeps a start-up on a harmonic from ever locking,
so it ends in FAIL.

.. list-table:: Model with dll_ctrl in Icarus, logic bench, CI run
   :header-rows: 1

   * - Figure
     - Limit
     - Value
   * - Failed checks over 92 cases (20 of them listed misses), closed around the model at tt, ss and ff (logic_bench)
     - 0
     - 0
   * - Unknown outputs after reset (logic_reset)
     - 0
     - 0

The logic goes through the kit's stock OpenROAD flow on asap7 (flow/, doc/flow.md): 1962 cells
in 281.8 µm² with nine clock gates on its idle register groups, clk_div at 225 MHz and pclk at 450 MHz, timed one corner at a time on the routed
layout with a 5 % derate. The power comes from the logic bench's lock case at 1.8 GHz on the tt
set, with pclk at 222 MHz, at the typical corner. The figures below are from the routed logic in
the CI run (``make flow`` at commit 2f21ab4 printed the same). LVS is not run, because the flow's ``make lvs`` fails as installed.

.. list-table:: Routed logic, flow bench
   :header-rows: 1

   * - Figure
     - Limit
     - Value
   * - Worst setup slack at the slow corner (logic_setup)
     - at least 0
     - 0.493 ns
   * - Worst hold slack at the fast corner (logic_hold)
     - at least 0
     - 0.0193 ns
   * - Router's violations (logic_drc)
     - 0
     - 0
   * - Power at 225 MHz, typical corner (logic_power, stretch)
     -
     - 0.129 mW
   * - Skew of the 46 band lines at their pins, slow / fast corner
     -
     - 74.9 / 31.7 ps
   * - Skew of pre and cp_en at their pins, slow / fast corner
     -
     - 59.3 / 24.6 ps

The skew runs from the earliest edge of the early analysis to the latest of the late one, over both
directions, and is what an edge in flight sees between a carry's two lines.

Plots
-----

The plots were drawn by the project's plot script (``scripts/plots.py``, generated PNG files) from
the bench folders of a CI run's spec part on commit fc57133, whose benches and circuits are those of
the CI run on 4ea7a8b (only the pending list differs), except the routed logic, which ``make
flow-plot`` draws.

.. figure:: plots/tuning_tt.png

   Tuning curves at tt, -40 and 125 °C, at the usable fast and slow ends (transistors, line bench
   at tt, CI run).

.. figure:: plots/lock_transient_tt.png

   Lock transient at tt and 1.5 GHz, settle run and held run (transistors, loop bench at tt, CI
   run).

.. figure:: plots/startup_tt.png

   Start-up from reset at 1.2 GHz, tt (model, model bench at tt, CI run).

.. figure:: plots/phase_noise_ss.png

   Phase noise of tap 16 by source at 1.5 GHz, ss (estimate from simulated sensitivities and
   device noise, model bench at ss, 0.586 ps rms).

.. figure:: plots/flow_layout.png

   The routed logic, metals only, on a die of 28.3 µm square (``make flow-plot`` from the GDS of
   ``make flow`` at commit 2f21ab4, generated).

Open items
----------

- The bandwidth row is missed at ff. A pump that steers its current into Cf only during a pulse of
  fixed width after each falling tap0 edge met the row in the model at every corner (at most
  12.75 MHz, at ff). In the CI run on ce200f4 its transistor loop failed lock and model_match at
  ff, so it is not part of this version, and the Performance section does not use that run.
- The pump step spreads from 0.0069 ps (ss) to 0.161 ps (ff) over corners, lock points and
  frequencies (model bench, CI run), against the plan's 0.035 to 0.18 ps. Loss of lock, settling and
  the 50 MHz bandwidth cannot all hold until the pump current is shaped against Kd.
- The pump gate's pauses have been run on transistors at tt, ss and ff (doc/pause.md). The pump
  stops with the clock at every corner, and every pause returns at tt, but the pause bench fails two
  cases at ss and all five at ff because its 12-cycle windows are shorter than the limit cycles
  there. A decaying input swing and an input parked with noise and offset are not run.
- A step of the input that leaves D inside the guard's window (about 2T/3 to 4T/3) is caught only
  by the loss count K = 288, so ``locked`` can stay high for up to 291 divided cycles with an error of
  up to 278 ps (Input steps while locked). Nineteen logic bench cases stand as listed misses.
- At a tap duty under 50 % the guard reads high in a narrow zone just past 2T, where the model locks
  on the harmonic of an input above the range in one case. A third guard sampler is not built.
- At ss the loop released at the fast level holds vctrl 1.75 mV under vhi (loop bench at ss,
  transistors, CI run), 0.74 mV under the high comparator's nominal threshold. At ff and 1.8 GHz
  the lock point of the release band lies 0.4 mV over that threshold (power bench at ff,
  transistors, commit a8e3d0c, outside CI), so the logic steps the band down once after release there, which the
  transistor benches do not model.
- The model's detector now reads the core's own offset (+0.86, +1.23 and +0.30 ps at tt, ss and
  ff), but the model's start-up at ss and 1.5 GHz still ends one code below the transistors' (band
  169 against 170), because its line deck places that band later than the core does.
- The window comparators' kick on the comparator bench's 50 fF stand-in for a ladder tap is 0.25
  to 0.51 mV at tt and up to 1.71 mV at the crossings, against its budget of 0.2 mV. On the real
  ladder the taps kick by 0.3 to 4.0 mV and settle before the next decision.
- An edge in flight moves by up to 7.33 ps at a carry at ss against its budget of 3 ps (10.76 ps
  with the routed skew between the band lines), which puts the ramp row at ss at risk.
