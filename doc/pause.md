# Input pauses on the whole core

The pump only moves vctrl during the pulse that pgen makes after each falling tap0 edge. When the
forwarded clock stops, tap0 stops with it, no pulse follows, and only the pump's leakage reaches Cf.
So a locked loop should come back from a pause where it left, with vctrl moved by the leakage
alone, and the pause bench checks this on transistors.

## Bench

benches/pause.py (`make pause`) runs the whole transistor core at tt, 1.5 GHz, with every tap
loaded by 2 fF, from the lock point of a loop bench run at tt: its band, the initial vctrl and
the pump node voltages of the last held and step deck in the loop run folder. The pump is enabled
at cycle 3, and the loop then runs 40 cycles before the first pause and 16 cycles after each. A
pause of P holds ckin_p low and ckin_n high through the same 50 ohm sources, so the cycle before it
is P longer. The run is limited by its count of input cycles and uses the loop bench's maximum step
of T/200. A step of T/50 would cost far fewer time points in the quiet pauses, but the receiver
stopped that run with a timestep too small at its third input edge.

| Figure | Definition |
|---|---|
| `pause_P_vctrl_change_uv` | vctrl at the first rising tap0 edge after the pause less vctrl at the last falling tap0 edge before it |
| `pause_P_last_pulse_charge_ac` | Cf times the rise of vctrl during the last pulse before the pause |
| `pause_P_charge_after_last_pulse_ac` | Cf times the change of vctrl from the end of that pulse to the first tap0 edge after the pause |
| `pause_P_pulse_end_after_last_fall_ps` | end of the last pulse after the last falling tap0 edge |
| `pause_P_error_K_ps` | tap-16 error of cycle K after the return, t(tap16, n) - t(tap0, n+1) |
| `pause_P_dither_low_ps`, `_high_ps` | least and largest error over the complete limit cycles among the last 12 cycles before the pause, widened by 0.05 ps |
| `pause_P_return_cycles` | cycles after the return until the error lies within that band for the rest of the run |

A pause whose preceding cycles show no limit cycle has no dither band, and the bench then fails
after printing the other figures.

## Results

Transistors, one run at tt of `python3 benches/pause.py --loop build/loop-tt/spec/loop/tt --out
build/pause20 --pauses 20` at commit 5a9b195, from the lock point of the loop bench's second held
run at tt on 32592f7 (band 289, initial vctrl 0.449875 V). Only the 20 ns pause has been run. It
took 56 input cycles, 18,565 time points and 1,170 CPU seconds, so the 100 and 200 ns pauses at the
same step will cost a further 15,000 and 30,000 quiet time points at least.

| Figure (20 ns pause) | Value |
|---|---|
| Tap-16 error in the last cycle before the pause | +0.449 ps |
| Dither band before the pause (with the 0.05 ps margin) | +0.307 to +0.537 ps |
| Tap-16 error of the first three cycles after the return | -0.172, +0.281, +0.481 ps |
| Cycles until the error stays in the dither band | 2 |
| End of the last pulse after the last falling tap0 edge | 174 ps |
| `vctrl_change_uv`, last falling tap0 edge to the first rising edge back | -237.8 µV |
| `charge_after_last_pulse_ac` | -153.4 aC |
| vctrl drift from 1.5 ns after the last falling tap0 edge to the return | -4.7 µV in 18.3 ns |
| vctrl at the rising tap0 edge, last cycle before and second cycle after | 450.771 and 450.765 mV |

The pump stops with the clock. The last pulse ends 174 ps after the last falling tap0 edge, and no
pulse follows. The bench's two vctrl figures are not charge, though. While the line runs, vctrl
carries a ripple of about ±50 µV from the coupling of the switching line through the bias cell,
and once the last edges have left the line (about 1.3 ns after the last falling tap0 edge) vctrl
settles some 250 µV below its clocked level. The first edges back raise it again, and by the
second cycle vctrl at the rising tap0 edge is within 7 µV of its value before the pause (0.004 ps at
a Kd of 0.6 ps/mV). Over the quiet part of the pause vctrl drifts by -4.7 µV, which is -3.8 aC into
the 0.8 pF Cf, or -0.2 nA. That is more than the pump's own leakage at this level (-11.8 pA from the
loop bench's pump run) and may include the line's last nodes settling, but it moves tap 16 by
0.003 ps. The bench's charge figures should therefore be taken from the quiet part of the pause
and from vctrl at the same phase of the cycle, which is how they will be defined before the
longer pauses are run.
