Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan,
and who worked failing cases through it. Each finding below has its severity, the fix taken in the
plan or the design, and the test or run that covers it. "Pending" means that the test does not exist
yet; such a test is also listed in ``signoff/pending``.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Start-up held vctrl at the fast end and moved only the band, so 1.2 GHz at tt and every
       frequency at ff never saw a late and start-up failed.
     - breaks start-up and lock time
     - Three preset levels with a coarse pass at each, levels spaced so that each pass starts below T,
       then a fine search to the crossing. The band is 9 bits.
     - Line bench prints D(0) and D(496) at each preset level (``line.d0_pf_ps`` and the rest).
       Logic bench ``lock_ff_1.2GHz`` and every measured set (tt, ss, ff) at 1.2, 1.5 and 1.8 GHz.
       Model bench cold start from reset at 1.2 GHz (``model.lock_cycles``) and at 1.5 and 1.8 GHz,
       at every corner, on parameters measured in the same run.
   * - 2
     - The coarse sweep never reached the last code, so FAIL never fired and the band wrapped.
     - breaks function
     - FAIL after the last coarse step at the slow level, c saturates, an assertion forbids a wrap.
     - Logic bench ``unreachable`` cases, 25 % beyond the line's table at both ends of each set:
       FAIL, never locked. The sequencer's assertions forbid a coarse or band wrap.
   * - 3
     - ck0 carried about twice a line node's load, putting tap0 2 to 11 ps late against tap16 at ss.
     - breaks phase error
     - ck0 is driven by a starved stage copy (S0) and ck16 carries a dummy stage input. The divider and
       guard samplers hang on tap0 inside its 2 fF.
     - Line bench: 20-80 % edge times of ck0, ck8 and ck16 and the TB0 against TB16 delay (tt at
       -40 C: 9.6, 9.1 and 9.3 ps rising, 0.01 ps; tt at 125 C: 12.7, 11.9 and 12.1 ps, 0.06 ps).
       Phase error at ss in the loop bench: -0.11 ps. The held run first failed on this case
       (doc/failures/loop-held-one-sided.md).
   * - 4
     - The sampled loop with the pump's latency has a bandwidth of 55 to 87 MHz where the formula gave
       48 MHz.
     - breaks bandwidth
     - delta between 0.035 and 0.18 ps, Icp mirrored from the starve current, K = 32.
     - Model bench ``model.bandwidth_mhz`` at 1.2, 1.5 and 1.8 GHz at every corner, each at two
       lock points in the lower half of the window and at its middle, with the detector's timing noise from the
       jitter estimate (``model.sigma_e_ps``) and the input period modulated by 0.25 ps. Met at tt and
       ss, missed at ff, where sigma_e is 0.33 ps and the pump step reaches about 0.19 ps low in the
       window (doc/failures/model-bandwidth-noiseless.md). Pending; the fix is in the review of the
       pump step below.
   * - 5
     - Flags cleared before the logic sampled them, so each sample held one decision and lock was never
       declared.
     - breaks function
     - Flags, guard and comparator outputs are registered on clk_div's rising edge and cleared just
       after; the logic samples on the falling edge.
     - Flags bench (benches/flags_tb.sp: divider, detector and flags into a flop clocked through a
       clock-tree delay, alternating decisions): both flags in 8 of 8 divided cycles at tt, ss, ss at
       1.8 GHz, ss at -40 C and ff. Run outside CI, as it takes 8 to 10 CPU minutes. The flow's
       constraints (flow/constraint.sdc) give the core's outputs 1 ns of the half period, and the
       flow bench times them at the slow and fast corners in CI (doc/flow.md).
   * - 6
     - Pulses between the APB clock and clk_div were dropped at some clock ratios, and ``locked``
       stayed high through a clock outage.
     - breaks function
     - Toggle synchronisers for pulses, handshakes for values, a watchdog that clears ``locked``.
     - Logic bench ``crossings`` at 1.2 and 1.8 GHz with the APB clock at half and twice clk_div:
       200 restarts and 200 forced losses, each counted once. ``clock_stop``: ``locked`` falls
       20 APB cycles after clk_div stops. The planted fault that passes the restart pulse through
       two flops fails the crossing cases.
   * - 7
     - A 10 ps input phase step passes straight through a DLL, so comparing the model with the
       transistors on it tests neither delta nor the latency.
     - voids the model comparison
     - Compare on a 2 ps step of the input period, taken in lock.
     - Loop bench period step (``loop.step_error_pct``) at every corner: a 1 ps step of the
       period on the whole transistor core in lock against the same step in the model, whose
       parameters come from the bench's own block runs (doc/failures/loop-step-before-lock.md):
       4.7, 5.7 and 16.7 % at tt, ss and ff in the CI run, against 20 %.
       The circuit fault that moves a model row is the window comparator swap on the lock time
       row, for the reason given here.
   * - 8
     - Binary load groups switch many units at a carry, and bits arriving tens of ps apart move an
       edge in flight by 13 to 24 ps.
     - risks the ramp row
     - Superseded by the thermometer loads of the second review (case 1), retimed on one clock node.
     - Line bench ``line.carry_shift_ps`` at 255 to 256 and back and 127 to 128, edges in flight, with
       and without a 10 ps coarse/fine skew (``make carry``). On the present stage at commit 034db29:
       2.10 and 1.95 ps at ff (-40 and 125 C), but 6.99 and 7.33 ps at ss, where a unit is worth up
       to 7.9 ps (doc/failures/line-carry-shift-ss.md). Missed at ss and listed in
       ``signoff/pending``.
   * - 9
     - The spacing budget left out the tap buffers, giving 2.3 ps rms against 2 ps.
     - risks spacing
     - Tap buffers with at least 3 fins in and 6 out, stage sigma at most 1.2 ps.
     - Mismatch bench (``mismatch.spacing_rms_ps``, 30 seeds at ss): 1.83 ps in the full run.
       ``make mismatch`` adds the line alone (0.51 ps) and the tap buffers alone (1.26 ps, against
       0.64 ps budgeted), so the buffers remain the largest contributor
       (doc/failures/mismatch-budget-contributors.md). The planted fault with one-fin buffer inputs
       (tests/faults/circuit_tapbuf_one_fin.patch) raises the spacing to 3.54 ps and fails the row.
   * - 10
     - The whole transistor loop needs 30 to 75 minutes a corner.
     - cost
     - Split: a settling run with a behavioural line fitted at the corner, then the whole transistor
       deck from the settled point.
     - Loop bench prints the CPU seconds of each run and per transistor cycle: 10.9 to 11.0 s a cycle
       for the whole core in the CI run on c561f38, where every bench shares the cores, against 10 s
       budgeted. One transistor run a corner (65 to 77 cycles) gives the held figures and the period
       step, as the plan has it. That CI run took 2,341 s (39 minutes) on eight cores, within the
       45 minutes allowed; the run on 132f173 had taken 3,622 s (doc/failures/ci-run-time.md).

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Binary load groups: at ss and 1.5 GHz a step from band 255 to 256 connects the 16-unit group,
       whose caps floated while off, while a rising edge is in the line. The edge moves by about
       16 units, 26 ps, against a 3 ps budget.
     - breaks the carry budget, risks the ramp row
     - Thermometer loads: 31 coarse and one fine unit in every stage, so a band step switches at
       most one unit on and one off in any stage.
     - Line bench ``line.carry_shift_ps``: 2.08 ps at tt with skew, on the earlier stage. The split of
       the units over both inverters makes carries from an even coarse code about twice an ordinary
       step (doc/failures/dstage-split-carry-step.md). The model bench measures that carry step in
       whole-line runs at each temperature end, puts it into the model's line table at every even
       coarse carry, and runs the 165 C ramps through it (``model.ramp_tap16_ps``). The edge in
       flight at a carry on the present stage (``make carry``, commit 034db29) moves by 2.1 ps at ff
       but 7.3 ps at ss, over the 3 ps budget (doc/failures/line-carry-shift-ss.md, pending).
   * - 2
     - The held transistor run starts where the behavioural line settled. A fit error of 0.45 % starts
       tap 16 1 ps off, and with delta = 0.05 ps the 32 cycles never reach the lock point, so a 4 ps
       detector offset passes the 3 ps row.
     - voids the phase error and dither rows
     - The held run must show both decisions. Until it does, its start is moved by the mean error
       over Kd and the run repeated. Phase error and dither are taken over complete limit cycles only,
       and the bench reports no figure where both decisions do not occur. The held runs now start
       where the fit runs' whole core puts tap 16 on the input edge, since the behavioural settle
       line misses the tap buffers' offset (1.4 ps at ss), less the move of vctrl that a kick run
       shows before the pump's enable, with the pump and bias held at their operating point for
       the first 50 ps.
     - Loop bench ``held`` runs and ``loop.held_limit_cycles`` at every corner. Before the start was
       corrected, the first held run at ss saw only early decisions (mean -1.05 ps, where the fit run
       predicted about -1.3 ps) and the second, moved by 1 ps over Kd, locked. The period step only
       counts when the step run shows both decisions before its step and after its recovery.

Review of the thermometer loads
-------------------------------

The thermometer loads changed the plan, so the change went to a fresh reviewer with only the
specification and the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - 512 one-fin switches and 46 retiming flops add about 13 s of CPU per transistor cycle.
     - cost
     - Measure the cost on the whole core and set the held cycle count from it; TSPC retiming flops on
       one clock net.
     - Loop bench ``loop.held_cpu_s_per_cycle`` (14.9 to 16.3 s without the flops). Retiming flops:
       pending.
   * - 2
     - Every bottom-plate net carries 0.15 fF, so 32 off units add a fixed load at band 0 and shrink
       the tuning ratio.
     - risks the range rows
     - Unit, inverters and starve devices sized with the plate wire included; range checked at
       doubled wire too.
     - Line bench ``tmin_ps`` and ``tmax_ps``. Doubled wire study (doc/wires.rst): range_fast keeps
       the least margin, 504.5 ps against 555.6 ps at ss and 125 C.
   * - 3
     - A skew between coarse and fine lines at a carry moves an edge by 2u, 3.2 ps at ss.
     - breaks the carry budget
     - One clock node for the retiming flops and a skew budget of 10 ps.
     - Line bench carry steps with the coarse line 10 ps ahead of and behind the fine lines.

Review of the pump step
-----------------------

The bandwidth row missed at ff once the detector had its own timing noise, and we proposed raising
Cf from 0.8 to 2.0 pF, with the preset switch scaled to match, to cut every pump step by 2.5. That
changes the plan's loop, so it went to a fresh reviewer with only the specification, the plan and
the proposal. The review showed that no value of Cf meets both ends, and the change was not made.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The step spreads about 110 times over corners, lock points and frequencies. Loss of lock after
       K = 32 one-sided divided cycles needs delta of at least 0.023 ps against a 6 ps carry, while
       the 50 MHz row needs delta below about 0.1 ps at ff. A larger Cf takes the smallest steps to
       0.001 ps.
     - breaks the ramp row where delta is smallest
     - Shape Icp against Kd (a floor and a clamp, or Cf switched with the band) so the spread stays
       within about 4 times, and set K from the measured smallest step. Not made.
     - Pending with the bandwidth row. The model's ramps at the present Cf show no lock drop at any
       corner (``model.ramp_lock_drops``).
   * - 2
     - At the smallest step the loop slews 1.2 ps a microsecond, so a 3 ps band step takes 2.5 us.
     - risks the ramp row
     - As 1.
     - Model ramps at 1.2, 1.5 and 1.8 GHz at every corner.
   * - 3
     - Settling takes error over delta cycles, so the 100-cycle settle budget needs delta of at least
       0.03 ps.
     - risks lock time
     - As 1.
     - Model ``lock_cycles`` at every corner (2,553 at ff, the largest).
   * - 4
     - The transistor loop bench's 1 ps period step recovers in 1 ps over delta cycles, which at
       delta = 0.02 ps no longer fits the bench's run.
     - cost, risks model_match
     - Keep the step at most about 46 delta at the bench's lock point.
     - Loop bench step runs at every corner (unchanged Cf).
   * - 5
     - The worst bandwidth lock point of the proposal was not simulated, and sigma_e at ff was not
       known. At ff it came out at 0.33 ps.
     - risks bandwidth
     - Simulate every corner's worst lock point with sigma_e computed.
     - Model bench bandwidth at two lock points a frequency with sigma_e from the estimate (the
       window's slow end was run once as well, at commit 2f23edd, and was never the worst).
   * - 6
     - A 10-fin preset switch leaks 2.5 times more into an unchanged Icp near vlo.
     - cost
     - A T-switch with its middle held at vctrl by the dummy buffer.
     - Not made, since Cf was not changed.
   * - 7
     - Outside the change: the comparator's kickback budget, 0.2 mV on 0.8 pF, is 0.16 fC a divided
       cycle. If it were all of one sign it would act as 24 nA on vctrl, more than the 13 nA of Icp
       near vlo at ff and -40 C.
     - risks phase error near vlo
     - Budget the kickback as net charge against Icp·T.
     - cmp_tb.sp measures the kickback on the ladder input (0.023 mV at tt). The net charge into
       vctrl is not measured yet and is listed in ``signoff/pending``.

Third review
------------

After the logic, the model and the margins were built, outside runs of the model and the logic and a
read of the netlists, benches and run folders found eight more cases.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 13
     - Icp mirrored from the starve current and flowing for the whole cycle gives
       delta = T^2 * S(v) * Icp(v) / Cf, which spread from 0.003 to 0.27 ps over corners, lock points
       and frequencies; at ff and 1.2 GHz the line locks near vctrl = 0.37 V and the bandwidth was
       171 MHz.
     - breaks bandwidth
     - The pulsed pump below (review of the pulsed pump): the pump steers into vctrl only for a
       fixed pulse after each falling tap0 edge, so delta = T * tau * S * Icp / Cf. Built and run,
       but not landed, because its transistor loop failed lock and model_match at ff
       (doc/failures/pump-pulsed-not-landed.md).
     - Pending with the bandwidth row. In the runs of the pulsed pump the model's bandwidth was
       8.47, 6.88 and 12.75 MHz at tt, ss and ff. On the whole-cycle pump the model bench prints the
       step's spread (``model.step_min_ps``, ``model.step_max_ps``) and runs the bandwidth at each
       frequency's slowest lock point and where its start-up locked. In the CI runs on 9778da8 and 4eeaef2 the
       step spans 0.0134 to 0.219, 0.0062 to 0.124 and 0.0297 to 0.255 ps at tt, ss and ff, and the
       bandwidth is 31.0, 12.2 and 148.4 MHz.
   * - 14
     - After a 1.2 to 1.8 GHz step while locked, ``locked`` stays high for 33 divided cycles with
       D near 1.5T, and band tracking moves the band meanwhile.
     - breaks function
     - Lock falls after four divided cycles in a row with the guard low, beside the loss count;
       tracking counts a sample outside the window only in a cycle whose guard held; the loss count
       K (10 bits, reset 288) is set from the largest 2u/(8 delta) over every lock point (224.7
       at ss, band 15, 1.5 GHz, -40 C); the model's window check judges the mean period of each
       divided cycle. Steps that keep D inside the guard's window are still caught only by K
       (review of lock detection below, finding 2).
     - Logic bench at 1a9ded0: steps 1.2 to 1.8 GHz and back, 1.5 to 1.25 GHz and six steps of
       10 to 40 % at every set, one missing edge at each of eight positions, two edges 16 cycles
       apart, one input past each end of the range that locks (doc/lock_range.md).
       ``benches/lockrange.py`` and its test hold the RTL's reset K to the bound.
   * - 15
     - The pump was steered statically, so a clock pause shorter than the watchdog's 16 APB cycles
       kept Icp flowing into Cf with ``locked`` high, about 50 mV in 160 ns at the top of the
       window.
     - breaks function after a pause
     - The pump gate below (review of the pump gate): the pump steers into vctrl only while
       run = (tap0 XOR tap8) OR (tap4 XOR tap12) is high, which falls 3D/4 after the last tap0
       edge. The model's pump integrates run and the leakage over time, pauses included. (The pulsed
       pump, not landed, also stopped within a cycle.)
     - Logic bench cases ``pause_tt_20ns`` to ``pause_ff_200ns`` (20, 100 and 200 ns on each set), which
       fail where vctrl moves by more than Icp over T + 3D/4 and the leakage over the gap allow:
       at 20 ns vctrl moved -0.273, +0.157 and +0.017 mV at tt, ss and ff with lock kept, and the
       longer pauses set off the watchdog, which preset vctrl and relocked (logic bench at commit
       f4a3444, model). Transistor pause runs at tt (pause bench, ``make pause``, doc/pause.md):
       run falls 561 to 568 ps after the last tap0 edge, and vctrl drifts by -4.9, -25.3 and
       -50.6 µV over 20, 100 and 200 ns stopped low, -25.2 µV over 100 ns held high and -25.3 µV
       over 100 ns parked, where the ungated pump would have moved it about 0.12 mV/ns. The other
       corners are not run (pending, pump-gate-corners).
   * - 16
     - The sequencer releases at the preset level of the crossing, so start-ups end a few mV from
       a window edge, while the transistor loop, power and mismatch runs settle at the middle
       preset.
     - voids the transistor rows' operating point
     - The loop, power and mismatch benches follow the sequencer's passes with their own open-loop
       runs at the corner and start where it releases vctrl: the preset level of the first pass
       whose band 511 reads late, and the first code that the core's detector reads late there
       (README, Where the start-up releases vctrl). The loop's settle run releases there with the
       pump on.
     - Loop bench at ss (branch run on 7926eba, transistors): released at the fast level (0.5358 V),
       band 170, and held with vctrl at 0.5435 V, 1.75 mV under vhi, phase error -0.10 ps, dither
       0.17 ps, model_match 3.1 %. Power bench at tt (b269381): band 250 of the fast level,
       0.995 mW. Mismatch bench at ss (881a8b5): band 169 of the fast level, spacing 1.95 ps rms
       against 2 ps. Loop bench at tt (b269381): band 310 of the fast level, held at 0.5654 V, phase
       error +0.40 ps, model_match 7.4 %. At ff and 1.8 GHz the lock point of the release band lies
       0.4 mV over cmp_hi's threshold (power bench, doc/failures/release-ff-over-cmp-hi.md). The
       loop at ff first failed its held runs: under uic the OSDI charges start from zero, so the
       pump's replica loop and the bias left their start values and the up current vanished for
       tens of ns (doc/failures/loop-release-ff-ambiguous-pairing.md). With the start nodes held for
       50 ps and a kick run, the CI run on c3b6888 met every loop row at every corner. With the
       cascoded comparators the CI run on 4d81045 did too: released at fast 311 / fast 170 / slow
       344 (tt / ss / ff), phase error +0.40 / -0.10 / +0.44 ps, dither 0.14 / 0.18 / 0.37 ps,
       model_match 7.7 / 2.9 / 14.9 %; power at tt 1.060 mW; spacing at ss 1.95 ps. The release
       bands moved with the comparators' start-up kick, which was the simulator's cold start under
       uic; every whole-core run now starts from a short warm-up of its own deck, and the loop bench
       released at fast 310 / fast 170 / slow 338 with every loop row met (loop bench at tt, ss and
       ff on abebff3 and aa4cecf, doc/failures/loop-start-move-cascoded-cmp.md). Power at ss 0.735 mW and at ff 1.412 mW at their release points (power bench at
       76bc2b0, whose band runs read a run that ends before tap 16 from the floor of its delay).
   * - 17
     - The receiver was run only at a 0.30 V common mode into a 2-fin load, nine times lighter than
       S0.
     - risks duty and the slow end
     - None needed. Into S0 and the line at its real bias the duty stays between 49.30 and
       49.82 % at ck0 and between 48.80 and 49.76 % at ck16, and no pulse is lost.
     - Receiver bench (``make rx``) at f17147e and 0587ed9: 48 cases over tt, ss, ff, the four
       crossings, 0.30 to 0.40 V common mode, 1.2 and 1.8 GHz, both ends of S0's load
       (doc/receiver.md).
   * - 18
     - The window comparators' 4-fin pairs give about 10.6 mV offset sigma, against 10 mV between
       each preset level and its window edge.
     - risks start-up and tracking
     - An rvt 192-fin preamplifier pair with 96-fin cascodes and a 1 Mohm bleed from each pair
       drain (fourth attempt): 3 sigma of the trip points is 7.51 mV (cmp_hi) and 7.75 mV (cmp_lo)
       at ss, against 41.6 and 33.9 mV for the 4-fin pairs. Its kick on cmp_tb.sp's 50 fF stand-in,
       its net charge into vctrl near V_lo (gate tunnelling from the pair drains) stay open. Two
       cells that met both on their block benches were not landed, one because the power bench's
       loop did not lock with it and one because the window bench stopped at tt
       (doc/failures/cmp-kick-and-gate-leakage.md).
     - ``make cmp-mismatch`` at ss at 7f4204e (doc/window.md); kickback bench and loop bench at tt,
       ss and ff with the cell; CI run; pending crossing-cmp-kickback and kickback-vctrl-net.
   * - 19
     - The preset wait is 4 divided cycles (18 to 27 ns), but vctrl settles to a preset in 111 to
       189 ns, and the model's preset is instant.
     - risks start-up
     - Ladder at 17.5k and 16-fin preset switches (lvt on vctrl's own), so the slowest settling is
       39.2 ns (slow_cold); a wait of 16 divided cycles; the model's preset settles with the time
       constants measured at the corner.
     - ``make preset`` at tt, ss, ff and the four crossings (doc/preset.md); the logic bench's
       preset cases at every set; lock_time in the CI run.
   * - 20
     - The jitter estimate fitted the shared bias noise on vn and vp with white plus K/f, which
       missed the simulated spectrum 25 to 40 times from 10 to 300 MHz, and sigma_e left that
       noise out.
     - understates jitter and sigma_e
     - The control path from the simulated spectra, interpolated in log-log, the bias noise in
       sigma_e through the loop's error transfer, and kicks that reach out until every class has
       fallen under 10 % of its peak (the receiver in steps of 0.9 tau, since its sensitivity
       is broad).
     - Model bench ``model.jitter_rms_ps``, with the control path's share printed, and tests with a
       known spectrum that the old fit misses by more than twice. In the CI runs on 9778da8 and 4eeaef2: 0.463,
       0.621 and 0.324 ps at tt, ss and ff, the control path 37, 32 and 36 % of the variance, and
       sigma_e 0.530, 0.745 and 0.371 ps, against 0.518 and 0.651 ps at ss with the fit.

Review of the pulsed pump
-------------------------

With Icp mirrored from the starve current and flowing for the whole cycle, the step is

.. code-block:: text

   delta = Kd * Icp * T / Cf = T^2 * S(v) * Icp(v) / Cf,     S = -d ln D / d vctrl, Kd = T * S in lock

S times Icp is roughly flat over the window at one corner, because S falls as the line is starved
less while Icp rises, but it spreads about 2.7 times from ss to ff, and T squared spreads 2.25 times
over 1.2 to 1.8 GHz. We proposed to let the pump steer into vctrl only during a pulse of fixed width
tau after every falling tap0 edge, made by a new cell (pgen: three 1-fin inverters into 2 fF each,
then a NAND), and to double Icp (a reference mirror stack of five instead of nine). Then

.. code-block:: text

   delta = Kd * Icp * tau / Cf = T * tau * S(v) * Icp(v) / Cf
   G     = delta * sqrt(2/pi) / sigma_e
   f_bw  ~ 1.15 * G * f_in / (2 pi) = 1.15 * sqrt(2/pi) * tau * S * Icp / (2 pi * Cf * sigma_e)

so the bandwidth no longer depends on the input frequency. tau is set by capacitors times cscale,
like Cf, so the passive spread cancels, and it follows the gate speed, which is slowest at ss, where
S times Icp is smallest. The pulse starts about T/2 after the input edge, well after the detector has
decided (74 to 166 ps), and ends before the next decision. With no input clock there is no tap0 edge
and no pulse, so the pump stops within a cycle and only leakage reaches Cf (third review, finding
15). The proposal estimated the step from the old model tables and pgen alone (127 ps at tt, 197 and
215 ps at ss, 72 and 81 ps at ff) as 0.002 to 0.064 ps, with its smallest figures at the window's slow
end, where a line table of five vctrl points linear in v misses how steep the line is.

The proposal went to a fresh reviewer with only the specification, the plan and the proposal.
The change was then built and run through CI, where the transistor loop at ff failed lock (the
settle run released at the top band did not settle in 400 cycles) and model_match (35.8 %), so it
was taken out again before landing. Its commits stay in the history of main, and
doc/failures/pump-pulsed-not-landed.md gives its figures and what it needs. The runs named below
are those of the change.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - With K = 32 the loop has 256 input cycles of one-sided decisions to pull back a tracking step.
       At 0.006 ps a cycle that is 1.5 ps, against band steps of 1.6 to 3 ps and carries of 7 ps at
       ss, so a tracking step near the window's slow end declares a loss. K is an 8-bit field.
     - breaks ramp_lock
     - The sequencer of the change held the loss count off after a tracking step until 4 divided
       cycles in a row showed both flags and the guard, for at most 255 divided cycles (2,040
       input cycles), ended by a second step. K stayed 32 for every other loss.
     - Model ramps at 1.2, 1.5 and 1.8 GHz at every corner (``model.ramp_lock_drops``, 0 at tt, ss
       and ff on commit 0c80525); the model bench prints the smallest step (``model.step_min_ps``:
       0.0067, 0.0045 and 0.0076 ps at tt, ss and ff) and where it lies. Logic bench cases
       ``slew_tt`` (K = 4, a pull-back of 8 divided cycles, no loss) and ``slew_loss_tt`` at 1.2 and
       2.0 GHz (doc/failures/pump-pulsed-not-landed.md).
   * - 2
     - f_bw grows with delta times f_in, so the worst case is ff at 1.8 GHz, not 1.2 GHz. Calibrated
       against the old model run (171 MHz where the formula gave 143 MHz), the proposal's largest step
       gives about 41 MHz, and a 1.22 times error in S at that lock point would fail the row.
     - risks bandwidth
     - The change read the model's line table as ln D linear in vctrl, so its slope followed the
       starved line's exponential bottom, and its bandwidth runs included each frequency's lowest
       lock point and the point where the start-up ends. The bandwidth points are on main with the
       whole-cycle pump; the ln D table left with the change.
     - Model bench ``model.bandwidth_mhz``, worst over 1.2, 1.5 and 1.8 GHz and every lock point,
       at every corner: 8.47, 6.88 and 12.75 MHz at tt, ss and ff on commit 0c80525, the worst at
       ff being 1.2 GHz at band 511 a quarter up the window. ``model.step_max_ps`` 0.046, 0.051 and
       0.042 ps.
   * - 3
     - A smaller step makes the loop bench's period step recover more slowly (1 ps over 0.014 to
       0.021 ps a cycle, 50 to 70 cycles), past the 80 transistor cycles budgeted, and leaves 32
       held cycles little room to pull in an error left by the behavioural settle run.
     - cost, risks phase_error
     - The held run still restarted 1 ps over Kd closer when its decisions were one-sided, and the
       change sized the run length from the step that the bench expected.
     - Loop bench at every corner, with its CPU printed. The period step is 0.5 ps, and the held
       part 48 cycles. On commit cd5b936 (40 held cycles) tt and ss locked in the first held run,
       and ff needed the second (doc/failures/pump-pulsed-not-landed.md).
   * - 4
     - A fine search that ends across a carry leaves up to 2u (7 ps at ss), which at 0.003 ps a cycle
       takes 2,333 cycles to settle, so lock can take 4,400 cycles at 1.2 GHz.
     - risks lock_time
     - As 1 and 2: the step is measured, not taken from the old table.
     - Model ``lock_cycles`` at 1.2 GHz at every corner, and start-ups at 1.5 and 1.8 GHz: 1,025,
       721 and 2,441 cycles at tt, ss and ff on commit 0c80525.
   * - 5
     - pgen's input adds about 0.1 fF to tap0 that tap16 does not carry, about 0.3 ps of phase error
       against a 0.3 ps margin in the plan's phase-error budget.
     - risks phase_error
     - The change took tap0's dummy capacitor from 1.3 to 1.2 fF, so its 2 fF stayed the same.
     - Loop bench ``loop.phase_error_ps`` at ss (and tt, ff for the datasheet): 0.051 ps at ss and
       0.386 ps at tt on commit cd5b936.

The reviewer also noted that a 215 ps pulse at ss leaves only about 40 ps of the low phase at
1.8 GHz (the pulse is then cut at the next rising tap0, which only lowers the step), that leakage now
counts against the charge of one pulse rather than a whole cycle, and that the switches now toggle
twice a cycle, so their up/down skew and charge injection count against the pump budget too. The
pump bench gives the pulse width and the model bench measures the charge per cycle on transistors
(``pump_pulse``), so both enter the model as measured.

Review of the pump gate
-----------------------

The pump steered Icp into Cf for the whole cycle by the detector's static ``late``, so a clock
pause shorter than the watchdog's 16 APB cycles kept charging Cf (third review, finding 15). We
proposed a gate that the line itself times. A new cell (pgate) makes

.. code-block:: text

   run = (tap0 XOR tap8) OR (tap4 XOR tap12)

and the pump's up and down steering take run as a third input, so Icp reaches Cf only while run is
high and goes to the dummy branch otherwise. tap_k is tap0 delayed by k*D/16. With the clock
running and D near T, each XOR is high but for a short gap at its taps' edges, and the two XORs'
gaps sit a quarter period apart, so run stays high for any gap under T/4. Over a cycle the share of
time that run is high is

.. code-block:: text

   g(D) = 1                      for 2T/3 <= D <= 4T/3
   g(D) = 0.75                   at D = 0.5T and 1.5T, the detector's window edges

so the step delta = Kd * Icp * T * g / Cf, the bandwidth and the limit cycle of the whole-cycle pump
stay as they were in lock. When the clock stops with tap0 at either level, the line brings tap4,
tap8 and tap12 to tap0's level, run falls 3D/4 after the last tap0 edge, and only leakage reaches Cf.
Every tap, tap0 to tap16, drives one identical one-fin inverter of pgate, so the taps keep equal
loads. The model's pump integrates run and the leakage over time, pauses included.

The first form of the proposal gated with tap0 XOR tap8 alone and loaded only tap8 beyond its 2 fF.
It went to a fresh reviewer with only the specification, the plan and the proposal, whose five
findings changed it to the form above.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - An input parked at zero differential (ckin_p = ckin_n at the common mode) or a swing that
       decays to nothing leaves the self-biased receiver at its trip point. tap0 may sit mid-rail or
       chatter, or pulses may reach tap0 that the starved stages swallow, so run stays partly on while
       clk_div keeps the watchdog quiet.
     - risks a pause
     - A failsafe offset or hysteresis in the receiver belongs with the receiver's input range and
       load (third review, finding 17), which is not built yet.
     - Pause bench at tt (doc/pause.md): with both inputs parked at 0.35 V for 100 ns the noiseless
       receiver held tap0 within 1 µV of ground, run fell 561 ps after the last tap0 edge and vctrl
       drifted by -25.3 µV. The limit cycle after the return sat 0.036 ps below its band before the
       pause, under one pump step, which the bench counts as no return, so ``make pause`` fails on
       this case. A receiver with noise and offset, a decaying swing, the other corners and a
       failsafe are not run (pending, pump-gate-corners).
   * - 2
     - tap8 is not D/2 in the line: the fine units sit on stages 0 to f-1, so tap8 - D/2 =
       (min(f, 8) - f/2) u, up to 4u, and duty errors of the input and the taps add to it. With one
       XOR, run has two gaps a cycle and g falls to 0.93 to 0.96 in lock, and to 1 - 2|e| for an
       input duty error e (0.6 at 30 % duty), below what K * 8 * delta_min > 2u needs.
     - breaks ramp_lock at a skewed duty
     - The second XOR on tap4 and tap12, ORed with the first, so run stays high in lock for any duty
       from 25 to 75 %, the guard's own range.
     - Pause bench at tt: run never fell below 0.699 V (vdd 0.7 V) while the clock ran. Model:
       the gate's share of the cycle is 0.75 at D = 0.5T and 0.9 at D = 0.6T (tests of the model's
       pump). Model ramps with a skewed input duty (30 and 70 %) are not run.
   * - 3
     - With one XOR the steering switches toggle at every tap0 edge in lock, often as runt pulses,
       and their charge injection and the dummy branch's offset leave a charge on Cf each cycle that
       the pump bench never measured.
     - risks phase_error and the pump budget
     - As 2, run stays high in lock, so the steering does not toggle while the clock runs.
     - ``make pump`` at tt, ss and ff at -40 and 125 °C on commit ce95a67 (doc/cp_currents.md):
       with run low the current into vctrl lies within 0.4 pA of the leakage at every level, and one
       run pulse injects -7.8 to +6.1 aC, which happens once a pause, against 15 to 94 aC steered in
       the same 0.5 ns pulse. The rerun with the faster preset (``make pump`` at c9e058b) gives
       0.45 pA and -7.9 to +6.1 aC.
   * - 4
     - The gate's input loaded tap8 (and with the second XOR tap4 and tap12) beyond the other taps,
       and replaced part of tap0's linear dummy with a gate.
     - risks spacing and phase_error
     - One identical one-fin inverter on every tap, tap0 to tap16, with its output loaded alike, so
       every tap keeps the same load and tap0's dummy capacitor stays as it was.
     - Loop bench at ss on the gated core (``signoff sim`` at commit 8da7c51): phase error -0.101 ps,
       dither 0.177 ps, ``step_error_pct`` 5.56 %, against -0.10 ps, 0.18 ps and 5.6 % without the
       gate. The mismatch bench's line does not carry pgate's inverters, which load every tap alike.
   * - 5
     - The pause was to be shown at tt with a clean stop only, and the model stepped once per input
       edge, so it could show neither the gate's tail nor the leakage over a pause.
     - leaves the claim unshown at other corners
     - The model's pump integrates run and the leakage over time. Transistor pauses at tt stopped
       low, high and parked. The other corners are not run.
     - Step testbench of the model at tt, ss and ff: vctrl and the decisions equal to those of the
       ungated model in every cycle of a period step. Logic bench cases ``pause_tt_20ns`` to
       ``pause_ff_200ns`` (finding 15 above). Transistor pauses at tt only (pending,
       pump-gate-corners).

Review of lock detection, the preset and the lock point
-------------------------------------------------------

Findings 14, 16, 18 and 19 of the third review changed the plan in four places, so we wrote them up
as one proposal before building. Lock was to fall after four divided cycles in a row with the guard
low (G = 4), beside the loss count, and band tracking was to count only cycles whose guard held.
The loss count K was to be set from the smallest pump step, and the model's window check was to
judge the mean period of each divided cycle. The preset wait was to grow to cover the settling that
the transistors show, with the model's preset settling too. The comparators were to be run with
mismatch, and the transistor benches were to start from a committed table of the model's start-up
ends. A fresh reviewer, given only the specification, the plan and the proposal, found the faults
below. The table gives what we did with each.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - At a tap duty under 50 % the guard reads high just past 2T, so an input above the range whose
       pass ends on the harmonic can lock once the guard carries the loss of lock.
     - risks
     - Not fixed. A third guard sampler on tap 6 would close the zone and changes the plan. The zone
       is narrow at the duty the receiver gives (2.0023T to 2.0070T at the tt set's 49.83 %).
     - Logic bench case ``harmonic_tt`` (a listed miss: the model locks on 2T with the detector
       moved 1.66 ps past the tap offset); pending guard-harmonic-zone.
   * - 2
     - A step that leaves D inside the guard's window (1.2 to 1.5 GHz gives D = 1.25T) is caught
       only by K, so with a large K ``locked`` stays high with a large error.
     - risks
     - Not fixed. The datasheet gives which steps restart and for how long ``locked`` can stay high.
       A long count only after a band step would fix it and changes the plan.
     - Logic bench steps of 10, 25 and 40 % both ways at every set: 19 listed misses; pending
       lock-in-window-steps.
   * - 3
     - The bound on K is the largest 2u/(8 delta) over all lock points, not the value at the
       smallest step, and clamping K to the 8-bit field would break it silently.
     - breaks function if clamped
     - K is set from the largest bound over every usable lock point of the three parameter sets
       (224.7 at ss, band 15, 1.5 GHz, -40 C), so K = 288 and the field is ten bits. The pump step
       stays outside the plan's 0.035 to 0.18 ps (pending pump-step-spread).
     - ``benches/lockrange.py`` and its test, which fails when the RTL's reset K drops under the
       bound of the committed sets; the model ramps at every corner in the CI run.
   * - 4
     - A longer fixed wait and the slow settling at the smallest step could take the start-up past
       4,000 input cycles, and the proposal gave no bound with every term.
     - risks
     - The preset was made faster instead of the wait much longer (ladder 140k to 17.5k, preset
       switches 4 to 16 fins), and the wait is 16 divided cycles. The bound with every term is
       2,997 input cycles (hand calculation, doc/preset.md).
     - lock_time in the CI run at every corner; the model bench at tt, ss and ff on the preset
       branch: 1,081 / 769 / 2,841 input cycles at 1.2 GHz.
   * - 5
     - The settling was not measured at every level change, at the crossings or at the passives'
       high end, and might be slew-limited.
     - risks
     - ``make preset`` measures every level change, from 0 V, from vlo and from the rail, at tt,
       ss, ff and the four crossings. The slowest is 39.2 ns (slow_cold, middle to slow); 34 of 35
       approaches are exponential. The model's preset settles with the time constants that the model
       bench's preset run measures at its corner.
     - ``make preset`` at 7d5e37e (doc/preset_settling.md); the logic bench's preset cases at every
       set, which fail on a flag read with vctrl over 1 mV from its level.
   * - 6
     - The comparators' offset sigma near 10.6 mV is already over the 10 mV budget at one sigma,
       40-fin pairs would break the kickback budget, and moving the presets inward uses up the range.
     - risks
     - Fixed in the fourth attempt. Measured at ss, 3 sigma was 41.6 mV (cmp_hi) and 33.9 mV
       (cmp_lo) for the 4-fin pairs. A 192-fin preamplifier pair met the offset but kicked vctrl by
       0.4 to 1.5 mV, and with cascodes it left a slow drain node on vctrl. With cascodes and a 1
       Mohm bleed from each pair drain, 3 sigma is 7.51 and 7.75 mV and vctrl's peak kick at most
       0.15 mV. Moving the presets by the 30 mV needed would have failed range_slow at ff.
     - ``make cmp-mismatch`` at ss at 7f4204e (doc/window.md); ``make kickback``; the loop bench at
       tt, ss and ff with the cell; logic bench set ``ss_cmp_spread`` for the 4-fin cell's trips;
       pending crossing-cmp-kickback and kickback-vctrl-net.
   * - 7
     - A committed table of lock points breaks the rule that each bench takes its figures from its
       own runs at its corner, and a point 0.8 mV from a trip point makes a tolerance row either
       flaky or blind.
     - risks
     - The table was dropped. The loop, power and mismatch benches each find the start-up's release
       point (the sequencer's pass and its first late code) from their own open-loop runs at their
       corner and release or start there.
     - Loop bench at every corner, power at tt and mismatch at ss in the CI run.
   * - 8
     - A mean-period window check hides a one-cycle excursion and gives no allowance for the G + 2
       cycles of latency after a step.
     - minor
     - The check compares the mean D of each divided cycle with the mean of its 8 input periods and
       fires after more than 6 divided cycles in a row outside while locked. A planted one-cycle
       excursion is not built.
     - Logic bench step and missing-edge cases: no window assertion fired in any of them.
   * - 9
     - G = 4 was not shown against a missing edge at each position, or against two missing edges.
     - minor
     - None needed.
     - Logic bench: one missing edge at each of the eight positions of a divided cycle and two edges
       16 input cycles apart, with no loss.
   * - 10
     - The range that the line reaches runs past the divider's budget and the logic's timed clock.
     - risks
     - The datasheet gives the range that locks from the line tables as model figures, calls every
       input above 1.8 GHz unspecified, and says that inputs past either end end in FAIL.
     - Logic bench cases past_fast and past_slow at every set (doc/lock_range.md). A divider sweep
       at ff and -40 C and timing at the highest clk_div are not run.

Review of a loss count long only after a band step
--------------------------------------------------

A step of the input that leaves D inside the guard's window is caught only by the loss count, and
with K = 288 ``locked`` stays high with a large error for up to 290 divided cycles (pending
lock-in-window-steps). We proposed two limits on the one-sided run: a short K_s = 32 (a new LOCKCFG
field) for every run, and the present K = 288 only for a run that a tracking band step started
while the loop was dithering (one-sided run under 4 at the step, flag cleared at the next good
cycle). The proposal went to a fresh reviewer with only the specification, the plan and the
proposal, who stopped at the five faults below. The change was not built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The first sampled cycle after a step belongs to the cycle before it and is still good, so
       the flag clears before the recovery starts and the recovery is judged against K_s = 32
       instead of up to 224.7 divided cycles. A tracking step in the 165 C ramp would drop lock.
     - breaks ramp_lock
     - Not built. A flag held for the first cycles after a step would mend this one.
     - None (the change was not built).
   * - 2
     - An input step that arrives while the tracking run is already at 3 (as it is before every
       tracking step of a ramp, or with vctrl at a window edge) gets a band step at a one-sided run
       of 0 or 1, so it is given the long limit. A step from 1.25 to 1.5 GHz with vctrl at V_hi
       would keep ``locked`` high with about 125 ps of error for 288 divided cycles.
     - breaks function
     - Not built. Checking the direction of the run against the band step, or capping the long
       limit at the expected recovery of that band, would narrow the case without closing it.
     - None (the change was not built).
   * - 3
     - K_s = 32 is 32 * 8 * 0.0062 = 1.6 ps of tap-16 correction at the smallest step, where the
       plan's K = 32 is 9 ps at its 0.035 ps. The 2 ps period step of the model-to-transistor
       comparison takes 40 divided cycles at that step, and a supply step over 1.6 ps of line delay
       would also report a loss and restart the loop.
     - breaks model_match and function
     - No short count can serve both: the in-window steps need a loss within 48 divided cycles,
       and the smallest step needs more than 40 for a 2 ps disturbance. The change needs the pump
       step inside the plan's 0.035 to 0.18 ps first (pending pump-step-spread).
     - Analysis from the measured step (``model.step_min_ps`` in the CI run).
   * - 4
     - The bound 224.7 holds only where the largest unit step and the smallest pump step do not
       meet. With the global extremes the bound is 2 * 7.9 / (8 * 0.0062) = 318.5, and the proposal
       gave no bound with supply, Cf spread and pump mismatch.
     - risks
     - The bound is taken per lock point of the three measured sets (``benches/lockrange.py``),
       which hold the supply of each corner. Cf spread and pump mismatch are not in it.
     - ``tests/test_lockrange.py``; the model ramps at every corner in the CI run.
   * - 5
     - The threshold of 4 is fixed while track_count is programmable, a forced band in lock was not
       covered, and the two limits must cross to clk_div in one handshake.
     - risks
     - Not built. LOCKCFG already crosses in one handshake of 22 bits.
     - None (the change was not built).

With findings 2 and 3 the change cannot close the in-window steps while the pump step spreads from
0.0062 to 0.255 ps, so lock-in-window-steps stays pending with pump-step-spread. The reviewer also
noted that the proposal's "1.8 GHz down by 40 %" is a 40 % longer period, not a 40 % lower
frequency, which is how the logic bench's step cases are set.

Review of make before break on the band lines
---------------------------------------------

An edge in flight moves by about 7 ps at a band carry at ss, because a carry switches units in
every stage under the edges in the line (doc/failures/line-carry-shift-ss.md). Study decks at ss,
-40 C and vctrl at the middle preset level showed that switching the line that turns units on about
60 ps ahead of the one that turns them off brings the shift under 3 ps. We proposed retiming every
band line next to the line and driving its switches through a gate with a delayed falling edge. The
proposal and its measurements went to a fresh reviewer with only the specification and the plan,
who stopped at the five faults below. The change was not built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The window of 55 to 80 ps is 1.06 to 1.54 stage delays of the deck's 52 ps stage. In lock a
       stage is T/16, so at 1.8 GHz the window is about 37 to 53 ps, and no fixed delay serves both
       ends. The margin at the one point run is small (2.59 to 2.99 ps at 239/240 against 3 ps) from
       one to three edges a setting.
     - breaks the carry budget at 1.8 GHz
     - Not built. A delay from a starved replica stage on vn and vp, at about 1.25 stage delays.
     - None yet. The sweep it needs: d at the lock points of 1.2, 1.5 and 1.8 GHz, at ss -40 C and
       ff 125 C, vctrl at both window ends, every carry type both ways.
   * - 2
     - The retiming clock is not named. On clk_div's rising edge it races the logic's 73.8 ps line
       skew and can split a carry over two divided cycles; from a tap it loads that tap; and it adds
       latency that the sequencer's search and the model do not hold.
     - breaks function if retimed on the same edge
     - Not built. Retime on clk_div's falling edge with the exception in the SDC, and model the
       latency.
     - None yet (routed setup and hold at slow and fast).
   * - 3
     - 46 flops, 46 gates and their delay chains add power to a core already 74 uW over the goal.
     - breaks the power goal
     - Not built. Clock the retiming flops only when the code changes.
     - None yet (power bench with the cells).
   * - 4
     - A coarse line loads a switch in every stage, a fine line one switch, so their crossing times
       differ by some delta and the head start is d - delta one way and d + delta the other. The decks
       set each step at the lines' own crossings, not through real drivers.
     - risks
     - Not built. Size each driver to its load.
     - None yet (the flop, gate, delay and driver chain at ss -40 C and ff 125 C).
   * - 5
     - The change adds about 1,100 devices to about 1,300 (an estimate of 1,480 CPU s a corner for
       the loop bench), more than a 64-unit stage's 512 extra switches. The 64-unit stage also
       halves u, which make before break leaves at up to 7.88 ps, but its one run had no routed
       skew and no added switch capacitance, and it takes lock at 1.2 GHz to about 3,716 cycles.
     - risks
     - Compare both under the routed skew at ss and ff before choosing.
     - None yet.

The carry shift stays pending (carry-shift-ss). The ramp row's model figure at ss (5.77 ps) does not
include the shift, and with it the excursion could reach 12.8 ps (16.5 ps with the routed skew).

Review of a third guard term
----------------------------

At a tap duty under 50 % the guard reads high just past 2T (pending guard-harmonic-zone). We
proposed two more samplers in the flags cell, on tap 6 and tap 10 at tap0's rising edge, with the
guard also needing tap 6 low or tap 10 high. At D = T the term holds for every duty, and at 2T it
fails for any duty from 25 to 75 %. A copy of the model's flags with the term closed the harmonic
case in the logic bench (model with the RTL, every set: ``harmonic_tt`` ended in FAIL after 8,730
input cycles and locked 0 times, every other case as before, branch run on 8bbca39, 105 CPU s). The
proposal went to a fresh reviewer with only the specification, the plan and the proposal, who found
the guard's logic sound (at D = T, 2T, 3T, the window's edges and with missing edges) and the four
faults below. The change was not built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Taps 6 and 10 get a sampler load the other taps lack. A shift of D on them adds about D/2
       rms to the spacing, which breaks the row (1.95 ps at ss) near D = 0.9 ps.
     - risks spacing
     - Not built. An identical sampler on every tap, the unused outputs left open.
     - None yet (mismatch bench at ss with the cell, and with doubled wires).
   * - 2
     - The new samplers load tap0, which the phase error is measured against.
     - risks phase_error
     - Not built. Take the load out of tap0's dummy.
     - None yet (tap buffer bench with tap0's real load, then the loop bench).
   * - 3
     - At a 45 or 55 % tap duty tap0's falling edge lies 0.075T (41.7 ps at 1.8 GHz) from the rising
       edges of taps 6 and 10, so the samplers' kick lands near edges that clock the lane samplers.
     - risks spacing and dither
     - Not built.
     - None yet (tap buffers and flags on transistors at a forced 45 and 55 % duty).
   * - 4
     - The zone is set by the samplers' own offsets and setup, which the model lacks, and the
       harmonic case runs the receiver, taps, flags and divider at 3.87 GHz, outside the range
       they are built for.
     - risks the fix itself
     - Not built. The case's input is 2 % past the tt set's fast range end (the highest input the
       start-up locks on), which is above 1.8 GHz and unspecified.
     - None yet (a transistor run at 3.87 GHz at D near 2.006T; a planted bug that drops the term).
