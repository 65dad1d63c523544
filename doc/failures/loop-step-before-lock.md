# loop: the period step arrived before the loop was in lock

The first step run at tt lengthened the period at cycle 20. The held run beside it started where the
settle run had locked, yet tap 16 began 0.65 ps early and every decision was early until cycle 28,
at 0.045 ps a cycle. The step therefore fell on a loop that was still pulling in, and its recovery
covered 1.45 ps in 32 cycles instead of 1 ps. The bench refused to compare it, because the decisions
before the step were one-sided, and printed `step_compared = 0`.

The settle run locks a behavioural line at node level, and the whole core's lock point lies a few
tenths of a picosecond away, so some pull-in at the start of the held and step runs is normal. The
step now comes at cycle 36, eight cycles into the limit cycle at tt. The failed run (`signoff sim
signoff/dll.toml loop --corner tt`) cost 57 step cycles and 2,189 CPU seconds for the whole bench.
With the later step the run took 73 step cycles and 2,333 CPU seconds, and the comparison gave
8.0 %. A corner whose held run starts more than about 1.2 ps off would still be pulling in at
cycle 36, and the bench would again print `step_compared = 0`.
