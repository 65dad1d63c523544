# Power bench at ss: the release search stopped at 1.8 GHz

The power bench runs at 1.8 GHz and finds the start-up's release point with the same search as the
loop bench. At ss (0.665 V, 125 C) band 256 at the fast level already gives D = 921 ps, 1.66T, and
band 511 gives more than 2T. The bench stopped there with "a tap has no edge after its neighbour's,
so the line did not run" (`signoff sim signoff/dll.toml power --corner ss` at a8e3d0c, transistors),
so the datasheet had no power figure at ss. The row is at tt, so CI does not run it.

## Cause

A band run lasts five cycles (2.78 ns), and the bench reads only the edges after the first two
periods, when the nodes have left their start from zero volts. We ran the bench's band-511 deck at
the fast level on its own at ss (the bench at 7ae4fe4, transistors). A stage took 108 ps there, so
D is about 1.72 ns, or 3.1T. The first pulse left tap0 at 777 ps and died between tap 12 and tap 13
while the plates settled, as on the line bench at ss -40 C. The second pulse left tap0 at 1332 ps
and had reached tap 13 at 2728 ps when the run ended. Taps 14 to 16 had no edge after the first two
periods at all, so the chain of tap-to-tap steps broke at tap 13.

The sequencer itself does not need D there. A pass only asks whether band 511 reads late, and
beyond the detector's reach the sign of the error decides.

## Fix

The power bench now measures its band runs with the loop bench's own functions (loop.band_delay,
which sums the tap-to-tap steps as loop.chained_delay does, with the period as an argument). When
the edges of a run reach tap 16, D is the same sum of median steps as before, to the last bit. When
the run ends first and no tap past the last one reached has an edge, the shortest step of each stage
reached is summed instead. D cannot be shorter than that floor, because an edge lost on the way only
lengthens the steps that skip it. A floor more than 0.45T past T reads late by its sign, as the loop
bench reads such runs. A floor nearer T, or a dead tap with edges beyond it, still stops the bench.

The power bench also read the detector's decisions wherever D lay within T/2 of T. Between 0.45T and
0.5T the tap-16 edges pair with tap0 ambiguously, which stopped the loop bench at ff before (Loop
bench at ff: a band run beyond the detector's reach). It now reads them only within 0.45T, as the
loop bench does. The loop bench's band runs use band_delay too, so they no longer stop on a run that
ends before tap 16, and their figures are unchanged wherever every run reached it. The loop bench
was not run again for this change.

## The run

`signoff sim signoff/dll.toml power --corner ss` at 76bc2b0 (transistors, outside CI) read band 511
at the fast level as at least 1289 ps (2.32T, edges up to tap 13), late by its sign. The search then
ran bands 256, 3, 83, 142, 120, 123 and 122 and released at band 123 of the fast level (0.5358 V).
Band 122 read early at a tap-16 error of -1.76 ps and band 123 late at +0.28 ps. The held run
locked and the core drew 735.4 µW (Power of the analog core, Results). The same commit at tt gave
every figure of the run on the previous version digit for digit, and its held run's waveform file
was identical.

The held run at ss read late for its first 18 cycles, because the bench aims its start at a tap-16
error of +0.2 ps while the loop at ss settles near -0.1 ps. The band and Kd runs took 45 cycles, so
the held run had its least length of 35 cycles, and only one divided cycle (8 input cycles) was left
to average. That is the least the lock check accepts.
