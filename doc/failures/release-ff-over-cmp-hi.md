# power: at ff and 1.8 GHz the lock point of the release band lies over cmp_hi

The power bench at ff (branch run on bc486ad, transistors, outside CI) found the start-up's
release at band 444 of the fast level (0.5922 V). There the line is 1.37 ps slow, and with Kd only
0.118 ps/mV at the top of the window the pump has to raise vctrl to 0.6021 V before tap 16 reaches
its lock point. The high comparator trips at 0.6017 V at ff (model bench's window run in the CI run
on 4eeaef2), 1.0 mV under vhi, so the IP would see cmp_hi before lock and the logic would step the
band down to 443 and settle about 9 mV lower. The bench holds band 444, so its held run sits
0.4 mV over the comparator's threshold, a point the IP leaves.

The model bench's start-up at ff and 1.8 GHz ended at band 443 and 0.5965 V in the CI run, which
agrees with a step down after release (and with the detector reading of
doc/failures/loop-release-detector-reading.md). Power at band 443 and 444 differs by one unit in
one stage, so the power figure at ff (1.378 mW, not a row) is not in doubt. The benches do not
model band search after release.

This is open. The fast preset lies 9.5 mV under the comparator's threshold at ff, while a release
can leave the line up to a code step (1.11 ps here) plus the detector's own offset slow, which at
0.118 ps/mV is about 10 mV of vctrl. Third review, finding 18 (comparator offset against the same
10 mV) is the related open item.
