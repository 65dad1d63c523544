# loop: the node error put the release one code low at ss

The first version of the release search read a band run as late where ck16 trailed the next ck0 by
more than the detector block's offset (-0.002 ps). The loop bench at ss then released at band 169
of the fast level, where that node error was +0.57 ps. The core's own detector read the same run
early after its first cycle (decisions 100000), and band 170, at +3.29 ps, late. The sequencer
therefore releases at band 170, and the run was stopped in its settle run.

In the core the detector decides up to about a picosecond past the node crossing. The held loops
of the CI run on 4eeaef2 locked with tap 16 at +0.35, -0.10 and +0.47 ps at tt, ss and ff, and with
the fit runs' tap-minus-node offsets of -0.45, -1.37 and +0.22 ps, ck16 then trails the next ck0 by
about +0.8, +1.3 and +0.25 ps. The detector block measures its offset between line-like nodes whose
edges are faster than the core's ck0 and ck16 (39 to 42 ps at the lock bands), so it misses this.

The search now reads every band run from the detector's own decisions after the first two cycles,
late if any is (`reads_late` in benches/benchcommon.py), and runs its secant on the tap-16 error,
whose zero lies within 0.5 ps of the detector's decision at every corner. The power bench reads the
core's detector in the same way, and the mismatch bench reads the detector of its own line deck.
The loop bench at ss then released at band 170 and held lock there (branch run on 7926eba).

Note that the mismatch bench's line deck is not the core. At band 169 of the fast level at ss its
ck16 trails the next ck0 by +1.72 ps, against +0.57 ps in the core, and its detector reads late
there, so the mismatch bench releases one code lower than the loop bench (band 169).

The model takes `pd_offset` as the detector block's offset plus the tap-minus-node offset, so it
also decides at the node crossing. Its start-up at ss and 1.5 GHz ended at band 169 in the CI run,
one code below the transistor release. This is open: the model bench is not changed here.
