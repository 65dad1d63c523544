# Sequencer: loss declared while the pump pulls back a tracking step

With the pulsed pump a tracking step moves tap 16 by one band step u (about 2 ps at tt, up to 7 ps at
an even coarse carry at ss) and the pump pulls it back at 0.005 to 0.05 ps a cycle, so the loop can
read one-sided for longer than the loss count (K = 32 divided cycles, 256 input cycles). At ss near
the window's slow end that is up to 1,500 input cycles. The sequencer would then declare a loss at
every such step, and a loss returns to the preset.

## Fix and the two versions that failed

The sequencer holds the loss count off after a tracking step until the loop has settled again,
for at most 255 divided cycles from the step, and a second step before that ends the hold-off. The
logic bench's cases slew_tt (K set to 4 through LOCKCFG, so that the pull-back is longer than K) and
slew_loss_tt at 1.2 and 2.0 GHz (the input leaves after a step; lock must fall within 255 + K
divided cycles) guard it.

| Version | slew_tt | slew_loss 1.2 GHz | slew_loss 2.0 GHz |
|---|---|---|---|
| no hold-off | 6 losses in 6 steps | 34 cycles | 34 cycles, vctrl past the line table while locked |
| ends on the first cycle with both flags, reloaded by every step | 6 losses, the stale cycle right after the step ended it | 34 cycles | over 1,148 cycles, every step reloaded it |
| two stale cycles passed over, ends on one cycle with both flags, a second step ends it | pass on the development set, 1 loss on the measured tt set | 286 cycles | 44 cycles |
| three stale cycles, ends after 4 cycles in a row with both flags, bounded from the step | pass, 0 losses | 286 cycles | 44 cycles |

The third version failed on the measured tt set because the detector's timing noise in the model
(0.59 ps) gave one divided cycle with both flags in the middle of a pull-back at -1.4 ps, which
ended the hold-off, and four one-sided cycles later lock fell. The flags of the cycles right after
a step were registered before the band changed, so they are passed over too.

slew_loss_tt_2.0GHz stays a listed miss of the logic bench: after the input leaves the line's reach,
lock stands for about 44 divided cycles while vctrl runs past the top of the line table, and the
sequencer without the hold-off does the same after 34. That is finding 14 of the third review (lock
should fall with the guard), which is not built yet.
