# start-up: flags read before vctrl reached its preset level

The sequencer waited 4 divided cycles after each preset change, 17.8 ns at 1.8 GHz, while vctrl took
216 to 239 ns at ss (0.665 V, 125 C, passives at 1.2) to come within 1 mV of a level through the 140k
ladder and the 4-fin preset switches (τ 34 to 50 ns, preset bench's reset deck on the cells of
896ebe0). A pass therefore read its first codes with the line still moving towards the level, and the
model, whose preset was instant, could not show it. With the earlier τ in the ss set, the logic
bench's preset cases fail even with a wait of 16 cycles (up to 31 mV off at a read), and the slow
case reads its crossing one coarse code late and locks 9 bands away.

A longer wait alone would have cost about 1,850 input cycles at ff and 1.2 GHz and broken lock_time.
The ladder is now 17.5k and the switches 16 fins (lvt on vctrl's own), which brings the slowest
settling to 39.2 ns (slow_cold, middle to slow), and the wait is 16 divided cycles. The model's
preset settles with the measured τ, and the logic bench's preset cases fail on any read taken before
vctrl is within 1 mV of its level. doc/preset.md has the runs.
