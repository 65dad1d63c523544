v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=a}
C {ipin.sym} 0 40 0 0 {name=p2 lab=b}
C {opin.sym} 0 80 0 0 {name=p3 lab=late}
C {iopin.sym} 0 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} 0 160 0 0 {name=p5 lab=vss}
T {a input} 150 -150 0 0 0.3 0.3 {}
T {2 fins: input load of a delay stage} 240 -90 0 0 0.2 0.2 {}
C {pfet.sym} 300 0 0 0 {name=N1 model=pmos_rvt nfin=2}
C {lab_pin.sym} 320 -30 0 0 {name=l1 lab=an}
C {lab_pin.sym} 280 0 0 0 {name=l2 lab=a}
C {lab_pin.sym} 320 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l4 lab=vdd}
T {2 fins: input load of a delay stage} 660 -90 0 0 0.2 0.2 {}
C {nfet.sym} 720 0 0 0 {name=N2 model=nmos_rvt nfin=2}
C {lab_pin.sym} 740 -30 0 0 {name=l5 lab=an}
C {lab_pin.sym} 700 0 0 0 {name=l6 lab=a}
C {lab_pin.sym} 740 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 740 0 0 0 {name=l8 lab=vss}
T {b input} 2150 -150 0 0 0.3 0.3 {}
T {2 fins: input load of a delay stage} 2240 -90 0 0 0.2 0.2 {}
C {pfet.sym} 2300 0 0 0 {name=N3 model=pmos_rvt nfin=2}
C {lab_pin.sym} 2320 -30 0 0 {name=l9 lab=bn}
C {lab_pin.sym} 2280 0 0 0 {name=l10 lab=b}
C {lab_pin.sym} 2320 30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 2320 0 0 0 {name=l12 lab=vdd}
T {2 fins: input load of a delay stage} 2660 -90 0 0 0.2 0.2 {}
C {nfet.sym} 2720 0 0 0 {name=N4 model=nmos_rvt nfin=2}
C {lab_pin.sym} 2740 -30 0 0 {name=l13 lab=bn}
C {lab_pin.sym} 2700 0 0 0 {name=l14 lab=b}
C {lab_pin.sym} 2740 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 2740 0 0 0 {name=l16 lab=vss}
T {reset of a latch: a and b both low} 150 150 0 0 0.3 0.3 {}
T {1 fin: minimum, speed is ample} 240 210 0 0 0.2 0.2 {}
C {pfet.sym} 300 300 0 0 {name=N5 model=pmos_rvt nfin=1}
C {lab_pin.sym} 320 270 0 0 {name=l17 lab=ra}
C {lab_pin.sym} 280 300 0 0 {name=l18 lab=an}
C {lab_pin.sym} 320 330 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 320 300 0 0 {name=l20 lab=vdd}
T {1 fin: minimum, speed is ample} 660 210 0 0 0.2 0.2 {}
C {pfet.sym} 720 300 0 0 {name=N6 model=pmos_rvt nfin=1}
C {lab_pin.sym} 740 270 0 0 {name=l21 lab=ra}
C {lab_pin.sym} 700 300 0 0 {name=l22 lab=bn}
C {lab_pin.sym} 740 330 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 740 300 0 0 {name=l24 lab=vdd}
T {1 fin: minimum, speed is ample} 1080 210 0 0 0.2 0.2 {}
C {nfet.sym} 1140 300 0 0 {name=N7 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1160 270 0 0 {name=l25 lab=ra}
C {lab_pin.sym} 1120 300 0 0 {name=l26 lab=an}
C {lab_pin.sym} 1160 330 0 0 {name=l27 lab=ra_s}
C {lab_pin.sym} 1160 300 0 0 {name=l28 lab=vss}
T {1 fin: minimum, speed is ample} 1500 210 0 0 0.2 0.2 {}
C {nfet.sym} 1560 300 0 0 {name=N8 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1580 270 0 0 {name=l29 lab=ra_s}
C {lab_pin.sym} 1540 300 0 0 {name=l30 lab=bn}
C {lab_pin.sym} 1580 330 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1580 300 0 0 {name=l32 lab=vss}
T {reset of b latch: a and b both low} 2150 150 0 0 0.3 0.3 {}
T {1 fin: minimum, speed is ample} 2240 210 0 0 0.2 0.2 {}
C {pfet.sym} 2300 300 0 0 {name=N9 model=pmos_rvt nfin=1}
C {lab_pin.sym} 2320 270 0 0 {name=l33 lab=rb}
C {lab_pin.sym} 2280 300 0 0 {name=l34 lab=bn}
C {lab_pin.sym} 2320 330 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 2320 300 0 0 {name=l36 lab=vdd}
T {1 fin: minimum, speed is ample} 2660 210 0 0 0.2 0.2 {}
C {pfet.sym} 2720 300 0 0 {name=N10 model=pmos_rvt nfin=1}
C {lab_pin.sym} 2740 270 0 0 {name=l37 lab=rb}
C {lab_pin.sym} 2700 300 0 0 {name=l38 lab=an}
C {lab_pin.sym} 2740 330 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 2740 300 0 0 {name=l40 lab=vdd}
T {1 fin: minimum, speed is ample} 3080 210 0 0 0.2 0.2 {}
C {nfet.sym} 3140 300 0 0 {name=N11 model=nmos_rvt nfin=1}
C {lab_pin.sym} 3160 270 0 0 {name=l41 lab=rb}
C {lab_pin.sym} 3120 300 0 0 {name=l42 lab=bn}
C {lab_pin.sym} 3160 330 0 0 {name=l43 lab=rb_s}
C {lab_pin.sym} 3160 300 0 0 {name=l44 lab=vss}
T {1 fin: minimum, speed is ample} 3500 210 0 0 0.2 0.2 {}
C {nfet.sym} 3560 300 0 0 {name=N12 model=nmos_rvt nfin=1}
C {lab_pin.sym} 3580 270 0 0 {name=l45 lab=rb_s}
C {lab_pin.sym} 3540 300 0 0 {name=l46 lab=an}
C {lab_pin.sym} 3580 330 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 3580 300 0 0 {name=l48 lab=vss}
T {a edge latch} 150 450 0 0 0.3 0.3 {}
T {1 fin: minimum, speed is ample} 240 510 0 0 0.2 0.2 {}
C {pfet.sym} 300 600 0 0 {name=N13 model=pmos_rvt nfin=1}
C {lab_pin.sym} 320 570 0 0 {name=l49 lab=xa}
C {lab_pin.sym} 280 600 0 0 {name=l50 lab=an}
C {lab_pin.sym} 320 630 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 320 600 0 0 {name=l52 lab=vdd}
T {1 fin: minimum, speed is ample} 660 510 0 0 0.2 0.2 {}
C {pfet.sym} 720 600 0 0 {name=N14 model=pmos_rvt nfin=1}
C {lab_pin.sym} 740 570 0 0 {name=l53 lab=xa}
C {lab_pin.sym} 700 600 0 0 {name=l54 lab=xan}
C {lab_pin.sym} 740 630 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 740 600 0 0 {name=l56 lab=vdd}
T {1 fin: minimum, speed is ample} 1080 510 0 0 0.2 0.2 {}
C {nfet.sym} 1140 600 0 0 {name=N15 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1160 570 0 0 {name=l57 lab=xa}
C {lab_pin.sym} 1120 600 0 0 {name=l58 lab=an}
C {lab_pin.sym} 1160 630 0 0 {name=l59 lab=xa_s}
C {lab_pin.sym} 1160 600 0 0 {name=l60 lab=vss}
T {1 fin: minimum, speed is ample} 1500 510 0 0 0.2 0.2 {}
C {nfet.sym} 1560 600 0 0 {name=N16 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1580 570 0 0 {name=l61 lab=xa_s}
C {lab_pin.sym} 1540 600 0 0 {name=l62 lab=xan}
C {lab_pin.sym} 1580 630 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1580 600 0 0 {name=l64 lab=vss}
T {b edge latch} 2150 450 0 0 0.3 0.3 {}
T {1 fin: minimum, speed is ample} 2240 510 0 0 0.2 0.2 {}
C {pfet.sym} 2300 600 0 0 {name=N17 model=pmos_rvt nfin=1}
C {lab_pin.sym} 2320 570 0 0 {name=l65 lab=xb}
C {lab_pin.sym} 2280 600 0 0 {name=l66 lab=bn}
C {lab_pin.sym} 2320 630 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 2320 600 0 0 {name=l68 lab=vdd}
T {1 fin: minimum, speed is ample} 2660 510 0 0 0.2 0.2 {}
C {pfet.sym} 2720 600 0 0 {name=N18 model=pmos_rvt nfin=1}
C {lab_pin.sym} 2740 570 0 0 {name=l69 lab=xb}
C {lab_pin.sym} 2700 600 0 0 {name=l70 lab=xbn}
C {lab_pin.sym} 2740 630 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 2740 600 0 0 {name=l72 lab=vdd}
T {1 fin: minimum, speed is ample} 3080 510 0 0 0.2 0.2 {}
C {nfet.sym} 3140 600 0 0 {name=N19 model=nmos_rvt nfin=1}
C {lab_pin.sym} 3160 570 0 0 {name=l73 lab=xb}
C {lab_pin.sym} 3120 600 0 0 {name=l74 lab=bn}
C {lab_pin.sym} 3160 630 0 0 {name=l75 lab=xb_s}
C {lab_pin.sym} 3160 600 0 0 {name=l76 lab=vss}
T {1 fin: minimum, speed is ample} 3500 510 0 0 0.2 0.2 {}
C {nfet.sym} 3560 600 0 0 {name=N20 model=nmos_rvt nfin=1}
C {lab_pin.sym} 3580 570 0 0 {name=l77 lab=xb_s}
C {lab_pin.sym} 3540 600 0 0 {name=l78 lab=xbn}
C {lab_pin.sym} 3580 630 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 3580 600 0 0 {name=l80 lab=vss}
T {a edge latch} 150 750 0 0 0.3 0.3 {}
T {1 fin: minimum, speed is ample} 240 810 0 0 0.2 0.2 {}
C {pfet.sym} 300 900 0 0 {name=N21 model=pmos_rvt nfin=1}
C {lab_pin.sym} 320 870 0 0 {name=l81 lab=xan}
C {lab_pin.sym} 280 900 0 0 {name=l82 lab=ra}
C {lab_pin.sym} 320 930 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 320 900 0 0 {name=l84 lab=vdd}
T {1 fin: minimum, speed is ample} 660 810 0 0 0.2 0.2 {}
C {pfet.sym} 720 900 0 0 {name=N22 model=pmos_rvt nfin=1}
C {lab_pin.sym} 740 870 0 0 {name=l85 lab=xan}
C {lab_pin.sym} 700 900 0 0 {name=l86 lab=xa}
C {lab_pin.sym} 740 930 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 740 900 0 0 {name=l88 lab=vdd}
T {1 fin: minimum, speed is ample} 1080 810 0 0 0.2 0.2 {}
C {nfet.sym} 1140 900 0 0 {name=N23 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1160 870 0 0 {name=l89 lab=xan}
C {lab_pin.sym} 1120 900 0 0 {name=l90 lab=ra}
C {lab_pin.sym} 1160 930 0 0 {name=l91 lab=xan_s}
C {lab_pin.sym} 1160 900 0 0 {name=l92 lab=vss}
T {1 fin: minimum, speed is ample} 1500 810 0 0 0.2 0.2 {}
C {nfet.sym} 1560 900 0 0 {name=N24 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1580 870 0 0 {name=l93 lab=xan_s}
C {lab_pin.sym} 1540 900 0 0 {name=l94 lab=xa}
C {lab_pin.sym} 1580 930 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1580 900 0 0 {name=l96 lab=vss}
T {b edge latch} 2150 750 0 0 0.3 0.3 {}
T {1 fin: minimum, speed is ample} 2240 810 0 0 0.2 0.2 {}
C {pfet.sym} 2300 900 0 0 {name=N25 model=pmos_rvt nfin=1}
C {lab_pin.sym} 2320 870 0 0 {name=l97 lab=xbn}
C {lab_pin.sym} 2280 900 0 0 {name=l98 lab=rb}
C {lab_pin.sym} 2320 930 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 2320 900 0 0 {name=l100 lab=vdd}
T {1 fin: minimum, speed is ample} 2660 810 0 0 0.2 0.2 {}
C {pfet.sym} 2720 900 0 0 {name=N26 model=pmos_rvt nfin=1}
C {lab_pin.sym} 2740 870 0 0 {name=l101 lab=xbn}
C {lab_pin.sym} 2700 900 0 0 {name=l102 lab=xb}
C {lab_pin.sym} 2740 930 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 2740 900 0 0 {name=l104 lab=vdd}
T {1 fin: minimum, speed is ample} 3080 810 0 0 0.2 0.2 {}
C {nfet.sym} 3140 900 0 0 {name=N27 model=nmos_rvt nfin=1}
C {lab_pin.sym} 3160 870 0 0 {name=l105 lab=xbn}
C {lab_pin.sym} 3120 900 0 0 {name=l106 lab=rb}
C {lab_pin.sym} 3160 930 0 0 {name=l107 lab=xbn_s}
C {lab_pin.sym} 3160 900 0 0 {name=l108 lab=vss}
T {1 fin: minimum, speed is ample} 3500 810 0 0 0.2 0.2 {}
C {nfet.sym} 3560 900 0 0 {name=N28 model=nmos_rvt nfin=1}
C {lab_pin.sym} 3580 870 0 0 {name=l109 lab=xbn_s}
C {lab_pin.sym} 3540 900 0 0 {name=l110 lab=xb}
C {lab_pin.sym} 3580 930 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 3580 900 0 0 {name=l112 lab=vss}
T {mutual exclusion: p falls when a wins} 150 1050 0 0 0.3 0.3 {}
T {2 fins: resolves a tie quickly} 240 1110 0 0 0.2 0.2 {}
C {pfet.sym} 300 1200 0 0 {name=N29 model=pmos_rvt nfin=2}
C {lab_pin.sym} 320 1170 0 0 {name=l113 lab=p}
C {lab_pin.sym} 280 1200 0 0 {name=l114 lab=xa}
C {lab_pin.sym} 320 1230 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 320 1200 0 0 {name=l116 lab=vdd}
T {2 fins: resolves a tie quickly} 660 1110 0 0 0.2 0.2 {}
C {pfet.sym} 720 1200 0 0 {name=N30 model=pmos_rvt nfin=2}
C {lab_pin.sym} 740 1170 0 0 {name=l117 lab=p}
C {lab_pin.sym} 700 1200 0 0 {name=l118 lab=q}
C {lab_pin.sym} 740 1230 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 740 1200 0 0 {name=l120 lab=vdd}
T {2 fins: resolves a tie quickly} 1080 1110 0 0 0.2 0.2 {}
C {nfet.sym} 1140 1200 0 0 {name=N31 model=nmos_rvt nfin=2}
C {lab_pin.sym} 1160 1170 0 0 {name=l121 lab=p}
C {lab_pin.sym} 1120 1200 0 0 {name=l122 lab=xa}
C {lab_pin.sym} 1160 1230 0 0 {name=l123 lab=p_s}
C {lab_pin.sym} 1160 1200 0 0 {name=l124 lab=vss}
T {2 fins: resolves a tie quickly} 1500 1110 0 0 0.2 0.2 {}
C {nfet.sym} 1560 1200 0 0 {name=N32 model=nmos_rvt nfin=2}
C {lab_pin.sym} 1580 1170 0 0 {name=l125 lab=p_s}
C {lab_pin.sym} 1540 1200 0 0 {name=l126 lab=q}
C {lab_pin.sym} 1580 1230 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 1580 1200 0 0 {name=l128 lab=vss}
T {mutual exclusion: q falls when b wins} 2150 1050 0 0 0.3 0.3 {}
T {2 fins: resolves a tie quickly} 2240 1110 0 0 0.2 0.2 {}
C {pfet.sym} 2300 1200 0 0 {name=N33 model=pmos_rvt nfin=2}
C {lab_pin.sym} 2320 1170 0 0 {name=l129 lab=q}
C {lab_pin.sym} 2280 1200 0 0 {name=l130 lab=xb}
C {lab_pin.sym} 2320 1230 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 2320 1200 0 0 {name=l132 lab=vdd}
T {2 fins: resolves a tie quickly} 2660 1110 0 0 0.2 0.2 {}
C {pfet.sym} 2720 1200 0 0 {name=N34 model=pmos_rvt nfin=2}
C {lab_pin.sym} 2740 1170 0 0 {name=l133 lab=q}
C {lab_pin.sym} 2700 1200 0 0 {name=l134 lab=p}
C {lab_pin.sym} 2740 1230 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 2740 1200 0 0 {name=l136 lab=vdd}
T {2 fins: resolves a tie quickly} 3080 1110 0 0 0.2 0.2 {}
C {nfet.sym} 3140 1200 0 0 {name=N35 model=nmos_rvt nfin=2}
C {lab_pin.sym} 3160 1170 0 0 {name=l137 lab=q}
C {lab_pin.sym} 3120 1200 0 0 {name=l138 lab=xb}
C {lab_pin.sym} 3160 1230 0 0 {name=l139 lab=q_s}
C {lab_pin.sym} 3160 1200 0 0 {name=l140 lab=vss}
T {2 fins: resolves a tie quickly} 3500 1110 0 0 0.2 0.2 {}
C {nfet.sym} 3560 1200 0 0 {name=N36 model=nmos_rvt nfin=2}
C {lab_pin.sym} 3580 1170 0 0 {name=l141 lab=q_s}
C {lab_pin.sym} 3540 1200 0 0 {name=l142 lab=p}
C {lab_pin.sym} 3580 1230 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 3580 1200 0 0 {name=l144 lab=vss}
T {p buffer} 150 1350 0 0 0.3 0.3 {}
T {1 fin: same load on p and q whatever the decision latch holds} 240 1410 0 0 0.2 0.2 {}
C {pfet.sym} 300 1500 0 0 {name=N37 model=pmos_rvt nfin=1}
C {lab_pin.sym} 320 1470 0 0 {name=l145 lab=pn}
C {lab_pin.sym} 280 1500 0 0 {name=l146 lab=p}
C {lab_pin.sym} 320 1530 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 320 1500 0 0 {name=l148 lab=vdd}
T {1 fin: same load on p and q whatever the decision latch holds} 660 1410 0 0 0.2 0.2 {}
C {nfet.sym} 720 1500 0 0 {name=N38 model=nmos_rvt nfin=1}
C {lab_pin.sym} 740 1470 0 0 {name=l149 lab=pn}
C {lab_pin.sym} 700 1500 0 0 {name=l150 lab=p}
C {lab_pin.sym} 740 1530 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 740 1500 0 0 {name=l152 lab=vss}
T {q buffer} 2150 1350 0 0 0.3 0.3 {}
T {1 fin: same load on p and q whatever the decision latch holds} 2240 1410 0 0 0.2 0.2 {}
C {pfet.sym} 2300 1500 0 0 {name=N39 model=pmos_rvt nfin=1}
C {lab_pin.sym} 2320 1470 0 0 {name=l153 lab=qn}
C {lab_pin.sym} 2280 1500 0 0 {name=l154 lab=q}
C {lab_pin.sym} 2320 1530 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 2320 1500 0 0 {name=l156 lab=vdd}
T {1 fin: same load on p and q whatever the decision latch holds} 2660 1410 0 0 0.2 0.2 {}
C {nfet.sym} 2720 1500 0 0 {name=N40 model=nmos_rvt nfin=1}
C {lab_pin.sym} 2740 1470 0 0 {name=l157 lab=qn}
C {lab_pin.sym} 2700 1500 0 0 {name=l158 lab=q}
C {lab_pin.sym} 2740 1530 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 2740 1500 0 0 {name=l160 lab=vss}
T {p buffer} 150 1650 0 0 0.3 0.3 {}
T {1 fin: minimum, speed is ample} 240 1710 0 0 0.2 0.2 {}
C {pfet.sym} 300 1800 0 0 {name=N41 model=pmos_rvt nfin=1}
C {lab_pin.sym} 320 1770 0 0 {name=l161 lab=ps}
C {lab_pin.sym} 280 1800 0 0 {name=l162 lab=pn}
C {lab_pin.sym} 320 1830 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 320 1800 0 0 {name=l164 lab=vdd}
T {1 fin: minimum, speed is ample} 660 1710 0 0 0.2 0.2 {}
C {nfet.sym} 720 1800 0 0 {name=N42 model=nmos_rvt nfin=1}
C {lab_pin.sym} 740 1770 0 0 {name=l165 lab=ps}
C {lab_pin.sym} 700 1800 0 0 {name=l166 lab=pn}
C {lab_pin.sym} 740 1830 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 740 1800 0 0 {name=l168 lab=vss}
T {q buffer} 2150 1650 0 0 0.3 0.3 {}
T {1 fin: minimum, speed is ample} 2240 1710 0 0 0.2 0.2 {}
C {pfet.sym} 2300 1800 0 0 {name=N43 model=pmos_rvt nfin=1}
C {lab_pin.sym} 2320 1770 0 0 {name=l169 lab=qs}
C {lab_pin.sym} 2280 1800 0 0 {name=l170 lab=qn}
C {lab_pin.sym} 2320 1830 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 2320 1800 0 0 {name=l172 lab=vdd}
T {1 fin: minimum, speed is ample} 2660 1710 0 0 0.2 0.2 {}
C {nfet.sym} 2720 1800 0 0 {name=N44 model=nmos_rvt nfin=1}
C {lab_pin.sym} 2740 1770 0 0 {name=l173 lab=qs}
C {lab_pin.sym} 2700 1800 0 0 {name=l174 lab=qn}
C {lab_pin.sym} 2740 1830 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 2740 1800 0 0 {name=l176 lab=vss}
T {decision latch: hs high means late} 150 1950 0 0 0.3 0.3 {}
T {1 fin: minimum, speed is ample} 240 2010 0 0 0.2 0.2 {}
C {pfet.sym} 300 2100 0 0 {name=N45 model=pmos_rvt nfin=1}
C {lab_pin.sym} 320 2070 0 0 {name=l177 lab=hs}
C {lab_pin.sym} 280 2100 0 0 {name=l178 lab=ps}
C {lab_pin.sym} 320 2130 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 320 2100 0 0 {name=l180 lab=vdd}
T {1 fin: minimum, speed is ample} 660 2010 0 0 0.2 0.2 {}
C {pfet.sym} 720 2100 0 0 {name=N46 model=pmos_rvt nfin=1}
C {lab_pin.sym} 740 2070 0 0 {name=l181 lab=hs}
C {lab_pin.sym} 700 2100 0 0 {name=l182 lab=hr}
C {lab_pin.sym} 740 2130 0 0 {name=l183 lab=vdd}
C {lab_pin.sym} 740 2100 0 0 {name=l184 lab=vdd}
T {1 fin: minimum, speed is ample} 1080 2010 0 0 0.2 0.2 {}
C {nfet.sym} 1140 2100 0 0 {name=N47 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1160 2070 0 0 {name=l185 lab=hs}
C {lab_pin.sym} 1120 2100 0 0 {name=l186 lab=ps}
C {lab_pin.sym} 1160 2130 0 0 {name=l187 lab=hs_s}
C {lab_pin.sym} 1160 2100 0 0 {name=l188 lab=vss}
T {1 fin: minimum, speed is ample} 1500 2010 0 0 0.2 0.2 {}
C {nfet.sym} 1560 2100 0 0 {name=N48 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1580 2070 0 0 {name=l189 lab=hs_s}
C {lab_pin.sym} 1540 2100 0 0 {name=l190 lab=hr}
C {lab_pin.sym} 1580 2130 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 1580 2100 0 0 {name=l192 lab=vss}
T {decision latch} 2150 1950 0 0 0.3 0.3 {}
T {1 fin: minimum, speed is ample} 2240 2010 0 0 0.2 0.2 {}
C {pfet.sym} 2300 2100 0 0 {name=N49 model=pmos_rvt nfin=1}
C {lab_pin.sym} 2320 2070 0 0 {name=l193 lab=hr}
C {lab_pin.sym} 2280 2100 0 0 {name=l194 lab=qs}
C {lab_pin.sym} 2320 2130 0 0 {name=l195 lab=vdd}
C {lab_pin.sym} 2320 2100 0 0 {name=l196 lab=vdd}
T {1 fin: minimum, speed is ample} 2660 2010 0 0 0.2 0.2 {}
C {pfet.sym} 2720 2100 0 0 {name=N50 model=pmos_rvt nfin=1}
C {lab_pin.sym} 2740 2070 0 0 {name=l197 lab=hr}
C {lab_pin.sym} 2700 2100 0 0 {name=l198 lab=hs}
C {lab_pin.sym} 2740 2130 0 0 {name=l199 lab=vdd}
C {lab_pin.sym} 2740 2100 0 0 {name=l200 lab=vdd}
T {1 fin: minimum, speed is ample} 3080 2010 0 0 0.2 0.2 {}
C {nfet.sym} 3140 2100 0 0 {name=N51 model=nmos_rvt nfin=1}
C {lab_pin.sym} 3160 2070 0 0 {name=l201 lab=hr}
C {lab_pin.sym} 3120 2100 0 0 {name=l202 lab=qs}
C {lab_pin.sym} 3160 2130 0 0 {name=l203 lab=hr_s}
C {lab_pin.sym} 3160 2100 0 0 {name=l204 lab=vss}
T {1 fin: minimum, speed is ample} 3500 2010 0 0 0.2 0.2 {}
C {nfet.sym} 3560 2100 0 0 {name=N52 model=nmos_rvt nfin=1}
C {lab_pin.sym} 3580 2070 0 0 {name=l205 lab=hr_s}
C {lab_pin.sym} 3540 2100 0 0 {name=l206 lab=hs}
C {lab_pin.sym} 3580 2130 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 3580 2100 0 0 {name=l208 lab=vss}
T {output buffer} 150 2250 0 0 0.3 0.3 {}
T {1 fin: isolates the latch from the output load} 240 2310 0 0 0.2 0.2 {}
C {pfet.sym} 300 2400 0 0 {name=N53 model=pmos_rvt nfin=1}
C {lab_pin.sym} 320 2370 0 0 {name=l209 lab=hsb}
C {lab_pin.sym} 280 2400 0 0 {name=l210 lab=hs}
C {lab_pin.sym} 320 2430 0 0 {name=l211 lab=vdd}
C {lab_pin.sym} 320 2400 0 0 {name=l212 lab=vdd}
T {1 fin: isolates the latch from the output load} 660 2310 0 0 0.2 0.2 {}
C {nfet.sym} 720 2400 0 0 {name=N54 model=nmos_rvt nfin=1}
C {lab_pin.sym} 740 2370 0 0 {name=l213 lab=hsb}
C {lab_pin.sym} 700 2400 0 0 {name=l214 lab=hs}
C {lab_pin.sym} 740 2430 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 740 2400 0 0 {name=l216 lab=vss}
T {dummy buffer keeps the latch symmetric} 2150 2250 0 0 0.3 0.3 {}
T {1 fin: isolates the latch from the output load} 2240 2310 0 0 0.2 0.2 {}
C {pfet.sym} 2300 2400 0 0 {name=N55 model=pmos_rvt nfin=1}
C {lab_pin.sym} 2320 2370 0 0 {name=l217 lab=hrb}
C {lab_pin.sym} 2280 2400 0 0 {name=l218 lab=hr}
C {lab_pin.sym} 2320 2430 0 0 {name=l219 lab=vdd}
C {lab_pin.sym} 2320 2400 0 0 {name=l220 lab=vdd}
T {1 fin: isolates the latch from the output load} 2660 2310 0 0 0.2 0.2 {}
C {nfet.sym} 2720 2400 0 0 {name=N56 model=nmos_rvt nfin=1}
C {lab_pin.sym} 2740 2370 0 0 {name=l221 lab=hrb}
C {lab_pin.sym} 2700 2400 0 0 {name=l222 lab=hr}
C {lab_pin.sym} 2740 2430 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 2740 2400 0 0 {name=l224 lab=vss}
T {output buffer} 150 2550 0 0 0.3 0.3 {}
T {2 fins: drives pump and flags} 240 2610 0 0 0.2 0.2 {}
C {pfet.sym} 300 2700 0 0 {name=N57 model=pmos_rvt nfin=2}
C {lab_pin.sym} 320 2670 0 0 {name=l225 lab=late}
C {lab_pin.sym} 280 2700 0 0 {name=l226 lab=hsb}
C {lab_pin.sym} 320 2730 0 0 {name=l227 lab=vdd}
C {lab_pin.sym} 320 2700 0 0 {name=l228 lab=vdd}
T {2 fins: drives pump and flags} 660 2610 0 0 0.2 0.2 {}
C {nfet.sym} 720 2700 0 0 {name=N58 model=nmos_rvt nfin=2}
C {lab_pin.sym} 740 2670 0 0 {name=l229 lab=late}
C {lab_pin.sym} 700 2700 0 0 {name=l230 lab=hsb}
C {lab_pin.sym} 740 2730 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 740 2700 0 0 {name=l232 lab=vss}
T {dummy buffer} 2150 2550 0 0 0.3 0.3 {}
T {2 fins: same as the output} 2240 2610 0 0 0.2 0.2 {}
C {pfet.sym} 2300 2700 0 0 {name=N59 model=pmos_rvt nfin=2}
C {lab_pin.sym} 2320 2670 0 0 {name=l233 lab=dummy}
C {lab_pin.sym} 2280 2700 0 0 {name=l234 lab=hrb}
C {lab_pin.sym} 2320 2730 0 0 {name=l235 lab=vdd}
C {lab_pin.sym} 2320 2700 0 0 {name=l236 lab=vdd}
T {2 fins: same as the output} 2660 2610 0 0 0.2 0.2 {}
C {nfet.sym} 2720 2700 0 0 {name=N60 model=nmos_rvt nfin=2}
C {lab_pin.sym} 2740 2670 0 0 {name=l237 lab=dummy}
C {lab_pin.sym} 2700 2700 0 0 {name=l238 lab=hrb}
C {lab_pin.sym} 2740 2730 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 2740 2700 0 0 {name=l240 lab=vss}
T {wire load on each driven net} 150 2850 0 0 0.3 0.3 {}
C {capa.sym} 300 3000 0 0 {name=C1 value="'cwire*cscale'"}
C {lab_pin.sym} 300 2970 0 0 {name=l241 lab=an}
C {lab_pin.sym} 300 3030 0 0 {name=l242 lab=vss}
C {capa.sym} 420 3000 0 0 {name=C2 value="'cwire*cscale'"}
C {lab_pin.sym} 420 2970 0 0 {name=l243 lab=bn}
C {lab_pin.sym} 420 3030 0 0 {name=l244 lab=vss}
C {capa.sym} 540 3000 0 0 {name=C3 value="'cwire*cscale'"}
C {lab_pin.sym} 540 2970 0 0 {name=l245 lab=ra}
C {lab_pin.sym} 540 3030 0 0 {name=l246 lab=vss}
C {capa.sym} 660 3000 0 0 {name=C4 value="'cwire*cscale'"}
C {lab_pin.sym} 660 2970 0 0 {name=l247 lab=rb}
C {lab_pin.sym} 660 3030 0 0 {name=l248 lab=vss}
C {capa.sym} 780 3000 0 0 {name=C5 value="'cwire*cscale'"}
C {lab_pin.sym} 780 2970 0 0 {name=l249 lab=xa}
C {lab_pin.sym} 780 3030 0 0 {name=l250 lab=vss}
C {capa.sym} 900 3000 0 0 {name=C6 value="'cwire*cscale'"}
C {lab_pin.sym} 900 2970 0 0 {name=l251 lab=xb}
C {lab_pin.sym} 900 3030 0 0 {name=l252 lab=vss}
C {capa.sym} 1020 3000 0 0 {name=C7 value="'cwire*cscale'"}
C {lab_pin.sym} 1020 2970 0 0 {name=l253 lab=xan}
C {lab_pin.sym} 1020 3030 0 0 {name=l254 lab=vss}
C {capa.sym} 1140 3000 0 0 {name=C8 value="'cwire*cscale'"}
C {lab_pin.sym} 1140 2970 0 0 {name=l255 lab=xbn}
C {lab_pin.sym} 1140 3030 0 0 {name=l256 lab=vss}
C {capa.sym} 1260 3000 0 0 {name=C9 value="'cwire*cscale'"}
C {lab_pin.sym} 1260 2970 0 0 {name=l257 lab=p}
C {lab_pin.sym} 1260 3030 0 0 {name=l258 lab=vss}
C {capa.sym} 1380 3000 0 0 {name=C10 value="'cwire*cscale'"}
C {lab_pin.sym} 1380 2970 0 0 {name=l259 lab=q}
C {lab_pin.sym} 1380 3030 0 0 {name=l260 lab=vss}
C {capa.sym} 1500 3000 0 0 {name=C11 value="'cwire*cscale'"}
C {lab_pin.sym} 1500 2970 0 0 {name=l261 lab=pn}
C {lab_pin.sym} 1500 3030 0 0 {name=l262 lab=vss}
C {capa.sym} 1620 3000 0 0 {name=C12 value="'cwire*cscale'"}
C {lab_pin.sym} 1620 2970 0 0 {name=l263 lab=qn}
C {lab_pin.sym} 1620 3030 0 0 {name=l264 lab=vss}
C {capa.sym} 300 3150 0 0 {name=C13 value="'cwire*cscale'"}
C {lab_pin.sym} 300 3120 0 0 {name=l265 lab=ps}
C {lab_pin.sym} 300 3180 0 0 {name=l266 lab=vss}
C {capa.sym} 420 3150 0 0 {name=C14 value="'cwire*cscale'"}
C {lab_pin.sym} 420 3120 0 0 {name=l267 lab=qs}
C {lab_pin.sym} 420 3180 0 0 {name=l268 lab=vss}
C {capa.sym} 540 3150 0 0 {name=C15 value="'cwire*cscale'"}
C {lab_pin.sym} 540 3120 0 0 {name=l269 lab=hs}
C {lab_pin.sym} 540 3180 0 0 {name=l270 lab=vss}
C {capa.sym} 660 3150 0 0 {name=C16 value="'cwire*cscale'"}
C {lab_pin.sym} 660 3120 0 0 {name=l271 lab=hr}
C {lab_pin.sym} 660 3180 0 0 {name=l272 lab=vss}
C {capa.sym} 780 3150 0 0 {name=C17 value="'cwire*cscale'"}
C {lab_pin.sym} 780 3120 0 0 {name=l273 lab=hsb}
C {lab_pin.sym} 780 3180 0 0 {name=l274 lab=vss}
C {capa.sym} 900 3150 0 0 {name=C18 value="'cwire*cscale'"}
C {lab_pin.sym} 900 3120 0 0 {name=l275 lab=hrb}
C {lab_pin.sym} 900 3180 0 0 {name=l276 lab=vss}
C {capa.sym} 1020 3150 0 0 {name=C19 value="'cwire*cscale'"}
C {lab_pin.sym} 1020 3120 0 0 {name=l277 lab=late}
C {lab_pin.sym} 1020 3180 0 0 {name=l278 lab=vss}
C {capa.sym} 1140 3150 0 0 {name=C20 value="'cwire*cscale'"}
C {lab_pin.sym} 1140 3120 0 0 {name=l279 lab=dummy}
C {lab_pin.sym} 1140 3180 0 0 {name=l280 lab=vss}
