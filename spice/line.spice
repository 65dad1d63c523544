* 16-stage delay line with its tap buffers
.subckt line rxo ck0 ck16 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14
+ tap15 tap16 vn vp c[30] c[29] c[28] c[27] c[26] c[25] c[24] c[23] c[22] c[21] c[20] c[19] c[18] c[17] c[16]
+ c[15] c[14] c[13] c[12] c[11] c[10] c[9] c[8] c[7] c[6] c[5] c[4] c[3] c[2] c[1] c[0] f[14] f[13] f[12]
+ f[11] f[10] f[9] f[8] f[7] f[6] f[5] f[4] f[3] f[2] f[1] f[0] vdd vss

* S0 repeats a line node for ck0, its units switched like S1's so that its edges match
xs0 rxo ck0 vn vp c[30] c[29] c[28] c[27] c[26] c[25] c[24] c[23] c[22] c[21] c[20] c[19] c[18] c[17] c[16]
+ c[15] c[14] c[13] c[12] c[11] c[10] c[9] c[8] c[7] c[6] c[5] c[4] c[3] c[2] c[1] c[0] f[0] vdd vss dstage

* stage k is band stage k-1, S16 has no fine unit
xs1 ck0 ck1 vn vp c[30] c[29] c[28] c[27] c[26] c[25] c[24] c[23] c[22] c[21] c[20] c[19] c[18] c[17] c[16]
+ c[15] c[14] c[13] c[12] c[11] c[10] c[9] c[8] c[7] c[6] c[5] c[4] c[3] c[2] c[1] c[0] f[0] vdd vss dstage
xs2 ck1 ck2 vn vp c[30] c[29] c[28] c[27] c[26] c[25] c[24] c[23] c[22] c[21] c[20] c[19] c[18] c[17] c[16]
+ c[15] c[14] c[13] c[12] c[11] c[10] c[9] c[8] c[7] c[6] c[5] c[4] c[3] c[2] c[1] c[0] f[1] vdd vss dstage
xs3 ck2 ck3 vn vp c[30] c[29] c[28] c[27] c[26] c[25] c[24] c[23] c[22] c[21] c[20] c[19] c[18] c[17] c[16]
+ c[15] c[14] c[13] c[12] c[11] c[10] c[9] c[8] c[7] c[6] c[5] c[4] c[3] c[2] c[1] c[0] f[2] vdd vss dstage
xs4 ck3 ck4 vn vp c[30] c[29] c[28] c[27] c[26] c[25] c[24] c[23] c[22] c[21] c[20] c[19] c[18] c[17] c[16]
+ c[15] c[14] c[13] c[12] c[11] c[10] c[9] c[8] c[7] c[6] c[5] c[4] c[3] c[2] c[1] c[0] f[3] vdd vss dstage
xs5 ck4 ck5 vn vp c[30] c[29] c[28] c[27] c[26] c[25] c[24] c[23] c[22] c[21] c[20] c[19] c[18] c[17] c[16]
+ c[15] c[14] c[13] c[12] c[11] c[10] c[9] c[8] c[7] c[6] c[5] c[4] c[3] c[2] c[1] c[0] f[4] vdd vss dstage
xs6 ck5 ck6 vn vp c[30] c[29] c[28] c[27] c[26] c[25] c[24] c[23] c[22] c[21] c[20] c[19] c[18] c[17] c[16]
+ c[15] c[14] c[13] c[12] c[11] c[10] c[9] c[8] c[7] c[6] c[5] c[4] c[3] c[2] c[1] c[0] f[5] vdd vss dstage
xs7 ck6 ck7 vn vp c[30] c[29] c[28] c[27] c[26] c[25] c[24] c[23] c[22] c[21] c[20] c[19] c[18] c[17] c[16]
+ c[15] c[14] c[13] c[12] c[11] c[10] c[9] c[8] c[7] c[6] c[5] c[4] c[3] c[2] c[1] c[0] f[6] vdd vss dstage
xs8 ck7 ck8 vn vp c[30] c[29] c[28] c[27] c[26] c[25] c[24] c[23] c[22] c[21] c[20] c[19] c[18] c[17] c[16]
+ c[15] c[14] c[13] c[12] c[11] c[10] c[9] c[8] c[7] c[6] c[5] c[4] c[3] c[2] c[1] c[0] f[7] vdd vss dstage
xs9 ck8 ck9 vn vp c[30] c[29] c[28] c[27] c[26] c[25] c[24] c[23] c[22] c[21] c[20] c[19] c[18] c[17] c[16]
+ c[15] c[14] c[13] c[12] c[11] c[10] c[9] c[8] c[7] c[6] c[5] c[4] c[3] c[2] c[1] c[0] f[8] vdd vss dstage
xs10 ck9 ck10 vn vp c[30] c[29] c[28] c[27] c[26] c[25] c[24] c[23] c[22] c[21] c[20] c[19] c[18] c[17] c[16]
+ c[15] c[14] c[13] c[12] c[11] c[10] c[9] c[8] c[7] c[6] c[5] c[4] c[3] c[2] c[1] c[0] f[9] vdd vss dstage
xs11 ck10 ck11 vn vp c[30] c[29] c[28] c[27] c[26] c[25] c[24] c[23] c[22] c[21] c[20] c[19] c[18] c[17]
+ c[16] c[15] c[14] c[13] c[12] c[11] c[10] c[9] c[8] c[7] c[6] c[5] c[4] c[3] c[2] c[1] c[0] f[10] vdd vss
+ dstage
xs12 ck11 ck12 vn vp c[30] c[29] c[28] c[27] c[26] c[25] c[24] c[23] c[22] c[21] c[20] c[19] c[18] c[17]
+ c[16] c[15] c[14] c[13] c[12] c[11] c[10] c[9] c[8] c[7] c[6] c[5] c[4] c[3] c[2] c[1] c[0] f[11] vdd vss
+ dstage
xs13 ck12 ck13 vn vp c[30] c[29] c[28] c[27] c[26] c[25] c[24] c[23] c[22] c[21] c[20] c[19] c[18] c[17]
+ c[16] c[15] c[14] c[13] c[12] c[11] c[10] c[9] c[8] c[7] c[6] c[5] c[4] c[3] c[2] c[1] c[0] f[12] vdd vss
+ dstage
xs14 ck13 ck14 vn vp c[30] c[29] c[28] c[27] c[26] c[25] c[24] c[23] c[22] c[21] c[20] c[19] c[18] c[17]
+ c[16] c[15] c[14] c[13] c[12] c[11] c[10] c[9] c[8] c[7] c[6] c[5] c[4] c[3] c[2] c[1] c[0] f[13] vdd vss
+ dstage
xs15 ck14 ck15 vn vp c[30] c[29] c[28] c[27] c[26] c[25] c[24] c[23] c[22] c[21] c[20] c[19] c[18] c[17]
+ c[16] c[15] c[14] c[13] c[12] c[11] c[10] c[9] c[8] c[7] c[6] c[5] c[4] c[3] c[2] c[1] c[0] f[14] vdd vss
+ dstage
xs16 ck15 ck16 vn vp c[30] c[29] c[28] c[27] c[26] c[25] c[24] c[23] c[22] c[21] c[20] c[19] c[18] c[17]
+ c[16] c[15] c[14] c[13] c[12] c[11] c[10] c[9] c[8] c[7] c[6] c[5] c[4] c[3] c[2] c[1] c[0] vss vdd vss
+ dstage

* dummy stage input on ck16, loaded like S1 so that ck16 sees the load of ck0
xdummy ck16 dummy_out vn vp c[30] c[29] c[28] c[27] c[26] c[25] c[24] c[23] c[22] c[21] c[20] c[19] c[18]
+ c[17] c[16] c[15] c[14] c[13] c[12] c[11] c[10] c[9] c[8] c[7] c[6] c[5] c[4] c[3] c[2] c[1] c[0] f[0] vdd
+ vss dstage

* tap buffers
xtb0 ck0 tap0 vdd vss tapbuf
xtb1 ck1 tap1 vdd vss tapbuf
xtb2 ck2 tap2 vdd vss tapbuf
xtb3 ck3 tap3 vdd vss tapbuf
xtb4 ck4 tap4 vdd vss tapbuf
xtb5 ck5 tap5 vdd vss tapbuf
xtb6 ck6 tap6 vdd vss tapbuf
xtb7 ck7 tap7 vdd vss tapbuf
xtb8 ck8 tap8 vdd vss tapbuf
xtb9 ck9 tap9 vdd vss tapbuf
xtb10 ck10 tap10 vdd vss tapbuf
xtb11 ck11 tap11 vdd vss tapbuf
xtb12 ck12 tap12 vdd vss tapbuf
xtb13 ck13 tap13 vdd vss tapbuf
xtb14 ck14 tap14 vdd vss tapbuf
xtb15 ck15 tap15 vdd vss tapbuf
xtb16 ck16 tap16 vdd vss tapbuf
.ends line
