v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=ckin_p}
C {ipin.sym} 0 40 0 0 {name=p2 lab=ckin_n}
C {opin.sym} 0 80 0 0 {name=p3 lab=out}
C {iopin.sym} 0 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} 0 160 0 0 {name=p5 lab=vss}
T {half a: output amp_a follows ckin_n inverted} 120 -120 0 0 0.2 0.2 {}
C {pfet.sym} 200 0 0 0 {name=N1 model=pmos_slvt nfin=12}
C {lab_pin.sym} 180 0 0 0 {name=l1 lab=bias}
C {lab_pin.sym} 220 -30 0 0 {name=l2 lab=top_a}
C {lab_pin.sym} 220 0 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 220 30 0 0 {name=l4 lab=vdd}
T {12 fins: about 50 uA a half at tt} 340 -10 0 0 0.2 0.2 {}
C {pfet.sym} 200 120 0 0 {name=N2 model=pmos_slvt nfin=12}
C {lab_pin.sym} 180 120 0 0 {name=l5 lab=ckin_p}
C {lab_pin.sym} 220 90 0 0 {name=l6 lab=bias}
C {lab_pin.sym} 220 120 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 220 150 0 0 {name=l8 lab=top_a}
T {12 fins: low flicker, 4 mV sigma} 340 110 0 0 0.2 0.2 {}
C {pfet.sym} 700 120 0 0 {name=N3 model=pmos_slvt nfin=12}
C {lab_pin.sym} 680 120 0 0 {name=l9 lab=ckin_n}
C {lab_pin.sym} 720 90 0 0 {name=l10 lab=amp_a}
C {lab_pin.sym} 720 120 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 720 150 0 0 {name=l12 lab=top_a}
T {12 fins: matches its partner} 840 110 0 0 0.2 0.2 {}
C {nfet.sym} 200 240 0 0 {name=N4 model=nmos_slvt nfin=12}
C {lab_pin.sym} 180 240 0 0 {name=l13 lab=ckin_p}
C {lab_pin.sym} 220 210 0 0 {name=l14 lab=bias}
C {lab_pin.sym} 220 240 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 220 270 0 0 {name=l16 lab=bottom_a}
T {12 fins: slvt works at 0.30 V common mode} 340 230 0 0 0.2 0.2 {}
C {nfet.sym} 700 240 0 0 {name=N5 model=nmos_slvt nfin=12}
C {lab_pin.sym} 680 240 0 0 {name=l17 lab=ckin_n}
C {lab_pin.sym} 720 210 0 0 {name=l18 lab=amp_a}
C {lab_pin.sym} 720 240 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 720 270 0 0 {name=l20 lab=bottom_a}
T {12 fins: matches its partner} 840 230 0 0 0.2 0.2 {}
C {nfet.sym} 200 360 0 0 {name=N6 model=nmos_slvt nfin=12}
C {lab_pin.sym} 180 360 0 0 {name=l21 lab=bias}
C {lab_pin.sym} 220 330 0 0 {name=l22 lab=bottom_a}
C {lab_pin.sym} 220 360 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 220 390 0 0 {name=l24 lab=vss}
T {12 fins: mirrors the top tail} 340 350 0 0 0.2 0.2 {}
T {half b: output amp_b follows ckin_p inverted} 1220 -120 0 0 0.2 0.2 {}
C {pfet.sym} 1300 0 0 0 {name=N7 model=pmos_slvt nfin=12}
C {lab_pin.sym} 1280 0 0 0 {name=l25 lab=bias}
C {lab_pin.sym} 1320 -30 0 0 {name=l26 lab=top_b}
C {lab_pin.sym} 1320 0 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1320 30 0 0 {name=l28 lab=vdd}
T {12 fins: about 50 uA a half at tt} 1440 -10 0 0 0.2 0.2 {}
C {pfet.sym} 1300 120 0 0 {name=N8 model=pmos_slvt nfin=12}
C {lab_pin.sym} 1280 120 0 0 {name=l29 lab=ckin_n}
C {lab_pin.sym} 1320 90 0 0 {name=l30 lab=bias}
C {lab_pin.sym} 1320 120 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1320 150 0 0 {name=l32 lab=top_b}
T {12 fins: low flicker, 4 mV sigma} 1440 110 0 0 0.2 0.2 {}
C {pfet.sym} 1800 120 0 0 {name=N9 model=pmos_slvt nfin=12}
C {lab_pin.sym} 1780 120 0 0 {name=l33 lab=ckin_p}
C {lab_pin.sym} 1820 90 0 0 {name=l34 lab=amp_b}
C {lab_pin.sym} 1820 120 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1820 150 0 0 {name=l36 lab=top_b}
T {12 fins: matches its partner} 1940 110 0 0 0.2 0.2 {}
C {nfet.sym} 1300 240 0 0 {name=N10 model=nmos_slvt nfin=12}
C {lab_pin.sym} 1280 240 0 0 {name=l37 lab=ckin_n}
C {lab_pin.sym} 1320 210 0 0 {name=l38 lab=bias}
C {lab_pin.sym} 1320 240 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1320 270 0 0 {name=l40 lab=bottom_b}
T {12 fins: slvt works at 0.30 V common mode} 1440 230 0 0 0.2 0.2 {}
C {nfet.sym} 1800 240 0 0 {name=N11 model=nmos_slvt nfin=12}
C {lab_pin.sym} 1780 240 0 0 {name=l41 lab=ckin_p}
C {lab_pin.sym} 1820 210 0 0 {name=l42 lab=amp_b}
C {lab_pin.sym} 1820 240 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1820 270 0 0 {name=l44 lab=bottom_b}
T {12 fins: matches its partner} 1940 230 0 0 0.2 0.2 {}
C {nfet.sym} 1300 360 0 0 {name=N12 model=nmos_slvt nfin=12}
C {lab_pin.sym} 1280 360 0 0 {name=l45 lab=bias}
C {lab_pin.sym} 1320 330 0 0 {name=l46 lab=bottom_b}
C {lab_pin.sym} 1320 360 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1320 390 0 0 {name=l48 lab=vss}
T {12 fins: mirrors the top tail} 1440 350 0 0 0.2 0.2 {}
C {pfet.sym} 200 600 0 0 {name=N13 model=pmos_slvt nfin=3}
C {lab_pin.sym} 180 600 0 0 {name=l49 lab=amp_a}
C {lab_pin.sym} 220 570 0 0 {name=l50 lab=inv_a}
C {lab_pin.sym} 220 600 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 220 630 0 0 {name=l52 lab=vdd}
C {nfet.sym} 200 720 0 0 {name=N14 model=nmos_slvt nfin=3}
C {lab_pin.sym} 180 720 0 0 {name=l53 lab=amp_a}
C {lab_pin.sym} 220 690 0 0 {name=l54 lab=inv_a}
C {lab_pin.sym} 220 720 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 220 750 0 0 {name=l56 lab=vss}
T {3 fins slvt: squares up amp_a, outruns the latch} 340 590 0 0 0.2 0.2 {}
C {pfet.sym} 1300 600 0 0 {name=N15 model=pmos_slvt nfin=3}
C {lab_pin.sym} 1280 600 0 0 {name=l57 lab=amp_b}
C {lab_pin.sym} 1320 570 0 0 {name=l58 lab=inv_b}
C {lab_pin.sym} 1320 600 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1320 630 0 0 {name=l60 lab=vdd}
C {nfet.sym} 1300 720 0 0 {name=N16 model=nmos_slvt nfin=3}
C {lab_pin.sym} 1280 720 0 0 {name=l61 lab=amp_b}
C {lab_pin.sym} 1320 690 0 0 {name=l62 lab=inv_b}
C {lab_pin.sym} 1320 720 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1320 750 0 0 {name=l64 lab=vss}
T {3 fins slvt: squares up amp_b, outruns the latch} 1440 590 0 0 0.2 0.2 {}
C {pfet.sym} 200 900 0 0 {name=N17 model=pmos_rvt nfin=3}
C {lab_pin.sym} 180 900 0 0 {name=l65 lab=inv_a}
C {lab_pin.sym} 220 870 0 0 {name=l66 lab=inv_b}
C {lab_pin.sym} 220 900 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 220 930 0 0 {name=l68 lab=vdd}
C {nfet.sym} 200 1020 0 0 {name=N18 model=nmos_rvt nfin=3}
C {lab_pin.sym} 180 1020 0 0 {name=l69 lab=inv_a}
C {lab_pin.sym} 220 990 0 0 {name=l70 lab=inv_b}
C {lab_pin.sym} 220 1020 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 220 1050 0 0 {name=l72 lab=vss}
T {3 fins rvt: pulls inv_a and inv_b crossings together} 340 890 0 0 0.2 0.2 {}
C {pfet.sym} 1300 900 0 0 {name=N19 model=pmos_rvt nfin=3}
C {lab_pin.sym} 1280 900 0 0 {name=l73 lab=inv_b}
C {lab_pin.sym} 1320 870 0 0 {name=l74 lab=inv_a}
C {lab_pin.sym} 1320 900 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1320 930 0 0 {name=l76 lab=vdd}
C {nfet.sym} 1300 1020 0 0 {name=N20 model=nmos_rvt nfin=3}
C {lab_pin.sym} 1280 1020 0 0 {name=l77 lab=inv_b}
C {lab_pin.sym} 1320 990 0 0 {name=l78 lab=inv_a}
C {lab_pin.sym} 1320 1020 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1320 1050 0 0 {name=l80 lab=vss}
T {3 fins rvt: same as its partner} 1440 890 0 0 0.2 0.2 {}
C {pfet.sym} 200 1200 0 0 {name=N21 model=pmos_rvt nfin=3}
C {lab_pin.sym} 180 1200 0 0 {name=l81 lab=inv_a}
C {lab_pin.sym} 220 1170 0 0 {name=l82 lab=mid_a}
C {lab_pin.sym} 220 1200 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 220 1230 0 0 {name=l84 lab=vdd}
C {nfet.sym} 200 1320 0 0 {name=N22 model=nmos_rvt nfin=3}
C {lab_pin.sym} 180 1320 0 0 {name=l85 lab=inv_a}
C {lab_pin.sym} 220 1290 0 0 {name=l86 lab=mid_a}
C {lab_pin.sym} 220 1320 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 220 1350 0 0 {name=l88 lab=vss}
T {3 fins: drives the second latch} 340 1190 0 0 0.2 0.2 {}
C {pfet.sym} 1300 1200 0 0 {name=N23 model=pmos_rvt nfin=3}
C {lab_pin.sym} 1280 1200 0 0 {name=l89 lab=inv_b}
C {lab_pin.sym} 1320 1170 0 0 {name=l90 lab=mid_b}
C {lab_pin.sym} 1320 1200 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 1320 1230 0 0 {name=l92 lab=vdd}
C {nfet.sym} 1300 1320 0 0 {name=N24 model=nmos_rvt nfin=3}
C {lab_pin.sym} 1280 1320 0 0 {name=l93 lab=inv_b}
C {lab_pin.sym} 1320 1290 0 0 {name=l94 lab=mid_b}
C {lab_pin.sym} 1320 1320 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1320 1350 0 0 {name=l96 lab=vss}
T {3 fins: drives the second latch} 1440 1190 0 0 0.2 0.2 {}
C {pfet.sym} 200 1500 0 0 {name=N25 model=pmos_rvt nfin=3}
C {lab_pin.sym} 180 1500 0 0 {name=l97 lab=mid_a}
C {lab_pin.sym} 220 1470 0 0 {name=l98 lab=mid_b}
C {lab_pin.sym} 220 1500 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 220 1530 0 0 {name=l100 lab=vdd}
C {nfet.sym} 200 1620 0 0 {name=N26 model=nmos_rvt nfin=3}
C {lab_pin.sym} 180 1620 0 0 {name=l101 lab=mid_a}
C {lab_pin.sym} 220 1590 0 0 {name=l102 lab=mid_b}
C {lab_pin.sym} 220 1620 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 220 1650 0 0 {name=l104 lab=vss}
T {3 fins: removes what the first latch leaves} 340 1490 0 0 0.2 0.2 {}
C {pfet.sym} 1300 1500 0 0 {name=N27 model=pmos_rvt nfin=3}
C {lab_pin.sym} 1280 1500 0 0 {name=l105 lab=mid_b}
C {lab_pin.sym} 1320 1470 0 0 {name=l106 lab=mid_a}
C {lab_pin.sym} 1320 1500 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 1320 1530 0 0 {name=l108 lab=vdd}
C {nfet.sym} 1300 1620 0 0 {name=N28 model=nmos_rvt nfin=3}
C {lab_pin.sym} 1280 1620 0 0 {name=l109 lab=mid_b}
C {lab_pin.sym} 1320 1590 0 0 {name=l110 lab=mid_a}
C {lab_pin.sym} 1320 1620 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1320 1650 0 0 {name=l112 lab=vss}
T {3 fins: same as its partner} 1440 1490 0 0 0.2 0.2 {}
C {pfet.sym} 200 1800 0 0 {name=N29 model=pmos_rvt nfin=3}
C {lab_pin.sym} 180 1800 0 0 {name=l113 lab=mid_a}
C {lab_pin.sym} 220 1770 0 0 {name=l114 lab=spare}
C {lab_pin.sym} 220 1800 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 220 1830 0 0 {name=l116 lab=vdd}
C {nfet.sym} 200 1920 0 0 {name=N30 model=nmos_rvt nfin=3}
C {lab_pin.sym} 180 1920 0 0 {name=l117 lab=mid_a}
C {lab_pin.sym} 220 1890 0 0 {name=l118 lab=spare}
C {lab_pin.sym} 220 1920 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 220 1950 0 0 {name=l120 lab=vss}
T {3 fins: loads mid_a like out loads mid_b} 340 1790 0 0 0.2 0.2 {}
C {pfet.sym} 1300 1800 0 0 {name=N31 model=pmos_rvt nfin=3}
C {lab_pin.sym} 1280 1800 0 0 {name=l121 lab=mid_b}
C {lab_pin.sym} 1320 1770 0 0 {name=l122 lab=out}
C {lab_pin.sym} 1320 1800 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 1320 1830 0 0 {name=l124 lab=vdd}
C {nfet.sym} 1300 1920 0 0 {name=N32 model=nmos_rvt nfin=3}
C {lab_pin.sym} 1280 1920 0 0 {name=l125 lab=mid_b}
C {lab_pin.sym} 1320 1890 0 0 {name=l126 lab=out}
C {lab_pin.sym} 1320 1920 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 1320 1950 0 0 {name=l128 lab=vss}
T {3 fins: 5 ps edges into the next stage} 1440 1790 0 0 0.2 0.2 {}
T {wire load on each driven net} 2400 -120 0 0 0.2 0.2 {}
C {capa.sym} 2500 0 0 0 {name=C1 value="'cwire*cscale'"}
C {lab_pin.sym} 2500 -30 0 0 {name=l129 lab=bias}
C {lab_pin.sym} 2500 30 0 0 {name=l130 lab=vss}
C {capa.sym} 2600 0 0 0 {name=C2 value="'cwire*cscale'"}
C {lab_pin.sym} 2600 -30 0 0 {name=l131 lab=top_a}
C {lab_pin.sym} 2600 30 0 0 {name=l132 lab=vss}
C {capa.sym} 2700 0 0 0 {name=C3 value="'cwire*cscale'"}
C {lab_pin.sym} 2700 -30 0 0 {name=l133 lab=top_b}
C {lab_pin.sym} 2700 30 0 0 {name=l134 lab=vss}
C {capa.sym} 2800 0 0 0 {name=C4 value="'cwire*cscale'"}
C {lab_pin.sym} 2800 -30 0 0 {name=l135 lab=bottom_a}
C {lab_pin.sym} 2800 30 0 0 {name=l136 lab=vss}
C {capa.sym} 2900 0 0 0 {name=C5 value="'cwire*cscale'"}
C {lab_pin.sym} 2900 -30 0 0 {name=l137 lab=bottom_b}
C {lab_pin.sym} 2900 30 0 0 {name=l138 lab=vss}
C {capa.sym} 2500 150 0 0 {name=C6 value="'cwire*cscale'"}
C {lab_pin.sym} 2500 120 0 0 {name=l139 lab=amp_a}
C {lab_pin.sym} 2500 180 0 0 {name=l140 lab=vss}
C {capa.sym} 2600 150 0 0 {name=C7 value="'cwire*cscale'"}
C {lab_pin.sym} 2600 120 0 0 {name=l141 lab=amp_b}
C {lab_pin.sym} 2600 180 0 0 {name=l142 lab=vss}
C {capa.sym} 2700 150 0 0 {name=C8 value="'cwire*cscale'"}
C {lab_pin.sym} 2700 120 0 0 {name=l143 lab=inv_a}
C {lab_pin.sym} 2700 180 0 0 {name=l144 lab=vss}
C {capa.sym} 2800 150 0 0 {name=C9 value="'cwire*cscale'"}
C {lab_pin.sym} 2800 120 0 0 {name=l145 lab=inv_b}
C {lab_pin.sym} 2800 180 0 0 {name=l146 lab=vss}
C {capa.sym} 2900 150 0 0 {name=C10 value="'cwire*cscale'"}
C {lab_pin.sym} 2900 120 0 0 {name=l147 lab=mid_a}
C {lab_pin.sym} 2900 180 0 0 {name=l148 lab=vss}
C {capa.sym} 2500 300 0 0 {name=C11 value="'cwire*cscale'"}
C {lab_pin.sym} 2500 270 0 0 {name=l149 lab=mid_b}
C {lab_pin.sym} 2500 330 0 0 {name=l150 lab=vss}
C {capa.sym} 2600 300 0 0 {name=C12 value="'cwire*cscale'"}
C {lab_pin.sym} 2600 270 0 0 {name=l151 lab=out}
C {lab_pin.sym} 2600 330 0 0 {name=l152 lab=vss}
C {capa.sym} 2700 300 0 0 {name=C13 value="'cwire*cscale'"}
C {lab_pin.sym} 2700 270 0 0 {name=l153 lab=spare}
C {lab_pin.sym} 2700 330 0 0 {name=l154 lab=vss}
