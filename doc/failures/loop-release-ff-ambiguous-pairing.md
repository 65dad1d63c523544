# Loop bench at ff: a band run beyond the detector's reach

The first CI run with the release-point search (on d6d5e96) failed the loop bench at ff before its
first settle run. At ff the fast level is 0.592 V, and band 256 there gives D of about 0.54T, a
tap-16 error of -306 ps at 1.5 GHz. The bench read the detector's decisions for every run with the
error under T/2, but the phase-error measure pairs a tap-16 edge with a tap0 edge only within 0.45T,
so it stopped with "its pairing is ambiguous". The loop bench had been run at ss and tt only, where
band 256 at the fast level lies much nearer T.

The detector itself reads early only from 0.55T (pd_tb.sp at tt), so between 0.45T and 0.5T its
decisions say nothing that the error's sign does not. The search now reads decisions only within
0.45T of T (DETECTOR_REACH in benches/benchcommon.py) and takes the sign of the error beyond, in
the loop, power and mismatch benches alike, with known-answer tests at -306 and +306 ps.
