# cmp: kickback on the ladder tap over 0.2 mV at ff with heavy passives

At the crossing ff, 0.735 V, -40 C with rscale = cscale = 1.2, cmp_tb.sp gave 0.204 mV of kickback
on inn at 0.35 V common mode (0.196 and 0.191 mV at 0.54 and 0.70 V), against the plan's 0.2 mV.
Offset stayed at 0.08 mV. This is the case left open in cmp-preamp-node-caps.md (0.20 to 0.21 mV at
ff, -40 C), a little worse here. Run: `make crossings` at bdebd0c, 84 CPU seconds.

The kick is the latch's charge coupling back through the input pair onto the tap, so its size is
that charge over the tap's capacitance. The bench puts 50 fF on inn behind 50 kohm.

Proposed fix, in the bias cell: place a capacitor of at least 100 fF from vhi and from vlo to vss.
A copy of the same deck with 100 fF on inn (and on its reference copy) gave 0.102 mV at worst and
an offset of 0.038 mV, with clock-to-out unchanged at 44 ps (82.7 CPU seconds, build folder only).
Note that the ladder taps in the bias cell carry only wire capacitance today, behind about 21 kohm
at vhi and 35 kohm at vlo (rscale 1), so the bench's 50 fF is itself an assumption that the
capacitor would make true.

The kickback bench (`make kickback`) later measured the kick on the real nodes at this crossing,
with the bias cell's ladder and the pump's Cf in place of the stand-ins. vctrl moved by at most
23 uV within a cycle and by 6 nV net per divided cycle, while the taps kicked by 5.7 mV (V_hi) and
8.9 mV (V_lo) on their wire load and settled to under 0.1 uV before the next decision (document
"Window comparators"). Whether the plan's 0.2 mV applies to vctrl, where it is met, or to the tap,
where the real kick is far larger but gone by the next decision, is open, and the capacitor above is
not placed.
