v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=tap0}
C {ipin.sym} 0 40 0 0 {name=p2 lab=tap1}
C {ipin.sym} 0 80 0 0 {name=p3 lab=tap2}
C {ipin.sym} 0 120 0 0 {name=p4 lab=tap3}
C {ipin.sym} 0 160 0 0 {name=p5 lab=tap4}
C {ipin.sym} 0 200 0 0 {name=p6 lab=tap5}
C {ipin.sym} 0 240 0 0 {name=p7 lab=tap6}
C {ipin.sym} 0 280 0 0 {name=p8 lab=tap7}
C {ipin.sym} 0 320 0 0 {name=p9 lab=tap8}
C {ipin.sym} 0 360 0 0 {name=p10 lab=tap9}
C {ipin.sym} 0 400 0 0 {name=p11 lab=tap10}
C {ipin.sym} 0 440 0 0 {name=p12 lab=tap11}
C {ipin.sym} 0 480 0 0 {name=p13 lab=tap12}
C {ipin.sym} 0 520 0 0 {name=p14 lab=tap13}
C {ipin.sym} 0 560 0 0 {name=p15 lab=tap14}
C {ipin.sym} 0 600 0 0 {name=p16 lab=tap15}
C {ipin.sym} 0 640 0 0 {name=p17 lab=tap16}
C {opin.sym} 0 680 0 0 {name=p18 lab=run}
C {iopin.sym} 0 720 0 0 {name=p19 lab=vdd}
C {iopin.sym} 0 760 0 0 {name=p20 lab=vss}
T {input inverters: one on every tap, so all seventeen taps carry the same load} 150 -150 0 0 0.3 0.3 {}
T {1 fin: same small load on every tap} 240 -75 0 0 0.2 0.2 {}
C {pfet.sym} 300 0 0 0 {name=Ninp0 model=pmos_rvt nfin=1}
C {lab_pin.sym} 320 -30 0 0 {name=l1 lab=tap0b}
C {lab_pin.sym} 280 0 0 0 {name=l2 lab=tap0}
C {lab_pin.sym} 320 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l4 lab=vdd}
T {1 fin: same small load on every tap} 410 -75 0 0 0.2 0.2 {}
C {nfet.sym} 470 0 0 0 {name=Ninn0 model=nmos_rvt nfin=1}
C {lab_pin.sym} 490 -30 0 0 {name=l5 lab=tap0b}
C {lab_pin.sym} 450 0 0 0 {name=l6 lab=tap0}
C {lab_pin.sym} 490 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 490 0 0 0 {name=l8 lab=vss}
T {1 fin: same small load on every tap} 580 -75 0 0 0.2 0.2 {}
C {pfet.sym} 640 0 0 0 {name=Ninp1 model=pmos_rvt nfin=1}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=tap1b}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=tap1}
C {lab_pin.sym} 660 30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=vdd}
T {1 fin: same small load on every tap} 750 -75 0 0 0.2 0.2 {}
C {nfet.sym} 810 0 0 0 {name=Ninn1 model=nmos_rvt nfin=1}
C {lab_pin.sym} 830 -30 0 0 {name=l13 lab=tap1b}
C {lab_pin.sym} 790 0 0 0 {name=l14 lab=tap1}
C {lab_pin.sym} 830 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 830 0 0 0 {name=l16 lab=vss}
T {1 fin: same small load on every tap} 920 -75 0 0 0.2 0.2 {}
C {pfet.sym} 980 0 0 0 {name=Ninp2 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l17 lab=tap2b}
C {lab_pin.sym} 960 0 0 0 {name=l18 lab=tap2}
C {lab_pin.sym} 1000 30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1000 0 0 0 {name=l20 lab=vdd}
T {1 fin: same small load on every tap} 1090 -75 0 0 0.2 0.2 {}
C {nfet.sym} 1150 0 0 0 {name=Ninn2 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1170 -30 0 0 {name=l21 lab=tap2b}
C {lab_pin.sym} 1130 0 0 0 {name=l22 lab=tap2}
C {lab_pin.sym} 1170 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1170 0 0 0 {name=l24 lab=vss}
T {1 fin: same small load on every tap} 1260 -75 0 0 0.2 0.2 {}
C {pfet.sym} 1320 0 0 0 {name=Ninp3 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1340 -30 0 0 {name=l25 lab=tap3b}
C {lab_pin.sym} 1300 0 0 0 {name=l26 lab=tap3}
C {lab_pin.sym} 1340 30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1340 0 0 0 {name=l28 lab=vdd}
T {1 fin: same small load on every tap} 1430 -75 0 0 0.2 0.2 {}
C {nfet.sym} 1490 0 0 0 {name=Ninn3 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1510 -30 0 0 {name=l29 lab=tap3b}
C {lab_pin.sym} 1470 0 0 0 {name=l30 lab=tap3}
C {lab_pin.sym} 1510 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1510 0 0 0 {name=l32 lab=vss}
T {1 fin: same small load on every tap} 1600 -75 0 0 0.2 0.2 {}
C {pfet.sym} 1660 0 0 0 {name=Ninp4 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1680 -30 0 0 {name=l33 lab=tap4b}
C {lab_pin.sym} 1640 0 0 0 {name=l34 lab=tap4}
C {lab_pin.sym} 1680 30 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1680 0 0 0 {name=l36 lab=vdd}
T {1 fin: same small load on every tap} 1770 -75 0 0 0.2 0.2 {}
C {nfet.sym} 1830 0 0 0 {name=Ninn4 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1850 -30 0 0 {name=l37 lab=tap4b}
C {lab_pin.sym} 1810 0 0 0 {name=l38 lab=tap4}
C {lab_pin.sym} 1850 30 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1850 0 0 0 {name=l40 lab=vss}
T {1 fin: same small load on every tap} 1940 -75 0 0 0.2 0.2 {}
C {pfet.sym} 2000 0 0 0 {name=Ninp5 model=pmos_rvt nfin=1}
C {lab_pin.sym} 2020 -30 0 0 {name=l41 lab=tap5b}
C {lab_pin.sym} 1980 0 0 0 {name=l42 lab=tap5}
C {lab_pin.sym} 2020 30 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 2020 0 0 0 {name=l44 lab=vdd}
T {1 fin: same small load on every tap} 2110 -75 0 0 0.2 0.2 {}
C {nfet.sym} 2170 0 0 0 {name=Ninn5 model=nmos_rvt nfin=1}
C {lab_pin.sym} 2190 -30 0 0 {name=l45 lab=tap5b}
C {lab_pin.sym} 2150 0 0 0 {name=l46 lab=tap5}
C {lab_pin.sym} 2190 30 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 2190 0 0 0 {name=l48 lab=vss}
T {1 fin: same small load on every tap} 2280 -75 0 0 0.2 0.2 {}
C {pfet.sym} 2340 0 0 0 {name=Ninp6 model=pmos_rvt nfin=1}
C {lab_pin.sym} 2360 -30 0 0 {name=l49 lab=tap6b}
C {lab_pin.sym} 2320 0 0 0 {name=l50 lab=tap6}
C {lab_pin.sym} 2360 30 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 2360 0 0 0 {name=l52 lab=vdd}
T {1 fin: same small load on every tap} 2450 -75 0 0 0.2 0.2 {}
C {nfet.sym} 2510 0 0 0 {name=Ninn6 model=nmos_rvt nfin=1}
C {lab_pin.sym} 2530 -30 0 0 {name=l53 lab=tap6b}
C {lab_pin.sym} 2490 0 0 0 {name=l54 lab=tap6}
C {lab_pin.sym} 2530 30 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 2530 0 0 0 {name=l56 lab=vss}
T {1 fin: same small load on every tap} 2620 -75 0 0 0.2 0.2 {}
C {pfet.sym} 2680 0 0 0 {name=Ninp7 model=pmos_rvt nfin=1}
C {lab_pin.sym} 2700 -30 0 0 {name=l57 lab=tap7b}
C {lab_pin.sym} 2660 0 0 0 {name=l58 lab=tap7}
C {lab_pin.sym} 2700 30 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 2700 0 0 0 {name=l60 lab=vdd}
T {1 fin: same small load on every tap} 2790 -75 0 0 0.2 0.2 {}
C {nfet.sym} 2850 0 0 0 {name=Ninn7 model=nmos_rvt nfin=1}
C {lab_pin.sym} 2870 -30 0 0 {name=l61 lab=tap7b}
C {lab_pin.sym} 2830 0 0 0 {name=l62 lab=tap7}
C {lab_pin.sym} 2870 30 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 2870 0 0 0 {name=l64 lab=vss}
T {1 fin: same small load on every tap} 2960 -75 0 0 0.2 0.2 {}
C {pfet.sym} 3020 0 0 0 {name=Ninp8 model=pmos_rvt nfin=1}
C {lab_pin.sym} 3040 -30 0 0 {name=l65 lab=tap8b}
C {lab_pin.sym} 3000 0 0 0 {name=l66 lab=tap8}
C {lab_pin.sym} 3040 30 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 3040 0 0 0 {name=l68 lab=vdd}
T {1 fin: same small load on every tap} 3130 -75 0 0 0.2 0.2 {}
C {nfet.sym} 3190 0 0 0 {name=Ninn8 model=nmos_rvt nfin=1}
C {lab_pin.sym} 3210 -30 0 0 {name=l69 lab=tap8b}
C {lab_pin.sym} 3170 0 0 0 {name=l70 lab=tap8}
C {lab_pin.sym} 3210 30 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 3210 0 0 0 {name=l72 lab=vss}
T {1 fin: same small load on every tap} 3300 -75 0 0 0.2 0.2 {}
C {pfet.sym} 3360 0 0 0 {name=Ninp9 model=pmos_rvt nfin=1}
C {lab_pin.sym} 3380 -30 0 0 {name=l73 lab=tap9b}
C {lab_pin.sym} 3340 0 0 0 {name=l74 lab=tap9}
C {lab_pin.sym} 3380 30 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 3380 0 0 0 {name=l76 lab=vdd}
T {1 fin: same small load on every tap} 3470 -75 0 0 0.2 0.2 {}
C {nfet.sym} 3530 0 0 0 {name=Ninn9 model=nmos_rvt nfin=1}
C {lab_pin.sym} 3550 -30 0 0 {name=l77 lab=tap9b}
C {lab_pin.sym} 3510 0 0 0 {name=l78 lab=tap9}
C {lab_pin.sym} 3550 30 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 3550 0 0 0 {name=l80 lab=vss}
T {1 fin: same small load on every tap} 3640 -75 0 0 0.2 0.2 {}
C {pfet.sym} 3700 0 0 0 {name=Ninp10 model=pmos_rvt nfin=1}
C {lab_pin.sym} 3720 -30 0 0 {name=l81 lab=tap10b}
C {lab_pin.sym} 3680 0 0 0 {name=l82 lab=tap10}
C {lab_pin.sym} 3720 30 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 3720 0 0 0 {name=l84 lab=vdd}
T {1 fin: same small load on every tap} 3810 -75 0 0 0.2 0.2 {}
C {nfet.sym} 3870 0 0 0 {name=Ninn10 model=nmos_rvt nfin=1}
C {lab_pin.sym} 3890 -30 0 0 {name=l85 lab=tap10b}
C {lab_pin.sym} 3850 0 0 0 {name=l86 lab=tap10}
C {lab_pin.sym} 3890 30 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 3890 0 0 0 {name=l88 lab=vss}
T {1 fin: same small load on every tap} 3980 -75 0 0 0.2 0.2 {}
C {pfet.sym} 4040 0 0 0 {name=Ninp11 model=pmos_rvt nfin=1}
C {lab_pin.sym} 4060 -30 0 0 {name=l89 lab=tap11b}
C {lab_pin.sym} 4020 0 0 0 {name=l90 lab=tap11}
C {lab_pin.sym} 4060 30 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 4060 0 0 0 {name=l92 lab=vdd}
T {1 fin: same small load on every tap} 4150 -75 0 0 0.2 0.2 {}
C {nfet.sym} 4210 0 0 0 {name=Ninn11 model=nmos_rvt nfin=1}
C {lab_pin.sym} 4230 -30 0 0 {name=l93 lab=tap11b}
C {lab_pin.sym} 4190 0 0 0 {name=l94 lab=tap11}
C {lab_pin.sym} 4230 30 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 4230 0 0 0 {name=l96 lab=vss}
T {1 fin: same small load on every tap} 4320 -75 0 0 0.2 0.2 {}
C {pfet.sym} 4380 0 0 0 {name=Ninp12 model=pmos_rvt nfin=1}
C {lab_pin.sym} 4400 -30 0 0 {name=l97 lab=tap12b}
C {lab_pin.sym} 4360 0 0 0 {name=l98 lab=tap12}
C {lab_pin.sym} 4400 30 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 4400 0 0 0 {name=l100 lab=vdd}
T {1 fin: same small load on every tap} 4490 -75 0 0 0.2 0.2 {}
C {nfet.sym} 4550 0 0 0 {name=Ninn12 model=nmos_rvt nfin=1}
C {lab_pin.sym} 4570 -30 0 0 {name=l101 lab=tap12b}
C {lab_pin.sym} 4530 0 0 0 {name=l102 lab=tap12}
C {lab_pin.sym} 4570 30 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 4570 0 0 0 {name=l104 lab=vss}
T {1 fin: same small load on every tap} 4660 -75 0 0 0.2 0.2 {}
C {pfet.sym} 4720 0 0 0 {name=Ninp13 model=pmos_rvt nfin=1}
C {lab_pin.sym} 4740 -30 0 0 {name=l105 lab=tap13b}
C {lab_pin.sym} 4700 0 0 0 {name=l106 lab=tap13}
C {lab_pin.sym} 4740 30 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 4740 0 0 0 {name=l108 lab=vdd}
T {1 fin: same small load on every tap} 4830 -75 0 0 0.2 0.2 {}
C {nfet.sym} 4890 0 0 0 {name=Ninn13 model=nmos_rvt nfin=1}
C {lab_pin.sym} 4910 -30 0 0 {name=l109 lab=tap13b}
C {lab_pin.sym} 4870 0 0 0 {name=l110 lab=tap13}
C {lab_pin.sym} 4910 30 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 4910 0 0 0 {name=l112 lab=vss}
T {1 fin: same small load on every tap} 5000 -75 0 0 0.2 0.2 {}
C {pfet.sym} 5060 0 0 0 {name=Ninp14 model=pmos_rvt nfin=1}
C {lab_pin.sym} 5080 -30 0 0 {name=l113 lab=tap14b}
C {lab_pin.sym} 5040 0 0 0 {name=l114 lab=tap14}
C {lab_pin.sym} 5080 30 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 5080 0 0 0 {name=l116 lab=vdd}
T {1 fin: same small load on every tap} 5170 -75 0 0 0.2 0.2 {}
C {nfet.sym} 5230 0 0 0 {name=Ninn14 model=nmos_rvt nfin=1}
C {lab_pin.sym} 5250 -30 0 0 {name=l117 lab=tap14b}
C {lab_pin.sym} 5210 0 0 0 {name=l118 lab=tap14}
C {lab_pin.sym} 5250 30 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 5250 0 0 0 {name=l120 lab=vss}
T {1 fin: same small load on every tap} 5340 -75 0 0 0.2 0.2 {}
C {pfet.sym} 5400 0 0 0 {name=Ninp15 model=pmos_rvt nfin=1}
C {lab_pin.sym} 5420 -30 0 0 {name=l121 lab=tap15b}
C {lab_pin.sym} 5380 0 0 0 {name=l122 lab=tap15}
C {lab_pin.sym} 5420 30 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 5420 0 0 0 {name=l124 lab=vdd}
T {1 fin: same small load on every tap} 5510 -75 0 0 0.2 0.2 {}
C {nfet.sym} 5570 0 0 0 {name=Ninn15 model=nmos_rvt nfin=1}
C {lab_pin.sym} 5590 -30 0 0 {name=l125 lab=tap15b}
C {lab_pin.sym} 5550 0 0 0 {name=l126 lab=tap15}
C {lab_pin.sym} 5590 30 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 5590 0 0 0 {name=l128 lab=vss}
T {1 fin: same small load on every tap} 5680 -75 0 0 0.2 0.2 {}
C {pfet.sym} 5740 0 0 0 {name=Ninp16 model=pmos_rvt nfin=1}
C {lab_pin.sym} 5760 -30 0 0 {name=l129 lab=tap16b}
C {lab_pin.sym} 5720 0 0 0 {name=l130 lab=tap16}
C {lab_pin.sym} 5760 30 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 5760 0 0 0 {name=l132 lab=vdd}
T {1 fin: same small load on every tap} 5850 -75 0 0 0.2 0.2 {}
C {nfet.sym} 5910 0 0 0 {name=Ninn16 model=nmos_rvt nfin=1}
C {lab_pin.sym} 5930 -30 0 0 {name=l133 lab=tap16b}
C {lab_pin.sym} 5890 0 0 0 {name=l134 lab=tap16}
C {lab_pin.sym} 5930 30 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 5930 0 0 0 {name=l136 lab=vss}
T {unused taps: two 1-fin gate pairs, the load of a used tap's XOR inputs} 150 150 0 0 0.3 0.3 {}
T {dummy: as the NOR input} 240 225 0 0 0.2 0.2 {}
C {pfet.sym} 300 300 0 0 {name=Ndap1 model=pmos_rvt nfin=1}
C {lab_pin.sym} 320 270 0 0 {name=l137 lab=dummy1}
C {lab_pin.sym} 280 300 0 0 {name=l138 lab=tap1b}
C {lab_pin.sym} 320 330 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 320 300 0 0 {name=l140 lab=vdd}
T {dummy: as the NOR input} 410 225 0 0 0.2 0.2 {}
C {nfet.sym} 470 300 0 0 {name=Ndan1 model=nmos_rvt nfin=1}
C {lab_pin.sym} 490 270 0 0 {name=l141 lab=dummy1}
C {lab_pin.sym} 450 300 0 0 {name=l142 lab=tap1b}
C {lab_pin.sym} 490 330 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 490 300 0 0 {name=l144 lab=vss}
T {dummy: as the AOI input} 580 225 0 0 0.2 0.2 {}
C {pfet.sym} 640 300 0 0 {name=Ndbp1 model=pmos_rvt nfin=1}
C {lab_pin.sym} 660 270 0 0 {name=l145 lab=dummy1}
C {lab_pin.sym} 620 300 0 0 {name=l146 lab=tap1b}
C {lab_pin.sym} 660 330 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 660 300 0 0 {name=l148 lab=vdd}
T {dummy: as the AOI input} 750 225 0 0 0.2 0.2 {}
C {nfet.sym} 810 300 0 0 {name=Ndbn1 model=nmos_rvt nfin=1}
C {lab_pin.sym} 830 270 0 0 {name=l149 lab=dummy1}
C {lab_pin.sym} 790 300 0 0 {name=l150 lab=tap1b}
C {lab_pin.sym} 830 330 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 830 300 0 0 {name=l152 lab=vss}
T {dummy: as the NOR input} 920 225 0 0 0.2 0.2 {}
C {pfet.sym} 980 300 0 0 {name=Ndap2 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1000 270 0 0 {name=l153 lab=dummy2}
C {lab_pin.sym} 960 300 0 0 {name=l154 lab=tap2b}
C {lab_pin.sym} 1000 330 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 1000 300 0 0 {name=l156 lab=vdd}
T {dummy: as the NOR input} 1090 225 0 0 0.2 0.2 {}
C {nfet.sym} 1150 300 0 0 {name=Ndan2 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1170 270 0 0 {name=l157 lab=dummy2}
C {lab_pin.sym} 1130 300 0 0 {name=l158 lab=tap2b}
C {lab_pin.sym} 1170 330 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 1170 300 0 0 {name=l160 lab=vss}
T {dummy: as the AOI input} 1260 225 0 0 0.2 0.2 {}
C {pfet.sym} 1320 300 0 0 {name=Ndbp2 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1340 270 0 0 {name=l161 lab=dummy2}
C {lab_pin.sym} 1300 300 0 0 {name=l162 lab=tap2b}
C {lab_pin.sym} 1340 330 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 1340 300 0 0 {name=l164 lab=vdd}
T {dummy: as the AOI input} 1430 225 0 0 0.2 0.2 {}
C {nfet.sym} 1490 300 0 0 {name=Ndbn2 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1510 270 0 0 {name=l165 lab=dummy2}
C {lab_pin.sym} 1470 300 0 0 {name=l166 lab=tap2b}
C {lab_pin.sym} 1510 330 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 1510 300 0 0 {name=l168 lab=vss}
T {dummy: as the NOR input} 1600 225 0 0 0.2 0.2 {}
C {pfet.sym} 1660 300 0 0 {name=Ndap3 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1680 270 0 0 {name=l169 lab=dummy3}
C {lab_pin.sym} 1640 300 0 0 {name=l170 lab=tap3b}
C {lab_pin.sym} 1680 330 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 1680 300 0 0 {name=l172 lab=vdd}
T {dummy: as the NOR input} 1770 225 0 0 0.2 0.2 {}
C {nfet.sym} 1830 300 0 0 {name=Ndan3 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1850 270 0 0 {name=l173 lab=dummy3}
C {lab_pin.sym} 1810 300 0 0 {name=l174 lab=tap3b}
C {lab_pin.sym} 1850 330 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 1850 300 0 0 {name=l176 lab=vss}
T {dummy: as the AOI input} 1940 225 0 0 0.2 0.2 {}
C {pfet.sym} 2000 300 0 0 {name=Ndbp3 model=pmos_rvt nfin=1}
C {lab_pin.sym} 2020 270 0 0 {name=l177 lab=dummy3}
C {lab_pin.sym} 1980 300 0 0 {name=l178 lab=tap3b}
C {lab_pin.sym} 2020 330 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 2020 300 0 0 {name=l180 lab=vdd}
T {dummy: as the AOI input} 2110 225 0 0 0.2 0.2 {}
C {nfet.sym} 2170 300 0 0 {name=Ndbn3 model=nmos_rvt nfin=1}
C {lab_pin.sym} 2190 270 0 0 {name=l181 lab=dummy3}
C {lab_pin.sym} 2150 300 0 0 {name=l182 lab=tap3b}
C {lab_pin.sym} 2190 330 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 2190 300 0 0 {name=l184 lab=vss}
T {dummy: as the NOR input} 2280 225 0 0 0.2 0.2 {}
C {pfet.sym} 2340 300 0 0 {name=Ndap5 model=pmos_rvt nfin=1}
C {lab_pin.sym} 2360 270 0 0 {name=l185 lab=dummy5}
C {lab_pin.sym} 2320 300 0 0 {name=l186 lab=tap5b}
C {lab_pin.sym} 2360 330 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 2360 300 0 0 {name=l188 lab=vdd}
T {dummy: as the NOR input} 2450 225 0 0 0.2 0.2 {}
C {nfet.sym} 2510 300 0 0 {name=Ndan5 model=nmos_rvt nfin=1}
C {lab_pin.sym} 2530 270 0 0 {name=l189 lab=dummy5}
C {lab_pin.sym} 2490 300 0 0 {name=l190 lab=tap5b}
C {lab_pin.sym} 2530 330 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 2530 300 0 0 {name=l192 lab=vss}
T {dummy: as the AOI input} 2620 225 0 0 0.2 0.2 {}
C {pfet.sym} 2680 300 0 0 {name=Ndbp5 model=pmos_rvt nfin=1}
C {lab_pin.sym} 2700 270 0 0 {name=l193 lab=dummy5}
C {lab_pin.sym} 2660 300 0 0 {name=l194 lab=tap5b}
C {lab_pin.sym} 2700 330 0 0 {name=l195 lab=vdd}
C {lab_pin.sym} 2700 300 0 0 {name=l196 lab=vdd}
T {dummy: as the AOI input} 2790 225 0 0 0.2 0.2 {}
C {nfet.sym} 2850 300 0 0 {name=Ndbn5 model=nmos_rvt nfin=1}
C {lab_pin.sym} 2870 270 0 0 {name=l197 lab=dummy5}
C {lab_pin.sym} 2830 300 0 0 {name=l198 lab=tap5b}
C {lab_pin.sym} 2870 330 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 2870 300 0 0 {name=l200 lab=vss}
T {dummy: as the NOR input} 2960 225 0 0 0.2 0.2 {}
C {pfet.sym} 3020 300 0 0 {name=Ndap6 model=pmos_rvt nfin=1}
C {lab_pin.sym} 3040 270 0 0 {name=l201 lab=dummy6}
C {lab_pin.sym} 3000 300 0 0 {name=l202 lab=tap6b}
C {lab_pin.sym} 3040 330 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 3040 300 0 0 {name=l204 lab=vdd}
T {dummy: as the NOR input} 3130 225 0 0 0.2 0.2 {}
C {nfet.sym} 3190 300 0 0 {name=Ndan6 model=nmos_rvt nfin=1}
C {lab_pin.sym} 3210 270 0 0 {name=l205 lab=dummy6}
C {lab_pin.sym} 3170 300 0 0 {name=l206 lab=tap6b}
C {lab_pin.sym} 3210 330 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 3210 300 0 0 {name=l208 lab=vss}
T {dummy: as the AOI input} 3300 225 0 0 0.2 0.2 {}
C {pfet.sym} 3360 300 0 0 {name=Ndbp6 model=pmos_rvt nfin=1}
C {lab_pin.sym} 3380 270 0 0 {name=l209 lab=dummy6}
C {lab_pin.sym} 3340 300 0 0 {name=l210 lab=tap6b}
C {lab_pin.sym} 3380 330 0 0 {name=l211 lab=vdd}
C {lab_pin.sym} 3380 300 0 0 {name=l212 lab=vdd}
T {dummy: as the AOI input} 3470 225 0 0 0.2 0.2 {}
C {nfet.sym} 3530 300 0 0 {name=Ndbn6 model=nmos_rvt nfin=1}
C {lab_pin.sym} 3550 270 0 0 {name=l213 lab=dummy6}
C {lab_pin.sym} 3510 300 0 0 {name=l214 lab=tap6b}
C {lab_pin.sym} 3550 330 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 3550 300 0 0 {name=l216 lab=vss}
T {dummy: as the NOR input} 3640 225 0 0 0.2 0.2 {}
C {pfet.sym} 3700 300 0 0 {name=Ndap7 model=pmos_rvt nfin=1}
C {lab_pin.sym} 3720 270 0 0 {name=l217 lab=dummy7}
C {lab_pin.sym} 3680 300 0 0 {name=l218 lab=tap7b}
C {lab_pin.sym} 3720 330 0 0 {name=l219 lab=vdd}
C {lab_pin.sym} 3720 300 0 0 {name=l220 lab=vdd}
T {dummy: as the NOR input} 3810 225 0 0 0.2 0.2 {}
C {nfet.sym} 3870 300 0 0 {name=Ndan7 model=nmos_rvt nfin=1}
C {lab_pin.sym} 3890 270 0 0 {name=l221 lab=dummy7}
C {lab_pin.sym} 3850 300 0 0 {name=l222 lab=tap7b}
C {lab_pin.sym} 3890 330 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 3890 300 0 0 {name=l224 lab=vss}
T {dummy: as the AOI input} 3980 225 0 0 0.2 0.2 {}
C {pfet.sym} 4040 300 0 0 {name=Ndbp7 model=pmos_rvt nfin=1}
C {lab_pin.sym} 4060 270 0 0 {name=l225 lab=dummy7}
C {lab_pin.sym} 4020 300 0 0 {name=l226 lab=tap7b}
C {lab_pin.sym} 4060 330 0 0 {name=l227 lab=vdd}
C {lab_pin.sym} 4060 300 0 0 {name=l228 lab=vdd}
T {dummy: as the AOI input} 4150 225 0 0 0.2 0.2 {}
C {nfet.sym} 4210 300 0 0 {name=Ndbn7 model=nmos_rvt nfin=1}
C {lab_pin.sym} 4230 270 0 0 {name=l229 lab=dummy7}
C {lab_pin.sym} 4190 300 0 0 {name=l230 lab=tap7b}
C {lab_pin.sym} 4230 330 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 4230 300 0 0 {name=l232 lab=vss}
T {dummy: as the NOR input} 4320 225 0 0 0.2 0.2 {}
C {pfet.sym} 4380 300 0 0 {name=Ndap9 model=pmos_rvt nfin=1}
C {lab_pin.sym} 4400 270 0 0 {name=l233 lab=dummy9}
C {lab_pin.sym} 4360 300 0 0 {name=l234 lab=tap9b}
C {lab_pin.sym} 4400 330 0 0 {name=l235 lab=vdd}
C {lab_pin.sym} 4400 300 0 0 {name=l236 lab=vdd}
T {dummy: as the NOR input} 4490 225 0 0 0.2 0.2 {}
C {nfet.sym} 4550 300 0 0 {name=Ndan9 model=nmos_rvt nfin=1}
C {lab_pin.sym} 4570 270 0 0 {name=l237 lab=dummy9}
C {lab_pin.sym} 4530 300 0 0 {name=l238 lab=tap9b}
C {lab_pin.sym} 4570 330 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 4570 300 0 0 {name=l240 lab=vss}
T {dummy: as the AOI input} 4660 225 0 0 0.2 0.2 {}
C {pfet.sym} 4720 300 0 0 {name=Ndbp9 model=pmos_rvt nfin=1}
C {lab_pin.sym} 4740 270 0 0 {name=l241 lab=dummy9}
C {lab_pin.sym} 4700 300 0 0 {name=l242 lab=tap9b}
C {lab_pin.sym} 4740 330 0 0 {name=l243 lab=vdd}
C {lab_pin.sym} 4740 300 0 0 {name=l244 lab=vdd}
T {dummy: as the AOI input} 4830 225 0 0 0.2 0.2 {}
C {nfet.sym} 4890 300 0 0 {name=Ndbn9 model=nmos_rvt nfin=1}
C {lab_pin.sym} 4910 270 0 0 {name=l245 lab=dummy9}
C {lab_pin.sym} 4870 300 0 0 {name=l246 lab=tap9b}
C {lab_pin.sym} 4910 330 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 4910 300 0 0 {name=l248 lab=vss}
T {dummy: as the NOR input} 5000 225 0 0 0.2 0.2 {}
C {pfet.sym} 5060 300 0 0 {name=Ndap10 model=pmos_rvt nfin=1}
C {lab_pin.sym} 5080 270 0 0 {name=l249 lab=dummy10}
C {lab_pin.sym} 5040 300 0 0 {name=l250 lab=tap10b}
C {lab_pin.sym} 5080 330 0 0 {name=l251 lab=vdd}
C {lab_pin.sym} 5080 300 0 0 {name=l252 lab=vdd}
T {dummy: as the NOR input} 5170 225 0 0 0.2 0.2 {}
C {nfet.sym} 5230 300 0 0 {name=Ndan10 model=nmos_rvt nfin=1}
C {lab_pin.sym} 5250 270 0 0 {name=l253 lab=dummy10}
C {lab_pin.sym} 5210 300 0 0 {name=l254 lab=tap10b}
C {lab_pin.sym} 5250 330 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 5250 300 0 0 {name=l256 lab=vss}
T {dummy: as the AOI input} 5340 225 0 0 0.2 0.2 {}
C {pfet.sym} 5400 300 0 0 {name=Ndbp10 model=pmos_rvt nfin=1}
C {lab_pin.sym} 5420 270 0 0 {name=l257 lab=dummy10}
C {lab_pin.sym} 5380 300 0 0 {name=l258 lab=tap10b}
C {lab_pin.sym} 5420 330 0 0 {name=l259 lab=vdd}
C {lab_pin.sym} 5420 300 0 0 {name=l260 lab=vdd}
T {dummy: as the AOI input} 5510 225 0 0 0.2 0.2 {}
C {nfet.sym} 5570 300 0 0 {name=Ndbn10 model=nmos_rvt nfin=1}
C {lab_pin.sym} 5590 270 0 0 {name=l261 lab=dummy10}
C {lab_pin.sym} 5550 300 0 0 {name=l262 lab=tap10b}
C {lab_pin.sym} 5590 330 0 0 {name=l263 lab=vss}
C {lab_pin.sym} 5590 300 0 0 {name=l264 lab=vss}
T {dummy: as the NOR input} 5680 225 0 0 0.2 0.2 {}
C {pfet.sym} 5740 300 0 0 {name=Ndap11 model=pmos_rvt nfin=1}
C {lab_pin.sym} 5760 270 0 0 {name=l265 lab=dummy11}
C {lab_pin.sym} 5720 300 0 0 {name=l266 lab=tap11b}
C {lab_pin.sym} 5760 330 0 0 {name=l267 lab=vdd}
C {lab_pin.sym} 5760 300 0 0 {name=l268 lab=vdd}
T {dummy: as the NOR input} 5850 225 0 0 0.2 0.2 {}
C {nfet.sym} 5910 300 0 0 {name=Ndan11 model=nmos_rvt nfin=1}
C {lab_pin.sym} 5930 270 0 0 {name=l269 lab=dummy11}
C {lab_pin.sym} 5890 300 0 0 {name=l270 lab=tap11b}
C {lab_pin.sym} 5930 330 0 0 {name=l271 lab=vss}
C {lab_pin.sym} 5930 300 0 0 {name=l272 lab=vss}
T {dummy: as the AOI input} 6020 225 0 0 0.2 0.2 {}
C {pfet.sym} 6080 300 0 0 {name=Ndbp11 model=pmos_rvt nfin=1}
C {lab_pin.sym} 6100 270 0 0 {name=l273 lab=dummy11}
C {lab_pin.sym} 6060 300 0 0 {name=l274 lab=tap11b}
C {lab_pin.sym} 6100 330 0 0 {name=l275 lab=vdd}
C {lab_pin.sym} 6100 300 0 0 {name=l276 lab=vdd}
T {dummy: as the AOI input} 6190 225 0 0 0.2 0.2 {}
C {nfet.sym} 6250 300 0 0 {name=Ndbn11 model=nmos_rvt nfin=1}
C {lab_pin.sym} 6270 270 0 0 {name=l277 lab=dummy11}
C {lab_pin.sym} 6230 300 0 0 {name=l278 lab=tap11b}
C {lab_pin.sym} 6270 330 0 0 {name=l279 lab=vss}
C {lab_pin.sym} 6270 300 0 0 {name=l280 lab=vss}
T {dummy: as the NOR input} 6360 225 0 0 0.2 0.2 {}
C {pfet.sym} 6420 300 0 0 {name=Ndap13 model=pmos_rvt nfin=1}
C {lab_pin.sym} 6440 270 0 0 {name=l281 lab=dummy13}
C {lab_pin.sym} 6400 300 0 0 {name=l282 lab=tap13b}
C {lab_pin.sym} 6440 330 0 0 {name=l283 lab=vdd}
C {lab_pin.sym} 6440 300 0 0 {name=l284 lab=vdd}
T {dummy: as the NOR input} 6530 225 0 0 0.2 0.2 {}
C {nfet.sym} 6590 300 0 0 {name=Ndan13 model=nmos_rvt nfin=1}
C {lab_pin.sym} 6610 270 0 0 {name=l285 lab=dummy13}
C {lab_pin.sym} 6570 300 0 0 {name=l286 lab=tap13b}
C {lab_pin.sym} 6610 330 0 0 {name=l287 lab=vss}
C {lab_pin.sym} 6610 300 0 0 {name=l288 lab=vss}
T {dummy: as the AOI input} 6700 225 0 0 0.2 0.2 {}
C {pfet.sym} 6760 300 0 0 {name=Ndbp13 model=pmos_rvt nfin=1}
C {lab_pin.sym} 6780 270 0 0 {name=l289 lab=dummy13}
C {lab_pin.sym} 6740 300 0 0 {name=l290 lab=tap13b}
C {lab_pin.sym} 6780 330 0 0 {name=l291 lab=vdd}
C {lab_pin.sym} 6780 300 0 0 {name=l292 lab=vdd}
T {dummy: as the AOI input} 6870 225 0 0 0.2 0.2 {}
C {nfet.sym} 6930 300 0 0 {name=Ndbn13 model=nmos_rvt nfin=1}
C {lab_pin.sym} 6950 270 0 0 {name=l293 lab=dummy13}
C {lab_pin.sym} 6910 300 0 0 {name=l294 lab=tap13b}
C {lab_pin.sym} 6950 330 0 0 {name=l295 lab=vss}
C {lab_pin.sym} 6950 300 0 0 {name=l296 lab=vss}
T {dummy: as the NOR input} 7040 225 0 0 0.2 0.2 {}
C {pfet.sym} 7100 300 0 0 {name=Ndap14 model=pmos_rvt nfin=1}
C {lab_pin.sym} 7120 270 0 0 {name=l297 lab=dummy14}
C {lab_pin.sym} 7080 300 0 0 {name=l298 lab=tap14b}
C {lab_pin.sym} 7120 330 0 0 {name=l299 lab=vdd}
C {lab_pin.sym} 7120 300 0 0 {name=l300 lab=vdd}
T {dummy: as the NOR input} 7210 225 0 0 0.2 0.2 {}
C {nfet.sym} 7270 300 0 0 {name=Ndan14 model=nmos_rvt nfin=1}
C {lab_pin.sym} 7290 270 0 0 {name=l301 lab=dummy14}
C {lab_pin.sym} 7250 300 0 0 {name=l302 lab=tap14b}
C {lab_pin.sym} 7290 330 0 0 {name=l303 lab=vss}
C {lab_pin.sym} 7290 300 0 0 {name=l304 lab=vss}
T {dummy: as the AOI input} 7380 225 0 0 0.2 0.2 {}
C {pfet.sym} 7440 300 0 0 {name=Ndbp14 model=pmos_rvt nfin=1}
C {lab_pin.sym} 7460 270 0 0 {name=l305 lab=dummy14}
C {lab_pin.sym} 7420 300 0 0 {name=l306 lab=tap14b}
C {lab_pin.sym} 7460 330 0 0 {name=l307 lab=vdd}
C {lab_pin.sym} 7460 300 0 0 {name=l308 lab=vdd}
T {dummy: as the AOI input} 7550 225 0 0 0.2 0.2 {}
C {nfet.sym} 7610 300 0 0 {name=Ndbn14 model=nmos_rvt nfin=1}
C {lab_pin.sym} 7630 270 0 0 {name=l309 lab=dummy14}
C {lab_pin.sym} 7590 300 0 0 {name=l310 lab=tap14b}
C {lab_pin.sym} 7630 330 0 0 {name=l311 lab=vss}
C {lab_pin.sym} 7630 300 0 0 {name=l312 lab=vss}
T {dummy: as the NOR input} 7720 225 0 0 0.2 0.2 {}
C {pfet.sym} 7780 300 0 0 {name=Ndap15 model=pmos_rvt nfin=1}
C {lab_pin.sym} 7800 270 0 0 {name=l313 lab=dummy15}
C {lab_pin.sym} 7760 300 0 0 {name=l314 lab=tap15b}
C {lab_pin.sym} 7800 330 0 0 {name=l315 lab=vdd}
C {lab_pin.sym} 7800 300 0 0 {name=l316 lab=vdd}
T {dummy: as the NOR input} 7890 225 0 0 0.2 0.2 {}
C {nfet.sym} 7950 300 0 0 {name=Ndan15 model=nmos_rvt nfin=1}
C {lab_pin.sym} 7970 270 0 0 {name=l317 lab=dummy15}
C {lab_pin.sym} 7930 300 0 0 {name=l318 lab=tap15b}
C {lab_pin.sym} 7970 330 0 0 {name=l319 lab=vss}
C {lab_pin.sym} 7970 300 0 0 {name=l320 lab=vss}
T {dummy: as the AOI input} 8060 225 0 0 0.2 0.2 {}
C {pfet.sym} 8120 300 0 0 {name=Ndbp15 model=pmos_rvt nfin=1}
C {lab_pin.sym} 8140 270 0 0 {name=l321 lab=dummy15}
C {lab_pin.sym} 8100 300 0 0 {name=l322 lab=tap15b}
C {lab_pin.sym} 8140 330 0 0 {name=l323 lab=vdd}
C {lab_pin.sym} 8140 300 0 0 {name=l324 lab=vdd}
T {dummy: as the AOI input} 8230 225 0 0 0.2 0.2 {}
C {nfet.sym} 8290 300 0 0 {name=Ndbn15 model=nmos_rvt nfin=1}
C {lab_pin.sym} 8310 270 0 0 {name=l325 lab=dummy15}
C {lab_pin.sym} 8270 300 0 0 {name=l326 lab=tap15b}
C {lab_pin.sym} 8310 330 0 0 {name=l327 lab=vss}
C {lab_pin.sym} 8310 300 0 0 {name=l328 lab=vss}
T {dummy: as the NOR input} 8400 225 0 0 0.2 0.2 {}
C {pfet.sym} 8460 300 0 0 {name=Ndap16 model=pmos_rvt nfin=1}
C {lab_pin.sym} 8480 270 0 0 {name=l329 lab=dummy16}
C {lab_pin.sym} 8440 300 0 0 {name=l330 lab=tap16b}
C {lab_pin.sym} 8480 330 0 0 {name=l331 lab=vdd}
C {lab_pin.sym} 8480 300 0 0 {name=l332 lab=vdd}
T {dummy: as the NOR input} 8570 225 0 0 0.2 0.2 {}
C {nfet.sym} 8630 300 0 0 {name=Ndan16 model=nmos_rvt nfin=1}
C {lab_pin.sym} 8650 270 0 0 {name=l333 lab=dummy16}
C {lab_pin.sym} 8610 300 0 0 {name=l334 lab=tap16b}
C {lab_pin.sym} 8650 330 0 0 {name=l335 lab=vss}
C {lab_pin.sym} 8650 300 0 0 {name=l336 lab=vss}
T {dummy: as the AOI input} 8740 225 0 0 0.2 0.2 {}
C {pfet.sym} 8800 300 0 0 {name=Ndbp16 model=pmos_rvt nfin=1}
C {lab_pin.sym} 8820 270 0 0 {name=l337 lab=dummy16}
C {lab_pin.sym} 8780 300 0 0 {name=l338 lab=tap16b}
C {lab_pin.sym} 8820 330 0 0 {name=l339 lab=vdd}
C {lab_pin.sym} 8820 300 0 0 {name=l340 lab=vdd}
T {dummy: as the AOI input} 8910 225 0 0 0.2 0.2 {}
C {nfet.sym} 8970 300 0 0 {name=Ndbn16 model=nmos_rvt nfin=1}
C {lab_pin.sym} 8990 270 0 0 {name=l341 lab=dummy16}
C {lab_pin.sym} 8950 300 0 0 {name=l342 lab=tap16b}
C {lab_pin.sym} 8990 330 0 0 {name=l343 lab=vss}
C {lab_pin.sym} 8990 300 0 0 {name=l344 lab=vss}
T {XOR of tap0 and tap8: NOR, then AOI21 with the NOR as its single input} 150 450 0 0 0.3 0.3 {}
T {1 fin: logic} 240 525 0 0 0.2 0.2 {}
C {pfet.sym} 300 600 0 0 {name=Nnap08 model=pmos_rvt nfin=1}
C {lab_pin.sym} 320 570 0 0 {name=l345 lab=nor08_m}
C {lab_pin.sym} 280 600 0 0 {name=l346 lab=tap0b}
C {lab_pin.sym} 320 630 0 0 {name=l347 lab=vdd}
C {lab_pin.sym} 320 600 0 0 {name=l348 lab=vdd}
T {1 fin: logic} 410 525 0 0 0.2 0.2 {}
C {pfet.sym} 470 600 0 0 {name=Nnbp08 model=pmos_rvt nfin=1}
C {lab_pin.sym} 490 570 0 0 {name=l349 lab=nor08}
C {lab_pin.sym} 450 600 0 0 {name=l350 lab=tap8b}
C {lab_pin.sym} 490 630 0 0 {name=l351 lab=nor08_m}
C {lab_pin.sym} 490 600 0 0 {name=l352 lab=vdd}
T {1 fin: logic} 580 525 0 0 0.2 0.2 {}
C {nfet.sym} 640 600 0 0 {name=Nnan08 model=nmos_rvt nfin=1}
C {lab_pin.sym} 660 570 0 0 {name=l353 lab=nor08}
C {lab_pin.sym} 620 600 0 0 {name=l354 lab=tap0b}
C {lab_pin.sym} 660 630 0 0 {name=l355 lab=vss}
C {lab_pin.sym} 660 600 0 0 {name=l356 lab=vss}
T {1 fin: logic} 750 525 0 0 0.2 0.2 {}
C {nfet.sym} 810 600 0 0 {name=Nnbn08 model=nmos_rvt nfin=1}
C {lab_pin.sym} 830 570 0 0 {name=l357 lab=nor08}
C {lab_pin.sym} 790 600 0 0 {name=l358 lab=tap8b}
C {lab_pin.sym} 830 630 0 0 {name=l359 lab=vss}
C {lab_pin.sym} 830 600 0 0 {name=l360 lab=vss}
T {1 fin: logic} 920 525 0 0 0.2 0.2 {}
C {pfet.sym} 980 600 0 0 {name=Nxap08 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1000 570 0 0 {name=l361 lab=xor08_m}
C {lab_pin.sym} 960 600 0 0 {name=l362 lab=tap0b}
C {lab_pin.sym} 1000 630 0 0 {name=l363 lab=vdd}
C {lab_pin.sym} 1000 600 0 0 {name=l364 lab=vdd}
T {1 fin: logic} 1090 525 0 0 0.2 0.2 {}
C {pfet.sym} 1150 600 0 0 {name=Nxbp08 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1170 570 0 0 {name=l365 lab=xor08_m}
C {lab_pin.sym} 1130 600 0 0 {name=l366 lab=tap8b}
C {lab_pin.sym} 1170 630 0 0 {name=l367 lab=vdd}
C {lab_pin.sym} 1170 600 0 0 {name=l368 lab=vdd}
T {1 fin: logic} 1260 525 0 0 0.2 0.2 {}
C {pfet.sym} 1320 600 0 0 {name=Nxcp08 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1340 570 0 0 {name=l369 lab=xor08}
C {lab_pin.sym} 1300 600 0 0 {name=l370 lab=nor08}
C {lab_pin.sym} 1340 630 0 0 {name=l371 lab=xor08_m}
C {lab_pin.sym} 1340 600 0 0 {name=l372 lab=vdd}
T {1 fin: logic} 1430 525 0 0 0.2 0.2 {}
C {nfet.sym} 1490 600 0 0 {name=Nxan08 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1510 570 0 0 {name=l373 lab=xor08}
C {lab_pin.sym} 1470 600 0 0 {name=l374 lab=tap0b}
C {lab_pin.sym} 1510 630 0 0 {name=l375 lab=xor08_n}
C {lab_pin.sym} 1510 600 0 0 {name=l376 lab=vss}
T {1 fin: logic} 1600 525 0 0 0.2 0.2 {}
C {nfet.sym} 1660 600 0 0 {name=Nxbn08 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1680 570 0 0 {name=l377 lab=xor08_n}
C {lab_pin.sym} 1640 600 0 0 {name=l378 lab=tap8b}
C {lab_pin.sym} 1680 630 0 0 {name=l379 lab=vss}
C {lab_pin.sym} 1680 600 0 0 {name=l380 lab=vss}
T {1 fin: logic} 1770 525 0 0 0.2 0.2 {}
C {nfet.sym} 1830 600 0 0 {name=Nxcn08 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1850 570 0 0 {name=l381 lab=xor08}
C {lab_pin.sym} 1810 600 0 0 {name=l382 lab=nor08}
C {lab_pin.sym} 1850 630 0 0 {name=l383 lab=vss}
C {lab_pin.sym} 1850 600 0 0 {name=l384 lab=vss}
T {XOR of tap4 and tap12: NOR, then AOI21 with the NOR as its single input} 150 750 0 0 0.3 0.3 {}
T {1 fin: logic} 240 825 0 0 0.2 0.2 {}
C {pfet.sym} 300 900 0 0 {name=Nnap412 model=pmos_rvt nfin=1}
C {lab_pin.sym} 320 870 0 0 {name=l385 lab=nor412_m}
C {lab_pin.sym} 280 900 0 0 {name=l386 lab=tap4b}
C {lab_pin.sym} 320 930 0 0 {name=l387 lab=vdd}
C {lab_pin.sym} 320 900 0 0 {name=l388 lab=vdd}
T {1 fin: logic} 410 825 0 0 0.2 0.2 {}
C {pfet.sym} 470 900 0 0 {name=Nnbp412 model=pmos_rvt nfin=1}
C {lab_pin.sym} 490 870 0 0 {name=l389 lab=nor412}
C {lab_pin.sym} 450 900 0 0 {name=l390 lab=tap12b}
C {lab_pin.sym} 490 930 0 0 {name=l391 lab=nor412_m}
C {lab_pin.sym} 490 900 0 0 {name=l392 lab=vdd}
T {1 fin: logic} 580 825 0 0 0.2 0.2 {}
C {nfet.sym} 640 900 0 0 {name=Nnan412 model=nmos_rvt nfin=1}
C {lab_pin.sym} 660 870 0 0 {name=l393 lab=nor412}
C {lab_pin.sym} 620 900 0 0 {name=l394 lab=tap4b}
C {lab_pin.sym} 660 930 0 0 {name=l395 lab=vss}
C {lab_pin.sym} 660 900 0 0 {name=l396 lab=vss}
T {1 fin: logic} 750 825 0 0 0.2 0.2 {}
C {nfet.sym} 810 900 0 0 {name=Nnbn412 model=nmos_rvt nfin=1}
C {lab_pin.sym} 830 870 0 0 {name=l397 lab=nor412}
C {lab_pin.sym} 790 900 0 0 {name=l398 lab=tap12b}
C {lab_pin.sym} 830 930 0 0 {name=l399 lab=vss}
C {lab_pin.sym} 830 900 0 0 {name=l400 lab=vss}
T {1 fin: logic} 920 825 0 0 0.2 0.2 {}
C {pfet.sym} 980 900 0 0 {name=Nxap412 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1000 870 0 0 {name=l401 lab=xor412_m}
C {lab_pin.sym} 960 900 0 0 {name=l402 lab=tap4b}
C {lab_pin.sym} 1000 930 0 0 {name=l403 lab=vdd}
C {lab_pin.sym} 1000 900 0 0 {name=l404 lab=vdd}
T {1 fin: logic} 1090 825 0 0 0.2 0.2 {}
C {pfet.sym} 1150 900 0 0 {name=Nxbp412 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1170 870 0 0 {name=l405 lab=xor412_m}
C {lab_pin.sym} 1130 900 0 0 {name=l406 lab=tap12b}
C {lab_pin.sym} 1170 930 0 0 {name=l407 lab=vdd}
C {lab_pin.sym} 1170 900 0 0 {name=l408 lab=vdd}
T {1 fin: logic} 1260 825 0 0 0.2 0.2 {}
C {pfet.sym} 1320 900 0 0 {name=Nxcp412 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1340 870 0 0 {name=l409 lab=xor412}
C {lab_pin.sym} 1300 900 0 0 {name=l410 lab=nor412}
C {lab_pin.sym} 1340 930 0 0 {name=l411 lab=xor412_m}
C {lab_pin.sym} 1340 900 0 0 {name=l412 lab=vdd}
T {1 fin: logic} 1430 825 0 0 0.2 0.2 {}
C {nfet.sym} 1490 900 0 0 {name=Nxan412 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1510 870 0 0 {name=l413 lab=xor412}
C {lab_pin.sym} 1470 900 0 0 {name=l414 lab=tap4b}
C {lab_pin.sym} 1510 930 0 0 {name=l415 lab=xor412_n}
C {lab_pin.sym} 1510 900 0 0 {name=l416 lab=vss}
T {1 fin: logic} 1600 825 0 0 0.2 0.2 {}
C {nfet.sym} 1660 900 0 0 {name=Nxbn412 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1680 870 0 0 {name=l417 lab=xor412_n}
C {lab_pin.sym} 1640 900 0 0 {name=l418 lab=tap12b}
C {lab_pin.sym} 1680 930 0 0 {name=l419 lab=vss}
C {lab_pin.sym} 1680 900 0 0 {name=l420 lab=vss}
T {1 fin: logic} 1770 825 0 0 0.2 0.2 {}
C {nfet.sym} 1830 900 0 0 {name=Nxcn412 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1850 870 0 0 {name=l421 lab=xor412}
C {lab_pin.sym} 1810 900 0 0 {name=l422 lab=nor412}
C {lab_pin.sym} 1850 930 0 0 {name=l423 lab=vss}
C {lab_pin.sym} 1850 900 0 0 {name=l424 lab=vss}
T {run = either XOR high: NOR, then a 2-fin driver for the two steering gates of the pump} 150 1050 0 0 0.3 0.3 {}
T {1 fin: logic} 240 1125 0 0 0.2 0.2 {}
C {pfet.sym} 300 1200 0 0 {name=Nrap model=pmos_rvt nfin=1}
C {lab_pin.sym} 320 1170 0 0 {name=l425 lab=runb_m}
C {lab_pin.sym} 280 1200 0 0 {name=l426 lab=xor08}
C {lab_pin.sym} 320 1230 0 0 {name=l427 lab=vdd}
C {lab_pin.sym} 320 1200 0 0 {name=l428 lab=vdd}
T {1 fin: logic} 410 1125 0 0 0.2 0.2 {}
C {pfet.sym} 470 1200 0 0 {name=Nrbp model=pmos_rvt nfin=1}
C {lab_pin.sym} 490 1170 0 0 {name=l429 lab=runb}
C {lab_pin.sym} 450 1200 0 0 {name=l430 lab=xor412}
C {lab_pin.sym} 490 1230 0 0 {name=l431 lab=runb_m}
C {lab_pin.sym} 490 1200 0 0 {name=l432 lab=vdd}
T {1 fin: logic} 580 1125 0 0 0.2 0.2 {}
C {nfet.sym} 640 1200 0 0 {name=Nran model=nmos_rvt nfin=1}
C {lab_pin.sym} 660 1170 0 0 {name=l433 lab=runb}
C {lab_pin.sym} 620 1200 0 0 {name=l434 lab=xor08}
C {lab_pin.sym} 660 1230 0 0 {name=l435 lab=vss}
C {lab_pin.sym} 660 1200 0 0 {name=l436 lab=vss}
T {1 fin: logic} 750 1125 0 0 0.2 0.2 {}
C {nfet.sym} 810 1200 0 0 {name=Nrbn model=nmos_rvt nfin=1}
C {lab_pin.sym} 830 1170 0 0 {name=l437 lab=runb}
C {lab_pin.sym} 790 1200 0 0 {name=l438 lab=xor412}
C {lab_pin.sym} 830 1230 0 0 {name=l439 lab=vss}
C {lab_pin.sym} 830 1200 0 0 {name=l440 lab=vss}
T {2 fins: NAND3 inputs of up and down} 920 1125 0 0 0.2 0.2 {}
C {pfet.sym} 980 1200 0 0 {name=Nrunp model=pmos_rvt nfin=2}
C {lab_pin.sym} 1000 1170 0 0 {name=l441 lab=run}
C {lab_pin.sym} 960 1200 0 0 {name=l442 lab=runb}
C {lab_pin.sym} 1000 1230 0 0 {name=l443 lab=vdd}
C {lab_pin.sym} 1000 1200 0 0 {name=l444 lab=vdd}
T {2 fins: NAND3 inputs of up and down} 1090 1125 0 0 0.2 0.2 {}
C {nfet.sym} 1150 1200 0 0 {name=Nrunn model=nmos_rvt nfin=2}
C {lab_pin.sym} 1170 1170 0 0 {name=l445 lab=run}
C {lab_pin.sym} 1130 1200 0 0 {name=l446 lab=runb}
C {lab_pin.sym} 1170 1230 0 0 {name=l447 lab=vss}
C {lab_pin.sym} 1170 1200 0 0 {name=l448 lab=vss}
T {wire load on each driven net} 150 1350 0 0 0.3 0.3 {}
C {capa.sym} 300 1500 0 0 {name=Cw0 value="'cwire*cscale'"}
C {lab_pin.sym} 300 1470 0 0 {name=l449 lab=tap0b}
C {lab_pin.sym} 300 1530 0 0 {name=l450 lab=vss}
C {capa.sym} 400 1500 0 0 {name=Cw1 value="'cwire*cscale'"}
C {lab_pin.sym} 400 1470 0 0 {name=l451 lab=tap1b}
C {lab_pin.sym} 400 1530 0 0 {name=l452 lab=vss}
C {capa.sym} 500 1500 0 0 {name=Cw2 value="'cwire*cscale'"}
C {lab_pin.sym} 500 1470 0 0 {name=l453 lab=tap2b}
C {lab_pin.sym} 500 1530 0 0 {name=l454 lab=vss}
C {capa.sym} 600 1500 0 0 {name=Cw3 value="'cwire*cscale'"}
C {lab_pin.sym} 600 1470 0 0 {name=l455 lab=tap3b}
C {lab_pin.sym} 600 1530 0 0 {name=l456 lab=vss}
C {capa.sym} 700 1500 0 0 {name=Cw4 value="'cwire*cscale'"}
C {lab_pin.sym} 700 1470 0 0 {name=l457 lab=tap4b}
C {lab_pin.sym} 700 1530 0 0 {name=l458 lab=vss}
C {capa.sym} 800 1500 0 0 {name=Cw5 value="'cwire*cscale'"}
C {lab_pin.sym} 800 1470 0 0 {name=l459 lab=tap5b}
C {lab_pin.sym} 800 1530 0 0 {name=l460 lab=vss}
C {capa.sym} 900 1500 0 0 {name=Cw6 value="'cwire*cscale'"}
C {lab_pin.sym} 900 1470 0 0 {name=l461 lab=tap6b}
C {lab_pin.sym} 900 1530 0 0 {name=l462 lab=vss}
C {capa.sym} 1000 1500 0 0 {name=Cw7 value="'cwire*cscale'"}
C {lab_pin.sym} 1000 1470 0 0 {name=l463 lab=tap7b}
C {lab_pin.sym} 1000 1530 0 0 {name=l464 lab=vss}
C {capa.sym} 1100 1500 0 0 {name=Cw8 value="'cwire*cscale'"}
C {lab_pin.sym} 1100 1470 0 0 {name=l465 lab=tap8b}
C {lab_pin.sym} 1100 1530 0 0 {name=l466 lab=vss}
C {capa.sym} 1200 1500 0 0 {name=Cw9 value="'cwire*cscale'"}
C {lab_pin.sym} 1200 1470 0 0 {name=l467 lab=tap9b}
C {lab_pin.sym} 1200 1530 0 0 {name=l468 lab=vss}
C {capa.sym} 1300 1500 0 0 {name=Cw10 value="'cwire*cscale'"}
C {lab_pin.sym} 1300 1470 0 0 {name=l469 lab=tap10b}
C {lab_pin.sym} 1300 1530 0 0 {name=l470 lab=vss}
C {capa.sym} 1400 1500 0 0 {name=Cw11 value="'cwire*cscale'"}
C {lab_pin.sym} 1400 1470 0 0 {name=l471 lab=tap11b}
C {lab_pin.sym} 1400 1530 0 0 {name=l472 lab=vss}
C {capa.sym} 1500 1500 0 0 {name=Cw12 value="'cwire*cscale'"}
C {lab_pin.sym} 1500 1470 0 0 {name=l473 lab=tap12b}
C {lab_pin.sym} 1500 1530 0 0 {name=l474 lab=vss}
C {capa.sym} 1600 1500 0 0 {name=Cw13 value="'cwire*cscale'"}
C {lab_pin.sym} 1600 1470 0 0 {name=l475 lab=tap13b}
C {lab_pin.sym} 1600 1530 0 0 {name=l476 lab=vss}
C {capa.sym} 1700 1500 0 0 {name=Cw14 value="'cwire*cscale'"}
C {lab_pin.sym} 1700 1470 0 0 {name=l477 lab=tap14b}
C {lab_pin.sym} 1700 1530 0 0 {name=l478 lab=vss}
C {capa.sym} 1800 1500 0 0 {name=Cw15 value="'cwire*cscale'"}
C {lab_pin.sym} 1800 1470 0 0 {name=l479 lab=tap15b}
C {lab_pin.sym} 1800 1530 0 0 {name=l480 lab=vss}
C {capa.sym} 1900 1500 0 0 {name=Cw16 value="'cwire*cscale'"}
C {lab_pin.sym} 1900 1470 0 0 {name=l481 lab=tap16b}
C {lab_pin.sym} 1900 1530 0 0 {name=l482 lab=vss}
C {capa.sym} 2000 1500 0 0 {name=Cw17 value="'cwire*cscale'"}
C {lab_pin.sym} 2000 1470 0 0 {name=l483 lab=dummy1}
C {lab_pin.sym} 2000 1530 0 0 {name=l484 lab=vss}
C {capa.sym} 2100 1500 0 0 {name=Cw18 value="'cwire*cscale'"}
C {lab_pin.sym} 2100 1470 0 0 {name=l485 lab=dummy2}
C {lab_pin.sym} 2100 1530 0 0 {name=l486 lab=vss}
C {capa.sym} 2200 1500 0 0 {name=Cw19 value="'cwire*cscale'"}
C {lab_pin.sym} 2200 1470 0 0 {name=l487 lab=dummy3}
C {lab_pin.sym} 2200 1530 0 0 {name=l488 lab=vss}
C {capa.sym} 300 1620 0 0 {name=Cw20 value="'cwire*cscale'"}
C {lab_pin.sym} 300 1590 0 0 {name=l489 lab=dummy5}
C {lab_pin.sym} 300 1650 0 0 {name=l490 lab=vss}
C {capa.sym} 400 1620 0 0 {name=Cw21 value="'cwire*cscale'"}
C {lab_pin.sym} 400 1590 0 0 {name=l491 lab=dummy6}
C {lab_pin.sym} 400 1650 0 0 {name=l492 lab=vss}
C {capa.sym} 500 1620 0 0 {name=Cw22 value="'cwire*cscale'"}
C {lab_pin.sym} 500 1590 0 0 {name=l493 lab=dummy7}
C {lab_pin.sym} 500 1650 0 0 {name=l494 lab=vss}
C {capa.sym} 600 1620 0 0 {name=Cw23 value="'cwire*cscale'"}
C {lab_pin.sym} 600 1590 0 0 {name=l495 lab=dummy9}
C {lab_pin.sym} 600 1650 0 0 {name=l496 lab=vss}
C {capa.sym} 700 1620 0 0 {name=Cw24 value="'cwire*cscale'"}
C {lab_pin.sym} 700 1590 0 0 {name=l497 lab=dummy10}
C {lab_pin.sym} 700 1650 0 0 {name=l498 lab=vss}
C {capa.sym} 800 1620 0 0 {name=Cw25 value="'cwire*cscale'"}
C {lab_pin.sym} 800 1590 0 0 {name=l499 lab=dummy11}
C {lab_pin.sym} 800 1650 0 0 {name=l500 lab=vss}
C {capa.sym} 900 1620 0 0 {name=Cw26 value="'cwire*cscale'"}
C {lab_pin.sym} 900 1590 0 0 {name=l501 lab=dummy13}
C {lab_pin.sym} 900 1650 0 0 {name=l502 lab=vss}
C {capa.sym} 1000 1620 0 0 {name=Cw27 value="'cwire*cscale'"}
C {lab_pin.sym} 1000 1590 0 0 {name=l503 lab=dummy14}
C {lab_pin.sym} 1000 1650 0 0 {name=l504 lab=vss}
C {capa.sym} 1100 1620 0 0 {name=Cw28 value="'cwire*cscale'"}
C {lab_pin.sym} 1100 1590 0 0 {name=l505 lab=dummy15}
C {lab_pin.sym} 1100 1650 0 0 {name=l506 lab=vss}
C {capa.sym} 1200 1620 0 0 {name=Cw29 value="'cwire*cscale'"}
C {lab_pin.sym} 1200 1590 0 0 {name=l507 lab=dummy16}
C {lab_pin.sym} 1200 1650 0 0 {name=l508 lab=vss}
C {capa.sym} 1300 1620 0 0 {name=Cw30 value="'cwire*cscale'"}
C {lab_pin.sym} 1300 1590 0 0 {name=l509 lab=nor08}
C {lab_pin.sym} 1300 1650 0 0 {name=l510 lab=vss}
C {capa.sym} 1400 1620 0 0 {name=Cw31 value="'cwire*cscale'"}
C {lab_pin.sym} 1400 1590 0 0 {name=l511 lab=xor08}
C {lab_pin.sym} 1400 1650 0 0 {name=l512 lab=vss}
C {capa.sym} 1500 1620 0 0 {name=Cw32 value="'cwire*cscale'"}
C {lab_pin.sym} 1500 1590 0 0 {name=l513 lab=nor412}
C {lab_pin.sym} 1500 1650 0 0 {name=l514 lab=vss}
C {capa.sym} 1600 1620 0 0 {name=Cw33 value="'cwire*cscale'"}
C {lab_pin.sym} 1600 1590 0 0 {name=l515 lab=xor412}
C {lab_pin.sym} 1600 1650 0 0 {name=l516 lab=vss}
C {capa.sym} 1700 1620 0 0 {name=Cw34 value="'cwire*cscale'"}
C {lab_pin.sym} 1700 1590 0 0 {name=l517 lab=runb}
C {lab_pin.sym} 1700 1650 0 0 {name=l518 lab=vss}
C {capa.sym} 1800 1620 0 0 {name=Cw35 value="'cwire*cscale'"}
C {lab_pin.sym} 1800 1590 0 0 {name=l519 lab=run}
C {lab_pin.sym} 1800 1650 0 0 {name=l520 lab=vss}
