# cmp: the bled cascoded cell's kick on the tap and its gate leakage into vctrl

The bled cascoded cell (commit 7f4204e) met the offset budget but missed two others. cmp_tb.sp read
0.25 to 0.51 mV of kick on its 50 fF tap stand-in at tt and up to 1.71 mV at fast_hot, against
0.2 mV, and the kickback bench read a steady net charge into vctrl near V_lo of 0.28 % (tt), 0.73 %
(ss), 0.36 % (ff) and 3.4 % (ff_heavy_rc) of a pump step a divided cycle, against 0.1 %. The cell of
commit 2a91622 met the kick budget at tt and at every crossing, and the leakage budget at tt and ss
(transistors, schematic), but it was reverted in commit 3d138ae: its cascode gate node starts
slowly from zero volts, and the power bench's loop at tt did not lock with it (Not landed, below). The document "Window comparators",
section "Input-following cascodes", has the device table and the bench figures. Scratch runs are in
/work/runs/cmp-kick (op, var, tb), and the runs below name their folders there.

## Gate leakage into vctrl

Operating points of the window on the bias cell's ladder, with vctrl 2 mV above V_lo and a zero-volt
source in series with the window's vctrl pins (folder op), give the same current with clk_div held
low and held high, so the charge is DC and the clock plays no part. The per-device gate currents of
the kit's BSIM-CMG model add up to it. Nearly all of it is edge tunnelling from a pair drain into
the gate, because the drains sit well above vctrl:

| Corner | Window's current into vctrl | cmp_hi Npa (off), drain / gate | its igd | cmp_lo Npb (balanced), drain | its igd, igs |
|---|---|---|---|---|---|
| tt | 5.68 pA | 0.521 / 0.317 V | 4.38 pA | 0.447 V | 2.23, -0.86 pA |
| ss | 15.55 pA | 0.551 / 0.301 V | 11.69 pA | 0.453 V | 5.38, -1.94 pA |
| ff | 2.75 pA | 0.512 / 0.333 V | 2.08 pA | 0.454 V | 1.17, -0.37 pA |

Times a divided cycle (4.44 ns) these are 25, 69 and 12 zC, against 24.9 and 67.9 zC that the
kickback bench read at tt and ss (at ff it ran from zero volts). The
off pair device of cmp_hi gives most of it, since its cascode carries only the bleed's 0.5 uA and so
its source rises to about 0.12 V under vdd. A single 192-fin device at ss draws about 47 pA per volt
of drain over gate (sweep of one device, folder op/ss), so 0.1 % of a pump step (about 2 pA near
V_lo) needs both pairs' drains within some 20 mV of vctrl there.

Attempts, all judged on operating points first (tt, ss and ff, a few CPU seconds each):

1. Anti-parallel diode clamps (slvt, 4 and 16 fins) between dn and dp, to pull the off drain
   toward the on drain. ss went from 15.55 to 12.67 and 11.71 pA, since the diodes need about 0.13 V
   across them before they carry enough current to pull the off drain down. Dropped.
2. A constant opposite current: a pmos_lvt dummy of 144 fins on each input, drain and source at vss.
   It left 1.22, -1.39 and 1.12 pA at V_lo (tt, ss, ff), but the pair's leakage falls off within
   60 mV above V_lo while the dummy's does not, so a sweep over the window put it over 0.1 % from
   V_lo + 34 mV to V_lo + 166 mV at ss (0.148 % at 0.366 V). Dropped.
3. Cascode gates that follow their own input. With an ideal source min(vdd, input + shift) on each
   cascode gate, a shift of 0.16 to 0.19 V kept the window under 2 pA at V_lo at all three corners
   and under 0.06 % of a pump step across the window. A shift of 0.13 V left tt at 2.15 pA and
   0.22 V left ss at -2.77 pA. The drains then sit near the input at V_lo, while near V_hi the
   gate is at vdd as before, so the headroom at V_hi and ss is that of the old cell. A tracking
   bias from ptail alone (ideal) fixed cmp_lo but not the off device of cmp_hi (ss 10.5 pA).
   The built form is a 4-fin rvt pmos source follower on each input with 500 kohm to vdd and
   20 fF on its output: shifts of 0.23, 0.17 and 0.27 V at tt, ss and ff, and 0.06, 0.08 and
   -0.05 pA at V_lo. The kickback bench confirms it (below). Landed.

## Kick on the tap

A probed copy of cmp_tb.sp at tt and cm070 shows the path. As clk_div rises, the StrongARM tail and
the latch's inner nodes fall by 0.44 and 0.7 V, and the latch pair's gate capacitance pulls both
preamplifier outputs down by 70 mV. The cascodes pass 9 % of that to the pair drains (6.4 mV), the
tail follows by 4.7 mV, and the 192-fin pair's gate-drain and gate-source capacitances (2.2 fF each)
carry it onto the 50 fF tap, 0.51 mV. At fast_hot the cascode has only 50 mV between the load node
and the drain, so it is in triode and passes 30 to 40 %, which gives the 1.71 mV. The kick is
common mode, so it shows on the tap stand-in and not on the 2 pF input.

Attempts on cmp_tb.sp (folder tb, 17 CPU s a common mode):

1. Capacitors from an and ap to vss, to divide the latch's charge. 10, 20 and 40 fF gave 0.19, 0.12
   and 0.069 mV at tt, cm070, and 40 and 80 fF gave 0.30 / 0.24 / 0.55 and 0.17 / 0.13 / 0.31 mV at
   fast_hot (cm054 / cm035 / cm070). The earlier 3 fF on the 4-fin cell's 100 kohm loads left a
   memory of the last decision (failure note "cmp: capacitors on the preamplifier outputs"). With
   15 kohm loads, 60 fF settles in 0.9 ns at tt and 1.4 ns at ss, inside a clock phase. Not enough
   alone at fast_hot.
2. Neutralising capacitors from clk to an and ap. 1 fF cancelled well at tt (0.015 mV with 60 fF
   loads), 1.5 fF overshot (0.58 mV without loads), and with cscale applied it fell short at
   fast_hot (0.22 mV with the followers in place). A fixed capacitor cannot follow the latch pair's channel charge over the
   corners. Dropped.
3. A dummy nmos on each of an and ap with its source and drain on the clock, which takes channel
   charge from the node as the latch pair gives it. With 60 fF loads, 24, 32 and 48 fins on clk gave
   0.17, 0.11 and 0.20 mV at fast_hot, cm070. On clk_div the two dummies would multiply the
   comparators' clock load several times, so a two-inverter buffer inside the cell drives them
   (clkd), and clk_div sees one more 1-fin inverter a comparator: 0.098 mV at fast_hot and 0.012 mV
   at tt. Landed with 32 fins and 60 fF.

The capacitor on the ladder taps in the bias cell was not tried. The stand-in is part of cmp_tb.sp,
so the capacitor would not change the bench, and with the fixes above the real taps kick by under
0.3 mV at tt and ss and 0.45 mV at ff (kickback bench).

## Result of the cell

Runs on commit 2a91622, one simulator at a time, folders under /work/runs/cmp-kick/r1.

| Check | Before (7f4204e) | Now |
|---|---|---|
| cmp_tb.sp at tt, kick on the stand-in, cm054 / cm035 / cm070 | 0.32 / 0.25 / 0.51 mV | 0.021 / 0.019 / 0.028 mV |
| Same, worst at slow_cold / fast_hot / ss_light_rc / ff_heavy_rc | 0.09 / 1.71 / 0.59 / 0.69 mV | 0.012 / 0.122 / 0.045 / 0.025 mV |
| Net charge near V_lo over a pump step, tt / ss | 0.28 / 0.73 % | 0.017 / 0.0056 % |
| Window's DC current from vctrl at V_lo + 2 mV, tt / ss / ff (operating points) | -5.68 / -15.55 / -2.75 pA | +0.06 / +0.08 / -0.05 pA |
| 3 sigma of the trips at ss, cmp_hi / cmp_lo (30 seeds) | 7.51 / 7.75 mV | 6.89 / 5.77 mV |
| Least room to the preset at ss, cmp_hi / cmp_lo | +3.95 / +2.85 mV | +4.96 / +6.65 mV |
| Largest hysteresis at ss, cmp_hi / cmp_lo | 1.20 / 1.20 mV | 2.00 / 1.20 mV |
| Window bench, thresholds at tt, ss, ff | on the ladder, senses right | on the ladder, senses right |
| Clock-to-out at tt | 77 to 82 ps | 74 to 78 ps |
| Window power at tt, vctrl 0.565 V | 44.17 uW | 45.75 uW |

The CPU seconds were 65 (cmp_tb.sp at tt), 275 (crossings), 99, 98, 165 and 188 (kickback at tt,
ss, ff and ff_heavy_rc), 27, 26 and 50 (window bench) and 2,131 (mismatch bench).

What is left:

- The kickback bench at ff and ff_heavy_rc still misses, 0.98 % and 219 % near V_lo, and at
  ff_heavy_rc its peak on vctrl is 0.34 and 0.90 mV. These runs start from zero volts, because the
  operating point fails there (for the bled cell too), and the window's start-up charge now settles
  over 5 to 10 divided cycles through the 500 kohm and 20 fF cascode gate node instead of before the
  first clock edge. The total is the same as the bled cell's (12.9 against 12.8 mV on the ff deck
  at V_hi). In 56-cycle copies the move is over by cycle 5 (ff) and 12 (ff_heavy_rc), and what
  follows is the two pumps' wander of up to 9 uV, which gives 0.1 to 1.2 % depending on the cycles
  fitted. A smaller Cfa shortens the move: 5 fF kept fast_hot's kick at 0.16 mV on cmp_tb.sp
  (scratch, cm054 and cm070 only), but the mismatch and kickback benches were not rerun with it.
- The same slower start-up reaches every whole-core run from zero volts (Not landed, below).
- The window draws 1.6 uW more at tt, 1.45 uW of it the dummies' clock.
- The leakage cancellation rests on the kit's tunnelling model at drain and source. Each follower's
  own mismatch (7.5 mV sigma on its lift) moves the leakage near V_lo at ss by about 0.5 pA.

## Not landed

The power bench at tt (`signoff sim signoff/dll.toml power -j 1 --corner tt`, run folder
r1/power_tt, 477 CPU s) failed with this cell: the loop was not in lock over the averaged cycles.
Its held run starts from zero volts, and vctrl rose by 2.4 mV between 4 and 14 ns, which we put
down to the cascode gates of cmp_hi charging through 500 kohm with the follower off near V_hi. The
kick run, which the bench uses to correct the start, read -0.33 mV and did not see it. The power
row is a sign-off row, so the cell was reverted and the bled cell is back in cells/cmp.sch. The
next attempt needs a cascode gate node that settles within a nanosecond or two from zero volts
(a smaller Cfa, or a smaller Rfa with a wider follower), and every bench above rerun with it.

## The capacitors and the dummy alone (not landed)

The output capacitors and the clocked dummy have no slow node, so they were tried in the bled cell
on their own (commit c57a59c, cascode gates at vdd, no followers, reverted after the runs below,
run folders /work/runs/cmp-kick/r2). cmp_tb.sp gave 0.012 to 0.014 mV of kick at tt (75 s) and
0.008, 0.102, 0.031 and 0.012 mV at slow_cold, fast_hot, ss_light_rc and ff_heavy_rc, with offsets
of 0.125 mV at most (crossings, 258 CPU s). The mismatch bench at ss gave 3 sigma of 7.08 and 6.57
mV, no seed past its preset, least room +4.16 and +6.25 mV and hysteresis 1.20 mV (1,966 CPU s).
The power bench at tt locked (phase error +0.38 ps, release band 251, start kick +6.50 mV) with
1.0615 mW for the core and 45.7 uW for the window, 1.5 uW more than the bled cell for the dummies'
clock (455 CPU s, run on the same netlist just before the commit). The window bench put the
thresholds on the ladder at ss and ff (23.6 and 47.8 CPU s), but at tt both of its numerical forms
stopped with a time step too small at the clock driver (node xdrive_clk.mid), so the thresholds at
tt were not measured and the cell was not landed in the time we had. Its next step is the window
bench at tt with another step limit, then the kickback and loop benches.
