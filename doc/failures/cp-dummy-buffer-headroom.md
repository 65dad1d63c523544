# cp: dummy buffer as a plain follower

The dummy buffer started as a five-transistor follower. Its output stage is the PMOS mirror,
which runs out of drain voltage when the dummy sits near vdd, so the dummy settled 22 mV
below vctrl at 0.54 V and 110 mV below at 0.68 V (tt). The steering nodes then carry that
difference across every switch and dump it on vctrl as charge.

The buffer now has a second stage, an lvt PMOS source with an NMOS sink, and Miller
compensation. Its mirror loads are lvt and sized at half the output device, so the first
stage rests with both drains at the same voltage. The dummy now stays within 1 mV of vctrl
up to 0.60 V and within 3 mV at 0.64 V.
