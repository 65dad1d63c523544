# bias: regenerated vn stuck at 0.32 V

The first bias rebuilt vn with a second replica stack, diode-connected at its starve device, fed from
vp. Above vctrl = 0.33 V the current of the replica stacks is limited by their 1- and 2-fin inverter
copies rather than by the starve copy, so the second stack saw no more current and vn stayed at
0.32 V while vctrl went on to 0.58 V. The fast end of the window did nothing.

We dropped the second stack and tie vn to vctrl through 1 kohm, so vn is vctrl and only gates load it.
vp still comes from the replica stack, whose limiting at high vctrl is what balances rise and fall there.
