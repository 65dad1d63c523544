# cmp: capacitors on the preamplifier outputs

To bring the ff, -40 C kickback on inn under 0.2 mV we put 3 fF on each preamplifier output
(an, ap), so that the latch's kick is divided down before it couples back through the input
pair. Kickback fell to 0.036 mV, but at 0.35 V common mode the comparator then flipped at
-9.5 mV on the falling ramp and missed a 40 mV step decision.

The 100 kohm loads and 3 fF hold the previous decision's kick for longer than the reset
phase at that corner, so the next decision starts with a memory. We removed the capacitors.
Without them the same corner shows a hysteresis of about 1.3 mV each way, centred within
0.07 mV, and kickback of 0.20 to 0.21 mV. The fix is still open.
