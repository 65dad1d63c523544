# line bench: first pulse lost at the slow end of ss -40 C

With the window raised to 0.45 vdd the line held its pulses at ss -40 C, but the bench still failed
there: direct_ps511 gave a rising D of 4.27 ns, one period more than the 16 stages add up to. At about
190 ps a stage the first high phase, which meets plates that have not settled, shrank from 321 ps at
tap0 to 169 ps at tap14 and died before tap15. Every later pulse kept its width. The bench paired the
second rising edge at tap16 with the second at tap0 by count, so it skipped one input edge.

The bench now pairs edges by time. A stage delay is taken from the settled edge at a tap and the last
edge before it at the tap ahead (every stage is far shorter than a period), and D from the settled edge
at tap16 and the tap0 edge nearest to it less the sum of the end stages and twelve middle ones. The
other corners give the same figures as before to the last digit. At ss -40 C the edges at tap16 are
still settling when the run stops, so D(511) there reads short by some tens of ps, which no row is
near.
