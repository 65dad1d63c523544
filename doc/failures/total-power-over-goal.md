# Total power over the 1.2 mW goal

With the routed logic measured, the IP drew 1.274 mW at tt and 1.8 GHz against the specification's
1.2 mW (CI run on 4d81045): the analog core 1.060 mW (transistors, power bench) and the logic 0.214 mW
(routed logic at the typical corner, 225 MHz, flow bench). The core was already 1.020 mW with the
4-fin window comparators, so the goal would have been missed by 34 µW without the cascoded ones, which
add 38 µW. The line takes 0.746 mW, against the plan's 0.83 mW for the whole core.

With clock gating the routed logic now draws 0.1291 mW on the same workload (`make flow` at
2f21ab4, routed logic, typical corner), which would put the total at 1.189 mW with today's core.
The goal stays on the pending list until a CI run measures it.

## Where the logic's power went

The breakdown below comes from the power session of the flow bench (flow/sta.tcl) on a flow run by
hand (`python3 flow/run.py`) at commit 8c62b7f, routed logic, typical corner, lock workload, with
`report_power -instances` summed by register group. That run printed the same figures as the CI run
on 4d81045 (0.2144 mW, 1991 cells).

| Group | Power |
|---|---|
| Clock tree buffers and clock nets (64 buffers) | 99.6 µW |
| Flops (338, almost all of it the clock pin's internal power) | 98.4 µW |
| Other logic | 16.4 µW |
| Total | 214.4 µW |

The clk_div tree took 55.0 µW (47 buffers) and the pclk tree 44.1 µW (17 buffers). Every flop costs
0.283 µW at 225 MHz for its clock pin alone, whether its data change or not, and about as much
again in the tree that feeds it. The flops by group:

| Register group | Clock | Flops | Power |
|---|---|---|---|
| sequencer (search and run registers, input samplers) | clk_div | 64 | 18.5 µW |
| LOCKCFG handshake (both sides) | both | 50 | 14.8 µW |
| output flops (dll_band_out) | clk_div | 49 | 13.7 µW |
| status handshake | both | 34 | 10.0 µW |
| APB control registers | pclk | 35 | 9.9 µW |
| event counters | pclk | 32 | 9.1 µW |
| BAND handshake | both | 26 | 7.9 µW |
| pulse synchronisers | both | 21 | 6.0 µW |
| watchdog | both | 11 | 4.1 µW |
| status hold, level and reset synchronisers, outage flag | both | 16 | 4.5 µW |

The workload holds lock for the last 78 % of its 2.2 µs and makes no APB access but the two reads at
its end. The control registers and the event counters therefore never change, the handshakes load
the same value on every cycle while they resend it once a round trip (about five cycles), and the
sequencer's state, level, timeout and lock counts hold once it has locked. Only the run counts, the
band and the crossings' control flops have work to do in lock.

## Attempt 1: clock gates on the idle groups (landed)

A latch-based clock gate (dll_clock_gate), mapped by the flow to the kit's ICGx1, now clocks nine
groups:

| Gate | Flops | Enabled when |
|---|---|---|
| APB control registers | 34 | an APB write to a mapped address |
| event counters and status hold | 37 | a clear, an event, an outage or a status hold still counting |
| source data of the three handshakes | 46 | a new round starts (request equals the returned acknowledge) |
| destination data of the three handshakes | 46 | a request is seen that has not been acknowledged |
| sequencer's search registers | 28 | anything but a locked cycle that stays in RUN |

The restart pulse and the outage flag stay on pclk, and the band, the run counts and the input
samplers on clk_div. The good run, which only decides lock, stops counting once the loop has locked,
so that its register holds there too. Commit 0f371a0.

The flow run by hand at 0f371a0 (routed logic, typical corner, same workload) gave 0.1291 mW: flops
50.9 µW, clock 74.3 µW, other logic 3.8 µW. The nine gates take 1.5 µW, and the gated flops and
trees nearly nothing in lock. Setup slack 0.493 ns (slow), hold slack 0.0193 ns (fast), no router
violation, 1962 cells, band skew 74.9 ps at the slow corner (73.8 ps before). The flow took 811 s
of CPU (522 s wall) on a machine loaded to about 7.6, the bench 829 s. The logic bench at 0f371a0
printed exactly the lines of every case and of the reset test that it prints at 8c62b7f, apart from
file paths and CPU times (92 cases, 20 listed misses, 2044 misses, no failure, no unknown reset
output, 75.8 s of CPU), and the sequencer's new assertion that no search register changes with its
gate off never fired.

The power session takes each gated clock's activity from the waveform at the gate's output, where
the RTL's net name survives. Left to OpenSTA's own propagation through the gates, which treats
enable and clock as independent, the same run gives 0.1341 mW.

`make flow` at 2f21ab4, which carries the same RTL and flow, printed the same figures, with the
rows logic_setup, logic_hold and logic_drc met, in 867 s of flow CPU (581 s wall) and 883 s for
the whole bench. At both corners every gate's enable meets its setup and hold check with at least
1.07 ns and 95 ps to spare (a session by hand on that run).

What is left in lock is mostly clk_div's own tree, which still feeds 115 flops (the output flops,
the band, the run counts, the input samplers and the crossings' control and synchroniser flops)
through 16 BUFx16f leaf buffers and a root, 43.9 µW, and those flops' clock pins, about 33 µW.

## Attempt 2: a gate on the output flops (not landed)

dll_band_out loaded its 49 flops only when a line would change (commit 59432bf). The flow run by hand
there gave 0.0876 mW with setup 0.504 ns, hold 0.0229 ns and no router violation, but the gated tree
behind the new gate spread the band lines: their skew at the slow corner grew from 74.9 to 110.4 ps
(spread 62.8 ps, last edge 399.2 ps) and at the fast corner from 31.7 to 49.9 ps. A carry switches
lines in both groups, so that skew goes into the line's carry budget, and the change was reverted
(commit 2f21ab4). A balanced tree behind that gate was not tried.

## Result

With the clock gates the goal is met: the analog core draws 1.058 mW at tt (power bench, with the
warm starts) and the routed logic 0.129 mW (flow bench), 1.187 mW in all against 1.2 mW, in the
spec part of the CI run on fc57133 (transistors for the core, routed logic for the logic). The row
left signoff/pending.

