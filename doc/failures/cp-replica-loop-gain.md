# cp: replica loop with a diode-loaded amplifier

The first pump set the up current with a differential pair whose diode load was mirrored
straight into the up device, and the amplifier tail came from vp. At vctrl = 0.40 V (tt) the
replica node settled 114 mV above vctrl and up and down currents differed by 11 %.

The tail current was tens of times the pump current, so the pair had to be driven far off
balance to hand the diode only Icp, and a single diode-loaded stage has no gain to spare.
We replaced it with a five-transistor amplifier whose output drives the up gates directly,
with a Miller capacitor from vpu to the replica node, and took the tail from nb so that it
tracks Icp. The replica node now sits within 0.3 mV of vctrl from 0.40 to 0.60 V.
