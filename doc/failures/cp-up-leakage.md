# cp: up current stuck at the up device's off current

The up source is a PMOS (Nup) whose gate vpu is set by the replica amplifier, so that the replica's
up current equals the mirrored down current with rep at vctrl. Nup and its replica were 4-fin lvt
devices. At the bottom of the window Icp is only a few nA, and hot, such a device passes about 18 nA
(ss) to 29 nA (ff) with its gate at vdd (device sweep at 0.7 V, with 0.35 V across it). The
amplifier drove vpu to the rail, where it has no gain left, so the up current stayed near the
device's off current while the down current followed the mirror. With the present ladder, cp_tb.sp on that pump gave these currents at vlo+10 mV:

| Run | Icp up (nA) | Icp down (nA) | Mismatch |
|---|---|---|---|
| ss 125 C | 18.00 | 12.95 | +32.6 % |
| tt 125 C | 26.90 | 25.27 | +6.3 % |
| ff 125 C | 45.51 | 44.15 | +3.0 % |
| ss -40 C | 1.47 | 1.48 | -0.4 % |

At ss 125 C the error fell to 3.1 % at 0.341 V and 0.9 % at 0.373 V. Leakage with the pump
disabled was never the problem (below 0.03 % of Icp in these runs), since both sources then feed
the dummy.

## Fix

Nup and Nupr keep their 4 fins but are now of the sram flavour, the kit's highest threshold. With
the gate at vdd four such fins pass about 1 nA at ss 125 C, 1/13 of Icp at vlo+10 mV, so vpu stays
clear of the rail over the whole window. The amplifier's loads Nrl and Nrm became 2-fin sram
devices, half the up device at half its current, so rx still sits at vpu and the pair has no
systematic offset. The rest of the pump (replica loop, dummy buffer, preset switch, and the Icp
mirror from the starve current) is unchanged. The down current is the same as before, and the up
current now follows it.

Four versions were tried on edited copies of the netlist, with the pump-current part of cp_tb.sp
at the hot runs and at ss -40 C, and the last two at all six runs:

| Attempt | Up device and amplifier loads | Result |
|---|---|---|
| 1 | two 1-fin rvt in series, loads left lvt | floor gone, but rx no longer sat at vpu; -0.6 % over most of the window, -2.4 % at vlo+10 mV and -1.7 % at vhi-10 mV (ss 125 C) |
| 2 | two 2-fin rvt in series, loads two 1-fin rvt in series | within 0.06 % hot, 0.45 % at ss -40 C |
| 3 | one 2-fin sram, loads one 1-fin sram | within 0.44 %, and the loop locked at ss |
| 4 | one 4-fin sram, loads one 2-fin sram | within 0.46 %, kept |

We set the second aside because its four new stack nodes are not among the pump nodes that the loop
bench carries from its settle run into the held run, so they would start there at 0 V. The third
halved the fins of the up device and its replica, which raises their random threshold difference
from 10.6 to 15 mV sigma, and the fourth gives the same currents with the old fin counts. The
pump's random mismatch has not been simulated.

The amplifier now has the least room at two ends of the window. At the top when cold, vpu sits
84 mV above the amplifier's tail at tt, ss and ff (-40 C), and at the bottom when hot it sits 89 mV
below vdd at ss 125 C. Both are enough for the 0.05 % seen there.

## Results

Pump currents at nine levels evenly spaced from vlo+10 mV to vhi-10 mV (the middle one is vpm),
from `make pump` (benches/cp_corners.py --currents-only), which runs cp_tb.sp on the schematic at each
process corner's supply and passive scale, at -40 and 125 C. The table below gives the ends and
the middle. Every level of every run is in the generated table doc/cp_currents.md.

| Run | vlo+10 mV: up / down (nA) | vpm: up / down (nA) | vhi-10 mV: up / down (nA) | Worst mismatch | Worst leakage |
|---|---|---|---|---|---|
| tt -40 C | 4.59 / 4.60 | 79.82 / 79.85 | 249.86 / 249.96 | -0.17 % | 0.10 % |
| tt 125 C | 25.28 / 25.27 | 115.24 / 115.26 | 264.96 / 265.10 | -0.05 % | 0.02 % |
| ss -40 C | 1.47 / 1.48 | 41.09 / 41.10 | 155.72 / 155.78 | -0.46 % | 0.24 % |
| ss 125 C | 12.95 / 12.95 | 68.63 / 68.64 | 172.76 / 172.85 | -0.05 % | 0.03 % |
| ff -40 C | 11.82 / 11.83 | 138.90 / 138.94 | 378.99 / 379.17 | -0.09 % | 0.05 % |
| ff 125 C | 44.16 / 44.15 | 179.30 / 179.32 | 386.17 / 386.37 | -0.05 % | 0.02 % |

Mismatch is up minus down, and leakage is the current into vctrl with the pump disabled (4 to 42 pA,
always out of vctrl), both in % of the mean of up and down. The budget is 2 %.

The transient part of cp_tb.sp was run in full at tt 25 C and at the three hot runs, and up to the
preset run at the three cold ones, since the preset run does not finish at -40 C (see the failure
note on the cold preset run):

| Run | Replica within 2 mV (ns) | Step a cycle at vpm, up / down (uV) | Preset settling, fast / slow level (ns) |
|---|---|---|---|
| tt 25 C | 12.7 | 54.9 / 54.7 | 110.7 / 188.6 |
| tt -40 C | 12.5 | 45.0 / 44.7 | not measured |
| tt 125 C | 21.6 | 73.4 / 73.2 | 113.7 / 183.7 |
| ss -40 C | 30.7 | 16.7 / 16.4 | not measured |
| ss 125 C | 38.1 | 34.3 / 34.1 | 168.1 / 274.2 |
| ff -40 C | 5.4 | 105.8 / 105.2 | not measured |
| ff 125 C | 12.6 | 148.0 / 147.7 | 72.0 / 115.9 |

The step and the preset settling are the same as on the old pump to 0.5 %.

At ss the replica takes 31 to 38 ns to come within 2 mV of vctrl from a cold start, most of the 40 ns
for which the loop bench holds the preset before it releases the pump. The bench now takes the last
time the error is over 2 mV either way. The signed crossing that it used before was missing at tt
and ss 125 C on the old pump, whose replica never overshot there, so the two pumps' settling times
are not compared.

## Closed loop at ss

`signoff sim signoff/dll.toml loop --corner ss` was run on the kept pump (attempt 4) and before that
on attempt 3, both on the schematic (transistors). Both locked at band 155 with Kd 0.681 ps/mV. The
settle run (behavioural line, transistor detector, pump and bias) was released 9.35 ps from lock.
The first held run of the whole transistor core started 1.05 ps early and saw only early decisions,
so the bench moved its start by 1 ps over Kd, and the second held run locked with both decisions.

| Figure | Attempt 4 (kept) | Attempt 3 | Old pump (CI run of commit 195a767) |
|---|---|---|---|
| Lock | 1 | 1 | 1 |
| Mean phase error of tap 16 | -0.108 ps | -0.107 ps | -0.11 ps |
| Dither of tap 16, peak to peak | 0.147 ps | 0.147 ps | 0.15 ps |
| Complete limit cycles in the held run | 2 | 2 | 2 |
| Dither in the settle run | 0.054 ps | 0.057 ps | 0.06 ps |
| Held runs needed before both decisions showed | 2 | 2 | 2 |
| CPU of the bench (of it the held runs) | 1,618 s (835 s) | 1,639 s (830 s) | |

The bench was pinned to two cores, so its three fit runs shared them. The held runs took 10.4 s
of CPU a cycle.

The step a cycle at ss, from the step run of cp_tb.sp at vpm (34.3 uV at 125 C) and this Kd, is
0.023 ps, below the least step of 0.035 ps that the plan keeps. The old pump gave the same 34.4 uV,
so the repair did not move it. Scaled to Icp at the lock point (0.436 V, about 79 nA) it is 0.027 ps.

The bench's row model_match gave no value, because the period step is not built yet. The loop
was not run at tt or ff on the repaired pump.
