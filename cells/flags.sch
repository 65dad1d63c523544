v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=late}
C {ipin.sym} 0 40 0 0 {name=p2 lab=tap0}
C {ipin.sym} 0 80 0 0 {name=p3 lab=tap4}
C {ipin.sym} 0 120 0 0 {name=p4 lab=tap12}
C {ipin.sym} 0 160 0 0 {name=p5 lab=clk_div}
C {opin.sym} 0 200 0 0 {name=p6 lab=late_seen}
C {opin.sym} 0 240 0 0 {name=p7 lab=early_seen}
C {opin.sym} 0 280 0 0 {name=p8 lab=guard}
C {iopin.sym} 0 320 0 0 {name=p9 lab=vdd}
C {iopin.sym} 0 360 0 0 {name=p10 lab=vss}
T {window: tap0 low, where late is settled} 150 -150 0 0 0.3 0.3 {}
T {1 fin: small tap0 load} 240 -90 0 0 0.2 0.2 {}
C {pfet.sym} 300 0 0 0 {name=N1 model=pmos_rvt nfin=1}
C {lab_pin.sym} 320 -30 0 0 {name=l1 lab=window}
C {lab_pin.sym} 280 0 0 0 {name=l2 lab=tap0}
C {lab_pin.sym} 320 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l4 lab=vdd}
T {1 fin: small tap0 load} 660 -90 0 0 0.2 0.2 {}
C {nfet.sym} 720 0 0 0 {name=N2 model=nmos_rvt nfin=1}
C {lab_pin.sym} 740 -30 0 0 {name=l5 lab=window}
C {lab_pin.sym} 700 0 0 0 {name=l6 lab=tap0}
C {lab_pin.sym} 740 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 740 0 0 0 {name=l8 lab=vss}
T {flop s4: tap4 on the rising edge of tap0, inverted} 150 150 0 0 0.3 0.3 {}
T {1 fin: minimum} 240 210 0 0 0.2 0.2 {}
C {pfet.sym} 300 300 0 0 {name=N3 model=pmos_rvt nfin=1}
C {lab_pin.sym} 320 270 0 0 {name=l9 lab=s4_x1_s}
C {lab_pin.sym} 280 300 0 0 {name=l10 lab=tap4}
C {lab_pin.sym} 320 330 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 320 300 0 0 {name=l12 lab=vdd}
T {1 fin: small clock load} 660 210 0 0 0.2 0.2 {}
C {pfet.sym} 720 300 0 0 {name=N4 model=pmos_rvt nfin=1}
C {lab_pin.sym} 740 270 0 0 {name=l13 lab=s4_x1}
C {lab_pin.sym} 700 300 0 0 {name=l14 lab=tap0}
C {lab_pin.sym} 740 330 0 0 {name=l15 lab=s4_x1_s}
C {lab_pin.sym} 740 300 0 0 {name=l16 lab=vdd}
T {1 fin: minimum} 1080 210 0 0 0.2 0.2 {}
C {nfet.sym} 1140 300 0 0 {name=N5 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1160 270 0 0 {name=l17 lab=s4_x1}
C {lab_pin.sym} 1120 300 0 0 {name=l18 lab=tap4}
C {lab_pin.sym} 1160 330 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1160 300 0 0 {name=l20 lab=vss}
T {1 fin: small clock load} 1500 210 0 0 0.2 0.2 {}
C {pfet.sym} 1560 300 0 0 {name=N6 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1580 270 0 0 {name=l21 lab=s4_x2}
C {lab_pin.sym} 1540 300 0 0 {name=l22 lab=tap0}
C {lab_pin.sym} 1580 330 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1580 300 0 0 {name=l24 lab=vdd}
T {1 fin: minimum} 1920 210 0 0 0.2 0.2 {}
C {nfet.sym} 1980 300 0 0 {name=N7 model=nmos_rvt nfin=1}
C {lab_pin.sym} 2000 270 0 0 {name=l25 lab=s4_x2}
C {lab_pin.sym} 1960 300 0 0 {name=l26 lab=s4_x1}
C {lab_pin.sym} 2000 330 0 0 {name=l27 lab=s4_x2_s}
C {lab_pin.sym} 2000 300 0 0 {name=l28 lab=vss}
T {1 fin: small clock load} 2340 210 0 0 0.2 0.2 {}
C {nfet.sym} 2400 300 0 0 {name=N8 model=nmos_rvt nfin=1}
C {lab_pin.sym} 2420 270 0 0 {name=l29 lab=s4_x2_s}
C {lab_pin.sym} 2380 300 0 0 {name=l30 lab=tap0}
C {lab_pin.sym} 2420 330 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 2420 300 0 0 {name=l32 lab=vss}
T {1 fin: minimum} 2760 210 0 0 0.2 0.2 {}
C {pfet.sym} 2820 300 0 0 {name=N9 model=pmos_rvt nfin=1}
C {lab_pin.sym} 2840 270 0 0 {name=l33 lab=g4n}
C {lab_pin.sym} 2800 300 0 0 {name=l34 lab=s4_x2}
C {lab_pin.sym} 2840 330 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 2840 300 0 0 {name=l36 lab=vdd}
T {1 fin: minimum} 3180 210 0 0 0.2 0.2 {}
C {nfet.sym} 3240 300 0 0 {name=N10 model=nmos_rvt nfin=1}
C {lab_pin.sym} 3260 270 0 0 {name=l37 lab=g4n}
C {lab_pin.sym} 3220 300 0 0 {name=l38 lab=s4_x2}
C {lab_pin.sym} 3260 330 0 0 {name=l39 lab=g4n_s}
C {lab_pin.sym} 3260 300 0 0 {name=l40 lab=vss}
T {1 fin: small clock load} 3600 210 0 0 0.2 0.2 {}
C {nfet.sym} 3660 300 0 0 {name=N11 model=nmos_rvt nfin=1}
C {lab_pin.sym} 3680 270 0 0 {name=l41 lab=g4n_s}
C {lab_pin.sym} 3640 300 0 0 {name=l42 lab=tap0}
C {lab_pin.sym} 3680 330 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 3680 300 0 0 {name=l44 lab=vss}
T {flop s12: tap12 on the rising edge of tap0, inverted} 150 450 0 0 0.3 0.3 {}
T {1 fin: minimum} 240 510 0 0 0.2 0.2 {}
C {pfet.sym} 300 600 0 0 {name=N12 model=pmos_rvt nfin=1}
C {lab_pin.sym} 320 570 0 0 {name=l45 lab=s12_x1_s}
C {lab_pin.sym} 280 600 0 0 {name=l46 lab=tap12}
C {lab_pin.sym} 320 630 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 320 600 0 0 {name=l48 lab=vdd}
T {1 fin: small clock load} 660 510 0 0 0.2 0.2 {}
C {pfet.sym} 720 600 0 0 {name=N13 model=pmos_rvt nfin=1}
C {lab_pin.sym} 740 570 0 0 {name=l49 lab=s12_x1}
C {lab_pin.sym} 700 600 0 0 {name=l50 lab=tap0}
C {lab_pin.sym} 740 630 0 0 {name=l51 lab=s12_x1_s}
C {lab_pin.sym} 740 600 0 0 {name=l52 lab=vdd}
T {1 fin: minimum} 1080 510 0 0 0.2 0.2 {}
C {nfet.sym} 1140 600 0 0 {name=N14 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1160 570 0 0 {name=l53 lab=s12_x1}
C {lab_pin.sym} 1120 600 0 0 {name=l54 lab=tap12}
C {lab_pin.sym} 1160 630 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1160 600 0 0 {name=l56 lab=vss}
T {1 fin: small clock load} 1500 510 0 0 0.2 0.2 {}
C {pfet.sym} 1560 600 0 0 {name=N15 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1580 570 0 0 {name=l57 lab=s12_x2}
C {lab_pin.sym} 1540 600 0 0 {name=l58 lab=tap0}
C {lab_pin.sym} 1580 630 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1580 600 0 0 {name=l60 lab=vdd}
T {1 fin: minimum} 1920 510 0 0 0.2 0.2 {}
C {nfet.sym} 1980 600 0 0 {name=N16 model=nmos_rvt nfin=1}
C {lab_pin.sym} 2000 570 0 0 {name=l61 lab=s12_x2}
C {lab_pin.sym} 1960 600 0 0 {name=l62 lab=s12_x1}
C {lab_pin.sym} 2000 630 0 0 {name=l63 lab=s12_x2_s}
C {lab_pin.sym} 2000 600 0 0 {name=l64 lab=vss}
T {1 fin: small clock load} 2340 510 0 0 0.2 0.2 {}
C {nfet.sym} 2400 600 0 0 {name=N17 model=nmos_rvt nfin=1}
C {lab_pin.sym} 2420 570 0 0 {name=l65 lab=s12_x2_s}
C {lab_pin.sym} 2380 600 0 0 {name=l66 lab=tap0}
C {lab_pin.sym} 2420 630 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 2420 600 0 0 {name=l68 lab=vss}
T {1 fin: minimum} 2760 510 0 0 0.2 0.2 {}
C {pfet.sym} 2820 600 0 0 {name=N18 model=pmos_rvt nfin=1}
C {lab_pin.sym} 2840 570 0 0 {name=l69 lab=g12n}
C {lab_pin.sym} 2800 600 0 0 {name=l70 lab=s12_x2}
C {lab_pin.sym} 2840 630 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 2840 600 0 0 {name=l72 lab=vdd}
T {1 fin: minimum} 3180 510 0 0 0.2 0.2 {}
C {nfet.sym} 3240 600 0 0 {name=N19 model=nmos_rvt nfin=1}
C {lab_pin.sym} 3260 570 0 0 {name=l73 lab=g12n}
C {lab_pin.sym} 3220 600 0 0 {name=l74 lab=s12_x2}
C {lab_pin.sym} 3260 630 0 0 {name=l75 lab=g12n_s}
C {lab_pin.sym} 3260 600 0 0 {name=l76 lab=vss}
T {1 fin: small clock load} 3600 510 0 0 0.2 0.2 {}
C {nfet.sym} 3660 600 0 0 {name=N20 model=nmos_rvt nfin=1}
C {lab_pin.sym} 3680 570 0 0 {name=l77 lab=g12n_s}
C {lab_pin.sym} 3640 600 0 0 {name=l78 lab=tap0}
C {lab_pin.sym} 3680 630 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 3680 600 0 0 {name=l80 lab=vss}
T {guard sample of tap12} 150 750 0 0 0.3 0.3 {}
T {1 fin: minimum, speed is ample} 240 810 0 0 0.2 0.2 {}
C {pfet.sym} 300 900 0 0 {name=N21 model=pmos_rvt nfin=1}
C {lab_pin.sym} 320 870 0 0 {name=l81 lab=g12}
C {lab_pin.sym} 280 900 0 0 {name=l82 lab=g12n}
C {lab_pin.sym} 320 930 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 320 900 0 0 {name=l84 lab=vdd}
T {1 fin: minimum, speed is ample} 660 810 0 0 0.2 0.2 {}
C {nfet.sym} 720 900 0 0 {name=N22 model=nmos_rvt nfin=1}
C {lab_pin.sym} 740 870 0 0 {name=l85 lab=g12}
C {lab_pin.sym} 700 900 0 0 {name=l86 lab=g12n}
C {lab_pin.sym} 740 930 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 740 900 0 0 {name=l88 lab=vss}
T {guard fails: tap4 was high or tap12 low} 150 1050 0 0 0.3 0.3 {}
T {1 fin: minimum, speed is ample} 240 1110 0 0 0.2 0.2 {}
C {pfet.sym} 300 1200 0 0 {name=N23 model=pmos_rvt nfin=1}
C {lab_pin.sym} 320 1170 0 0 {name=l89 lab=fail}
C {lab_pin.sym} 280 1200 0 0 {name=l90 lab=g4n}
C {lab_pin.sym} 320 1230 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 320 1200 0 0 {name=l92 lab=vdd}
T {1 fin: minimum, speed is ample} 660 1110 0 0 0.2 0.2 {}
C {pfet.sym} 720 1200 0 0 {name=N24 model=pmos_rvt nfin=1}
C {lab_pin.sym} 740 1170 0 0 {name=l93 lab=fail}
C {lab_pin.sym} 700 1200 0 0 {name=l94 lab=g12}
C {lab_pin.sym} 740 1230 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 740 1200 0 0 {name=l96 lab=vdd}
T {1 fin: minimum, speed is ample} 1080 1110 0 0 0.2 0.2 {}
C {nfet.sym} 1140 1200 0 0 {name=N25 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1160 1170 0 0 {name=l97 lab=fail}
C {lab_pin.sym} 1120 1200 0 0 {name=l98 lab=g4n}
C {lab_pin.sym} 1160 1230 0 0 {name=l99 lab=fail_s}
C {lab_pin.sym} 1160 1200 0 0 {name=l100 lab=vss}
T {1 fin: minimum, speed is ample} 1500 1110 0 0 0.2 0.2 {}
C {nfet.sym} 1560 1200 0 0 {name=N26 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1580 1170 0 0 {name=l101 lab=fail_s}
C {lab_pin.sym} 1540 1200 0 0 {name=l102 lab=g12}
C {lab_pin.sym} 1580 1230 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1580 1200 0 0 {name=l104 lab=vss}
T {early decision} 150 1350 0 0 0.3 0.3 {}
T {1 fin: minimum, speed is ample} 240 1410 0 0 0.2 0.2 {}
C {pfet.sym} 300 1500 0 0 {name=N27 model=pmos_rvt nfin=1}
C {lab_pin.sym} 320 1470 0 0 {name=l105 lab=early}
C {lab_pin.sym} 280 1500 0 0 {name=l106 lab=late}
C {lab_pin.sym} 320 1530 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 320 1500 0 0 {name=l108 lab=vdd}
T {1 fin: minimum, speed is ample} 660 1410 0 0 0.2 0.2 {}
C {nfet.sym} 720 1500 0 0 {name=N28 model=nmos_rvt nfin=1}
C {lab_pin.sym} 740 1470 0 0 {name=l109 lab=early}
C {lab_pin.sym} 700 1500 0 0 {name=l110 lab=late}
C {lab_pin.sym} 740 1530 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 740 1500 0 0 {name=l112 lab=vss}
T {set pulses, one window per input cycle} 150 1650 0 0 0.3 0.3 {}
T {1 fin: minimum, speed is ample} 240 1710 0 0 0.2 0.2 {}
C {pfet.sym} 300 1800 0 0 {name=N29 model=pmos_rvt nfin=1}
C {lab_pin.sym} 320 1770 0 0 {name=l113 lab=set_late_n}
C {lab_pin.sym} 280 1800 0 0 {name=l114 lab=window}
C {lab_pin.sym} 320 1830 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 320 1800 0 0 {name=l116 lab=vdd}
T {1 fin: minimum, speed is ample} 660 1710 0 0 0.2 0.2 {}
C {pfet.sym} 720 1800 0 0 {name=N30 model=pmos_rvt nfin=1}
C {lab_pin.sym} 740 1770 0 0 {name=l117 lab=set_late_n}
C {lab_pin.sym} 700 1800 0 0 {name=l118 lab=late}
C {lab_pin.sym} 740 1830 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 740 1800 0 0 {name=l120 lab=vdd}
T {1 fin: minimum, speed is ample} 1080 1710 0 0 0.2 0.2 {}
C {nfet.sym} 1140 1800 0 0 {name=N31 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1160 1770 0 0 {name=l121 lab=set_late_n}
C {lab_pin.sym} 1120 1800 0 0 {name=l122 lab=window}
C {lab_pin.sym} 1160 1830 0 0 {name=l123 lab=set_late_n_s}
C {lab_pin.sym} 1160 1800 0 0 {name=l124 lab=vss}
T {1 fin: minimum, speed is ample} 1500 1710 0 0 0.2 0.2 {}
C {nfet.sym} 1560 1800 0 0 {name=N32 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1580 1770 0 0 {name=l125 lab=set_late_n_s}
C {lab_pin.sym} 1540 1800 0 0 {name=l126 lab=late}
C {lab_pin.sym} 1580 1830 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 1580 1800 0 0 {name=l128 lab=vss}
T {set pulses} 150 1950 0 0 0.3 0.3 {}
T {1 fin: minimum, speed is ample} 240 2010 0 0 0.2 0.2 {}
C {pfet.sym} 300 2100 0 0 {name=N33 model=pmos_rvt nfin=1}
C {lab_pin.sym} 320 2070 0 0 {name=l129 lab=set_early_n}
C {lab_pin.sym} 280 2100 0 0 {name=l130 lab=window}
C {lab_pin.sym} 320 2130 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 320 2100 0 0 {name=l132 lab=vdd}
T {1 fin: minimum, speed is ample} 660 2010 0 0 0.2 0.2 {}
C {pfet.sym} 720 2100 0 0 {name=N34 model=pmos_rvt nfin=1}
C {lab_pin.sym} 740 2070 0 0 {name=l133 lab=set_early_n}
C {lab_pin.sym} 700 2100 0 0 {name=l134 lab=early}
C {lab_pin.sym} 740 2130 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 740 2100 0 0 {name=l136 lab=vdd}
T {1 fin: minimum, speed is ample} 1080 2010 0 0 0.2 0.2 {}
C {nfet.sym} 1140 2100 0 0 {name=N35 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1160 2070 0 0 {name=l137 lab=set_early_n}
C {lab_pin.sym} 1120 2100 0 0 {name=l138 lab=window}
C {lab_pin.sym} 1160 2130 0 0 {name=l139 lab=set_early_n_s}
C {lab_pin.sym} 1160 2100 0 0 {name=l140 lab=vss}
T {1 fin: minimum, speed is ample} 1500 2010 0 0 0.2 0.2 {}
C {nfet.sym} 1560 2100 0 0 {name=N36 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1580 2070 0 0 {name=l141 lab=set_early_n_s}
C {lab_pin.sym} 1540 2100 0 0 {name=l142 lab=early}
C {lab_pin.sym} 1580 2130 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 1580 2100 0 0 {name=l144 lab=vss}
T {set pulses} 150 2250 0 0 0.3 0.3 {}
T {1 fin: minimum, speed is ample} 240 2310 0 0 0.2 0.2 {}
C {pfet.sym} 300 2400 0 0 {name=N37 model=pmos_rvt nfin=1}
C {lab_pin.sym} 320 2370 0 0 {name=l145 lab=set_fail_n}
C {lab_pin.sym} 280 2400 0 0 {name=l146 lab=window}
C {lab_pin.sym} 320 2430 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 320 2400 0 0 {name=l148 lab=vdd}
T {1 fin: minimum, speed is ample} 660 2310 0 0 0.2 0.2 {}
C {pfet.sym} 720 2400 0 0 {name=N38 model=pmos_rvt nfin=1}
C {lab_pin.sym} 740 2370 0 0 {name=l149 lab=set_fail_n}
C {lab_pin.sym} 700 2400 0 0 {name=l150 lab=fail}
C {lab_pin.sym} 740 2430 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 740 2400 0 0 {name=l152 lab=vdd}
T {1 fin: minimum, speed is ample} 1080 2310 0 0 0.2 0.2 {}
C {nfet.sym} 1140 2400 0 0 {name=N39 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1160 2370 0 0 {name=l153 lab=set_fail_n}
C {lab_pin.sym} 1120 2400 0 0 {name=l154 lab=window}
C {lab_pin.sym} 1160 2430 0 0 {name=l155 lab=set_fail_n_s}
C {lab_pin.sym} 1160 2400 0 0 {name=l156 lab=vss}
T {1 fin: minimum, speed is ample} 1500 2310 0 0 0.2 0.2 {}
C {nfet.sym} 1560 2400 0 0 {name=N40 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1580 2370 0 0 {name=l157 lab=set_fail_n_s}
C {lab_pin.sym} 1540 2400 0 0 {name=l158 lab=fail}
C {lab_pin.sym} 1580 2430 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 1580 2400 0 0 {name=l160 lab=vss}
T {late latch} 150 2550 0 0 0.3 0.3 {}
T {1 fin: minimum, speed is ample} 240 2610 0 0 0.2 0.2 {}
C {pfet.sym} 300 2700 0 0 {name=N41 model=pmos_rvt nfin=1}
C {lab_pin.sym} 320 2670 0 0 {name=l161 lab=late_acc}
C {lab_pin.sym} 280 2700 0 0 {name=l162 lab=set_late_n}
C {lab_pin.sym} 320 2730 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 320 2700 0 0 {name=l164 lab=vdd}
T {1 fin: minimum, speed is ample} 660 2610 0 0 0.2 0.2 {}
C {pfet.sym} 720 2700 0 0 {name=N42 model=pmos_rvt nfin=1}
C {lab_pin.sym} 740 2670 0 0 {name=l165 lab=late_acc}
C {lab_pin.sym} 700 2700 0 0 {name=l166 lab=late_acc_n}
C {lab_pin.sym} 740 2730 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 740 2700 0 0 {name=l168 lab=vdd}
T {1 fin: minimum, speed is ample} 1080 2610 0 0 0.2 0.2 {}
C {nfet.sym} 1140 2700 0 0 {name=N43 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1160 2670 0 0 {name=l169 lab=late_acc}
C {lab_pin.sym} 1120 2700 0 0 {name=l170 lab=set_late_n}
C {lab_pin.sym} 1160 2730 0 0 {name=l171 lab=late_acc_s}
C {lab_pin.sym} 1160 2700 0 0 {name=l172 lab=vss}
T {1 fin: minimum, speed is ample} 1500 2610 0 0 0.2 0.2 {}
C {nfet.sym} 1560 2700 0 0 {name=N44 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1580 2670 0 0 {name=l173 lab=late_acc_s}
C {lab_pin.sym} 1540 2700 0 0 {name=l174 lab=late_acc_n}
C {lab_pin.sym} 1580 2730 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 1580 2700 0 0 {name=l176 lab=vss}
T {late latch} 150 2850 0 0 0.3 0.3 {}
T {1 fin: minimum, speed is ample} 240 2910 0 0 0.2 0.2 {}
C {pfet.sym} 300 3000 0 0 {name=N45 model=pmos_rvt nfin=1}
C {lab_pin.sym} 320 2970 0 0 {name=l177 lab=late_acc_n}
C {lab_pin.sym} 280 3000 0 0 {name=l178 lab=clear_n}
C {lab_pin.sym} 320 3030 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 320 3000 0 0 {name=l180 lab=vdd}
T {1 fin: minimum, speed is ample} 660 2910 0 0 0.2 0.2 {}
C {pfet.sym} 720 3000 0 0 {name=N46 model=pmos_rvt nfin=1}
C {lab_pin.sym} 740 2970 0 0 {name=l181 lab=late_acc_n}
C {lab_pin.sym} 700 3000 0 0 {name=l182 lab=late_acc}
C {lab_pin.sym} 740 3030 0 0 {name=l183 lab=vdd}
C {lab_pin.sym} 740 3000 0 0 {name=l184 lab=vdd}
T {1 fin: minimum, speed is ample} 1080 2910 0 0 0.2 0.2 {}
C {nfet.sym} 1140 3000 0 0 {name=N47 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1160 2970 0 0 {name=l185 lab=late_acc_n}
C {lab_pin.sym} 1120 3000 0 0 {name=l186 lab=clear_n}
C {lab_pin.sym} 1160 3030 0 0 {name=l187 lab=late_acc_n_s}
C {lab_pin.sym} 1160 3000 0 0 {name=l188 lab=vss}
T {1 fin: minimum, speed is ample} 1500 2910 0 0 0.2 0.2 {}
C {nfet.sym} 1560 3000 0 0 {name=N48 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1580 2970 0 0 {name=l189 lab=late_acc_n_s}
C {lab_pin.sym} 1540 3000 0 0 {name=l190 lab=late_acc}
C {lab_pin.sym} 1580 3030 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 1580 3000 0 0 {name=l192 lab=vss}
T {early latch} 150 3150 0 0 0.3 0.3 {}
T {1 fin: minimum, speed is ample} 240 3210 0 0 0.2 0.2 {}
C {pfet.sym} 300 3300 0 0 {name=N49 model=pmos_rvt nfin=1}
C {lab_pin.sym} 320 3270 0 0 {name=l193 lab=early_acc}
C {lab_pin.sym} 280 3300 0 0 {name=l194 lab=set_early_n}
C {lab_pin.sym} 320 3330 0 0 {name=l195 lab=vdd}
C {lab_pin.sym} 320 3300 0 0 {name=l196 lab=vdd}
T {1 fin: minimum, speed is ample} 660 3210 0 0 0.2 0.2 {}
C {pfet.sym} 720 3300 0 0 {name=N50 model=pmos_rvt nfin=1}
C {lab_pin.sym} 740 3270 0 0 {name=l197 lab=early_acc}
C {lab_pin.sym} 700 3300 0 0 {name=l198 lab=early_acc_n}
C {lab_pin.sym} 740 3330 0 0 {name=l199 lab=vdd}
C {lab_pin.sym} 740 3300 0 0 {name=l200 lab=vdd}
T {1 fin: minimum, speed is ample} 1080 3210 0 0 0.2 0.2 {}
C {nfet.sym} 1140 3300 0 0 {name=N51 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1160 3270 0 0 {name=l201 lab=early_acc}
C {lab_pin.sym} 1120 3300 0 0 {name=l202 lab=set_early_n}
C {lab_pin.sym} 1160 3330 0 0 {name=l203 lab=early_acc_s}
C {lab_pin.sym} 1160 3300 0 0 {name=l204 lab=vss}
T {1 fin: minimum, speed is ample} 1500 3210 0 0 0.2 0.2 {}
C {nfet.sym} 1560 3300 0 0 {name=N52 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1580 3270 0 0 {name=l205 lab=early_acc_s}
C {lab_pin.sym} 1540 3300 0 0 {name=l206 lab=early_acc_n}
C {lab_pin.sym} 1580 3330 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 1580 3300 0 0 {name=l208 lab=vss}
T {early latch} 150 3450 0 0 0.3 0.3 {}
T {1 fin: minimum, speed is ample} 240 3510 0 0 0.2 0.2 {}
C {pfet.sym} 300 3600 0 0 {name=N53 model=pmos_rvt nfin=1}
C {lab_pin.sym} 320 3570 0 0 {name=l209 lab=early_acc_n}
C {lab_pin.sym} 280 3600 0 0 {name=l210 lab=clear_n}
C {lab_pin.sym} 320 3630 0 0 {name=l211 lab=vdd}
C {lab_pin.sym} 320 3600 0 0 {name=l212 lab=vdd}
T {1 fin: minimum, speed is ample} 660 3510 0 0 0.2 0.2 {}
C {pfet.sym} 720 3600 0 0 {name=N54 model=pmos_rvt nfin=1}
C {lab_pin.sym} 740 3570 0 0 {name=l213 lab=early_acc_n}
C {lab_pin.sym} 700 3600 0 0 {name=l214 lab=early_acc}
C {lab_pin.sym} 740 3630 0 0 {name=l215 lab=vdd}
C {lab_pin.sym} 740 3600 0 0 {name=l216 lab=vdd}
T {1 fin: minimum, speed is ample} 1080 3510 0 0 0.2 0.2 {}
C {nfet.sym} 1140 3600 0 0 {name=N55 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1160 3570 0 0 {name=l217 lab=early_acc_n}
C {lab_pin.sym} 1120 3600 0 0 {name=l218 lab=clear_n}
C {lab_pin.sym} 1160 3630 0 0 {name=l219 lab=early_acc_n_s}
C {lab_pin.sym} 1160 3600 0 0 {name=l220 lab=vss}
T {1 fin: minimum, speed is ample} 1500 3510 0 0 0.2 0.2 {}
C {nfet.sym} 1560 3600 0 0 {name=N56 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1580 3570 0 0 {name=l221 lab=early_acc_n_s}
C {lab_pin.sym} 1540 3600 0 0 {name=l222 lab=early_acc}
C {lab_pin.sym} 1580 3630 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 1580 3600 0 0 {name=l224 lab=vss}
T {guard failure latch} 150 3750 0 0 0.3 0.3 {}
T {1 fin: minimum, speed is ample} 240 3810 0 0 0.2 0.2 {}
C {pfet.sym} 300 3900 0 0 {name=N57 model=pmos_rvt nfin=1}
C {lab_pin.sym} 320 3870 0 0 {name=l225 lab=fail_acc}
C {lab_pin.sym} 280 3900 0 0 {name=l226 lab=set_fail_n}
C {lab_pin.sym} 320 3930 0 0 {name=l227 lab=vdd}
C {lab_pin.sym} 320 3900 0 0 {name=l228 lab=vdd}
T {1 fin: minimum, speed is ample} 660 3810 0 0 0.2 0.2 {}
C {pfet.sym} 720 3900 0 0 {name=N58 model=pmos_rvt nfin=1}
C {lab_pin.sym} 740 3870 0 0 {name=l229 lab=fail_acc}
C {lab_pin.sym} 700 3900 0 0 {name=l230 lab=guard_acc}
C {lab_pin.sym} 740 3930 0 0 {name=l231 lab=vdd}
C {lab_pin.sym} 740 3900 0 0 {name=l232 lab=vdd}
T {1 fin: minimum, speed is ample} 1080 3810 0 0 0.2 0.2 {}
C {nfet.sym} 1140 3900 0 0 {name=N59 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1160 3870 0 0 {name=l233 lab=fail_acc}
C {lab_pin.sym} 1120 3900 0 0 {name=l234 lab=set_fail_n}
C {lab_pin.sym} 1160 3930 0 0 {name=l235 lab=fail_acc_s}
C {lab_pin.sym} 1160 3900 0 0 {name=l236 lab=vss}
T {1 fin: minimum, speed is ample} 1500 3810 0 0 0.2 0.2 {}
C {nfet.sym} 1560 3900 0 0 {name=N60 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1580 3870 0 0 {name=l237 lab=fail_acc_s}
C {lab_pin.sym} 1540 3900 0 0 {name=l238 lab=guard_acc}
C {lab_pin.sym} 1580 3930 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 1580 3900 0 0 {name=l240 lab=vss}
T {guard failure latch} 150 4050 0 0 0.3 0.3 {}
T {1 fin: minimum, speed is ample} 240 4110 0 0 0.2 0.2 {}
C {pfet.sym} 300 4200 0 0 {name=N61 model=pmos_rvt nfin=1}
C {lab_pin.sym} 320 4170 0 0 {name=l241 lab=guard_acc}
C {lab_pin.sym} 280 4200 0 0 {name=l242 lab=clear_n}
C {lab_pin.sym} 320 4230 0 0 {name=l243 lab=vdd}
C {lab_pin.sym} 320 4200 0 0 {name=l244 lab=vdd}
T {1 fin: minimum, speed is ample} 660 4110 0 0 0.2 0.2 {}
C {pfet.sym} 720 4200 0 0 {name=N62 model=pmos_rvt nfin=1}
C {lab_pin.sym} 740 4170 0 0 {name=l245 lab=guard_acc}
C {lab_pin.sym} 700 4200 0 0 {name=l246 lab=fail_acc}
C {lab_pin.sym} 740 4230 0 0 {name=l247 lab=vdd}
C {lab_pin.sym} 740 4200 0 0 {name=l248 lab=vdd}
T {1 fin: minimum, speed is ample} 1080 4110 0 0 0.2 0.2 {}
C {nfet.sym} 1140 4200 0 0 {name=N63 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1160 4170 0 0 {name=l249 lab=guard_acc}
C {lab_pin.sym} 1120 4200 0 0 {name=l250 lab=clear_n}
C {lab_pin.sym} 1160 4230 0 0 {name=l251 lab=guard_acc_s}
C {lab_pin.sym} 1160 4200 0 0 {name=l252 lab=vss}
T {1 fin: minimum, speed is ample} 1500 4110 0 0 0.2 0.2 {}
C {nfet.sym} 1560 4200 0 0 {name=N64 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1580 4170 0 0 {name=l253 lab=guard_acc_s}
C {lab_pin.sym} 1540 4200 0 0 {name=l254 lab=fail_acc}
C {lab_pin.sym} 1580 4230 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 1580 4200 0 0 {name=l256 lab=vss}
T {clear delay chain} 150 4350 0 0 0.3 0.3 {}
T {1 fin: delay} 240 4410 0 0 0.2 0.2 {}
C {pfet.sym} 300 4500 0 0 {name=N65 model=pmos_rvt nfin=1}
C {lab_pin.sym} 320 4470 0 0 {name=l257 lab=cd1}
C {lab_pin.sym} 280 4500 0 0 {name=l258 lab=clk_div}
C {lab_pin.sym} 320 4530 0 0 {name=l259 lab=vdd}
C {lab_pin.sym} 320 4500 0 0 {name=l260 lab=vdd}
T {1 fin: delay} 660 4410 0 0 0.2 0.2 {}
C {nfet.sym} 720 4500 0 0 {name=N66 model=nmos_rvt nfin=1}
C {lab_pin.sym} 740 4470 0 0 {name=l261 lab=cd1}
C {lab_pin.sym} 700 4500 0 0 {name=l262 lab=clk_div}
C {lab_pin.sym} 740 4530 0 0 {name=l263 lab=vss}
C {lab_pin.sym} 740 4500 0 0 {name=l264 lab=vss}
T {clear delay 2} 150 4650 0 0 0.3 0.3 {}
T {1 fin: delay} 240 4710 0 0 0.2 0.2 {}
C {pfet.sym} 300 4800 0 0 {name=N67 model=pmos_rvt nfin=1}
C {lab_pin.sym} 320 4770 0 0 {name=l265 lab=cd2}
C {lab_pin.sym} 280 4800 0 0 {name=l266 lab=cd1}
C {lab_pin.sym} 320 4830 0 0 {name=l267 lab=vdd}
C {lab_pin.sym} 320 4800 0 0 {name=l268 lab=vdd}
T {1 fin: delay} 660 4710 0 0 0.2 0.2 {}
C {nfet.sym} 720 4800 0 0 {name=N68 model=nmos_rvt nfin=1}
C {lab_pin.sym} 740 4770 0 0 {name=l269 lab=cd2}
C {lab_pin.sym} 700 4800 0 0 {name=l270 lab=cd1}
C {lab_pin.sym} 740 4830 0 0 {name=l271 lab=vss}
C {lab_pin.sym} 740 4800 0 0 {name=l272 lab=vss}
T {clear delay 3} 150 4950 0 0 0.3 0.3 {}
T {1 fin: delay} 240 5010 0 0 0.2 0.2 {}
C {pfet.sym} 300 5100 0 0 {name=N69 model=pmos_rvt nfin=1}
C {lab_pin.sym} 320 5070 0 0 {name=l273 lab=cd3}
C {lab_pin.sym} 280 5100 0 0 {name=l274 lab=cd2}
C {lab_pin.sym} 320 5130 0 0 {name=l275 lab=vdd}
C {lab_pin.sym} 320 5100 0 0 {name=l276 lab=vdd}
T {1 fin: delay} 660 5010 0 0 0.2 0.2 {}
C {nfet.sym} 720 5100 0 0 {name=N70 model=nmos_rvt nfin=1}
C {lab_pin.sym} 740 5070 0 0 {name=l277 lab=cd3}
C {lab_pin.sym} 700 5100 0 0 {name=l278 lab=cd2}
C {lab_pin.sym} 740 5130 0 0 {name=l279 lab=vss}
C {lab_pin.sym} 740 5100 0 0 {name=l280 lab=vss}
T {clear delay 4} 150 5250 0 0 0.3 0.3 {}
T {1 fin: delay} 240 5310 0 0 0.2 0.2 {}
C {pfet.sym} 300 5400 0 0 {name=N71 model=pmos_rvt nfin=1}
C {lab_pin.sym} 320 5370 0 0 {name=l281 lab=cd4}
C {lab_pin.sym} 280 5400 0 0 {name=l282 lab=cd3}
C {lab_pin.sym} 320 5430 0 0 {name=l283 lab=vdd}
C {lab_pin.sym} 320 5400 0 0 {name=l284 lab=vdd}
T {1 fin: delay} 660 5310 0 0 0.2 0.2 {}
C {nfet.sym} 720 5400 0 0 {name=N72 model=nmos_rvt nfin=1}
C {lab_pin.sym} 740 5370 0 0 {name=l285 lab=cd4}
C {lab_pin.sym} 700 5400 0 0 {name=l286 lab=cd3}
C {lab_pin.sym} 740 5430 0 0 {name=l287 lab=vss}
C {lab_pin.sym} 740 5400 0 0 {name=l288 lab=vss}
T {clear delay 5} 150 5550 0 0 0.3 0.3 {}
T {1 fin: delay} 240 5610 0 0 0.2 0.2 {}
C {pfet.sym} 300 5700 0 0 {name=N73 model=pmos_rvt nfin=1}
C {lab_pin.sym} 320 5670 0 0 {name=l289 lab=cd5}
C {lab_pin.sym} 280 5700 0 0 {name=l290 lab=cd4}
C {lab_pin.sym} 320 5730 0 0 {name=l291 lab=vdd}
C {lab_pin.sym} 320 5700 0 0 {name=l292 lab=vdd}
T {1 fin: delay} 660 5610 0 0 0.2 0.2 {}
C {nfet.sym} 720 5700 0 0 {name=N74 model=nmos_rvt nfin=1}
C {lab_pin.sym} 740 5670 0 0 {name=l293 lab=cd5}
C {lab_pin.sym} 700 5700 0 0 {name=l294 lab=cd4}
C {lab_pin.sym} 740 5730 0 0 {name=l295 lab=vss}
C {lab_pin.sym} 740 5700 0 0 {name=l296 lab=vss}
T {clear delay 6} 150 5850 0 0 0.3 0.3 {}
T {1 fin: delay} 240 5910 0 0 0.2 0.2 {}
C {pfet.sym} 300 6000 0 0 {name=N75 model=pmos_rvt nfin=1}
C {lab_pin.sym} 320 5970 0 0 {name=l297 lab=cd6}
C {lab_pin.sym} 280 6000 0 0 {name=l298 lab=cd5}
C {lab_pin.sym} 320 6030 0 0 {name=l299 lab=vdd}
C {lab_pin.sym} 320 6000 0 0 {name=l300 lab=vdd}
T {1 fin: delay} 660 5910 0 0 0.2 0.2 {}
C {nfet.sym} 720 6000 0 0 {name=N76 model=nmos_rvt nfin=1}
C {lab_pin.sym} 740 5970 0 0 {name=l301 lab=cd6}
C {lab_pin.sym} 700 6000 0 0 {name=l302 lab=cd5}
C {lab_pin.sym} 740 6030 0 0 {name=l303 lab=vss}
C {lab_pin.sym} 740 6000 0 0 {name=l304 lab=vss}
T {clear delay 7} 150 6150 0 0 0.3 0.3 {}
T {1 fin: delay} 240 6210 0 0 0.2 0.2 {}
C {pfet.sym} 300 6300 0 0 {name=N77 model=pmos_rvt nfin=1}
C {lab_pin.sym} 320 6270 0 0 {name=l305 lab=cd7}
C {lab_pin.sym} 280 6300 0 0 {name=l306 lab=cd6}
C {lab_pin.sym} 320 6330 0 0 {name=l307 lab=vdd}
C {lab_pin.sym} 320 6300 0 0 {name=l308 lab=vdd}
T {1 fin: delay} 660 6210 0 0 0.2 0.2 {}
C {nfet.sym} 720 6300 0 0 {name=N78 model=nmos_rvt nfin=1}
C {lab_pin.sym} 740 6270 0 0 {name=l309 lab=cd7}
C {lab_pin.sym} 700 6300 0 0 {name=l310 lab=cd6}
C {lab_pin.sym} 740 6330 0 0 {name=l311 lab=vss}
C {lab_pin.sym} 740 6300 0 0 {name=l312 lab=vss}
T {clear pulse after clk_div rises} 150 6450 0 0 0.3 0.3 {}
T {1 fin: minimum, speed is ample} 240 6510 0 0 0.2 0.2 {}
C {pfet.sym} 300 6600 0 0 {name=N79 model=pmos_rvt nfin=1}
C {lab_pin.sym} 320 6570 0 0 {name=l313 lab=clear_n}
C {lab_pin.sym} 280 6600 0 0 {name=l314 lab=cd2}
C {lab_pin.sym} 320 6630 0 0 {name=l315 lab=vdd}
C {lab_pin.sym} 320 6600 0 0 {name=l316 lab=vdd}
T {1 fin: minimum, speed is ample} 660 6510 0 0 0.2 0.2 {}
C {pfet.sym} 720 6600 0 0 {name=N80 model=pmos_rvt nfin=1}
C {lab_pin.sym} 740 6570 0 0 {name=l317 lab=clear_n}
C {lab_pin.sym} 700 6600 0 0 {name=l318 lab=cd7}
C {lab_pin.sym} 740 6630 0 0 {name=l319 lab=vdd}
C {lab_pin.sym} 740 6600 0 0 {name=l320 lab=vdd}
T {1 fin: minimum, speed is ample} 1080 6510 0 0 0.2 0.2 {}
C {nfet.sym} 1140 6600 0 0 {name=N81 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1160 6570 0 0 {name=l321 lab=clear_n}
C {lab_pin.sym} 1120 6600 0 0 {name=l322 lab=cd2}
C {lab_pin.sym} 1160 6630 0 0 {name=l323 lab=clear_n_s}
C {lab_pin.sym} 1160 6600 0 0 {name=l324 lab=vss}
T {1 fin: minimum, speed is ample} 1500 6510 0 0 0.2 0.2 {}
C {nfet.sym} 1560 6600 0 0 {name=N82 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1580 6570 0 0 {name=l325 lab=clear_n_s}
C {lab_pin.sym} 1540 6600 0 0 {name=l326 lab=cd7}
C {lab_pin.sym} 1580 6630 0 0 {name=l327 lab=vss}
C {lab_pin.sym} 1580 6600 0 0 {name=l328 lab=vss}
T {flop rl: late_acc on the rising edge of clk_div, inverted} 150 6750 0 0 0.3 0.3 {}
T {1 fin: minimum} 240 6810 0 0 0.2 0.2 {}
C {pfet.sym} 300 6900 0 0 {name=N83 model=pmos_rvt nfin=1}
C {lab_pin.sym} 320 6870 0 0 {name=l329 lab=rl_x1_s}
C {lab_pin.sym} 280 6900 0 0 {name=l330 lab=late_acc}
C {lab_pin.sym} 320 6930 0 0 {name=l331 lab=vdd}
C {lab_pin.sym} 320 6900 0 0 {name=l332 lab=vdd}
T {1 fin: small clock load} 660 6810 0 0 0.2 0.2 {}
C {pfet.sym} 720 6900 0 0 {name=N84 model=pmos_rvt nfin=1}
C {lab_pin.sym} 740 6870 0 0 {name=l333 lab=rl_x1}
C {lab_pin.sym} 700 6900 0 0 {name=l334 lab=clk_div}
C {lab_pin.sym} 740 6930 0 0 {name=l335 lab=rl_x1_s}
C {lab_pin.sym} 740 6900 0 0 {name=l336 lab=vdd}
T {1 fin: minimum} 1080 6810 0 0 0.2 0.2 {}
C {nfet.sym} 1140 6900 0 0 {name=N85 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1160 6870 0 0 {name=l337 lab=rl_x1}
C {lab_pin.sym} 1120 6900 0 0 {name=l338 lab=late_acc}
C {lab_pin.sym} 1160 6930 0 0 {name=l339 lab=vss}
C {lab_pin.sym} 1160 6900 0 0 {name=l340 lab=vss}
T {1 fin: small clock load} 1500 6810 0 0 0.2 0.2 {}
C {pfet.sym} 1560 6900 0 0 {name=N86 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1580 6870 0 0 {name=l341 lab=rl_x2}
C {lab_pin.sym} 1540 6900 0 0 {name=l342 lab=clk_div}
C {lab_pin.sym} 1580 6930 0 0 {name=l343 lab=vdd}
C {lab_pin.sym} 1580 6900 0 0 {name=l344 lab=vdd}
T {1 fin: minimum} 1920 6810 0 0 0.2 0.2 {}
C {nfet.sym} 1980 6900 0 0 {name=N87 model=nmos_rvt nfin=1}
C {lab_pin.sym} 2000 6870 0 0 {name=l345 lab=rl_x2}
C {lab_pin.sym} 1960 6900 0 0 {name=l346 lab=rl_x1}
C {lab_pin.sym} 2000 6930 0 0 {name=l347 lab=rl_x2_s}
C {lab_pin.sym} 2000 6900 0 0 {name=l348 lab=vss}
T {1 fin: small clock load} 2340 6810 0 0 0.2 0.2 {}
C {nfet.sym} 2400 6900 0 0 {name=N88 model=nmos_rvt nfin=1}
C {lab_pin.sym} 2420 6870 0 0 {name=l349 lab=rl_x2_s}
C {lab_pin.sym} 2380 6900 0 0 {name=l350 lab=clk_div}
C {lab_pin.sym} 2420 6930 0 0 {name=l351 lab=vss}
C {lab_pin.sym} 2420 6900 0 0 {name=l352 lab=vss}
T {1 fin: minimum} 2760 6810 0 0 0.2 0.2 {}
C {pfet.sym} 2820 6900 0 0 {name=N89 model=pmos_rvt nfin=1}
C {lab_pin.sym} 2840 6870 0 0 {name=l353 lab=late_q_n}
C {lab_pin.sym} 2800 6900 0 0 {name=l354 lab=rl_x2}
C {lab_pin.sym} 2840 6930 0 0 {name=l355 lab=vdd}
C {lab_pin.sym} 2840 6900 0 0 {name=l356 lab=vdd}
T {1 fin: minimum} 3180 6810 0 0 0.2 0.2 {}
C {nfet.sym} 3240 6900 0 0 {name=N90 model=nmos_rvt nfin=1}
C {lab_pin.sym} 3260 6870 0 0 {name=l357 lab=late_q_n}
C {lab_pin.sym} 3220 6900 0 0 {name=l358 lab=rl_x2}
C {lab_pin.sym} 3260 6930 0 0 {name=l359 lab=late_q_n_s}
C {lab_pin.sym} 3260 6900 0 0 {name=l360 lab=vss}
T {1 fin: small clock load} 3600 6810 0 0 0.2 0.2 {}
C {nfet.sym} 3660 6900 0 0 {name=N91 model=nmos_rvt nfin=1}
C {lab_pin.sym} 3680 6870 0 0 {name=l361 lab=late_q_n_s}
C {lab_pin.sym} 3640 6900 0 0 {name=l362 lab=clk_div}
C {lab_pin.sym} 3680 6930 0 0 {name=l363 lab=vss}
C {lab_pin.sym} 3680 6900 0 0 {name=l364 lab=vss}
T {flop re: early_acc on the rising edge of clk_div, inverted} 150 7050 0 0 0.3 0.3 {}
T {1 fin: minimum} 240 7110 0 0 0.2 0.2 {}
C {pfet.sym} 300 7200 0 0 {name=N92 model=pmos_rvt nfin=1}
C {lab_pin.sym} 320 7170 0 0 {name=l365 lab=re_x1_s}
C {lab_pin.sym} 280 7200 0 0 {name=l366 lab=early_acc}
C {lab_pin.sym} 320 7230 0 0 {name=l367 lab=vdd}
C {lab_pin.sym} 320 7200 0 0 {name=l368 lab=vdd}
T {1 fin: small clock load} 660 7110 0 0 0.2 0.2 {}
C {pfet.sym} 720 7200 0 0 {name=N93 model=pmos_rvt nfin=1}
C {lab_pin.sym} 740 7170 0 0 {name=l369 lab=re_x1}
C {lab_pin.sym} 700 7200 0 0 {name=l370 lab=clk_div}
C {lab_pin.sym} 740 7230 0 0 {name=l371 lab=re_x1_s}
C {lab_pin.sym} 740 7200 0 0 {name=l372 lab=vdd}
T {1 fin: minimum} 1080 7110 0 0 0.2 0.2 {}
C {nfet.sym} 1140 7200 0 0 {name=N94 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1160 7170 0 0 {name=l373 lab=re_x1}
C {lab_pin.sym} 1120 7200 0 0 {name=l374 lab=early_acc}
C {lab_pin.sym} 1160 7230 0 0 {name=l375 lab=vss}
C {lab_pin.sym} 1160 7200 0 0 {name=l376 lab=vss}
T {1 fin: small clock load} 1500 7110 0 0 0.2 0.2 {}
C {pfet.sym} 1560 7200 0 0 {name=N95 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1580 7170 0 0 {name=l377 lab=re_x2}
C {lab_pin.sym} 1540 7200 0 0 {name=l378 lab=clk_div}
C {lab_pin.sym} 1580 7230 0 0 {name=l379 lab=vdd}
C {lab_pin.sym} 1580 7200 0 0 {name=l380 lab=vdd}
T {1 fin: minimum} 1920 7110 0 0 0.2 0.2 {}
C {nfet.sym} 1980 7200 0 0 {name=N96 model=nmos_rvt nfin=1}
C {lab_pin.sym} 2000 7170 0 0 {name=l381 lab=re_x2}
C {lab_pin.sym} 1960 7200 0 0 {name=l382 lab=re_x1}
C {lab_pin.sym} 2000 7230 0 0 {name=l383 lab=re_x2_s}
C {lab_pin.sym} 2000 7200 0 0 {name=l384 lab=vss}
T {1 fin: small clock load} 2340 7110 0 0 0.2 0.2 {}
C {nfet.sym} 2400 7200 0 0 {name=N97 model=nmos_rvt nfin=1}
C {lab_pin.sym} 2420 7170 0 0 {name=l385 lab=re_x2_s}
C {lab_pin.sym} 2380 7200 0 0 {name=l386 lab=clk_div}
C {lab_pin.sym} 2420 7230 0 0 {name=l387 lab=vss}
C {lab_pin.sym} 2420 7200 0 0 {name=l388 lab=vss}
T {1 fin: minimum} 2760 7110 0 0 0.2 0.2 {}
C {pfet.sym} 2820 7200 0 0 {name=N98 model=pmos_rvt nfin=1}
C {lab_pin.sym} 2840 7170 0 0 {name=l389 lab=early_q_n}
C {lab_pin.sym} 2800 7200 0 0 {name=l390 lab=re_x2}
C {lab_pin.sym} 2840 7230 0 0 {name=l391 lab=vdd}
C {lab_pin.sym} 2840 7200 0 0 {name=l392 lab=vdd}
T {1 fin: minimum} 3180 7110 0 0 0.2 0.2 {}
C {nfet.sym} 3240 7200 0 0 {name=N99 model=nmos_rvt nfin=1}
C {lab_pin.sym} 3260 7170 0 0 {name=l393 lab=early_q_n}
C {lab_pin.sym} 3220 7200 0 0 {name=l394 lab=re_x2}
C {lab_pin.sym} 3260 7230 0 0 {name=l395 lab=early_q_n_s}
C {lab_pin.sym} 3260 7200 0 0 {name=l396 lab=vss}
T {1 fin: small clock load} 3600 7110 0 0 0.2 0.2 {}
C {nfet.sym} 3660 7200 0 0 {name=N100 model=nmos_rvt nfin=1}
C {lab_pin.sym} 3680 7170 0 0 {name=l397 lab=early_q_n_s}
C {lab_pin.sym} 3640 7200 0 0 {name=l398 lab=clk_div}
C {lab_pin.sym} 3680 7230 0 0 {name=l399 lab=vss}
C {lab_pin.sym} 3680 7200 0 0 {name=l400 lab=vss}
T {flop rg: guard_acc on the rising edge of clk_div, inverted} 150 7350 0 0 0.3 0.3 {}
T {1 fin: minimum} 240 7410 0 0 0.2 0.2 {}
C {pfet.sym} 300 7500 0 0 {name=N101 model=pmos_rvt nfin=1}
C {lab_pin.sym} 320 7470 0 0 {name=l401 lab=rg_x1_s}
C {lab_pin.sym} 280 7500 0 0 {name=l402 lab=guard_acc}
C {lab_pin.sym} 320 7530 0 0 {name=l403 lab=vdd}
C {lab_pin.sym} 320 7500 0 0 {name=l404 lab=vdd}
T {1 fin: small clock load} 660 7410 0 0 0.2 0.2 {}
C {pfet.sym} 720 7500 0 0 {name=N102 model=pmos_rvt nfin=1}
C {lab_pin.sym} 740 7470 0 0 {name=l405 lab=rg_x1}
C {lab_pin.sym} 700 7500 0 0 {name=l406 lab=clk_div}
C {lab_pin.sym} 740 7530 0 0 {name=l407 lab=rg_x1_s}
C {lab_pin.sym} 740 7500 0 0 {name=l408 lab=vdd}
T {1 fin: minimum} 1080 7410 0 0 0.2 0.2 {}
C {nfet.sym} 1140 7500 0 0 {name=N103 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1160 7470 0 0 {name=l409 lab=rg_x1}
C {lab_pin.sym} 1120 7500 0 0 {name=l410 lab=guard_acc}
C {lab_pin.sym} 1160 7530 0 0 {name=l411 lab=vss}
C {lab_pin.sym} 1160 7500 0 0 {name=l412 lab=vss}
T {1 fin: small clock load} 1500 7410 0 0 0.2 0.2 {}
C {pfet.sym} 1560 7500 0 0 {name=N104 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1580 7470 0 0 {name=l413 lab=rg_x2}
C {lab_pin.sym} 1540 7500 0 0 {name=l414 lab=clk_div}
C {lab_pin.sym} 1580 7530 0 0 {name=l415 lab=vdd}
C {lab_pin.sym} 1580 7500 0 0 {name=l416 lab=vdd}
T {1 fin: minimum} 1920 7410 0 0 0.2 0.2 {}
C {nfet.sym} 1980 7500 0 0 {name=N105 model=nmos_rvt nfin=1}
C {lab_pin.sym} 2000 7470 0 0 {name=l417 lab=rg_x2}
C {lab_pin.sym} 1960 7500 0 0 {name=l418 lab=rg_x1}
C {lab_pin.sym} 2000 7530 0 0 {name=l419 lab=rg_x2_s}
C {lab_pin.sym} 2000 7500 0 0 {name=l420 lab=vss}
T {1 fin: small clock load} 2340 7410 0 0 0.2 0.2 {}
C {nfet.sym} 2400 7500 0 0 {name=N106 model=nmos_rvt nfin=1}
C {lab_pin.sym} 2420 7470 0 0 {name=l421 lab=rg_x2_s}
C {lab_pin.sym} 2380 7500 0 0 {name=l422 lab=clk_div}
C {lab_pin.sym} 2420 7530 0 0 {name=l423 lab=vss}
C {lab_pin.sym} 2420 7500 0 0 {name=l424 lab=vss}
T {1 fin: minimum} 2760 7410 0 0 0.2 0.2 {}
C {pfet.sym} 2820 7500 0 0 {name=N107 model=pmos_rvt nfin=1}
C {lab_pin.sym} 2840 7470 0 0 {name=l425 lab=guard_q_n}
C {lab_pin.sym} 2800 7500 0 0 {name=l426 lab=rg_x2}
C {lab_pin.sym} 2840 7530 0 0 {name=l427 lab=vdd}
C {lab_pin.sym} 2840 7500 0 0 {name=l428 lab=vdd}
T {1 fin: minimum} 3180 7410 0 0 0.2 0.2 {}
C {nfet.sym} 3240 7500 0 0 {name=N108 model=nmos_rvt nfin=1}
C {lab_pin.sym} 3260 7470 0 0 {name=l429 lab=guard_q_n}
C {lab_pin.sym} 3220 7500 0 0 {name=l430 lab=rg_x2}
C {lab_pin.sym} 3260 7530 0 0 {name=l431 lab=guard_q_n_s}
C {lab_pin.sym} 3260 7500 0 0 {name=l432 lab=vss}
T {1 fin: small clock load} 3600 7410 0 0 0.2 0.2 {}
C {nfet.sym} 3660 7500 0 0 {name=N109 model=nmos_rvt nfin=1}
C {lab_pin.sym} 3680 7470 0 0 {name=l433 lab=guard_q_n_s}
C {lab_pin.sym} 3640 7500 0 0 {name=l434 lab=clk_div}
C {lab_pin.sym} 3680 7530 0 0 {name=l435 lab=vss}
C {lab_pin.sym} 3680 7500 0 0 {name=l436 lab=vss}
T {outputs} 150 7650 0 0 0.3 0.3 {}
T {2 fins: drives the logic inputs} 240 7710 0 0 0.2 0.2 {}
C {pfet.sym} 300 7800 0 0 {name=N110 model=pmos_rvt nfin=2}
C {lab_pin.sym} 320 7770 0 0 {name=l437 lab=late_seen}
C {lab_pin.sym} 280 7800 0 0 {name=l438 lab=late_q_n}
C {lab_pin.sym} 320 7830 0 0 {name=l439 lab=vdd}
C {lab_pin.sym} 320 7800 0 0 {name=l440 lab=vdd}
T {2 fins: drives the logic inputs} 660 7710 0 0 0.2 0.2 {}
C {nfet.sym} 720 7800 0 0 {name=N111 model=nmos_rvt nfin=2}
C {lab_pin.sym} 740 7770 0 0 {name=l441 lab=late_seen}
C {lab_pin.sym} 700 7800 0 0 {name=l442 lab=late_q_n}
C {lab_pin.sym} 740 7830 0 0 {name=l443 lab=vss}
C {lab_pin.sym} 740 7800 0 0 {name=l444 lab=vss}
T {outputs} 150 7950 0 0 0.3 0.3 {}
T {2 fins: drives the logic inputs} 240 8010 0 0 0.2 0.2 {}
C {pfet.sym} 300 8100 0 0 {name=N112 model=pmos_rvt nfin=2}
C {lab_pin.sym} 320 8070 0 0 {name=l445 lab=early_seen}
C {lab_pin.sym} 280 8100 0 0 {name=l446 lab=early_q_n}
C {lab_pin.sym} 320 8130 0 0 {name=l447 lab=vdd}
C {lab_pin.sym} 320 8100 0 0 {name=l448 lab=vdd}
T {2 fins: drives the logic inputs} 660 8010 0 0 0.2 0.2 {}
C {nfet.sym} 720 8100 0 0 {name=N113 model=nmos_rvt nfin=2}
C {lab_pin.sym} 740 8070 0 0 {name=l449 lab=early_seen}
C {lab_pin.sym} 700 8100 0 0 {name=l450 lab=early_q_n}
C {lab_pin.sym} 740 8130 0 0 {name=l451 lab=vss}
C {lab_pin.sym} 740 8100 0 0 {name=l452 lab=vss}
T {outputs} 150 8250 0 0 0.3 0.3 {}
T {2 fins: drives the logic inputs} 240 8310 0 0 0.2 0.2 {}
C {pfet.sym} 300 8400 0 0 {name=N114 model=pmos_rvt nfin=2}
C {lab_pin.sym} 320 8370 0 0 {name=l453 lab=guard}
C {lab_pin.sym} 280 8400 0 0 {name=l454 lab=guard_q_n}
C {lab_pin.sym} 320 8430 0 0 {name=l455 lab=vdd}
C {lab_pin.sym} 320 8400 0 0 {name=l456 lab=vdd}
T {2 fins: drives the logic inputs} 660 8310 0 0 0.2 0.2 {}
C {nfet.sym} 720 8400 0 0 {name=N115 model=nmos_rvt nfin=2}
C {lab_pin.sym} 740 8370 0 0 {name=l457 lab=guard}
C {lab_pin.sym} 700 8400 0 0 {name=l458 lab=guard_q_n}
C {lab_pin.sym} 740 8430 0 0 {name=l459 lab=vss}
C {lab_pin.sym} 740 8400 0 0 {name=l460 lab=vss}
T {wire load on each driven net} 150 8550 0 0 0.3 0.3 {}
C {capa.sym} 300 8700 0 0 {name=C1 value="'cwire*cscale'"}
C {lab_pin.sym} 300 8670 0 0 {name=l461 lab=window}
C {lab_pin.sym} 300 8730 0 0 {name=l462 lab=vss}
C {capa.sym} 420 8700 0 0 {name=C2 value="'cwire*cscale'"}
C {lab_pin.sym} 420 8670 0 0 {name=l463 lab=s4_x1}
C {lab_pin.sym} 420 8730 0 0 {name=l464 lab=vss}
C {capa.sym} 540 8700 0 0 {name=C3 value="'cwire*cscale'"}
C {lab_pin.sym} 540 8670 0 0 {name=l465 lab=s4_x2}
C {lab_pin.sym} 540 8730 0 0 {name=l466 lab=vss}
C {capa.sym} 660 8700 0 0 {name=C4 value="'cwire*cscale'"}
C {lab_pin.sym} 660 8670 0 0 {name=l467 lab=g4n}
C {lab_pin.sym} 660 8730 0 0 {name=l468 lab=vss}
C {capa.sym} 780 8700 0 0 {name=C5 value="'cwire*cscale'"}
C {lab_pin.sym} 780 8670 0 0 {name=l469 lab=s12_x1}
C {lab_pin.sym} 780 8730 0 0 {name=l470 lab=vss}
C {capa.sym} 900 8700 0 0 {name=C6 value="'cwire*cscale'"}
C {lab_pin.sym} 900 8670 0 0 {name=l471 lab=s12_x2}
C {lab_pin.sym} 900 8730 0 0 {name=l472 lab=vss}
C {capa.sym} 1020 8700 0 0 {name=C7 value="'cwire*cscale'"}
C {lab_pin.sym} 1020 8670 0 0 {name=l473 lab=g12n}
C {lab_pin.sym} 1020 8730 0 0 {name=l474 lab=vss}
C {capa.sym} 1140 8700 0 0 {name=C8 value="'cwire*cscale'"}
C {lab_pin.sym} 1140 8670 0 0 {name=l475 lab=g12}
C {lab_pin.sym} 1140 8730 0 0 {name=l476 lab=vss}
C {capa.sym} 1260 8700 0 0 {name=C9 value="'cwire*cscale'"}
C {lab_pin.sym} 1260 8670 0 0 {name=l477 lab=fail}
C {lab_pin.sym} 1260 8730 0 0 {name=l478 lab=vss}
C {capa.sym} 1380 8700 0 0 {name=C10 value="'cwire*cscale'"}
C {lab_pin.sym} 1380 8670 0 0 {name=l479 lab=early}
C {lab_pin.sym} 1380 8730 0 0 {name=l480 lab=vss}
C {capa.sym} 1500 8700 0 0 {name=C11 value="'cwire*cscale'"}
C {lab_pin.sym} 1500 8670 0 0 {name=l481 lab=set_late_n}
C {lab_pin.sym} 1500 8730 0 0 {name=l482 lab=vss}
C {capa.sym} 1620 8700 0 0 {name=C12 value="'cwire*cscale'"}
C {lab_pin.sym} 1620 8670 0 0 {name=l483 lab=set_early_n}
C {lab_pin.sym} 1620 8730 0 0 {name=l484 lab=vss}
C {capa.sym} 300 8850 0 0 {name=C13 value="'cwire*cscale'"}
C {lab_pin.sym} 300 8820 0 0 {name=l485 lab=set_fail_n}
C {lab_pin.sym} 300 8880 0 0 {name=l486 lab=vss}
C {capa.sym} 420 8850 0 0 {name=C14 value="'cwire*cscale'"}
C {lab_pin.sym} 420 8820 0 0 {name=l487 lab=late_acc}
C {lab_pin.sym} 420 8880 0 0 {name=l488 lab=vss}
C {capa.sym} 540 8850 0 0 {name=C15 value="'cwire*cscale'"}
C {lab_pin.sym} 540 8820 0 0 {name=l489 lab=late_acc_n}
C {lab_pin.sym} 540 8880 0 0 {name=l490 lab=vss}
C {capa.sym} 660 8850 0 0 {name=C16 value="'cwire*cscale'"}
C {lab_pin.sym} 660 8820 0 0 {name=l491 lab=early_acc}
C {lab_pin.sym} 660 8880 0 0 {name=l492 lab=vss}
C {capa.sym} 780 8850 0 0 {name=C17 value="'cwire*cscale'"}
C {lab_pin.sym} 780 8820 0 0 {name=l493 lab=early_acc_n}
C {lab_pin.sym} 780 8880 0 0 {name=l494 lab=vss}
C {capa.sym} 900 8850 0 0 {name=C18 value="'cwire*cscale'"}
C {lab_pin.sym} 900 8820 0 0 {name=l495 lab=fail_acc}
C {lab_pin.sym} 900 8880 0 0 {name=l496 lab=vss}
C {capa.sym} 1020 8850 0 0 {name=C19 value="'cwire*cscale'"}
C {lab_pin.sym} 1020 8820 0 0 {name=l497 lab=guard_acc}
C {lab_pin.sym} 1020 8880 0 0 {name=l498 lab=vss}
C {capa.sym} 1140 8850 0 0 {name=C20 value="'cwire*cscale'"}
C {lab_pin.sym} 1140 8820 0 0 {name=l499 lab=cd1}
C {lab_pin.sym} 1140 8880 0 0 {name=l500 lab=vss}
C {capa.sym} 1260 8850 0 0 {name=C21 value="'cwire*cscale'"}
C {lab_pin.sym} 1260 8820 0 0 {name=l501 lab=cd2}
C {lab_pin.sym} 1260 8880 0 0 {name=l502 lab=vss}
C {capa.sym} 1380 8850 0 0 {name=C22 value="'cwire*cscale'"}
C {lab_pin.sym} 1380 8820 0 0 {name=l503 lab=cd3}
C {lab_pin.sym} 1380 8880 0 0 {name=l504 lab=vss}
C {capa.sym} 1500 8850 0 0 {name=C23 value="'cwire*cscale'"}
C {lab_pin.sym} 1500 8820 0 0 {name=l505 lab=cd4}
C {lab_pin.sym} 1500 8880 0 0 {name=l506 lab=vss}
C {capa.sym} 1620 8850 0 0 {name=C24 value="'cwire*cscale'"}
C {lab_pin.sym} 1620 8820 0 0 {name=l507 lab=cd5}
C {lab_pin.sym} 1620 8880 0 0 {name=l508 lab=vss}
C {capa.sym} 300 9000 0 0 {name=C25 value="'cwire*cscale'"}
C {lab_pin.sym} 300 8970 0 0 {name=l509 lab=cd6}
C {lab_pin.sym} 300 9030 0 0 {name=l510 lab=vss}
C {capa.sym} 420 9000 0 0 {name=C26 value="'cwire*cscale'"}
C {lab_pin.sym} 420 8970 0 0 {name=l511 lab=cd7}
C {lab_pin.sym} 420 9030 0 0 {name=l512 lab=vss}
C {capa.sym} 540 9000 0 0 {name=C27 value="'cwire*cscale'"}
C {lab_pin.sym} 540 8970 0 0 {name=l513 lab=clear_n}
C {lab_pin.sym} 540 9030 0 0 {name=l514 lab=vss}
C {capa.sym} 660 9000 0 0 {name=C28 value="'cwire*cscale'"}
C {lab_pin.sym} 660 8970 0 0 {name=l515 lab=rl_x1}
C {lab_pin.sym} 660 9030 0 0 {name=l516 lab=vss}
C {capa.sym} 780 9000 0 0 {name=C29 value="'cwire*cscale'"}
C {lab_pin.sym} 780 8970 0 0 {name=l517 lab=rl_x2}
C {lab_pin.sym} 780 9030 0 0 {name=l518 lab=vss}
C {capa.sym} 900 9000 0 0 {name=C30 value="'cwire*cscale'"}
C {lab_pin.sym} 900 8970 0 0 {name=l519 lab=late_q_n}
C {lab_pin.sym} 900 9030 0 0 {name=l520 lab=vss}
C {capa.sym} 1020 9000 0 0 {name=C31 value="'cwire*cscale'"}
C {lab_pin.sym} 1020 8970 0 0 {name=l521 lab=re_x1}
C {lab_pin.sym} 1020 9030 0 0 {name=l522 lab=vss}
C {capa.sym} 1140 9000 0 0 {name=C32 value="'cwire*cscale'"}
C {lab_pin.sym} 1140 8970 0 0 {name=l523 lab=re_x2}
C {lab_pin.sym} 1140 9030 0 0 {name=l524 lab=vss}
C {capa.sym} 1260 9000 0 0 {name=C33 value="'cwire*cscale'"}
C {lab_pin.sym} 1260 8970 0 0 {name=l525 lab=early_q_n}
C {lab_pin.sym} 1260 9030 0 0 {name=l526 lab=vss}
C {capa.sym} 1380 9000 0 0 {name=C34 value="'cwire*cscale'"}
C {lab_pin.sym} 1380 8970 0 0 {name=l527 lab=rg_x1}
C {lab_pin.sym} 1380 9030 0 0 {name=l528 lab=vss}
C {capa.sym} 1500 9000 0 0 {name=C35 value="'cwire*cscale'"}
C {lab_pin.sym} 1500 8970 0 0 {name=l529 lab=rg_x2}
C {lab_pin.sym} 1500 9030 0 0 {name=l530 lab=vss}
C {capa.sym} 1620 9000 0 0 {name=C36 value="'cwire*cscale'"}
C {lab_pin.sym} 1620 8970 0 0 {name=l531 lab=guard_q_n}
C {lab_pin.sym} 1620 9030 0 0 {name=l532 lab=vss}
C {capa.sym} 300 9150 0 0 {name=C37 value="'cwire*cscale'"}
C {lab_pin.sym} 300 9120 0 0 {name=l533 lab=late_seen}
C {lab_pin.sym} 300 9180 0 0 {name=l534 lab=vss}
C {capa.sym} 420 9150 0 0 {name=C38 value="'cwire*cscale'"}
C {lab_pin.sym} 420 9120 0 0 {name=l535 lab=early_seen}
C {lab_pin.sym} 420 9180 0 0 {name=l536 lab=vss}
C {capa.sym} 540 9150 0 0 {name=C39 value="'cwire*cscale'"}
C {lab_pin.sym} 540 9120 0 0 {name=l537 lab=guard}
C {lab_pin.sym} 540 9180 0 0 {name=l538 lab=vss}
