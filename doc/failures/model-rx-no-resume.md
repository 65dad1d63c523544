# model: receiver could not resume after an input clock stop

The receiver model took the high time of tap0 from the period of the cycle that had just ended.
After a stop of the input, that period is the whole gap, so tap0 stayed high for half of the gap
and every input edge in that time was lost. The detector then made fewer decisions than there
were cycles, and its assertion fired. The logic bench worked around it by stopping clk_div between
the model and dll_ctrl instead of stopping the input.

A cycle more than twice as long as the one before is now treated as a gap, and its high time is
taken from the cycle before. tap0 toggles again from the first edge back, as a real receiver does.
The clock_stop case now stops ckin for 3 us at 1.5 GHz on the tt set. locked fell 17 APB cycles
after the stop, the fast preset was held with the pump off for the rest of the outage, and the loop
locked again 804 input cycles after the clock returned, with no model assertion.
