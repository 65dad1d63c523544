# loop: the held transistor run never saw an early decision

The first held run at tt started where the settle run had locked, yet every one of its 40 decisions was
late and vctrl only moved further from the lock point. At the nodes, ck16 was already 0.2 ps early against
ck0, so the detector was answering for edges that differed in shape: ck0 rose in 11.7 ps and ck16 in
18.4 ps. S0, which drives ck0, and the dummy stage on ck16 had their units tied off. An unloaded first
inverter switches fast, so the dummy's input showed more Miller charge to ck16 than S1's input showed to
ck0, and S0's own edge into ck0 was sharper than S16's into ck16. The detector's inputs then crossed their
thresholds at different points of the two edges. Tap 0 also carried only about 1.2 fF against 2 fF on
tap 16, which put a further 3.9 ps between the tap-level and node-level errors.

S0 and the dummy stage now take the same band lines as S1, so ck0 and ck16 are driven and loaded alike,
and dll_core makes up tap0's 2 fF with a 1.3 fF dummy beside the divider and the flags. The fit run then
gave a tap-minus-node offset of 0.34 ps.
