# dstage: band 0 too slow with small inverters

The first sizing used 2- to 4-fin rvt inverters, 8-fin starve devices and 0.3 to 0.4 fF units. Band 0
came out at 43 to 73 ps a stage at tt, where the range needs about 25 ps. The cause is the off unit.
Its plate carries the 0.15 fF wire and about 0.17 fF of switch drain junction, so every off unit still
loads mid with Cu in series with 0.32 fF, and 32 of them add 5 to 8 fF at band 0. Gate capacitance is
small on this kit (about 0.035 fF a fin) while junctions are large, so larger devices load themselves.

We moved the first inverter to slvt, 16 fins (20 for the pmos), starve devices to 32 fins, and Cu to
1.4 fF, so that the switched part grows faster than the fixed part. Band 0 at the fast end dropped to
about 31 ps a stage at ss 125 C in the exploration runs.
