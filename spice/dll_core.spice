* dll_core: receiver, line, taps, detector, pump, bias, window, divider and flags

.subckt dll_core ckin_p ckin_n tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ c[30] c[29] c[28] c[27] c[26] c[25] c[24] c[23] c[22] c[21] c[20] c[19] c[18] c[17] c[16] c[15] c[14] c[13] c[12] c[11] c[10] c[9] c[8] c[7] c[6] c[5] c[4] c[3] c[2] c[1] c[0]
+ f[14] f[13] f[12] f[11] f[10] f[9] f[8] f[7] f[6] f[5] f[4] f[3] f[2] f[1] f[0]
+ pre1 pre0 cp_en late_seen early_seen guard cmp_hi cmp_lo clk_div vdd vss

* receiver (its last starved stage is S0 in the line)
xrx ckin_p ckin_n rxo vdd vss rx

* line, 17 tap buffers, dummy stage on ck16
xline rxo ck0 ck16 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 vn vp
+ c[30] c[29] c[28] c[27] c[26] c[25] c[24] c[23] c[22] c[21] c[20] c[19] c[18] c[17] c[16] c[15] c[14] c[13] c[12] c[11] c[10] c[9] c[8] c[7] c[6] c[5] c[4] c[3] c[2] c[1] c[0]
+ f[14] f[13] f[12] f[11] f[10] f[9] f[8] f[7] f[6] f[5] f[4] f[3] f[2] f[1] f[0] vdd vss line

* replica bias and ladder
xbias vctrl vn vp vhi vlo vpf vpm vps vdd vss bias

* detector on ck0 and ck16
xpd ck0 ck16 late vdd vss pd

* pump gate: run is high while the clock runs and falls 3D/4 after the last tap0 edge
xpg tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 run vdd vss pgate

* charge pump, filter and preset
xcp late run cp_en pre1 pre0 vpf vpm vps vn vp vctrl vdd vss cp

* window comparators on vctrl
xwin clk_div vctrl vhi vlo cmp_hi cmp_lo vdd vss window

* divider and flags hang on tap0 inside its 2 fF
xdiv tap0 clk_div vdd vss div8
xflags late tap0 tap4 tap12 clk_div late_seen early_seen guard vdd vss flags

* dummy: divider and flags load tap0 with about 0.7 fF of its 2 fF (the pump gate loads every tap alike)
ctap0 tap0 vss '1.3f*cscale'
.ends dll_core
