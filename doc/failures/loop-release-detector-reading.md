# loop: the node error put the release one code low at ss

The first version of the release search read a band run as late where ck16 trailed the next ck0 by
more than the detector block's offset (-0.002 ps). The loop bench at ss then released at band 169
of the fast level, where that node error was +0.57 ps. The core's own detector read the same run
early after its first cycle (decisions 100000), and band 170, at +3.29 ps, late. The sequencer
therefore releases at band 170, and the run was stopped in its settle run.

In the core the detector decides up to about a picosecond past the node crossing. The held loops
of the CI run on 4eeaef2 locked with tap 16 at +0.35, -0.10 and +0.47 ps at tt, ss and ff, and with
the fit runs' tap-minus-node offsets of -0.45, -1.37 and +0.22 ps, ck16 then trails the next ck0 by
about +0.8, +1.3 and +0.25 ps. The detector block measures its offset between line-like nodes whose
edges are faster than the core's ck0 and ck16 (39 to 42 ps at the lock bands), so it misses this.

The search now reads every band run from the detector's own decisions after the first two cycles,
late if any is (`reads_late` in benches/benchcommon.py), and runs its secant on the tap-16 error,
whose zero lies within 0.5 ps of the detector's decision at every corner. The power bench reads the
core's detector in the same way, and the mismatch bench reads the detector of its own line deck.
The loop bench at ss then released at band 170 and held lock there (branch run on 7926eba).

Note that the mismatch bench's line deck is not the core. At band 169 of the fast level at ss its
ck16 trails the next ck0 by +1.72 ps, against +0.57 ps in the core, and its detector reads late
there, so the mismatch bench releases one code lower than the loop bench (band 169).

The model takes `pd_offset` as the detector block's offset plus the tap-minus-node offset, so it
also decides at the node crossing. Its start-up at ss and 1.5 GHz ended at band 169 in the CI run,
one code below the transistor release. The next section is the attempt on the model bench.

## The model bench's detector driven as in the core

The offset comes from S0's fine unit. S0 carries S1's unit f[0] and S16 none, so at every code with
a fine part (15 codes in 16) ck0 has one unit more load than ck16 and rises more slowly, 41 ps
against 35 ps (20 to 80 %) at band 170 at ss. The detector's input inverters switch later on the
slower edge, so it reads late only once ck16 trails the next ck0 by about that much. The tap buffers
see the same pair of edges, which is where the tap-minus-node offset comes from. At a fine code of 0
the two loads match and the offset is near zero.

The model bench's detector deck (`pd_deck` in benches/blocks.py) now drives a through a receiver and
S0, with S1 and tap buffer 0 on it, and b through a receiver and S14 to S16, with the dummy stage and
tap buffer 16 on it, at the band and vctrl of a lock point and 2 fF on every tap. b's path is two
stages longer, so a first run measures its lag and every later run starts b's source that much
earlier. The bench takes the supply runs' point (the band nearest D = T at vpm at the corner's
temperature), one code higher when that code's fine part is 0. The detector circuit is unchanged.

Offsets at the pins (ck16 after the next ck0 where the detector turns late), transistors. "Before"
is the old deck between line-like nodes at 8c62b7f, "after" the new deck at d5f4e79, both run alone
at the corner (`pd_deck`, then `pd_figures`). The model bench runs below read the same offsets to
0.001 ps. The core's figure is the held lock's tap-16 error less the fit run's tap-minus-node offset
(CI run on 4eeaef2, above).

| Corner | Before | After, model bench's point | After, loop bench's lock point | Core |
|---|---|---|---|---|
| tt | -0.020 ps | +0.862 ps (289, 0.4445 V) | +0.857 ps (310, 0.5653 V) | +0.8 ps |
| ss | -0.019 ps | +1.227 ps (151, 0.4223 V) | +1.333 ps (170, 0.5436 V) | +1.3 ps |
| ff | -0.013 ps | +0.296 ps (511, 0.4667 V) | +0.435 ps (339, 0.3418 V) | +0.25 ps |

At tt band 288 (fine part 0, vpm) the new deck gives +0.035 ps, and at ss band 160 at vpf -0.065 ps.
Only the upper window edge at ss moved, by one bisection step (1.548T to 1.558T). The decision delay
grew by up to 5 ps, and the latency stays one cycle. The deck costs 155 to 185 CPU s a corner (189 s
in the model bench at tt) against 24 s before, because every decision now runs two receivers and six
stages.

The model bench at ss on d5f4e79 (`signoff sim signoff/dll.toml model --corner ss`, two workers, 886
CPU s) still ends its start-up at 1.5 GHz at band 169 (vctrl 0.5389 V, mean tap-16 error +0.55 ps).
The model's line table puts band 169 at vpf and 125 °C at +2.16 ps past the node crossing, and a
direct run of the model bench's own line deck at that point gives +2.15 ps, with the same ck0 and
ck16 edges as the core (41.1 and 35.4 ps). The table therefore holds its deck. The loop bench's band
run of the whole core read -0.09 ps there (a branch run with the cascoded comparators, whose start
kick moves vctrl by +4.1 mV) and +0.57 ps with the 4-fin cell (above), so the line deck is 1.2 to
1.6 ps slower than the core at this point. The core's margin between band 169 and its detector is
only 0.76 ps, so the model still reads band 169 late.

We looked for the gap's cause at vctrl 0.5378 V, where the band run sat after its start kick, with
vctrl held by a source in a copy of the core. Run from zero volts as the loop bench runs it, the
core put ck16 +0.01 ps after the next ck0 from the third cycle on, as the band run did (-0.03 ps),
with the loop bench's time step or one of T/200 alike. Without the pump gate, pump, window, divider
and flags, and with 2 fF on tap 0, it read the same to 0.03 ps, and 1 nS on every node changed
nothing. Started from its operating point, the same core read +1.28 ps in its third cycle and
drifted down slowly, to 0.94 ps after 5 ns (0.71 ps after 16 ns). The model bench's line deck read
+1.62 ps from its operating point (+1.60 ps without its 1 nS shunts) and +1.30 ps from zero volts,
drifting to 0.74 ps after 8 ns. So the line's delay at this point depends on the run's start and its
first nanoseconds by more than a picosecond, and only the zero-volt core settles at once. The off
units' floating plates are the likely seat, but we have not found what sets them apart in the
zero-volt core, nor which state the IP keeps after a long run. These are transistor decks in the run
folder on d5f4e79, about 80 CPU s for each core run.

With equal loads on taps 0 and 16 the detector decides at the tap crossing. The same deck with the
tap crossings measured as well (d5f4e79 with that change, not kept) put ck16's tap 0.025 ps after
the next ck0's at ss and 0.019 ps at tt, at the model bench's points. The model compares the
tap-level error, so a set whose `pd_offset` is that tap figure would not depend on the mix of fine
codes in `tap_offset`. It would not move the release at ss either, since the table's band 169 lies
1.49 ps past the tap crossing there.

The model bench at tt and ff on the same commit (two workers, 1,005 and 990 CPU s) gives these
figures, with the CI run on 78b1580 in parentheses. The rows that held still hold.

| Figure | tt | ss | ff |
|---|---|---|---|
| Start-up at 1.5 GHz, end band | 312 (311) | 169 (169) | 315 (315) |
| lock_time at 1.2 GHz, cycles | 1,073 (1,081) | 753 (769) | 2,841 (2,841) |
| ramp_lock drops, ramp_tap16 | 0, 1.89 ps (0, 2.77 ps) | 0, 4.40 ps (0, 5.77 ps) | 0, 1.87 ps (0, 1.62 ps) |
| jitter | 0.463 ps (0.463) | 0.621 ps (0.621) | 0.324 ps (0.324) |
| bandwidth | 48.8 MHz (29.2) | 15.1 MHz (14.5) | 141.2 MHz (145.1) |
| Pump step, least and largest | 0.0135, 0.221 ps (0.0134, 0.220) | 0.0061, 0.124 ps (0.0062, 0.124) | 0.0295, 0.255 ps (0.0297, 0.255) |
| supply_jitter | 24.6 ps (23.9) | 20.7 ps (20.0) | 25.1 ps (24.8) |

The bandwidth at tt comes within 1.2 MHz of its limit. Its widest run locks at vpm, which is a knot
of the line table, and the model's D is linear between knots. The higher offset moved that lock
point at 1.2 GHz from 0.4453 to 0.4441 V, just below the knot, where the segment's Kd is 1.31 ps/mV
against 0.51 ps/mV above it, so the run went from 15.9 to 48.8 MHz. The figure therefore depends on
which side of a knot a lock point falls, more than on the offset itself.

model_match cannot move from this change. The loop bench's model step takes `pd_offset` from its own
detector deck in benches/loop.py, which still drives the detector between line-like nodes. As an
estimate, we ran the loop bench's model step (`model_step` in benches/loop.py) again outside the
bench on that branch run's ss parameter set (band 170, step error 2.86 %, the CI run's figure) with
`pd_offset` raised by 1.335 ps, to the core's offset. The model then recovers in 33 cycles at 0.0310
ps a cycle against 34 at 0.0305, so step_error_pct would go to 5.7 %.