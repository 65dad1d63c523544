# model: every band code reported illegal

The first lock runs stopped at the first input edge with "band lines not a thermometer code" while c
and f were all zeros. The line model tested `$isunknown({c, f})`, and Icarus 13 returns 1 for that
concatenation even when both vectors are known. We test `$isunknown(c)` and `$isunknown(f)` apart,
which a short Icarus case confirms.

The same runs showed a second cause behind it. The benches set `rst_n = 0` in its declaration, which
gives no falling edge, so an asynchronous reset in dll_ctrl never fired and c stayed unknown until the
first clk_div edge. The lock and ramp benches now start `rst_n` unknown and drive it low at 1 fs.
