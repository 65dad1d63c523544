# model: lock bench never left the first preset

With dll_ctrl from rtl/ in place of the development stand-in, the lock bench held band 0 at the fast
preset level for all 8000 cycles at every frequency. The watchdog in dll_ctrl reported clk_div
absent, so the sequencer stayed in reset. The bench toggled pclk every 4999 time units, meant as
5 ns, but the model benches run at 1 fs a unit, so pclk ran at 100 GHz and the watchdog's 16-cycle
limit passed in 160 ps, long before any echo through clk_div could return.

The lock and ramp benches now toggle pclk every 4,999,999 fs (near 100 MHz, unrelated to the input
clock). The runs then locked within 745 to 1361 input cycles on the development set.
