# Jitter estimate at ff: detector kicks reached the receiver's read-out

The first model bench run at ff with the estimate stopped in its own check: the largest kick on the
receiver's amp_a moved ck4 by 0.161 ps, under five times the 0.035 ps scatter of the unkicked
cycles. The unkicked cycles themselves were the problem. One of them came 0.11 ps early at ck0 and
every node after it, and the detector's an read-out scattered by 0.10 ps. In lock the detector's two
inputs switch together, so a kick on bn lands on the edge of ck0 of the next cycle, and a kick on an
on the ck0 edge of its own cycle. Both reach ck0 through the input inverters and the latches, and
the receiver's shift is read at ck4, downstream of ck0. With kicks of both signs in a row, such a
disturbance does not cancel.

Fix: the receiver's kicks start only after the last detector kick, so no receiver read-out shares
its cycle with a kick on an, and bn is no longer kicked. It takes the sensitivity of an, since the
detector's B input stage is the mirror image of its A input stage. Kicks grew from 3 to 5 % of the
node's charge swing, and four values of τ (-1.2, -0.6, 0 and +0.6) keep the run near its CPU budget.

Run: `signoff sim signoff/dll.toml model --corner ff` at commit c07498b, transistor schematics.
