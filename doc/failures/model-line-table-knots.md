# Model: line table with knots where Kd jumps

The model bench measures D(b, vctrl) of every band on transistor chains at a few vctrl points from
vlo - 3 mV to vhi + 3 mV, at -40 and 125 °C, and the model reads D between the points. Until now it
took five evenly spaced points and read D as straight between them. The line's Kd = -dD/dvctrl,
however, rises about fifty times from the top of the window to its starved end, so a straight
segment gives the chord's slope, and Kd jumped at every point. At tt and -40 °C it fell from 8.26 to
1.43 ps/mV across the point at 0.378 V. Because the pump step is delta = Kd·Icp·T/Cf, the step and
the loop bandwidth depended on which segment a lock point fell in, more than on the line itself. The
tt bandwidth moved from 29.2 to 48.8 MHz when the detector's offset moved the widest run's lock
point by 1.2 mV, from just above the point at vpm to just below it (failure note on the loop's
release and the detector's reading, section The model bench's detector driven as in the core). The
study of the pump step found the same jumps behind most of the step's spread (note Pump step over
the lock points).

## Fix

The table now has eight points, crowded towards the starved end, at 0, 0.075, 0.15, 0.25, 0.35, 0.5,
0.75 and 1 of the span (`LINE_POINTS` in benches/blocks.py). The middle point is still vpm, where
the carry, supply and detector runs are made. Between the points the model reads D as the monotone
cubic of Fritsch and Carlson (`line_slopes` and `line_delay` in model/dll_model_pkg.sv). Each
point's slope comes from its two neighbouring secants, so D and Kd are continuous, D falls wherever
the table falls, and a straight table stays straight. The model now stops on a table that does not
fall with vctrl at every band. The benches read the table the same way through benches/linetable.py:
the lock points and pump steps of the model bench, the band step and lock range in
benches/lockrange.py, the jitter estimate's lock point in benches/noise.py, and the logic bench's
choice of input frequencies in benches/logic.py.

## Choosing the points

As a reference we ran the chain decks at tt and -40 °C at 28 vctrl points, 6.6 mV apart over the
lowest 35 % of the span and 13.3 mV apart above (84 decks, 840 CPU s, the model bench's chain decks
on the transistor schematics of d5f4e79, run folder dense_tt). A chain stage is good to about half a
picosecond, so neighbouring points cannot be differenced. The reference Kd is the slope of a
quadratic in ln D over the seven nearest points, and a quadratic over five points agrees with it to
1.9 % (median) and 5.1 % (95th percentile). Each candidate table took a subset of the same points
and was compared over the lock region, the 17,371 pairs of band and vctrl in the usable window where
D lies between 1/1.8 GHz and 1/1.2 GHz (every second band).

| Table | Reading | Largest Kd error | 99th percentile | Share over 10 % |
|---|---|---|---|---|
| 5 even points (before) | straight | 207 % | 176 % | 75.6 % |
| 5 even points | cubic | 40 % | 35 % | 17.6 % |
| 9 even points | cubic | 42 % | 20 % | 6.4 % |
| 9 points at 0, 0.075, 0.15, 0.25, 0.35, 0.5, 0.65, 0.8, 1 | straight | 55 % | 39 % | 60.5 % |
| 9 points at 0, 0.075, 0.15, 0.25, 0.35, 0.5, 0.65, 0.8, 1 | cubic | 14.6 % | 10.2 % | 1.3 % |
| 8 points at 0, 0.075, 0.15, 0.25, 0.35, 0.5, 0.75, 1 (chosen) | cubic | 32.4 % | 12.1 % | 3.8 % |

A cubic in ln D instead of D did no better (1.3 % over 10 % on a ten-point set) and would have bent
straight tables. Against the five-point reference the nine-point table's largest error is 29.9 % and
2.5 % of the lock region lies over 10 %, so its last few percent lie within the reference's own
scatter.

We first chose the nine-point table, but at ff and -40 °C its upper points, 42 to 56 mV apart,
differed by less than the chains' scatter, and the table rose with vctrl by up to 1.1 ps at ten
bands, so the model bench stopped (run below). The line there changes by only about a picosecond
over 40 mV at the lowest bands. The eight-point table keeps the upper points a quarter of the span
apart (66 to 69 mV), as the five-point table did. Its largest error (32.4 % at 0.564 V) lies in
the upper quarter of the window, where Kd and the pump step are smallest. Kd therefore stays within
10 % of the reference over 96.2 % of the lock region at tt, not everywhere.

## Runs

The model bench at each corner (`MODEL_WORKERS=2 signoff sim signoff/dll.toml model --corner X`),
model on tables measured on the transistor schematics. The last runs (d5f4e79, five points) are in
parentheses. tt and ff ran on 4a3a716 with the eight points. ss ran on b9ac98d with the nine points,
and there was no time to repeat it with eight. An earlier tt run on e5e9f52 with ten points (0.05
and 0.1 in place of 0.075) gave 44.5 MHz and lock_time 1,105, and the ff run on b9ac98d is the one
that stopped on the rising table.

| Figure | tt | ss | ff |
|---|---|---|---|
| Start-up at 1.5 GHz, end band | 312 (312) | 169 (169) | 338 (315) |
| lock_time at 1.2 GHz, cycles | 1,097 (1,073) | 737 (753) | 2,873 (2,841) |
| ramp_lock drops, ramp_tap16 | 0, 1.86 ps (0, 1.89 ps) | 0, 4.47 ps (0, 4.40 ps) | 0, 1.28 ps (0, 1.87 ps) |
| jitter | 0.421 ps (0.463) | 0.595 ps (0.621) | 0.295 ps (0.324) |
| bandwidth | 45.2 MHz (48.8) | 14.9 MHz (15.1) | 98.6 MHz (141.2) |
| Pump step, least and largest | 0.0234, 0.0994 ps (0.0135, 0.221) | 0.0069, 0.0639 ps (0.0061, 0.124) | 0.0415, 0.161 ps (0.0295, 0.255) |
| supply_jitter | 23.2 ps (24.6) | 20.1 ps (20.7) | 24.2 ps (25.1) |
| Lock points | 828 (902) | 828 (889) | 705 (804) |
| CPU of the bench | 1,129 s (1,005) | 1,186 s (886) | 1,056 s (990) |

The largest step fell at every corner, since it sat at a knot's steep side. At ff every step now
lies inside the plan's 0.035 to 0.18 ps, but the bandwidth still misses 50 MHz there (98.6 MHz, the
run at vpm and 1.2 GHz). The ff start-up at 1.5 GHz now ends at band 338 instead of 315, and at 1.2
GHz at 447 instead of 416, both on the slow preset (vps, 0.3412 V). vps lies between the old table's
first two points, where the chord put D of these bands 37 to 53 ps above the cubic through the new
points at -40 °C, so the old model locked 23 to 31 bands too low there. At tt the widest bandwidth
run now locks at the slow end of the window (band 233 at 0.3251 V and 1.2 GHz, 45.2 MHz against 20.1
MHz for the same run on the five-point table), where the chord had put Kd below the line's. There
are fewer lock points because the chord also put D too high near the starved end, so fewer bands
reach T inside the usable window. The jitter estimate's lock point at vpm now takes Kd from the
cubic (0.584 against 0.769 ps/mV at tt, where the old reading averaged the two segments), which
lowers the loop gain and with it the jitter.

The chains cost 295 s for 48 decks at tt and 244 s at ff, against 172 and 131 s for 30 decks in the
last runs. The rest of the bench cost the same at tt (834 against 833 s), so the eight-point table
adds about 125 s a corner (1,129 against 1,005 s at tt, 1,056 against 990 s at ff). ss on nine
points cost 1,186 s, but the rest of its bench cost 19 % more than in the last run, because the
machine was busier.

The logic bench still reads the five-point sets in tests/cases, now as a cubic. It was not run on
this change.
