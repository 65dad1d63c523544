# Planted fault: the one-fin tap buffer patch never reached the netlist

The planted fault tests/faults/circuit_tapbuf_one_fin.patch changes cells/tapbuf.sch. In the CI run
on a clean clone of 132f173 it was not caught: "no item of spec:spacing went from pass to fail", and
the fault's mismatch run printed exactly the clean figures (1.83 ps). signoff copies the project with
its build folder and applies the patch to the copy, but the benches read the cell netlists in
build/xschem, which were made before the patch. The window fault patches spice/window.spice, which
the decks include directly, so it needs no build. Our own check of the tapbuf fault ran `make
netlists` in the patched worktree by hand, which hid the difference (3.54 ps there).

Fix: the [[fault]] entry runs `make netlists` as its build, so xschem makes the patched cell's
netlist in the copy before the row runs. Checked with `signoff run signoff/dll.toml --only faults`
after the fix (in a run of `signoff run signoff/dll.toml --only faults` after the fix, the fault copy's spacing row read 3.54 ps against 2 ps and failed).
