# cp testbench: trap stops at the logic edges with 100 ps steps

The preset run of benches/cp_tb.sp lasts 2 us, so it uses a 100 ps maximum step. With plain
trap, ngspice stopped with "timestep too small" inside the late input driver at a PWL edge,
and exited with code 0 without any of the preset measurements.

The bench now damps trap with xmu=0.3 and holds late low during the preset run. The same
run with a 20 ps maximum step and undamped trap gives the same settling time (701 ns) but
takes five minutes.
