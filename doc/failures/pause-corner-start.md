# Pause bench: the lock point at ff and the start kick at ss and ff

The pause bench was written for tt and did not start cleanly at the other corners. Two things had
to change before its decks could run there (transistors, whole core).

## Lock point at ff

The first lock-only run at ff (commit 2455577) stopped in its fit run. The band run at the middle
preset level (0.4667 V at -40 °C and 0.735 V) read -349.0 ps at band 192, -219.3 ps at 320 and
-6.0 ps at 511, so the crossing lay above the codes (516 by the secant), and the fit run at band 511
could not reach the period anywhere in its 30 mV span. The line at ff is too fast at the middle
level, which is why the start-up releases at the slow level there.

The bench now takes the band and fit runs to the slow level when the middle level's crossing lies
above band 511, and to the fast level when it lies below band 0 (commit e0bd29f). At ff the slow
level (0.3412 V) crossed at 343.6, the lock point is band 346 at 0.34368 V, and the fit gives Kd =
5.4 ps/mV there, some nine times that at ss (lock-only run at ff, 575 CPU seconds).

## Start kick

The tt pause runs were made with the 4-fin window comparators. With the cascoded cell every
whole-core run from zero volts sees vctrl jump by a few mV before the pump is enabled, and the pause
decks start under uic from zero like the loop bench's. The pump moves vctrl by about 52 µV a cycle
at ss and 12 µV at ff, so a start 3.0 mV (ss) or 2.5 mV (ff) off the lock point is 58 or 200 cycles
away, and the loop would still have been pulling in when the first pause came at cycle 30.

The bench now makes a kick run of the deck up to the pump's enable and starts every deck lower by
the move, as the loop bench's held runs do. It also holds the start nodes through the loop bench's
start clamps and starts the bias cell at its operating point too (commit 2455577). The kick run
measured +3.005 mV at ss and +2.503 mV at ff, against +4.13 and +2.55 mV in the loop bench's own kick
runs at those corners.

Note that the tt figures of the pause bench come from the 4-fin cell and the older start, and were
not run again.
