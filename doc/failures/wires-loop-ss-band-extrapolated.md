# Loop bench at ss with doubled wires: band chosen from an extrapolated crossing

With cwire doubled to 0.3 fF, the loop bench at ss stopped before its held run with "settled vctrl
0.43915 V lies outside the fit run's 0.40756 to 0.43753 V" (`signoff sim signoff/dll.toml loop
--corner ss --at cwire=3e-16`). No row got a figure.

The heavier wires slow the line, so at 1.5 GHz the crossing moves down to about band 96, below the
band run's lowest code. The band run measured +42.7 ps at 116 and +224.6 ps at 192, and the secant
through them put the crossing at 98, so the bench chose band 100. D(b) bends at the low codes, and at
band 100 the fit run still read +10.8 ps at the middle preset instead of the expected +4.8 ps. The
settle run then saw only late decisions and came to rest 1.6 mV above the top fit level, which the
held run's start correction cannot use.

The loop itself did what it should. vctrl moved the right way, and the pump and detector blocks
were normal (Icp 68.6 nA at vpm, offset -0.002 ps).

To check the loop itself, we ran a copy of the bench (in the build folder) with the band run's
codes moved from 192 and 320 to 96 and 192. The secant then placed the crossing near 94, and the
loop locked at ss with doubled wires in band 96: phase error 0.12 ps, dither 0.18 ps, model_match
9.7 % (1,816 CPU seconds, at commit 66fe049).

Proposed fix, in benches/loop.py: while the secant's crossing lies outside the codes already run
(98 here, below 116), run one more band run there and take the secant again through the two nearest
codes, for at most two extra runs. Otherwise the fit span could follow the settled vctrl. Until that is in, the doubled-wire loop rows at ss have no
figure in the wire study.
