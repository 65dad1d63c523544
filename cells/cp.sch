v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=late}
C {ipin.sym} -400 -40 0 0 {name=p13 lab=run}
C {ipin.sym} -400 40 0 0 {name=p2 lab=en}
C {ipin.sym} -400 80 0 0 {name=p3 lab=pre1}
C {ipin.sym} -400 120 0 0 {name=p4 lab=pre0}
C {ipin.sym} -400 160 0 0 {name=p5 lab=vpf}
C {ipin.sym} -400 200 0 0 {name=p6 lab=vpm}
C {ipin.sym} -400 240 0 0 {name=p7 lab=vps}
C {ipin.sym} -400 280 0 0 {name=p8 lab=vn}
C {ipin.sym} -400 320 0 0 {name=p9 lab=vp}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vctrl}
C {iopin.sym} -400 400 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 440 0 0 {name=p12 lab=vss}
T {control decode, static gates} -200 190 0 0 0.2 0.2 {}
C {pfet.sym} 0 300 0 0 {name=Nlatebp model=pmos_rvt nfin=1}
C {lab_pin.sym} 20 270 0 0 {name=l1 lab=lateb}
C {lab_pin.sym} -20 300 0 0 {name=l2 lab=late}
C {lab_pin.sym} 20 330 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 300 0 0 {name=l4 lab=vdd}
T {1 fin: logic} -60 225 0 0 0.2 0.2 {}
C {nfet.sym} 170 300 0 0 {name=Nlatebn model=nmos_rvt nfin=1}
C {lab_pin.sym} 190 270 0 0 {name=l5 lab=lateb}
C {lab_pin.sym} 150 300 0 0 {name=l6 lab=late}
C {lab_pin.sym} 190 330 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 190 300 0 0 {name=l8 lab=vss}
T {1 fin: logic} 110 225 0 0 0.2 0.2 {}
C {pfet.sym} 340 300 0 0 {name=Npre1bp model=pmos_rvt nfin=1}
C {lab_pin.sym} 360 270 0 0 {name=l9 lab=pre1b}
C {lab_pin.sym} 320 300 0 0 {name=l10 lab=pre1}
C {lab_pin.sym} 360 330 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 360 300 0 0 {name=l12 lab=vdd}
T {1 fin: logic} 280 225 0 0 0.2 0.2 {}
C {nfet.sym} 510 300 0 0 {name=Npre1bn model=nmos_rvt nfin=1}
C {lab_pin.sym} 530 270 0 0 {name=l13 lab=pre1b}
C {lab_pin.sym} 490 300 0 0 {name=l14 lab=pre1}
C {lab_pin.sym} 530 330 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 530 300 0 0 {name=l16 lab=vss}
T {1 fin: logic} 450 225 0 0 0.2 0.2 {}
C {pfet.sym} 680 300 0 0 {name=Npre0bp model=pmos_rvt nfin=1}
C {lab_pin.sym} 700 270 0 0 {name=l17 lab=pre0b}
C {lab_pin.sym} 660 300 0 0 {name=l18 lab=pre0}
C {lab_pin.sym} 700 330 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 700 300 0 0 {name=l20 lab=vdd}
T {1 fin: logic} 620 225 0 0 0.2 0.2 {}
C {nfet.sym} 850 300 0 0 {name=Npre0bn model=nmos_rvt nfin=1}
C {lab_pin.sym} 870 270 0 0 {name=l21 lab=pre0b}
C {lab_pin.sym} 830 300 0 0 {name=l22 lab=pre0}
C {lab_pin.sym} 870 330 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 870 300 0 0 {name=l24 lab=vss}
T {1 fin: logic} 790 225 0 0 0.2 0.2 {}
C {pfet.sym} 1020 300 0 0 {name=Nrelpa model=pmos_rvt nfin=1}
C {lab_pin.sym} 1040 270 0 0 {name=l25 lab=rel_m}
C {lab_pin.sym} 1000 300 0 0 {name=l26 lab=pre1}
C {lab_pin.sym} 1040 330 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1040 300 0 0 {name=l28 lab=vdd}
T {1 fin: logic} 960 225 0 0 0.2 0.2 {}
C {pfet.sym} 1190 300 0 0 {name=Nrelpb model=pmos_rvt nfin=1}
C {lab_pin.sym} 1210 270 0 0 {name=l29 lab=rel}
C {lab_pin.sym} 1170 300 0 0 {name=l30 lab=pre0}
C {lab_pin.sym} 1210 330 0 0 {name=l31 lab=rel_m}
C {lab_pin.sym} 1210 300 0 0 {name=l32 lab=vdd}
T {1 fin: logic} 1130 225 0 0 0.2 0.2 {}
C {nfet.sym} 1360 300 0 0 {name=Nrelna model=nmos_rvt nfin=1}
C {lab_pin.sym} 1380 270 0 0 {name=l33 lab=rel}
C {lab_pin.sym} 1340 300 0 0 {name=l34 lab=pre1}
C {lab_pin.sym} 1380 330 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1380 300 0 0 {name=l36 lab=vss}
T {1 fin: logic} 1300 225 0 0 0.2 0.2 {}
C {nfet.sym} 1530 300 0 0 {name=Nrelnb model=nmos_rvt nfin=1}
C {lab_pin.sym} 1550 270 0 0 {name=l37 lab=rel}
C {lab_pin.sym} 1510 300 0 0 {name=l38 lab=pre0}
C {lab_pin.sym} 1550 330 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1550 300 0 0 {name=l40 lab=vss}
T {1 fin: logic} 1470 225 0 0 0.2 0.2 {}
C {pfet.sym} 1700 300 0 0 {name=Npreap model=pmos_rvt nfin=1}
C {lab_pin.sym} 1720 270 0 0 {name=l41 lab=prea}
C {lab_pin.sym} 1680 300 0 0 {name=l42 lab=rel}
C {lab_pin.sym} 1720 330 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1720 300 0 0 {name=l44 lab=vdd}
T {1 fin: logic} 1640 225 0 0 0.2 0.2 {}
C {nfet.sym} 1870 300 0 0 {name=Nprean model=nmos_rvt nfin=1}
C {lab_pin.sym} 1890 270 0 0 {name=l45 lab=prea}
C {lab_pin.sym} 1850 300 0 0 {name=l46 lab=rel}
C {lab_pin.sym} 1890 330 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1890 300 0 0 {name=l48 lab=vss}
T {1 fin: logic} 1810 225 0 0 0.2 0.2 {}
C {pfet.sym} 2040 300 0 0 {name=Nactbpa model=pmos_rvt nfin=1}
C {lab_pin.sym} 2060 270 0 0 {name=l49 lab=actb}
C {lab_pin.sym} 2020 300 0 0 {name=l50 lab=en}
C {lab_pin.sym} 2060 330 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 2060 300 0 0 {name=l52 lab=vdd}
T {1 fin: logic} 1980 225 0 0 0.2 0.2 {}
C {pfet.sym} 2210 300 0 0 {name=Nactbpb model=pmos_rvt nfin=1}
C {lab_pin.sym} 2230 270 0 0 {name=l53 lab=actb}
C {lab_pin.sym} 2190 300 0 0 {name=l54 lab=rel}
C {lab_pin.sym} 2230 330 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 2230 300 0 0 {name=l56 lab=vdd}
T {1 fin: logic} 2150 225 0 0 0.2 0.2 {}
C {nfet.sym} 2380 300 0 0 {name=Nactbna model=nmos_rvt nfin=1}
C {lab_pin.sym} 2400 270 0 0 {name=l57 lab=actb}
C {lab_pin.sym} 2360 300 0 0 {name=l58 lab=en}
C {lab_pin.sym} 2400 330 0 0 {name=l59 lab=actb_m}
C {lab_pin.sym} 2400 300 0 0 {name=l60 lab=vss}
T {1 fin: logic} 2320 225 0 0 0.2 0.2 {}
C {nfet.sym} 2550 300 0 0 {name=Nactbnb model=nmos_rvt nfin=1}
C {lab_pin.sym} 2570 270 0 0 {name=l61 lab=actb_m}
C {lab_pin.sym} 2530 300 0 0 {name=l62 lab=rel}
C {lab_pin.sym} 2570 330 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 2570 300 0 0 {name=l64 lab=vss}
T {1 fin: logic} 2490 225 0 0 0.2 0.2 {}
C {pfet.sym} 2720 300 0 0 {name=Nactp model=pmos_rvt nfin=1}
C {lab_pin.sym} 2740 270 0 0 {name=l65 lab=act}
C {lab_pin.sym} 2700 300 0 0 {name=l66 lab=actb}
C {lab_pin.sym} 2740 330 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 2740 300 0 0 {name=l68 lab=vdd}
T {1 fin: logic} 2660 225 0 0 0.2 0.2 {}
C {nfet.sym} 2890 300 0 0 {name=Nactn model=nmos_rvt nfin=1}
C {lab_pin.sym} 2910 270 0 0 {name=l69 lab=act}
C {lab_pin.sym} 2870 300 0 0 {name=l70 lab=actb}
C {lab_pin.sym} 2910 330 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 2910 300 0 0 {name=l72 lab=vss}
T {1 fin: logic} 2830 225 0 0 0.2 0.2 {}
T {steering and preset select} -200 490 0 0 0.2 0.2 {}
C {pfet.sym} 0 600 0 0 {name=Nupbpa model=pmos_rvt nfin=1}
C {lab_pin.sym} 20 570 0 0 {name=l73 lab=upb}
C {lab_pin.sym} -20 600 0 0 {name=l74 lab=act}
C {lab_pin.sym} 20 630 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l76 lab=vdd}
T {1 fin: logic} -60 525 0 0 0.2 0.2 {}
C {pfet.sym} 170 600 0 0 {name=Nupbpb model=pmos_rvt nfin=1}
C {lab_pin.sym} 190 570 0 0 {name=l77 lab=upb}
C {lab_pin.sym} 150 600 0 0 {name=l78 lab=late}
C {lab_pin.sym} 190 630 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 190 600 0 0 {name=l80 lab=vdd}
T {1 fin: logic} 110 525 0 0 0.2 0.2 {}
C {nfet.sym} 340 600 0 0 {name=Nupbna model=nmos_rvt nfin=1}
C {lab_pin.sym} 360 570 0 0 {name=l81 lab=upb}
C {lab_pin.sym} 320 600 0 0 {name=l82 lab=act}
C {lab_pin.sym} 360 630 0 0 {name=l83 lab=upb_m}
C {lab_pin.sym} 360 600 0 0 {name=l84 lab=vss}
T {1 fin: logic} 280 525 0 0 0.2 0.2 {}
C {nfet.sym} 510 600 0 0 {name=Nupbnb model=nmos_rvt nfin=1}
C {lab_pin.sym} 530 570 0 0 {name=l85 lab=upb_m}
C {lab_pin.sym} 490 600 0 0 {name=l86 lab=late}
C {lab_pin.sym} 530 630 0 0 {name=l87 lab=upb_m2}
C {lab_pin.sym} 530 600 0 0 {name=l88 lab=vss}
T {1 fin: logic} 450 525 0 0 0.2 0.2 {}
C {pfet.sym} 680 600 0 0 {name=Nupp model=pmos_rvt nfin=1}
C {lab_pin.sym} 700 570 0 0 {name=l89 lab=up}
C {lab_pin.sym} 660 600 0 0 {name=l90 lab=upb}
C {lab_pin.sym} 700 630 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 700 600 0 0 {name=l92 lab=vdd}
T {1 fin: logic} 620 525 0 0 0.2 0.2 {}
C {nfet.sym} 850 600 0 0 {name=Nupn model=nmos_rvt nfin=1}
C {lab_pin.sym} 870 570 0 0 {name=l93 lab=up}
C {lab_pin.sym} 830 600 0 0 {name=l94 lab=upb}
C {lab_pin.sym} 870 630 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 870 600 0 0 {name=l96 lab=vss}
T {1 fin: logic} 790 525 0 0 0.2 0.2 {}
C {pfet.sym} 1020 600 0 0 {name=Ndnbpa model=pmos_rvt nfin=1}
C {lab_pin.sym} 1040 570 0 0 {name=l97 lab=dnb}
C {lab_pin.sym} 1000 600 0 0 {name=l98 lab=act}
C {lab_pin.sym} 1040 630 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 1040 600 0 0 {name=l100 lab=vdd}
T {1 fin: logic} 960 525 0 0 0.2 0.2 {}
C {pfet.sym} 1190 600 0 0 {name=Ndnbpb model=pmos_rvt nfin=1}
C {lab_pin.sym} 1210 570 0 0 {name=l101 lab=dnb}
C {lab_pin.sym} 1170 600 0 0 {name=l102 lab=lateb}
C {lab_pin.sym} 1210 630 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 1210 600 0 0 {name=l104 lab=vdd}
T {1 fin: logic} 1130 525 0 0 0.2 0.2 {}
C {nfet.sym} 1360 600 0 0 {name=Ndnbna model=nmos_rvt nfin=1}
C {lab_pin.sym} 1380 570 0 0 {name=l105 lab=dnb}
C {lab_pin.sym} 1340 600 0 0 {name=l106 lab=act}
C {lab_pin.sym} 1380 630 0 0 {name=l107 lab=dnb_m}
C {lab_pin.sym} 1380 600 0 0 {name=l108 lab=vss}
T {1 fin: logic} 1300 525 0 0 0.2 0.2 {}
C {nfet.sym} 1530 600 0 0 {name=Ndnbnb model=nmos_rvt nfin=1}
C {lab_pin.sym} 1550 570 0 0 {name=l109 lab=dnb_m}
C {lab_pin.sym} 1510 600 0 0 {name=l110 lab=lateb}
C {lab_pin.sym} 1550 630 0 0 {name=l111 lab=dnb_m2}
C {lab_pin.sym} 1550 600 0 0 {name=l112 lab=vss}
T {1 fin: logic} 1470 525 0 0 0.2 0.2 {}
C {pfet.sym} 1700 600 0 0 {name=Ndnp model=pmos_rvt nfin=1}
C {lab_pin.sym} 1720 570 0 0 {name=l113 lab=dn}
C {lab_pin.sym} 1680 600 0 0 {name=l114 lab=dnb}
C {lab_pin.sym} 1720 630 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 1720 600 0 0 {name=l116 lab=vdd}
T {1 fin: logic} 1640 525 0 0 0.2 0.2 {}
C {nfet.sym} 1870 600 0 0 {name=Ndnn model=nmos_rvt nfin=1}
C {lab_pin.sym} 1890 570 0 0 {name=l117 lab=dn}
C {lab_pin.sym} 1850 600 0 0 {name=l118 lab=dnb}
C {lab_pin.sym} 1890 630 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1890 600 0 0 {name=l120 lab=vss}
T {1 fin: logic} 1810 525 0 0 0.2 0.2 {}
T {preset select} -200 790 0 0 0.2 0.2 {}
C {pfet.sym} 0 900 0 0 {name=Nselfpa model=pmos_rvt nfin=1}
C {lab_pin.sym} 20 870 0 0 {name=l121 lab=self_m}
C {lab_pin.sym} -20 900 0 0 {name=l122 lab=pre1}
C {lab_pin.sym} 20 930 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 20 900 0 0 {name=l124 lab=vdd}
T {1 fin: logic} -60 825 0 0 0.2 0.2 {}
C {pfet.sym} 170 900 0 0 {name=Nselfpb model=pmos_rvt nfin=1}
C {lab_pin.sym} 190 870 0 0 {name=l125 lab=self}
C {lab_pin.sym} 150 900 0 0 {name=l126 lab=pre0b}
C {lab_pin.sym} 190 930 0 0 {name=l127 lab=self_m}
C {lab_pin.sym} 190 900 0 0 {name=l128 lab=vdd}
T {1 fin: logic} 110 825 0 0 0.2 0.2 {}
C {nfet.sym} 340 900 0 0 {name=Nselfna model=nmos_rvt nfin=1}
C {lab_pin.sym} 360 870 0 0 {name=l129 lab=self}
C {lab_pin.sym} 320 900 0 0 {name=l130 lab=pre1}
C {lab_pin.sym} 360 930 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 360 900 0 0 {name=l132 lab=vss}
T {1 fin: logic} 280 825 0 0 0.2 0.2 {}
C {nfet.sym} 510 900 0 0 {name=Nselfnb model=nmos_rvt nfin=1}
C {lab_pin.sym} 530 870 0 0 {name=l133 lab=self}
C {lab_pin.sym} 490 900 0 0 {name=l134 lab=pre0b}
C {lab_pin.sym} 530 930 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 530 900 0 0 {name=l136 lab=vss}
T {1 fin: logic} 450 825 0 0 0.2 0.2 {}
C {pfet.sym} 680 900 0 0 {name=Nselfbp model=pmos_rvt nfin=1}
C {lab_pin.sym} 700 870 0 0 {name=l137 lab=selfb}
C {lab_pin.sym} 660 900 0 0 {name=l138 lab=self}
C {lab_pin.sym} 700 930 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 700 900 0 0 {name=l140 lab=vdd}
T {1 fin: logic} 620 825 0 0 0.2 0.2 {}
C {nfet.sym} 850 900 0 0 {name=Nselfbn model=nmos_rvt nfin=1}
C {lab_pin.sym} 870 870 0 0 {name=l141 lab=selfb}
C {lab_pin.sym} 830 900 0 0 {name=l142 lab=self}
C {lab_pin.sym} 870 930 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 870 900 0 0 {name=l144 lab=vss}
T {1 fin: logic} 790 825 0 0 0.2 0.2 {}
C {pfet.sym} 1020 900 0 0 {name=Nselmpa model=pmos_rvt nfin=1}
C {lab_pin.sym} 1040 870 0 0 {name=l145 lab=selm_m}
C {lab_pin.sym} 1000 900 0 0 {name=l146 lab=pre1b}
C {lab_pin.sym} 1040 930 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 1040 900 0 0 {name=l148 lab=vdd}
T {1 fin: logic} 960 825 0 0 0.2 0.2 {}
C {pfet.sym} 1190 900 0 0 {name=Nselmpb model=pmos_rvt nfin=1}
C {lab_pin.sym} 1210 870 0 0 {name=l149 lab=selm}
C {lab_pin.sym} 1170 900 0 0 {name=l150 lab=pre0}
C {lab_pin.sym} 1210 930 0 0 {name=l151 lab=selm_m}
C {lab_pin.sym} 1210 900 0 0 {name=l152 lab=vdd}
T {1 fin: logic} 1130 825 0 0 0.2 0.2 {}
C {nfet.sym} 1360 900 0 0 {name=Nselmna model=nmos_rvt nfin=1}
C {lab_pin.sym} 1380 870 0 0 {name=l153 lab=selm}
C {lab_pin.sym} 1340 900 0 0 {name=l154 lab=pre1b}
C {lab_pin.sym} 1380 930 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 1380 900 0 0 {name=l156 lab=vss}
T {1 fin: logic} 1300 825 0 0 0.2 0.2 {}
C {nfet.sym} 1530 900 0 0 {name=Nselmnb model=nmos_rvt nfin=1}
C {lab_pin.sym} 1550 870 0 0 {name=l157 lab=selm}
C {lab_pin.sym} 1510 900 0 0 {name=l158 lab=pre0}
C {lab_pin.sym} 1550 930 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 1550 900 0 0 {name=l160 lab=vss}
T {1 fin: logic} 1470 825 0 0 0.2 0.2 {}
C {pfet.sym} 1700 900 0 0 {name=Nselmbp model=pmos_rvt nfin=1}
C {lab_pin.sym} 1720 870 0 0 {name=l161 lab=selmb}
C {lab_pin.sym} 1680 900 0 0 {name=l162 lab=selm}
C {lab_pin.sym} 1720 930 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 1720 900 0 0 {name=l164 lab=vdd}
T {1 fin: logic} 1640 825 0 0 0.2 0.2 {}
C {nfet.sym} 1870 900 0 0 {name=Nselmbn model=nmos_rvt nfin=1}
C {lab_pin.sym} 1890 870 0 0 {name=l165 lab=selmb}
C {lab_pin.sym} 1850 900 0 0 {name=l166 lab=selm}
C {lab_pin.sym} 1890 930 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 1890 900 0 0 {name=l168 lab=vss}
T {1 fin: logic} 1810 825 0 0 0.2 0.2 {}
C {pfet.sym} 2040 900 0 0 {name=Nselspa model=pmos_rvt nfin=1}
C {lab_pin.sym} 2060 870 0 0 {name=l169 lab=sels_m}
C {lab_pin.sym} 2020 900 0 0 {name=l170 lab=pre1b}
C {lab_pin.sym} 2060 930 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 2060 900 0 0 {name=l172 lab=vdd}
T {1 fin: logic} 1980 825 0 0 0.2 0.2 {}
C {pfet.sym} 2210 900 0 0 {name=Nselspb model=pmos_rvt nfin=1}
C {lab_pin.sym} 2230 870 0 0 {name=l173 lab=sels}
C {lab_pin.sym} 2190 900 0 0 {name=l174 lab=pre0b}
C {lab_pin.sym} 2230 930 0 0 {name=l175 lab=sels_m}
C {lab_pin.sym} 2230 900 0 0 {name=l176 lab=vdd}
T {1 fin: logic} 2150 825 0 0 0.2 0.2 {}
C {nfet.sym} 2380 900 0 0 {name=Nselsna model=nmos_rvt nfin=1}
C {lab_pin.sym} 2400 870 0 0 {name=l177 lab=sels}
C {lab_pin.sym} 2360 900 0 0 {name=l178 lab=pre1b}
C {lab_pin.sym} 2400 930 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 2400 900 0 0 {name=l180 lab=vss}
T {1 fin: logic} 2320 825 0 0 0.2 0.2 {}
C {nfet.sym} 2550 900 0 0 {name=Nselsnb model=nmos_rvt nfin=1}
C {lab_pin.sym} 2570 870 0 0 {name=l181 lab=sels}
C {lab_pin.sym} 2530 900 0 0 {name=l182 lab=pre0b}
C {lab_pin.sym} 2570 930 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 2570 900 0 0 {name=l184 lab=vss}
T {1 fin: logic} 2490 825 0 0 0.2 0.2 {}
C {pfet.sym} 2720 900 0 0 {name=Nselsbp model=pmos_rvt nfin=1}
C {lab_pin.sym} 2740 870 0 0 {name=l185 lab=selsb}
C {lab_pin.sym} 2700 900 0 0 {name=l186 lab=sels}
C {lab_pin.sym} 2740 930 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 2740 900 0 0 {name=l188 lab=vdd}
T {1 fin: logic} 2660 825 0 0 0.2 0.2 {}
C {nfet.sym} 2890 900 0 0 {name=Nselsbn model=nmos_rvt nfin=1}
C {lab_pin.sym} 2910 870 0 0 {name=l189 lab=selsb}
C {lab_pin.sym} 2870 900 0 0 {name=l190 lab=sels}
C {lab_pin.sym} 2910 930 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 2910 900 0 0 {name=l192 lab=vss}
T {1 fin: logic} 2830 825 0 0 0.2 0.2 {}
T {pump current from the starve gate} -200 1090 0 0 0.2 0.2 {}
C {nfet.sym} 0 1200 0 0 {name=Nref0 model=nmos_rvt nfin=1}
C {lab_pin.sym} 20 1170 0 0 {name=l193 lab=pb}
C {lab_pin.sym} -20 1200 0 0 {name=l194 lab=vn}
C {lab_pin.sym} 20 1230 0 0 {name=l195 lab=ref_1}
C {lab_pin.sym} 20 1200 0 0 {name=l196 lab=vss}
T {8 x 1 fin on vn: a starve device scaled down} -60 1125 0 0 0.2 0.2 {}
C {nfet.sym} 170 1200 0 0 {name=Nref1 model=nmos_rvt nfin=1}
C {lab_pin.sym} 190 1170 0 0 {name=l197 lab=ref_1}
C {lab_pin.sym} 150 1200 0 0 {name=l198 lab=vn}
C {lab_pin.sym} 190 1230 0 0 {name=l199 lab=ref_2}
C {lab_pin.sym} 190 1200 0 0 {name=l200 lab=vss}
T {stack member} 110 1125 0 0 0.2 0.2 {}
C {nfet.sym} 340 1200 0 0 {name=Nref2 model=nmos_rvt nfin=1}
C {lab_pin.sym} 360 1170 0 0 {name=l201 lab=ref_2}
C {lab_pin.sym} 320 1200 0 0 {name=l202 lab=vn}
C {lab_pin.sym} 360 1230 0 0 {name=l203 lab=ref_3}
C {lab_pin.sym} 360 1200 0 0 {name=l204 lab=vss}
T {stack member} 280 1125 0 0 0.2 0.2 {}
C {nfet.sym} 510 1200 0 0 {name=Nref3 model=nmos_rvt nfin=1}
C {lab_pin.sym} 530 1170 0 0 {name=l205 lab=ref_3}
C {lab_pin.sym} 490 1200 0 0 {name=l206 lab=vn}
C {lab_pin.sym} 530 1230 0 0 {name=l207 lab=ref_4}
C {lab_pin.sym} 530 1200 0 0 {name=l208 lab=vss}
T {stack member} 450 1125 0 0 0.2 0.2 {}
C {nfet.sym} 680 1200 0 0 {name=Nref4 model=nmos_rvt nfin=1}
C {lab_pin.sym} 700 1170 0 0 {name=l209 lab=ref_4}
C {lab_pin.sym} 660 1200 0 0 {name=l210 lab=vn}
C {lab_pin.sym} 700 1230 0 0 {name=l211 lab=ref_5}
C {lab_pin.sym} 700 1200 0 0 {name=l212 lab=vss}
T {stack member} 620 1125 0 0 0.2 0.2 {}
C {nfet.sym} 850 1200 0 0 {name=Nref5 model=nmos_rvt nfin=1}
C {lab_pin.sym} 870 1170 0 0 {name=l213 lab=ref_5}
C {lab_pin.sym} 830 1200 0 0 {name=l214 lab=vn}
C {lab_pin.sym} 870 1230 0 0 {name=l215 lab=ref_6}
C {lab_pin.sym} 870 1200 0 0 {name=l216 lab=vss}
T {stack member} 790 1125 0 0 0.2 0.2 {}
C {nfet.sym} 1020 1200 0 0 {name=Nref6 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1040 1170 0 0 {name=l217 lab=ref_6}
C {lab_pin.sym} 1000 1200 0 0 {name=l218 lab=vn}
C {lab_pin.sym} 1040 1230 0 0 {name=l219 lab=ref_7}
C {lab_pin.sym} 1040 1200 0 0 {name=l220 lab=vss}
T {stack member} 960 1125 0 0 0.2 0.2 {}
C {nfet.sym} 1190 1200 0 0 {name=Nref7 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1210 1170 0 0 {name=l221 lab=ref_7}
C {lab_pin.sym} 1170 1200 0 0 {name=l222 lab=vn}
C {lab_pin.sym} 1210 1230 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 1210 1200 0 0 {name=l224 lab=vss}
T {stack member} 1130 1125 0 0 0.2 0.2 {}
C {pfet.sym} 1360 1200 0 0 {name=Nrefd model=pmos_rvt nfin=1}
C {lab_pin.sym} 1380 1170 0 0 {name=l225 lab=pb}
C {lab_pin.sym} 1340 1200 0 0 {name=l226 lab=pb}
C {lab_pin.sym} 1380 1230 0 0 {name=l227 lab=vdd}
C {lab_pin.sym} 1380 1200 0 0 {name=l228 lab=vdd}
T {diode for the second scaling step} 1300 1125 0 0 0.2 0.2 {}
T {second step to nb} -200 1390 0 0 0.2 0.2 {}
C {pfet.sym} 0 1500 0 0 {name=Nmir0 model=pmos_rvt nfin=1}
C {lab_pin.sym} 20 1470 0 0 {name=l229 lab=mir_1}
C {lab_pin.sym} -20 1500 0 0 {name=l230 lab=pb}
C {lab_pin.sym} 20 1530 0 0 {name=l231 lab=vdd}
C {lab_pin.sym} 20 1500 0 0 {name=l232 lab=vdd}
T {9 x 1 fin: Icp 74 nA at vpm, tt} -60 1425 0 0 0.2 0.2 {}
C {pfet.sym} 170 1500 0 0 {name=Nmir1 model=pmos_rvt nfin=1}
C {lab_pin.sym} 190 1470 0 0 {name=l233 lab=mir_2}
C {lab_pin.sym} 150 1500 0 0 {name=l234 lab=pb}
C {lab_pin.sym} 190 1530 0 0 {name=l235 lab=mir_1}
C {lab_pin.sym} 190 1500 0 0 {name=l236 lab=vdd}
T {stack member} 110 1425 0 0 0.2 0.2 {}
C {pfet.sym} 340 1500 0 0 {name=Nmir2 model=pmos_rvt nfin=1}
C {lab_pin.sym} 360 1470 0 0 {name=l237 lab=mir_3}
C {lab_pin.sym} 320 1500 0 0 {name=l238 lab=pb}
C {lab_pin.sym} 360 1530 0 0 {name=l239 lab=mir_2}
C {lab_pin.sym} 360 1500 0 0 {name=l240 lab=vdd}
T {stack member} 280 1425 0 0 0.2 0.2 {}
C {pfet.sym} 510 1500 0 0 {name=Nmir3 model=pmos_rvt nfin=1}
C {lab_pin.sym} 530 1470 0 0 {name=l241 lab=mir_4}
C {lab_pin.sym} 490 1500 0 0 {name=l242 lab=pb}
C {lab_pin.sym} 530 1530 0 0 {name=l243 lab=mir_3}
C {lab_pin.sym} 530 1500 0 0 {name=l244 lab=vdd}
T {stack member} 450 1425 0 0 0.2 0.2 {}
C {pfet.sym} 680 1500 0 0 {name=Nmir4 model=pmos_rvt nfin=1}
C {lab_pin.sym} 700 1470 0 0 {name=l245 lab=mir_5}
C {lab_pin.sym} 660 1500 0 0 {name=l246 lab=pb}
C {lab_pin.sym} 700 1530 0 0 {name=l247 lab=mir_4}
C {lab_pin.sym} 700 1500 0 0 {name=l248 lab=vdd}
T {stack member} 620 1425 0 0 0.2 0.2 {}
C {pfet.sym} 850 1500 0 0 {name=Nmir5 model=pmos_rvt nfin=1}
C {lab_pin.sym} 870 1470 0 0 {name=l249 lab=mir_6}
C {lab_pin.sym} 830 1500 0 0 {name=l250 lab=pb}
C {lab_pin.sym} 870 1530 0 0 {name=l251 lab=mir_5}
C {lab_pin.sym} 870 1500 0 0 {name=l252 lab=vdd}
T {stack member} 790 1425 0 0 0.2 0.2 {}
C {pfet.sym} 1020 1500 0 0 {name=Nmir6 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1040 1470 0 0 {name=l253 lab=mir_7}
C {lab_pin.sym} 1000 1500 0 0 {name=l254 lab=pb}
C {lab_pin.sym} 1040 1530 0 0 {name=l255 lab=mir_6}
C {lab_pin.sym} 1040 1500 0 0 {name=l256 lab=vdd}
T {stack member} 960 1425 0 0 0.2 0.2 {}
C {pfet.sym} 1190 1500 0 0 {name=Nmir7 model=pmos_rvt nfin=1}
C {lab_pin.sym} 1210 1470 0 0 {name=l257 lab=mir_8}
C {lab_pin.sym} 1170 1500 0 0 {name=l258 lab=pb}
C {lab_pin.sym} 1210 1530 0 0 {name=l259 lab=mir_7}
C {lab_pin.sym} 1210 1500 0 0 {name=l260 lab=vdd}
T {stack member} 1130 1425 0 0 0.2 0.2 {}
C {nfet.sym} 1360 1500 0 0 {name=Nnbd0 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1380 1470 0 0 {name=l261 lab=nb}
C {lab_pin.sym} 1340 1500 0 0 {name=l262 lab=nb}
C {lab_pin.sym} 1380 1530 0 0 {name=l263 lab=nbd_1}
C {lab_pin.sym} 1380 1500 0 0 {name=l264 lab=vss}
T {diode stack, same as the down source} 1300 1425 0 0 0.2 0.2 {}
C {nfet.sym} 1530 1500 0 0 {name=Nnbd1 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1550 1470 0 0 {name=l265 lab=nbd_1}
C {lab_pin.sym} 1510 1500 0 0 {name=l266 lab=nb}
C {lab_pin.sym} 1550 1530 0 0 {name=l267 lab=nbd_2}
C {lab_pin.sym} 1550 1500 0 0 {name=l268 lab=vss}
T {stack member} 1470 1425 0 0 0.2 0.2 {}
C {nfet.sym} 1700 1500 0 0 {name=Nnbd2 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1720 1470 0 0 {name=l269 lab=nbd_2}
C {lab_pin.sym} 1680 1500 0 0 {name=l270 lab=nb}
C {lab_pin.sym} 1720 1530 0 0 {name=l271 lab=nbd_3}
C {lab_pin.sym} 1720 1500 0 0 {name=l272 lab=vss}
T {stack member} 1640 1425 0 0 0.2 0.2 {}
C {nfet.sym} 1870 1500 0 0 {name=Nnbd3 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1890 1470 0 0 {name=l273 lab=nbd_3}
C {lab_pin.sym} 1850 1500 0 0 {name=l274 lab=nb}
C {lab_pin.sym} 1890 1530 0 0 {name=l275 lab=vss}
C {lab_pin.sym} 1890 1500 0 0 {name=l276 lab=vss}
T {stack member} 1810 1425 0 0 0.2 0.2 {}
C {pfet.sym} 2040 1500 0 0 {name=Nmir8 model=pmos_rvt nfin=1}
C {lab_pin.sym} 2060 1470 0 0 {name=l535 lab=nb}
C {lab_pin.sym} 2020 1500 0 0 {name=l536 lab=pb}
C {lab_pin.sym} 2060 1530 0 0 {name=l537 lab=mir_8}
C {lab_pin.sym} 2060 1500 0 0 {name=l538 lab=vdd}
T {stack member, drain on nb} 1980 1425 0 0 0.2 0.2 {}
T {down source and its replica} -200 1690 0 0 0.2 0.2 {}
C {nfet.sym} 0 1800 0 0 {name=Ndn0 model=nmos_rvt nfin=1}
C {lab_pin.sym} 20 1770 0 0 {name=l277 lab=dnx}
C {lab_pin.sym} -20 1800 0 0 {name=l278 lab=nb}
C {lab_pin.sym} 20 1830 0 0 {name=l279 lab=dn_1}
C {lab_pin.sym} 20 1800 0 0 {name=l280 lab=vss}
T {1:1 mirror of the nb diode stack} -60 1725 0 0 0.2 0.2 {}
C {nfet.sym} 170 1800 0 0 {name=Ndn1 model=nmos_rvt nfin=1}
C {lab_pin.sym} 190 1770 0 0 {name=l281 lab=dn_1}
C {lab_pin.sym} 150 1800 0 0 {name=l282 lab=nb}
C {lab_pin.sym} 190 1830 0 0 {name=l283 lab=dn_2}
C {lab_pin.sym} 190 1800 0 0 {name=l284 lab=vss}
T {stack member} 110 1725 0 0 0.2 0.2 {}
C {nfet.sym} 340 1800 0 0 {name=Ndn2 model=nmos_rvt nfin=1}
C {lab_pin.sym} 360 1770 0 0 {name=l285 lab=dn_2}
C {lab_pin.sym} 320 1800 0 0 {name=l286 lab=nb}
C {lab_pin.sym} 360 1830 0 0 {name=l287 lab=dn_3}
C {lab_pin.sym} 360 1800 0 0 {name=l288 lab=vss}
T {stack member} 280 1725 0 0 0.2 0.2 {}
C {nfet.sym} 510 1800 0 0 {name=Ndn3 model=nmos_rvt nfin=1}
C {lab_pin.sym} 530 1770 0 0 {name=l289 lab=dn_3}
C {lab_pin.sym} 490 1800 0 0 {name=l290 lab=nb}
C {lab_pin.sym} 530 1830 0 0 {name=l291 lab=vss}
C {lab_pin.sym} 530 1800 0 0 {name=l292 lab=vss}
T {stack member} 450 1725 0 0 0.2 0.2 {}
C {nfet.sym} 680 1800 0 0 {name=Ndnr0 model=nmos_rvt nfin=1}
C {lab_pin.sym} 700 1770 0 0 {name=l293 lab=dnr}
C {lab_pin.sym} 660 1800 0 0 {name=l294 lab=nb}
C {lab_pin.sym} 700 1830 0 0 {name=l295 lab=dnr_1}
C {lab_pin.sym} 700 1800 0 0 {name=l296 lab=vss}
T {replica of the down source} 620 1725 0 0 0.2 0.2 {}
C {nfet.sym} 850 1800 0 0 {name=Ndnr1 model=nmos_rvt nfin=1}
C {lab_pin.sym} 870 1770 0 0 {name=l297 lab=dnr_1}
C {lab_pin.sym} 830 1800 0 0 {name=l298 lab=nb}
C {lab_pin.sym} 870 1830 0 0 {name=l299 lab=dnr_2}
C {lab_pin.sym} 870 1800 0 0 {name=l300 lab=vss}
T {stack member} 790 1725 0 0 0.2 0.2 {}
C {nfet.sym} 1020 1800 0 0 {name=Ndnr2 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1040 1770 0 0 {name=l301 lab=dnr_2}
C {lab_pin.sym} 1000 1800 0 0 {name=l302 lab=nb}
C {lab_pin.sym} 1040 1830 0 0 {name=l303 lab=dnr_3}
C {lab_pin.sym} 1040 1800 0 0 {name=l304 lab=vss}
T {stack member} 960 1725 0 0 0.2 0.2 {}
C {nfet.sym} 1190 1800 0 0 {name=Ndnr3 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1210 1770 0 0 {name=l305 lab=dnr_3}
C {lab_pin.sym} 1170 1800 0 0 {name=l306 lab=nb}
C {lab_pin.sym} 1210 1830 0 0 {name=l307 lab=vss}
C {lab_pin.sym} 1210 1800 0 0 {name=l308 lab=vss}
T {stack member} 1130 1725 0 0 0.2 0.2 {}
T {up source, replica and steering switches} -200 1990 0 0 0.2 0.2 {}
C {pfet.sym} 0 2100 0 0 {name=Nup model=pmos_sram nfin=4}
C {lab_pin.sym} 20 2070 0 0 {name=l309 lab=upx}
C {lab_pin.sym} -20 2100 0 0 {name=l310 lab=vpu}
C {lab_pin.sym} 20 2130 0 0 {name=l311 lab=vdd}
C {lab_pin.sym} 20 2100 0 0 {name=l312 lab=vdd}
T {sram, the highest Vt: off current 1/13 of Icp at vlo, hot ss} -60 2025 0 0 0.2 0.2 {}
C {pfet.sym} 170 2100 0 0 {name=Nupr model=pmos_sram nfin=4}
C {lab_pin.sym} 190 2070 0 0 {name=l313 lab=upr}
C {lab_pin.sym} 150 2100 0 0 {name=l314 lab=vpu}
C {lab_pin.sym} 190 2130 0 0 {name=l315 lab=vdd}
C {lab_pin.sym} 190 2100 0 0 {name=l316 lab=vdd}
T {replica, same as the up device} 110 2025 0 0 0.2 0.2 {}
C {pfet.sym} 340 2100 0 0 {name=Nsuv model=pmos_rvt nfin=1}
C {lab_pin.sym} 360 2070 0 0 {name=l317 lab=vctrl}
C {lab_pin.sym} 320 2100 0 0 {name=l318 lab=upb}
C {lab_pin.sym} 360 2130 0 0 {name=l319 lab=upx}
C {lab_pin.sym} 360 2100 0 0 {name=l320 lab=vdd}
T {1 fin: small charge, drop under 1 mV} 280 2025 0 0 0.2 0.2 {}
C {pfet.sym} 510 2100 0 0 {name=Nsud model=pmos_rvt nfin=1}
C {lab_pin.sym} 530 2070 0 0 {name=l321 lab=dummy}
C {lab_pin.sym} 490 2100 0 0 {name=l322 lab=up}
C {lab_pin.sym} 530 2130 0 0 {name=l323 lab=upx}
C {lab_pin.sym} 530 2100 0 0 {name=l324 lab=vdd}
T {same as the vctrl side} 450 2025 0 0 0.2 0.2 {}
C {pfet.sym} 680 2100 0 0 {name=Nsur model=pmos_rvt nfin=1}
C {lab_pin.sym} 700 2070 0 0 {name=l325 lab=rep}
C {lab_pin.sym} 660 2100 0 0 {name=l326 lab=vss}
C {lab_pin.sym} 700 2130 0 0 {name=l327 lab=upr}
C {lab_pin.sym} 700 2100 0 0 {name=l328 lab=vdd}
T {always on, copies the switch drop} 620 2025 0 0 0.2 0.2 {}
C {nfet.sym} 850 2100 0 0 {name=Nsdv model=nmos_rvt nfin=1}
C {lab_pin.sym} 870 2070 0 0 {name=l329 lab=vctrl}
C {lab_pin.sym} 830 2100 0 0 {name=l330 lab=dn}
C {lab_pin.sym} 870 2130 0 0 {name=l331 lab=dnx}
C {lab_pin.sym} 870 2100 0 0 {name=l332 lab=vss}
T {1 fin: small charge, drop under 1 mV} 790 2025 0 0 0.2 0.2 {}
C {nfet.sym} 1020 2100 0 0 {name=Nsdd model=nmos_rvt nfin=1}
C {lab_pin.sym} 1040 2070 0 0 {name=l333 lab=dummy}
C {lab_pin.sym} 1000 2100 0 0 {name=l334 lab=dnb}
C {lab_pin.sym} 1040 2130 0 0 {name=l335 lab=dnx}
C {lab_pin.sym} 1040 2100 0 0 {name=l336 lab=vss}
T {same as the vctrl side} 960 2025 0 0 0.2 0.2 {}
C {nfet.sym} 1190 2100 0 0 {name=Nsdr model=nmos_rvt nfin=1}
C {lab_pin.sym} 1210 2070 0 0 {name=l337 lab=rep}
C {lab_pin.sym} 1170 2100 0 0 {name=l338 lab=vdd}
C {lab_pin.sym} 1210 2130 0 0 {name=l339 lab=dnr}
C {lab_pin.sym} 1210 2100 0 0 {name=l340 lab=vss}
T {always on, copies the switch drop} 1130 2025 0 0 0.2 0.2 {}
T {replica loop: vpu moves until rep equals vctrl} -200 2290 0 0 0.2 0.2 {}
C {nfet.sym} 0 2400 0 0 {name=Nrt0 model=nmos_rvt nfin=1}
C {lab_pin.sym} 20 2370 0 0 {name=l341 lab=rtail}
C {lab_pin.sym} -20 2400 0 0 {name=l342 lab=nb}
C {lab_pin.sym} 20 2430 0 0 {name=l343 lab=rt_1}
C {lab_pin.sym} 20 2400 0 0 {name=l344 lab=vss}
T {tail equal to Icp, same stack as the sources} -60 2325 0 0 0.2 0.2 {}
C {nfet.sym} 170 2400 0 0 {name=Nrt1 model=nmos_rvt nfin=1}
C {lab_pin.sym} 190 2370 0 0 {name=l345 lab=rt_1}
C {lab_pin.sym} 150 2400 0 0 {name=l346 lab=nb}
C {lab_pin.sym} 190 2430 0 0 {name=l347 lab=rt_2}
C {lab_pin.sym} 190 2400 0 0 {name=l348 lab=vss}
T {stack member} 110 2325 0 0 0.2 0.2 {}
C {nfet.sym} 340 2400 0 0 {name=Nrt2 model=nmos_rvt nfin=1}
C {lab_pin.sym} 360 2370 0 0 {name=l349 lab=rt_2}
C {lab_pin.sym} 320 2400 0 0 {name=l350 lab=nb}
C {lab_pin.sym} 360 2430 0 0 {name=l351 lab=rt_3}
C {lab_pin.sym} 360 2400 0 0 {name=l352 lab=vss}
T {stack member} 280 2325 0 0 0.2 0.2 {}
C {nfet.sym} 510 2400 0 0 {name=Nrt3 model=nmos_rvt nfin=1}
C {lab_pin.sym} 530 2370 0 0 {name=l353 lab=rt_3}
C {lab_pin.sym} 490 2400 0 0 {name=l354 lab=nb}
C {lab_pin.sym} 530 2430 0 0 {name=l355 lab=vss}
C {lab_pin.sym} 530 2400 0 0 {name=l356 lab=vss}
T {stack member} 450 2325 0 0 0.2 0.2 {}
C {nfet.sym} 680 2400 0 0 {name=Nra model=nmos_rvt nfin=4}
C {lab_pin.sym} 700 2370 0 0 {name=l357 lab=rx}
C {lab_pin.sym} 660 2400 0 0 {name=l358 lab=rep}
C {lab_pin.sym} 700 2430 0 0 {name=l359 lab=rtail}
C {lab_pin.sym} 700 2400 0 0 {name=l360 lab=vss}
T {input pair, 4 fins for offset} 620 2325 0 0 0.2 0.2 {}
C {nfet.sym} 850 2400 0 0 {name=Nrb model=nmos_rvt nfin=4}
C {lab_pin.sym} 870 2370 0 0 {name=l361 lab=vpu}
C {lab_pin.sym} 830 2400 0 0 {name=l362 lab=vctrl}
C {lab_pin.sym} 870 2430 0 0 {name=l363 lab=rtail}
C {lab_pin.sym} 870 2400 0 0 {name=l364 lab=vss}
T {input pair, 4 fins for offset} 790 2325 0 0 0.2 0.2 {}
C {pfet.sym} 1020 2400 0 0 {name=Nrl model=pmos_sram nfin=2}
C {lab_pin.sym} 1040 2370 0 0 {name=l365 lab=rx}
C {lab_pin.sym} 1000 2400 0 0 {name=l366 lab=rx}
C {lab_pin.sym} 1040 2430 0 0 {name=l367 lab=vdd}
C {lab_pin.sym} 1040 2400 0 0 {name=l368 lab=vdd}
T {half the up device at half its current: rx sits at vpu} 960 2325 0 0 0.2 0.2 {}
C {pfet.sym} 1190 2400 0 0 {name=Nrm model=pmos_sram nfin=2}
C {lab_pin.sym} 1210 2370 0 0 {name=l369 lab=vpu}
C {lab_pin.sym} 1170 2400 0 0 {name=l370 lab=rx}
C {lab_pin.sym} 1210 2430 0 0 {name=l371 lab=vdd}
C {lab_pin.sym} 1210 2400 0 0 {name=l372 lab=vdd}
T {mirror load, same as Nrl} 1130 2325 0 0 0.2 0.2 {}
T {buffer bias from vp} -200 2590 0 0 0.2 0.2 {}
C {pfet.sym} 0 2700 0 0 {name=Ntb0 model=pmos_rvt nfin=1}
C {lab_pin.sym} 20 2670 0 0 {name=l373 lab=tb_1}
C {lab_pin.sym} -20 2700 0 0 {name=l374 lab=vp}
C {lab_pin.sym} 20 2730 0 0 {name=l375 lab=vdd}
C {lab_pin.sym} 20 2700 0 0 {name=l376 lab=vdd}
T {4 x 1 fin on vp: buffer current tracks the line} -60 2625 0 0 0.2 0.2 {}
C {pfet.sym} 170 2700 0 0 {name=Ntb1 model=pmos_rvt nfin=1}
C {lab_pin.sym} 190 2670 0 0 {name=l377 lab=tb_2}
C {lab_pin.sym} 150 2700 0 0 {name=l378 lab=vp}
C {lab_pin.sym} 190 2730 0 0 {name=l379 lab=tb_1}
C {lab_pin.sym} 190 2700 0 0 {name=l380 lab=vdd}
T {stack member} 110 2625 0 0 0.2 0.2 {}
C {pfet.sym} 340 2700 0 0 {name=Ntb2 model=pmos_rvt nfin=1}
C {lab_pin.sym} 360 2670 0 0 {name=l381 lab=tb_3}
C {lab_pin.sym} 320 2700 0 0 {name=l382 lab=vp}
C {lab_pin.sym} 360 2730 0 0 {name=l383 lab=tb_2}
C {lab_pin.sym} 360 2700 0 0 {name=l384 lab=vdd}
T {stack member} 280 2625 0 0 0.2 0.2 {}
C {pfet.sym} 510 2700 0 0 {name=Ntb3 model=pmos_rvt nfin=1}
C {lab_pin.sym} 530 2670 0 0 {name=l385 lab=nt}
C {lab_pin.sym} 490 2700 0 0 {name=l386 lab=vp}
C {lab_pin.sym} 530 2730 0 0 {name=l387 lab=tb_3}
C {lab_pin.sym} 530 2700 0 0 {name=l388 lab=vdd}
T {stack member} 450 2625 0 0 0.2 0.2 {}
C {nfet.sym} 680 2700 0 0 {name=Ntbd model=nmos_rvt nfin=1}
C {lab_pin.sym} 700 2670 0 0 {name=l389 lab=nt}
C {lab_pin.sym} 660 2700 0 0 {name=l390 lab=nt}
C {lab_pin.sym} 700 2730 0 0 {name=l391 lab=vss}
C {lab_pin.sym} 700 2700 0 0 {name=l392 lab=vss}
T {tail mirror diode} 620 2625 0 0 0.2 0.2 {}
T {dummy buffer: two stages, unity gain on vctrl} -200 2890 0 0 0.2 0.2 {}
C {nfet.sym} 0 3000 0 0 {name=Nbt model=nmos_rvt nfin=1}
C {lab_pin.sym} 20 2970 0 0 {name=l393 lab=btail}
C {lab_pin.sym} -20 3000 0 0 {name=l394 lab=nt}
C {lab_pin.sym} 20 3030 0 0 {name=l395 lab=vss}
C {lab_pin.sym} 20 3000 0 0 {name=l396 lab=vss}
T {tail, 1:1 with the diode} -60 2925 0 0 0.2 0.2 {}
C {nfet.sym} 170 3000 0 0 {name=Nba model=nmos_rvt nfin=4}
C {lab_pin.sym} 190 2970 0 0 {name=l397 lab=bx}
C {lab_pin.sym} 150 3000 0 0 {name=l398 lab=dummy}
C {lab_pin.sym} 190 3030 0 0 {name=l399 lab=btail}
C {lab_pin.sym} 190 3000 0 0 {name=l400 lab=vss}
T {input pair, 4 fins for offset} 110 2925 0 0 0.2 0.2 {}
C {nfet.sym} 340 3000 0 0 {name=Nbb model=nmos_rvt nfin=4}
C {lab_pin.sym} 360 2970 0 0 {name=l401 lab=bo}
C {lab_pin.sym} 320 3000 0 0 {name=l402 lab=vctrl}
C {lab_pin.sym} 360 3030 0 0 {name=l403 lab=btail}
C {lab_pin.sym} 360 3000 0 0 {name=l404 lab=vss}
T {input pair, 4 fins for offset} 280 2925 0 0 0.2 0.2 {}
C {pfet.sym} 510 3000 0 0 {name=Nbl model=pmos_lvt nfin=2}
C {lab_pin.sym} 530 2970 0 0 {name=l405 lab=bx}
C {lab_pin.sym} 490 3000 0 0 {name=l406 lab=bx}
C {lab_pin.sym} 530 3030 0 0 {name=l407 lab=vdd}
C {lab_pin.sym} 530 3000 0 0 {name=l408 lab=vdd}
T {lvt 2 fins: half of Nbo, so bo rests at bx} 450 2925 0 0 0.2 0.2 {}
C {pfet.sym} 680 3000 0 0 {name=Nbm model=pmos_lvt nfin=2}
C {lab_pin.sym} 700 2970 0 0 {name=l409 lab=bo}
C {lab_pin.sym} 660 3000 0 0 {name=l410 lab=bx}
C {lab_pin.sym} 700 3030 0 0 {name=l411 lab=vdd}
C {lab_pin.sym} 700 3000 0 0 {name=l412 lab=vdd}
T {mirror load, same as Nbl} 620 2925 0 0 0.2 0.2 {}
C {pfet.sym} 850 3000 0 0 {name=Nbo model=pmos_lvt nfin=4}
C {lab_pin.sym} 870 2970 0 0 {name=l413 lab=dummy}
C {lab_pin.sym} 830 3000 0 0 {name=l414 lab=bo}
C {lab_pin.sym} 870 3030 0 0 {name=l415 lab=vdd}
C {lab_pin.sym} 870 3000 0 0 {name=l416 lab=vdd}
T {lvt 4 fins: sources up to vctrl 0.68 V} 790 2925 0 0 0.2 0.2 {}
C {nfet.sym} 1020 3000 0 0 {name=Nbs model=nmos_rvt nfin=1}
C {lab_pin.sym} 1040 2970 0 0 {name=l417 lab=dummy}
C {lab_pin.sym} 1000 3000 0 0 {name=l418 lab=nt}
C {lab_pin.sym} 1040 3030 0 0 {name=l419 lab=vss}
C {lab_pin.sym} 1040 3000 0 0 {name=l420 lab=vss}
T {sink, several times Icp} 960 2925 0 0 0.2 0.2 {}
T {preset: level switches onto pset, pset onto vctrl or parked on dummy} -200 3190 0 0 0.2 0.2 {}
C {nfet.sym} 0 3300 0 0 {name=Ntgfn model=nmos_rvt nfin=16}
C {lab_pin.sym} 20 3270 0 0 {name=l421 lab=vpf}
C {lab_pin.sym} -20 3300 0 0 {name=l422 lab=self}
C {lab_pin.sym} 20 3330 0 0 {name=l423 lab=pset}
C {lab_pin.sym} 20 3300 0 0 {name=l424 lab=vss}
T {16 fins: on-resistance under the ladder's 5k} -60 3225 0 0 0.2 0.2 {}
C {pfet.sym} 170 3300 0 0 {name=Ntgfp model=pmos_rvt nfin=16}
C {lab_pin.sym} 190 3270 0 0 {name=l425 lab=vpf}
C {lab_pin.sym} 150 3300 0 0 {name=l426 lab=selfb}
C {lab_pin.sym} 190 3330 0 0 {name=l427 lab=pset}
C {lab_pin.sym} 190 3300 0 0 {name=l428 lab=vdd}
T {16 fins: on-resistance under the ladder's 5k} 110 3225 0 0 0.2 0.2 {}
C {nfet.sym} 340 3300 0 0 {name=Ntgmn model=nmos_rvt nfin=16}
C {lab_pin.sym} 360 3270 0 0 {name=l429 lab=vpm}
C {lab_pin.sym} 320 3300 0 0 {name=l430 lab=selm}
C {lab_pin.sym} 360 3330 0 0 {name=l431 lab=pset}
C {lab_pin.sym} 360 3300 0 0 {name=l432 lab=vss}
T {16 fins: on-resistance under the ladder's 5k} 280 3225 0 0 0.2 0.2 {}
C {pfet.sym} 510 3300 0 0 {name=Ntgmp model=pmos_rvt nfin=16}
C {lab_pin.sym} 530 3270 0 0 {name=l433 lab=vpm}
C {lab_pin.sym} 490 3300 0 0 {name=l434 lab=selmb}
C {lab_pin.sym} 530 3330 0 0 {name=l435 lab=pset}
C {lab_pin.sym} 530 3300 0 0 {name=l436 lab=vdd}
T {16 fins: on-resistance under the ladder's 5k} 450 3225 0 0 0.2 0.2 {}
C {nfet.sym} 680 3300 0 0 {name=Ntgsn model=nmos_rvt nfin=16}
C {lab_pin.sym} 700 3270 0 0 {name=l437 lab=vps}
C {lab_pin.sym} 660 3300 0 0 {name=l438 lab=sels}
C {lab_pin.sym} 700 3330 0 0 {name=l439 lab=pset}
C {lab_pin.sym} 700 3300 0 0 {name=l440 lab=vss}
T {16 fins: on-resistance under the ladder's 5k} 620 3225 0 0 0.2 0.2 {}
C {pfet.sym} 850 3300 0 0 {name=Ntgsp model=pmos_rvt nfin=16}
C {lab_pin.sym} 870 3270 0 0 {name=l441 lab=vps}
C {lab_pin.sym} 830 3300 0 0 {name=l442 lab=selsb}
C {lab_pin.sym} 870 3330 0 0 {name=l443 lab=pset}
C {lab_pin.sym} 870 3300 0 0 {name=l444 lab=vdd}
T {16 fins: on-resistance under the ladder's 5k} 790 3225 0 0 0.2 0.2 {}
C {nfet.sym} 1020 3300 0 0 {name=Ntgon model=nmos_lvt nfin=16}
C {lab_pin.sym} 1040 3270 0 0 {name=l445 lab=pset}
C {lab_pin.sym} 1000 3300 0 0 {name=l446 lab=prea}
C {lab_pin.sym} 1040 3330 0 0 {name=l447 lab=vctrl}
C {lab_pin.sym} 1040 3300 0 0 {name=l448 lab=vss}
T {lvt 16 fins: off with both sides at vctrl, so lvt adds no leakage} 960 3225 0 0 0.2 0.2 {}
C {pfet.sym} 1190 3300 0 0 {name=Ntgop model=pmos_lvt nfin=16}
C {lab_pin.sym} 1210 3270 0 0 {name=l449 lab=pset}
C {lab_pin.sym} 1170 3300 0 0 {name=l450 lab=rel}
C {lab_pin.sym} 1210 3330 0 0 {name=l451 lab=vctrl}
C {lab_pin.sym} 1210 3300 0 0 {name=l452 lab=vdd}
T {lvt 16 fins: off with both sides at vctrl, so lvt adds no leakage} 1130 3225 0 0 0.2 0.2 {}
C {nfet.sym} 1360 3300 0 0 {name=Ntgpn model=nmos_rvt nfin=1}
C {lab_pin.sym} 1380 3270 0 0 {name=l453 lab=pset}
C {lab_pin.sym} 1340 3300 0 0 {name=l454 lab=rel}
C {lab_pin.sym} 1380 3330 0 0 {name=l455 lab=dummy}
C {lab_pin.sym} 1380 3300 0 0 {name=l456 lab=vss}
T {parks pset on the dummy} 1300 3225 0 0 0.2 0.2 {}
C {pfet.sym} 1530 3300 0 0 {name=Ntgpp model=pmos_rvt nfin=1}
C {lab_pin.sym} 1550 3270 0 0 {name=l457 lab=pset}
C {lab_pin.sym} 1510 3300 0 0 {name=l458 lab=prea}
C {lab_pin.sym} 1550 3330 0 0 {name=l459 lab=dummy}
C {lab_pin.sym} 1550 3300 0 0 {name=l460 lab=vdd}
T {parks pset on the dummy} 1470 3225 0 0 0.2 0.2 {}
T {filter, compensation and wire loads} -200 3490 0 0 0.2 0.2 {}
C {capa.sym} 0 3600 0 0 {name=Cf value="'0.8p*cscale'"}
C {lab_pin.sym} 0 3570 0 0 {name=l461 lab=vctrl}
C {lab_pin.sym} 0 3630 0 0 {name=l462 lab=vss}
T {Cf: 60 uV a cycle at 1.5 GHz} -40 3525 0 0 0.2 0.2 {}
C {capa.sym} 170 3600 0 0 {name=Ccr value="'10f*cscale'"}
C {lab_pin.sym} 170 3570 0 0 {name=l463 lab=vpu}
C {lab_pin.sym} 170 3630 0 0 {name=l464 lab=rep}
T {Miller, replica loop: slews at Icp/Ccr, settles in 25 ns} 130 3525 0 0 0.2 0.2 {}
C {capa.sym} 340 3600 0 0 {name=Ccb value="'50f*cscale'"}
C {lab_pin.sym} 340 3570 0 0 {name=l465 lab=bo}
C {lab_pin.sym} 340 3630 0 0 {name=l466 lab=dummy}
T {Miller, dummy buffer} 300 3525 0 0 0.2 0.2 {}
C {capa.sym} 510 3600 0 0 {name=Cdum value="'100f*cscale'"}
C {lab_pin.sym} 510 3570 0 0 {name=l467 lab=dummy}
C {lab_pin.sym} 510 3630 0 0 {name=l468 lab=vss}
T {holds the dummy through a steer} 470 3525 0 0 0.2 0.2 {}
C {capa.sym} 680 3600 0 0 {name=Cw0 value="'cwire*cscale'"}
C {lab_pin.sym} 680 3570 0 0 {name=l469 lab=lateb}
C {lab_pin.sym} 680 3630 0 0 {name=l470 lab=vss}
C {capa.sym} 780 3600 0 0 {name=Cw1 value="'cwire*cscale'"}
C {lab_pin.sym} 780 3570 0 0 {name=l471 lab=pre1b}
C {lab_pin.sym} 780 3630 0 0 {name=l472 lab=vss}
C {capa.sym} 880 3600 0 0 {name=Cw2 value="'cwire*cscale'"}
C {lab_pin.sym} 880 3570 0 0 {name=l473 lab=pre0b}
C {lab_pin.sym} 880 3630 0 0 {name=l474 lab=vss}
C {capa.sym} 980 3600 0 0 {name=Cw3 value="'cwire*cscale'"}
C {lab_pin.sym} 980 3570 0 0 {name=l475 lab=rel}
C {lab_pin.sym} 980 3630 0 0 {name=l476 lab=vss}
C {capa.sym} 1080 3600 0 0 {name=Cw4 value="'cwire*cscale'"}
C {lab_pin.sym} 1080 3570 0 0 {name=l477 lab=prea}
C {lab_pin.sym} 1080 3630 0 0 {name=l478 lab=vss}
C {capa.sym} 1180 3600 0 0 {name=Cw5 value="'cwire*cscale'"}
C {lab_pin.sym} 1180 3570 0 0 {name=l479 lab=actb}
C {lab_pin.sym} 1180 3630 0 0 {name=l480 lab=vss}
C {capa.sym} 1280 3600 0 0 {name=Cw6 value="'cwire*cscale'"}
C {lab_pin.sym} 1280 3570 0 0 {name=l481 lab=act}
C {lab_pin.sym} 1280 3630 0 0 {name=l482 lab=vss}
C {capa.sym} 1380 3600 0 0 {name=Cw7 value="'cwire*cscale'"}
C {lab_pin.sym} 1380 3570 0 0 {name=l483 lab=upb}
C {lab_pin.sym} 1380 3630 0 0 {name=l484 lab=vss}
C {capa.sym} 1480 3600 0 0 {name=Cw8 value="'cwire*cscale'"}
C {lab_pin.sym} 1480 3570 0 0 {name=l485 lab=up}
C {lab_pin.sym} 1480 3630 0 0 {name=l486 lab=vss}
C {capa.sym} 1580 3600 0 0 {name=Cw9 value="'cwire*cscale'"}
C {lab_pin.sym} 1580 3570 0 0 {name=l487 lab=dnb}
C {lab_pin.sym} 1580 3630 0 0 {name=l488 lab=vss}
C {capa.sym} 1680 3600 0 0 {name=Cw10 value="'cwire*cscale'"}
C {lab_pin.sym} 1680 3570 0 0 {name=l489 lab=dn}
C {lab_pin.sym} 1680 3630 0 0 {name=l490 lab=vss}
C {capa.sym} 1780 3600 0 0 {name=Cw11 value="'cwire*cscale'"}
C {lab_pin.sym} 1780 3570 0 0 {name=l491 lab=self}
C {lab_pin.sym} 1780 3630 0 0 {name=l492 lab=vss}
C {capa.sym} 1880 3600 0 0 {name=Cw12 value="'cwire*cscale'"}
C {lab_pin.sym} 1880 3570 0 0 {name=l493 lab=selfb}
C {lab_pin.sym} 1880 3630 0 0 {name=l494 lab=vss}
C {capa.sym} 1980 3600 0 0 {name=Cw13 value="'cwire*cscale'"}
C {lab_pin.sym} 1980 3570 0 0 {name=l495 lab=selm}
C {lab_pin.sym} 1980 3630 0 0 {name=l496 lab=vss}
C {capa.sym} 2080 3600 0 0 {name=Cw14 value="'cwire*cscale'"}
C {lab_pin.sym} 2080 3570 0 0 {name=l497 lab=selmb}
C {lab_pin.sym} 2080 3630 0 0 {name=l498 lab=vss}
C {capa.sym} 2180 3600 0 0 {name=Cw15 value="'cwire*cscale'"}
C {lab_pin.sym} 2180 3570 0 0 {name=l499 lab=sels}
C {lab_pin.sym} 2180 3630 0 0 {name=l500 lab=vss}
C {capa.sym} 2280 3600 0 0 {name=Cw16 value="'cwire*cscale'"}
C {lab_pin.sym} 2280 3570 0 0 {name=l501 lab=selsb}
C {lab_pin.sym} 2280 3630 0 0 {name=l502 lab=vss}
C {capa.sym} 2380 3600 0 0 {name=Cw17 value="'cwire*cscale'"}
C {lab_pin.sym} 2380 3570 0 0 {name=l503 lab=pb}
C {lab_pin.sym} 2380 3630 0 0 {name=l504 lab=vss}
C {capa.sym} 2480 3600 0 0 {name=Cw18 value="'cwire*cscale'"}
C {lab_pin.sym} 2480 3570 0 0 {name=l505 lab=nb}
C {lab_pin.sym} 2480 3630 0 0 {name=l506 lab=vss}
C {capa.sym} 2580 3600 0 0 {name=Cw19 value="'cwire*cscale'"}
C {lab_pin.sym} 2580 3570 0 0 {name=l507 lab=dnx}
C {lab_pin.sym} 2580 3630 0 0 {name=l508 lab=vss}
C {capa.sym} 2680 3600 0 0 {name=Cw20 value="'cwire*cscale'"}
C {lab_pin.sym} 2680 3570 0 0 {name=l509 lab=dnr}
C {lab_pin.sym} 2680 3630 0 0 {name=l510 lab=vss}
C {capa.sym} 2780 3600 0 0 {name=Cw21 value="'cwire*cscale'"}
C {lab_pin.sym} 2780 3570 0 0 {name=l511 lab=upx}
C {lab_pin.sym} 2780 3630 0 0 {name=l512 lab=vss}
C {capa.sym} 2880 3600 0 0 {name=Cw22 value="'cwire*cscale'"}
C {lab_pin.sym} 2880 3570 0 0 {name=l513 lab=upr}
C {lab_pin.sym} 2880 3630 0 0 {name=l514 lab=vss}
C {capa.sym} 2980 3600 0 0 {name=Cw23 value="'cwire*cscale'"}
C {lab_pin.sym} 2980 3570 0 0 {name=l515 lab=rep}
C {lab_pin.sym} 2980 3630 0 0 {name=l516 lab=vss}
C {capa.sym} 0 3720 0 0 {name=Cw24 value="'cwire*cscale'"}
C {lab_pin.sym} 0 3690 0 0 {name=l517 lab=rtail}
C {lab_pin.sym} 0 3750 0 0 {name=l518 lab=vss}
C {capa.sym} 100 3720 0 0 {name=Cw25 value="'cwire*cscale'"}
C {lab_pin.sym} 100 3690 0 0 {name=l519 lab=rx}
C {lab_pin.sym} 100 3750 0 0 {name=l520 lab=vss}
C {capa.sym} 200 3720 0 0 {name=Cw26 value="'cwire*cscale'"}
C {lab_pin.sym} 200 3690 0 0 {name=l521 lab=vpu}
C {lab_pin.sym} 200 3750 0 0 {name=l522 lab=vss}
C {capa.sym} 300 3720 0 0 {name=Cw27 value="'cwire*cscale'"}
C {lab_pin.sym} 300 3690 0 0 {name=l523 lab=nt}
C {lab_pin.sym} 300 3750 0 0 {name=l524 lab=vss}
C {capa.sym} 400 3720 0 0 {name=Cw28 value="'cwire*cscale'"}
C {lab_pin.sym} 400 3690 0 0 {name=l525 lab=btail}
C {lab_pin.sym} 400 3750 0 0 {name=l526 lab=vss}
C {capa.sym} 500 3720 0 0 {name=Cw29 value="'cwire*cscale'"}
C {lab_pin.sym} 500 3690 0 0 {name=l527 lab=bx}
C {lab_pin.sym} 500 3750 0 0 {name=l528 lab=vss}
C {capa.sym} 600 3720 0 0 {name=Cw30 value="'cwire*cscale'"}
C {lab_pin.sym} 600 3690 0 0 {name=l529 lab=bo}
C {lab_pin.sym} 600 3750 0 0 {name=l530 lab=vss}
C {capa.sym} 700 3720 0 0 {name=Cw31 value="'cwire*cscale'"}
C {lab_pin.sym} 700 3690 0 0 {name=l531 lab=dummy}
C {lab_pin.sym} 700 3750 0 0 {name=l532 lab=vss}
C {capa.sym} 800 3720 0 0 {name=Cw32 value="'cwire*cscale'"}
C {lab_pin.sym} 800 3690 0 0 {name=l533 lab=pset}
C {lab_pin.sym} 800 3750 0 0 {name=l534 lab=vss}
T {third input: no steering into vctrl while run is low} 2900 525 0 0 0.2 0.2 {}
C {pfet.sym} 3000 600 0 0 {name=Nupbpc model=pmos_rvt nfin=1}
C {lab_pin.sym} 3020 570 0 0 {name=l901 lab=upb}
C {lab_pin.sym} 2980 600 0 0 {name=l902 lab=run}
C {lab_pin.sym} 3020 630 0 0 {name=l903 lab=vdd}
C {lab_pin.sym} 3020 600 0 0 {name=l904 lab=vdd}
T {1 fin: logic} 2940 555 0 0 0.2 0.2 {}
C {nfet.sym} 3170 600 0 0 {name=Nupbnc model=nmos_rvt nfin=1}
C {lab_pin.sym} 3190 570 0 0 {name=l905 lab=upb_m2}
C {lab_pin.sym} 3150 600 0 0 {name=l906 lab=run}
C {lab_pin.sym} 3190 630 0 0 {name=l907 lab=vss}
C {lab_pin.sym} 3190 600 0 0 {name=l908 lab=vss}
T {1 fin: logic} 3110 555 0 0 0.2 0.2 {}
C {pfet.sym} 3340 600 0 0 {name=Ndnbpc model=pmos_rvt nfin=1}
C {lab_pin.sym} 3360 570 0 0 {name=l909 lab=dnb}
C {lab_pin.sym} 3320 600 0 0 {name=l910 lab=run}
C {lab_pin.sym} 3360 630 0 0 {name=l911 lab=vdd}
C {lab_pin.sym} 3360 600 0 0 {name=l912 lab=vdd}
T {1 fin: logic} 3280 555 0 0 0.2 0.2 {}
C {nfet.sym} 3510 600 0 0 {name=Ndnbnc model=nmos_rvt nfin=1}
C {lab_pin.sym} 3530 570 0 0 {name=l913 lab=dnb_m2}
C {lab_pin.sym} 3490 600 0 0 {name=l914 lab=run}
C {lab_pin.sym} 3530 630 0 0 {name=l915 lab=vss}
C {lab_pin.sym} 3530 600 0 0 {name=l916 lab=vss}
T {1 fin: logic} 3450 555 0 0 0.2 0.2 {}
