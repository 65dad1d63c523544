# Model bench: pump latency one cycle too long

The model's pump acts in cycle n on the decision about cycle n - L, so with L = 1 the edge launched at
n + 2 is the first to see the decision about edge n. The model bench took L as
1 + ceil(decision delay / T), which is the number of that first edge counted from n + 1, and so
gave L = 2 at every corner, while the loop bench's own detector run gave L = 1 from the same
decision delay (74 to 131 ps, well inside one period). The model bench's loop therefore ran one
cycle slower than the transistors, which widens its limit cycle and moves its bandwidth and ramp
figures.

Fix: both benches now take L = ceil(decision delay / T) from one function (blocks.latency_cycles),
whose tests hold 87 ps at 1.5 GHz to L = 1. The loop bench's period step at tt, whose recovery time
matched the transistors within 2 cycles with L = 1, supports that reading.

The logic bench's parameter sets in tests/cases were measured before the fix and still carry L = 2.
The logic bench closes its loops around the model with them, which is one cycle slower than the
circuit, and passes all its cases so.
