# Flow: two band lines left from the sequencer's register

In the first flow runs the lines f[7] and c[15] reached their pins about 80 and 160 ps after the
other band lines at the slow corner. Synthesis flattens dll_ctrl, and the output flops of those two
lines take the same input as two bits of the sequencer's band register, so Yosys merged each pair
into one flop inside the sequencer, far from the pins. A carry switches lines of both groups, so an
edge in flight would see that skew.

flow/synth_keep.tcl keeps dll_band_out as its own module through synthesis, and every band line
now leaves its own flop. The band lines then reach their pins within 73.8 ps of each other at the
slow corner and 30.7 ps at the fast one, early and late derate included (flow bench in the CI run on
4d81045, routed logic). The RTL did not change.
