# Sign-off run: over 45 minutes with the power, mismatch and jitter benches

The CI run on a clean clone of 132f173 took 3,622 s (60 minutes) on eight cores against the 45 minutes we
allow. The spec part took 2,058 s (34 minutes) and the planted faults 1,540 s.

Causes, from the run's own logs:

- The benches added here add about 5,000 CPU seconds to the spec part: the model bench grew from
  about 670 to 1,300 to 1,400 s a corner (the jitter estimate's kick transient, the supply runs and
  the bandwidth runs with timing noise), the mismatch bench takes 1,196 s and the power bench 687 s.
- With more simulations than cores, every simulation gets slower per cycle: the loop's held run cost
  7.0 to 8.5 s a cycle in the earlier CI run and 10.9 to 12.6 s in this one.
- signoff gives each planted fault its share of the cores (8 over 3 faults, so 2), so the window
  fault's model bench runs two corners at a time and then the third: two model bench runs back to
  back, about 25 minutes, while the other faults take 1 to 8 minutes.

Mended before this run: the benches other than the loop run at a lower priority (the loop's chain
of runs sets the spec part's wall time), the bandwidth runs went from three lock points a frequency
to two, and the mismatch bench runs three seeds at a time. That took the spec part from 2,351 s to
2,058 s.

Not mended yet:

- The jitter estimate runs its kick transient (44 cycles) as one deck. Split by tau into two or
  three decks that run side by side, the model bench's wall time falls by about four minutes, which
  counts twice in the window fault.
- The window fault could be caught on a row with one corner, so that its model bench runs once.
- The loop's held run repeats the first 36 cycles of its step run, which could give the held figures
  itself (about 400 CPU seconds a corner).

Listed in signoff/pending as ci-run-time.
