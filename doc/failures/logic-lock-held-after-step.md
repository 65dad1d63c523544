# logic: lock held through a step of the input across the range

With loss of lock detected only by the one-sided count, a step of the input from 1.2 to 1.8 GHz
while locked left `locked` high for the whole count. The line then sits at D = 1.5T, outside the
guard's window, so the guard is low in every divided cycle, but the flags stay one-sided only
while the pump slews, and tracking kept stepping the band in the meantime. On the tt set at 1.2
GHz with the sequencer of commit 896ebe0 and K = 32, `locked` fell 34 divided cycles after the
step, tracking moved the band three times in locked cycles with the guard low, and vctrl left the
line table while locked (logic bench case step_tt_1.2_to_1.8GHz run by hand on that sequencer).

The sequencer now also declares a loss after four divided cycles in a row with the guard low, and
a locked cycle with the guard low clears the tracking run. The same case now loses lock 6 divided
cycles after the step, with no band step while locked, and locks again at 1.8 GHz after 760 input
cycles. One missing input edge gives one divided cycle with the guard low, so it costs no lock.
