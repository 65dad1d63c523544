# pd: decision latch biased the arbiter

The first detector drove the decision latch straight from the arbiter outputs p and q. The bisection in
benches/pd_tb.sp found the switching point at b 0.37 ps earlier than a at tt, where the symmetric circuit
should give zero. A run started in the other latch state showed the bias followed the held decision, so the
detector had a dead band of about 0.7 ps rather than a plain offset.

The cause is the gate load of the latch's NAND inputs. With the latch holding "late", the NAND that q drives
has its lower device on and presents more gate charge than the NAND that p drives, so q falls more slowly and
p wins a near tie. The held state thus repeats itself.

We put two 1-fin inverters between each arbiter output and the latch. Their input load does not depend on
what the latch holds. The switching point moved to -0.002 ps (bisection bracket 0.005 ps), and decisions
alternating 0.3 ps either side of it are all correct.
