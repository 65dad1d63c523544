# Jitter estimate: the control path's white plus K/f fit missed the bias noise

The estimate fitted every .noise spectrum of the control path with S = white + K/f up to 10 GHz and
never printed how well the fit held. The bias cell's noise on vn and vp, referred to vctrl, is not of
that shape. At ss it lies between 4 and 5e-16 V²/Hz from 10 to 200 MHz, falls to half of that near
600 MHz and drops steeply above 1 GHz, so the least-squares fit followed the flicker below 1 MHz and
the tail above 10 GHz. It was 4 times below the simulated spectrum at 10 MHz, 25 times at 100 MHz
and 43 times at 400 MHz, a relative misfit of 98 %. The pump's spectra rise above 100 MHz and were
missed by up to 9.5 (sourcing) and 17.5 times (sinking) in the band, but integrated on Cf they
matter little. Every stage shares vn and vp, so the error reached tap 16 in full. sigma_e, the
detector's timing noise that the model's bandwidth runs use, held only the white noise of the line,
receiver and detector and left the bias noise out altogether.

The kicks had a second gap. At τ = +0.6 the receiver's and the line stage's shifts were still 39 to
54 % of their peak, and at -1.2 up to 34 % (rxo), so h was cut off at both ends for those classes.

| Class | Shift at τ = -1.2 / +0.6, share of the peak (ss) |
|---|---|
| rx_pair_a | 26 / 39 % |
| rx_pair_b | 11 / 48 % |
| rx_out | 34 / 54 % |
| stage_mid | 20 / 40 % |
| stage_out | 11 / 46 % |
| tapbuf_mid, tapbuf_out, detector_a | 14 % at most / 1 % at most |

These shares come from a development run of the estimate alone at ss (transistor schematics, commit
ac31d5c) on the lock point of the line table in tests/cases/model_ss.params (band 151, vctrl
0.4221 V), which the model bench runs below reached as well. With kicks out to ±1.8, the first model
bench run (commit 2f523a4) stopped in the new check. The stage's mid node still moved by 0.286 ps at
-1.8, 11 % of its peak, and fell only from 0.53 to 0.29 ps between -1.2 and -1.8. Before its edge
that node is held by its starved device alone, which would let a kick there decay slowly, but we
have not traced it. Every other class had fallen under 10 % at both ends. With the stage from -2.4,
the second run (commit ceaea79) stopped on tap16 at -1.2, which read 15 % of its peak there against
2 % in the first run and 14 % in the development run, each clear of twice its scatter (0.023 ps in
the second run). The tap buffer is now kicked from -1.8.

Fix. The control path now uses the simulated spectra themselves, interpolated in log-log between
the sweep's points (10 a decade, 1 kHz to 100 GHz), and a frequency outside the sweep stops the
estimate. The log prints the factor by which a fit would miss each spectrum in the band, and the
bench prints the span that the interpolation covers. sigma_e now carries the bias noise as the
detector sees it, through |E|² of the loop up to f_in/2, solved together with the loop gain that
sigma_e sets. The receiver is kicked from τ = -1.8 to +1.8, the line stage from -2.4 to +1.8 and
the tap buffer from -1.8 to +0.6, in steps of 0.6. The estimate stops when the first or the last sample of any class is still above
10 % of its peak and clear of twice the scatter. The pump's share takes the pump's duty as an argument (1 today) for the pulsed
pump to come.

## Figures

Both columns are estimates from simulated sensitivities and device noise, from the model bench at ss
on transistor schematics, at 1.5 GHz on band 151 and vctrl 0.4221 V. The run after the fix is
`signoff sim signoff/dll.toml model --corner ss -j 2` with MODEL_WORKERS=2 at commit d3600dd.

| Figure | Before (CI run on c561f38) | After (commit d3600dd) |
|---|---|---|
| `jitter_rms_ps` | 0.518 ps | 0.621 ps |
| `sigma_e_ps` | 0.651 ps | 0.745 ps |
| Share of the variance: line, receiver, tap buffer 16, detector, control path | 70, 14, 13, 1, 2 % | 49.4, 10.0, 8.2, 0.5, 31.9 % |
| Control path at tap 16, rms (`noise_control_rms_ps`) | 0.07 ps | 0.351 ps (pump 0.018, bias 0.350) |
| Bias part of sigma_e (`noise_sigma_e_bias_ps`) | none | 0.375 ps |
| Loop gain g, -3 dB of the linearised loop | | 0.0385, 9.8 MHz |
| Largest share of the peak at the first and the last τ | 34 and 54 % (development run) | 6.7 and 1.9 % |
| Kicks, cycles of the two kick decks | 64, 30 and 25 | 102, 38 and 41 |
| CPU of the kick decks, of the whole estimate | 701 s, 814 s (development run) | 789 s, 886 s |

The white noise at the detector alone gives 0.644 ps in the run after the fix, so the bias noise
raises sigma_e by 16 %. With the white plus K/f fit on the same run's spectra and loop, the control
path would give 0.069 ps, the figure that the CI run's 2 % share stands for. The kick decks now run
24 more cycles in all (79 against 55), and the longer deck 11 more (41 against 30). At the 10 CPU
seconds a cycle of the run above that is about 240 CPU seconds for each model bench run. The CPU
per cycle depends on what runs beside the bench, which is why the development run's 55 cycles cost
701 s.

In the same run the model's bandwidth row gave 10.68 MHz (bw_1200_50), against 23.7 MHz in the CI
run. The lower loop gain of a larger sigma_e accounts for a 13 % drop, not for half, and we have
not looked into the rest yet.

The run at d3600dd was still on the whole-cycle pump's loop step (Kd · Icp · T / Cf) with the pump's
noise at a duty of one, because the estimate's control deck then wired the pump without its new
pulse pin. The estimate now takes the step as Kd · Icp · pump_pulse / Cf and the pump's noise at a
duty of pump_pulse over T, and the lock point reads the line table as ln D, as the model does.

## The receiver's kicks at ff

On those wider kicks the first model bench run at ff stopped in the margin check: rx_pair_a's largest
kick moved rxo by 0.215 ps against five times a read-out scatter of 0.044 ps. The receiver's nodes
are small and fast at ff, so 5 % of their charge swing barely clears the scatter there. They are now
kicked with 10 % of their swing (still in plus and minus pairs, so the even-order part cancels),
and the run at ff on commit 0c80525 passed, with a jitter estimate of 0.349 ps and sigma_e of
0.410 ps (transistor schematics, model bench at ff).
