# Power bench at ss: the release search stops at 1.8 GHz

The power bench runs at 1.8 GHz and finds the start-up's release point with the same search as the
loop bench. At ss (0.665 V, 125 C) band 256 at the fast level already gives D = 921 ps, 1.66T, and
band 511 gives more than 2T. The bench pairs each tap's edges with its neighbour's, and with D over
2T a tap has no edge after its neighbour's within the run, so the bench stops with "a tap has no
edge after its neighbour's, so the line did not run" (`signoff sim signoff/dll.toml power --corner
ss` at a8e3d0c, transistors). The row is at tt, so CI does not run it, but the datasheet has no
power figure at ss.

The sequencer itself does not need that reading, because a pass only asks whether band 511 reads
late, and beyond the detector's reach the sign of the error decides. The fix is to give the power
bench's band runs the loop bench's rule (the sign of the error where D lies more than T/2 from T)
before it pairs the taps. It is not built yet (signoff/pending, datasheet).
