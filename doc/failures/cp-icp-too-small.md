# cp: pump current five times too small in the loop

In the settling run of the loop bench at tt, vctrl rose by 3.9 uV a cycle with late held high and
Cf = 2 pF, which is 12 nA, while the pump's own operating point gives 84 nA at 0.427 V. The bias cell
was not the cause. With vctrl held at 0.427 V, the pump on the real bias and on the old stand-in of
cp_tb give the same current to 0.1 %.

The loop bench starts every run with uic, so all pump nodes begin at 0 V. vpu then lets the up
replica charge rep almost to vdd, and the amplifier drives vpu to its upper limit, where the up
device passes only about 12 nA. rep can come down only through the down replica, at
Icp/Ccr = 84 nA / 100 fF, or 0.8 mV/ns, so the replica loop needed about 270 ns to settle. The
settling run releases the pump after 4 ns and lasts 160 ns, so the up current stayed near 12 nA the
whole time. A pump run of the same cells with the same start reproduces 3.7 uV a cycle, and the
same run started from its operating point gives 28 uV a cycle (85 nA).

We cut Ccr to 10 fF, which still settles a 5 mV step of vctrl without overshoot at tt. From a cold
start the replica is now within 2 mV of vctrl after 27 ns at tt and 11 ns at cold ff. That was still
longer than the 2 to 4 ns that the loop bench allowed before it enabled the pump. The settle run now holds
the preset for 60 cycles (40 ns) before it releases the pump, and the held run starts the pump's replica,
dummy and mirror nodes at the values that the settle run ended with. The start-up sequence of the chip
holds the preset far longer.

At the same time the PMOS mirror to nb got a ninth stacked device, which brings Icp at vpm from
84 nA to 74 nA, so the tap-16 step at tt is 0.059 ps a cycle with Cf = 0.8 pF.
