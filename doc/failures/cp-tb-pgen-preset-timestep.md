# cp testbench: the pulse generator stops the preset run and the cold sweeps

When cp_tb.sp got a pgen on a 1.5 GHz clock for the pulse width, its 100 ps preset run stopped with
"timestep too small", first inside the generator's clock driver at 0.6 ns and, with that clock
held low by an alter, inside the late driver at the first preset edge (20 ns). The log ended
without the preset figures. The same run without the generator completed, with the same settling
times as before (188.6 ns and 110.9 ns at tt). With the generator powered, the pump sweeps at tt
-40 C found no operating point either (source stepping failed at the first level), so that run
of `make pump` printed no figure at all.

The generator, its clock driver and its load now run from their own source, vpgsupply, which is
at 0 V except during the pulse run. That run starts from zero volts (uic), so it needs no operating
point with the generator on. With the generator off the preset run completes and gives 188.55 ns
and 110.92 ns at tt.
