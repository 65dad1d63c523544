v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=in}
C {opin.sym} -300 40 0 0 {name=p2 lab=out}
C {ipin.sym} -300 80 0 0 {name=p3 lab=vn}
C {ipin.sym} -300 120 0 0 {name=p4 lab=vp}
C {ipin.sym} -300 160 0 0 {name=p5 lab=c[30:0]}
C {ipin.sym} -300 200 0 0 {name=p6 lab=f}
C {iopin.sym} -300 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 280 0 0 {name=p8 lab=vss}
T {two equal inverters: a rising stage delay is t_fall(mid) + t_rise(out), a falling one the reverse,
so any pull-up to pull-down mismatch cancels and the pulse width survives the line} 120 -200 0 0 0.2 0.2 {}
T {first inverter, drives mid and the even coarse units} 120 -140 0 0 0.2 0.2 {}
C {pfet.sym} 200 0 0 0 {name=N1 model=pmos_slvt nfin=32}
C {lab_pin.sym} 180 0 0 0 {name=l1 lab=vp}
C {lab_pin.sym} 220 -30 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 220 30 0 0 {name=l4 lab=sp1}
T {32 fins: 1.6 x the inverter, light starving} 260 -10 0 0 0.2 0.2 {}
C {pfet.sym} 200 120 0 0 {name=N2 model=pmos_slvt nfin=20}
C {lab_pin.sym} 180 120 0 0 {name=l5 lab=in}
C {lab_pin.sym} 220 90 0 0 {name=l6 lab=sp1}
C {lab_pin.sym} 220 120 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 220 150 0 0 {name=l8 lab=mid}
T {20 fins: 16 x 1.25 for the weaker pmos} 260 110 0 0 0.2 0.2 {}
C {nfet.sym} 200 240 0 0 {name=N3 model=nmos_slvt nfin=16}
C {lab_pin.sym} 180 240 0 0 {name=l9 lab=in}
C {lab_pin.sym} 220 210 0 0 {name=l10 lab=mid}
C {lab_pin.sym} 220 240 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 220 270 0 0 {name=l12 lab=sn1}
T {16 fins: band 0 at the fast end under 32 ps at ss} 260 230 0 0 0.2 0.2 {}
C {nfet.sym} 200 360 0 0 {name=N4 model=nmos_slvt nfin=32}
C {lab_pin.sym} 180 360 0 0 {name=l13 lab=vn}
C {lab_pin.sym} 220 330 0 0 {name=l14 lab=sn1}
C {lab_pin.sym} 220 360 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 220 390 0 0 {name=l16 lab=vss}
T {32 fins: twice the inverter, light starving} 260 350 0 0 0.2 0.2 {}
T {second inverter, a copy of the first, drives out and the odd coarse units} 820 -140 0 0 0.2 0.2 {}
C {pfet.sym} 900 0 0 0 {name=N5 model=pmos_slvt nfin=32}
C {lab_pin.sym} 880 0 0 0 {name=l17 lab=vp}
C {lab_pin.sym} 920 -30 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 920 0 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 920 30 0 0 {name=l20 lab=sp2}
T {32 fins: equal to N1} 960 -10 0 0 0.2 0.2 {}
C {pfet.sym} 900 120 0 0 {name=N6 model=pmos_slvt nfin=20}
C {lab_pin.sym} 880 120 0 0 {name=l21 lab=mid}
C {lab_pin.sym} 920 90 0 0 {name=l22 lab=sp2}
C {lab_pin.sym} 920 120 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 920 150 0 0 {name=l24 lab=out}
T {20 fins: equal to N2} 960 110 0 0 0.2 0.2 {}
C {nfet.sym} 900 240 0 0 {name=N7 model=nmos_slvt nfin=16}
C {lab_pin.sym} 880 240 0 0 {name=l25 lab=mid}
C {lab_pin.sym} 920 210 0 0 {name=l26 lab=out}
C {lab_pin.sym} 920 240 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 920 270 0 0 {name=l28 lab=sn2}
T {16 fins: equal to N3} 960 230 0 0 0.2 0.2 {}
C {nfet.sym} 900 360 0 0 {name=N8 model=nmos_slvt nfin=32}
C {lab_pin.sym} 880 360 0 0 {name=l29 lab=vn}
C {lab_pin.sym} 920 330 0 0 {name=l30 lab=sn2}
C {lab_pin.sym} 920 360 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 920 390 0 0 {name=l32 lab=vss}
T {32 fins: equal to N4} 960 350 0 0 0.2 0.2 {}
T {16 even coarse units on mid, bottom-plate switched} 120 540 0 0 0.2 0.2 {}
C {capa.sym} 200 640 0 0 {name=C1[15:0] value="'2.0f*cscale'"}
C {lab_pin.sym} 200 610 0 0 {name=l33 lab=mid}
C {lab_pin.sym} 200 670 0 0 {name=l34 lab=plate_mid[15:0]}
T {2.0f: band 511 at the slow end over 880 ps at ff 125 C} 230 630 0 0 0.2 0.2 {}
C {capa.sym} 600 640 0 0 {name=C2[15:0] value="'cwire*cscale'"}
C {lab_pin.sym} 600 610 0 0 {name=l35 lab=plate_mid[15:0]}
C {lab_pin.sym} 600 670 0 0 {name=l36 lab=vss}
T {plate wire} 630 630 0 0 0.2 0.2 {}
C {nfet.sym} 900 640 0 0 {name=N9[15:0] model=nmos_rvt nfin=1}
C {lab_pin.sym} 880 640 0 0 {name=l37 lab=c[30],c[28],c[26],c[24],c[22],c[20],c[18],c[16],c[14],c[12],c[10],c[8],c[6],c[4],c[2],c[0]}
C {lab_pin.sym} 920 610 0 0 {name=l38 lab=plate_mid[15:0]}
C {lab_pin.sym} 920 640 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 920 670 0 0 {name=l40 lab=vss}
T {1 fin: 10 ps on the plate at ss, least drain on the plate} 960 630 0 0 0.2 0.2 {}
T {15 odd coarse units and the fine unit on out, so one more unit on either node is one code step} 120 760 0 0 0.2 0.2 {}
C {capa.sym} 200 860 0 0 {name=C3[14:0] value="'2.0f*cscale'"}
C {lab_pin.sym} 200 830 0 0 {name=l41 lab=out}
C {lab_pin.sym} 200 890 0 0 {name=l42 lab=plate_out[14:0]}
T {2.0f: equal to an even unit} 230 850 0 0 0.2 0.2 {}
C {capa.sym} 600 860 0 0 {name=C4[14:0] value="'cwire*cscale'"}
C {lab_pin.sym} 600 830 0 0 {name=l43 lab=plate_out[14:0]}
C {lab_pin.sym} 600 890 0 0 {name=l44 lab=vss}
T {plate wire} 630 850 0 0 0.2 0.2 {}
C {nfet.sym} 900 860 0 0 {name=N10[14:0] model=nmos_rvt nfin=1}
C {lab_pin.sym} 880 860 0 0 {name=l45 lab=c[29],c[27],c[25],c[23],c[21],c[19],c[17],c[15],c[13],c[11],c[9],c[7],c[5],c[3],c[1]}
C {lab_pin.sym} 920 830 0 0 {name=l46 lab=plate_out[14:0]}
C {lab_pin.sym} 920 860 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 920 890 0 0 {name=l48 lab=vss}
T {1 fin: equal to an even switch} 960 850 0 0 0.2 0.2 {}
C {capa.sym} 200 1080 0 0 {name=C5 value="'2.0f*cscale'"}
C {lab_pin.sym} 200 1050 0 0 {name=l49 lab=out}
C {lab_pin.sym} 200 1110 0 0 {name=l50 lab=plate_fine}
T {2.0f: equal to a coarse unit} 230 1070 0 0 0.2 0.2 {}
C {capa.sym} 600 1080 0 0 {name=C6 value="'cwire*cscale'"}
C {lab_pin.sym} 600 1050 0 0 {name=l51 lab=plate_fine}
C {lab_pin.sym} 600 1110 0 0 {name=l52 lab=vss}
T {plate wire} 630 1070 0 0 0.2 0.2 {}
C {nfet.sym} 900 1080 0 0 {name=N11 model=nmos_rvt nfin=1}
C {lab_pin.sym} 880 1080 0 0 {name=l53 lab=f}
C {lab_pin.sym} 920 1050 0 0 {name=l54 lab=plate_fine}
C {lab_pin.sym} 920 1080 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 920 1110 0 0 {name=l56 lab=vss}
T {1 fin: equal to a coarse switch} 960 1070 0 0 0.2 0.2 {}
T {wire load on each driven net} 120 1200 0 0 0.2 0.2 {}
C {capa.sym} 200 1300 0 0 {name=C7 value="'cwire*cscale'"}
C {lab_pin.sym} 200 1270 0 0 {name=l57 lab=mid}
C {lab_pin.sym} 200 1330 0 0 {name=l58 lab=vss}
C {capa.sym} 350 1300 0 0 {name=C8 value="'cwire*cscale'"}
C {lab_pin.sym} 350 1270 0 0 {name=l59 lab=out}
C {lab_pin.sym} 350 1330 0 0 {name=l60 lab=vss}
C {capa.sym} 500 1300 0 0 {name=C9 value="'cwire*cscale'"}
C {lab_pin.sym} 500 1270 0 0 {name=l61 lab=sp1}
C {lab_pin.sym} 500 1330 0 0 {name=l62 lab=vss}
C {capa.sym} 650 1300 0 0 {name=C10 value="'cwire*cscale'"}
C {lab_pin.sym} 650 1270 0 0 {name=l63 lab=sn1}
C {lab_pin.sym} 650 1330 0 0 {name=l64 lab=vss}
C {capa.sym} 800 1300 0 0 {name=C11 value="'cwire*cscale'"}
C {lab_pin.sym} 800 1270 0 0 {name=l65 lab=sp2}
C {lab_pin.sym} 800 1330 0 0 {name=l66 lab=vss}
C {capa.sym} 950 1300 0 0 {name=C12 value="'cwire*cscale'"}
C {lab_pin.sym} 950 1270 0 0 {name=l67 lab=sn2}
C {lab_pin.sym} 950 1330 0 0 {name=l68 lab=vss}
