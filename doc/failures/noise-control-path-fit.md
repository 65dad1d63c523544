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
2 % in the first run and 14 % in the development run, each clear of twice its scatter. The tap
buffer has been kicked from -1.8 since.

## Fix

The control path now uses the simulated spectra themselves, interpolated in log-log between the
sweep's points (10 a decade, 1 kHz to 100 GHz), and a frequency outside the sweep stops the
estimate. The log prints the factor by which a fit would miss each spectrum in the band, and the
bench prints the span that the interpolation covers. sigma_e now carries the bias noise as the
detector sees it, through |E|² of the loop up to f_in/2, solved together with the loop gain that
sigma_e sets. The estimate stops when the first or the last sample of any class is still above 10 %
of its peak and clear of twice the scatter.

| Class | τ, in units of its time scale |
|---|---|
| receiver (rx_pair_a, rx_pair_b, rx_out) | -1.8 to +1.8 in steps of 0.9 |
| line stage (stage_mid, stage_out) | -2.4 to +1.8 in steps of 0.6 |
| tap buffer 16 | -1.8 to +0.6 in steps of 0.6 |
| detector | -1.2 to +0.6 in steps of 0.6, as before |

The receiver's nodes are kicked with 10 % of their charge swing instead of 5 %. On the wider kicks
the first model bench run at ff (on the pulsed pump's branch) stopped in the margin check, because
rx_pair_a's largest kick moved rxo by 0.215 ps against five times a read-out scatter of 0.044 ps.
The receiver's nodes are small and fast at ff. The kicks still come in plus and minus pairs, so the
even-order part cancels, and the run at ff on commit 0c80525 passed.

The receiver's group waits for the detector's kicks and so sets the schedule's length. Kicked in
steps of 0.6 from -1.8 to +1.8, as first built, it made the two kick decks 38 and 41 cycles long
against 30 and 25 before, about 240 CPU seconds more a corner. The receiver's h is broad, so we
sampled it in steps of 0.9 instead. Re-read at those points, the shifts that the CI run on ce200f4
printed in steps of 0.6 at tt, ss and ff change the receiver's white variance by -2.3 to +0.5 %,
which is under 0.2 % of the total. The stage's h peaks sharply and the same re-reading moves it by
up to 32 % at steps of 1.2, so the stage keeps steps of 0.6. Its group is shorter than the receiver's
and costs no cycles. The schedule now has 90 kicks and decks of 30 and 33 cycles.

## Figures

Both columns are estimates from simulated sensitivities and device noise, from the model bench at ss
on transistor schematics, at 1.5 GHz on band 151 and vctrl 0.4221 V, with the whole-cycle pump. The
run after the fix is `signoff sim signoff/dll.toml model --corner ss` on commit 005429c.

| Figure | Before (CI run on a8180a3) | After (commit 005429c) |
|---|---|---|
| `jitter_rms_ps` | 0.518 ps | 0.621 ps |
| `sigma_e_ps` | 0.651 ps | 0.745 ps |
| Share of the variance: line, receiver, tap buffer 16, detector, control path | 70.2, 14.5, 12.7, 0.9, 1.8 % | 49.2, 10.2, 8.3, 0.4, 31.8 % |
| Control path at tap 16, rms | about 0.07 ps (not printed) | 0.351 ps (pump 0.018, bias 0.350) |
| Bias part of sigma_e (`noise_sigma_e_bias_ps`) | none | 0.375 ps |
| Loop gain g, -3 dB of the linearised loop | 0.0441, 11.3 MHz | 0.0385, 9.8 MHz |
| Largest share of the peak at the first and the last τ | 34 and 54 % (development run) | 6.7 and 1.4 % |
| Kicks, cycles of the two kick decks | 64, 30 and 25 | 90, 30 and 33 |
| CPU of the kick decks, of the whole estimate | 553 s, 650 s | 560 s, 638 s |

The CI run on a8180a3 ran the same benches as the one on c561f38 and gave the same figures. The
white noise at the detector alone gives 0.644 ps after the fix, so the bias noise raises sigma_e by
16 %. With the white plus K/f fit on the same spectra and loop, the control path would give about
0.07 ps, the figure that the CI run's 1.8 % share stands for. A run on commit d3600dd, with the
receiver in steps of 0.6, gave 0.621 ps and 0.745 ps as well. The CPU figures depend on what runs
beside the bench. The CI run ran the old schedule with every bench of CI sharing the cores (10 s a
cycle), and the run after the fix had the machine mostly to itself (8.9 s a cycle).

In the same run the model's bandwidth row gave 12.2 MHz, at 1.2 GHz where the start-up locked (band
227, vctrl 0.5428 V), against 23.7 MHz in the CI run. At the lock point of that CI run's worst
figure (1.2 GHz, middle of the window) it gave 10.68 MHz, as the run on d3600dd did. The lower loop
gain of a larger sigma_e accounts for a 13 % drop there, not for half. The other five points that
both runs share fell by 8 to 22 %, so the 23.7 MHz looks like an outlier of the bandwidth runs'
scatter, which we have not checked by a rerun.
