# loop: the pump block run found no operating point at cold ff

The loop bench measured Icp for the model with operating points of the bias cell and pump, driven
through inverter pairs. At ff and -40 C the first operating point failed after gmin and source
stepping ("Transient op failed, timestep too small"), the deck printed no figures, and the whole
loop bench stopped before its held run (sign-off run on a clone of 55bd235).

The model bench had met the same problem and measures the pump with DC sweeps from the top of the
window down, with static logic levels and a 100 GOhm shunt where 1 TOhm does not converge
(modelbench-pump-cold-op.md). The loop bench now calls those functions in benches/blocks.py for its
five levels, so both benches measure the pump alike. With it the loop bench at ff ran to the end:
locked, phase error 0.47 ps, and a period step within 16.7 % of the model.
