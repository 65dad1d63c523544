v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inp}
C {ipin.sym} -400 80 0 0 {name=p3 lab=inn}
C {opin.sym} -400 120 0 0 {name=p4 lab=out}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}
T {cascoded preamplifier: isolates the inputs from the latch and fixes its common mode} -200 190 0 0 0.2 0.2 {}
C {res.sym} 0 300 0 0 {name=Rb value="'37.5k*rscale'"}
C {lab_pin.sym} 0 270 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 330 0 0 {name=l2 lab=nbias}
T {about 10 uA of bias, eight times the 4-fin cell} -40 225 0 0 0.2 0.2 {}
C {nfet.sym} 170 300 0 0 {name=Nbd model=nmos_rvt nfin=8}
C {lab_pin.sym} 190 270 0 0 {name=l3 lab=nbias}
C {lab_pin.sym} 150 300 0 0 {name=l4 lab=nbias}
C {lab_pin.sym} 190 330 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 190 300 0 0 {name=l6 lab=vss}
T {bias diode, 8 fins for the current} 110 225 0 0 0.2 0.2 {}
C {nfet.sym} 340 300 0 0 {name=Npt model=nmos_rvt nfin=16}
C {lab_pin.sym} 360 270 0 0 {name=l7 lab=ptail}
C {lab_pin.sym} 320 300 0 0 {name=l8 lab=nbias}
C {lab_pin.sym} 360 330 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 360 300 0 0 {name=l10 lab=vss}
T {tail, twice the diode} 280 225 0 0 0.2 0.2 {}
C {nfet.sym} 510 300 0 0 {name=Npa model=nmos_rvt nfin=192}
C {lab_pin.sym} 530 270 0 0 {name=l11 lab=dn}
C {lab_pin.sym} 490 300 0 0 {name=l12 lab=inp}
C {lab_pin.sym} 530 330 0 0 {name=l13 lab=ptail}
C {lab_pin.sym} 530 300 0 0 {name=l14 lab=vss}
T {rvt 192 fins: 1.5 mV pair sigma. rvt drops the tail, which leaves room for the cascode at V_hi} 450 225 0 0 0.2 0.2 {}
C {nfet.sym} 680 300 0 0 {name=Npb model=nmos_rvt nfin=192}
C {lab_pin.sym} 700 270 0 0 {name=l15 lab=dp}
C {lab_pin.sym} 660 300 0 0 {name=l16 lab=inn}
C {lab_pin.sym} 700 330 0 0 {name=l17 lab=ptail}
C {lab_pin.sym} 700 300 0 0 {name=l18 lab=vss}
T {rvt 192 fins: 1.5 mV pair sigma. rvt drops the tail, which leaves room for the cascode at V_hi} 620 225 0 0 0.2 0.2 {}
C {res.sym} 850 300 0 0 {name=Rla value="'15k*rscale'"}
C {lab_pin.sym} 850 270 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 850 330 0 0 {name=l20 lab=an}
T {load: 0.15 V drop with the bleed for a gain of 3.5 at V_hi, ss} 810 225 0 0 0.2 0.2 {}
C {res.sym} 1020 300 0 0 {name=Rlb value="'15k*rscale'"}
C {lab_pin.sym} 1020 270 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1020 330 0 0 {name=l22 lab=ap}
T {same as Rla} 980 225 0 0 0.2 0.2 {}
C {nfet.sym} 1190 300 0 0 {name=Nka model=nmos_rvt nfin=96}
C {lab_pin.sym} 1210 270 0 0 {name=l141 lab=an}
C {lab_pin.sym} 1170 300 0 0 {name=l142 lab=vdd}
C {lab_pin.sym} 1210 330 0 0 {name=l143 lab=dn}
C {lab_pin.sym} 1210 300 0 0 {name=l144 lab=vss}
T {cascode, gate at vdd: keeps the latch's swing off the pair's drains. rvt 96 fins splits the room at V_hi, ss evenly with the pair} 1130 175 0 0 0.2 0.2 {}
C {nfet.sym} 1360 300 0 0 {name=Nkb model=nmos_rvt nfin=96}
C {lab_pin.sym} 1380 270 0 0 {name=l145 lab=ap}
C {lab_pin.sym} 1340 300 0 0 {name=l146 lab=vdd}
C {lab_pin.sym} 1380 330 0 0 {name=l147 lab=dp}
C {lab_pin.sym} 1380 300 0 0 {name=l148 lab=vss}
T {same as Nka} 1300 225 0 0 0.2 0.2 {}
C {res.sym} 1530 300 0 0 {name=Rda value="'1000k*rscale'"}
C {lab_pin.sym} 1530 270 0 0 {name=l153 lab=dn}
C {lab_pin.sym} 1530 330 0 0 {name=l154 lab=vss}
T {bleed, about 0.5 uA: the off side's cascode keeps conducting, so dn settles within a cycle instead of drifting on leakage, and it sits lower, which cuts the gate leakage into vctrl at V_lo by a third (ss) to a half (tt, ff)} 1470 125 0 0 0.2 0.2 {}
C {res.sym} 1700 300 0 0 {name=Rdb value="'1000k*rscale'"}
C {lab_pin.sym} 1700 270 0 0 {name=l155 lab=dp}
C {lab_pin.sym} 1700 330 0 0 {name=l156 lab=vss}
T {same as Rda} 1640 225 0 0 0.2 0.2 {}
T {StrongARM latch, evaluates while clk is high} -200 490 0 0 0.2 0.2 {}
C {nfet.sym} 0 600 0 0 {name=Nst model=nmos_rvt nfin=4}
C {lab_pin.sym} 20 570 0 0 {name=l23 lab=stail}
C {lab_pin.sym} -20 600 0 0 {name=l24 lab=clk}
C {lab_pin.sym} 20 630 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l26 lab=vss}
T {clocked tail, 4 fins} -60 525 0 0 0.2 0.2 {}
C {nfet.sym} 170 600 0 0 {name=Nsa model=nmos_rvt nfin=48}
C {lab_pin.sym} 190 570 0 0 {name=l27 lab=xa}
C {lab_pin.sym} 150 600 0 0 {name=l28 lab=ap}
C {lab_pin.sym} 190 630 0 0 {name=l29 lab=stail}
C {lab_pin.sym} 190 600 0 0 {name=l30 lab=vss}
T {input pair, 48 fins: 1.2 mV over the preamplifier gain} 110 525 0 0 0.2 0.2 {}
C {nfet.sym} 340 600 0 0 {name=Nsb model=nmos_rvt nfin=48}
C {lab_pin.sym} 360 570 0 0 {name=l31 lab=xb}
C {lab_pin.sym} 320 600 0 0 {name=l32 lab=an}
C {lab_pin.sym} 360 630 0 0 {name=l33 lab=stail}
C {lab_pin.sym} 360 600 0 0 {name=l34 lab=vss}
T {input pair, 48 fins: 1.2 mV over the preamplifier gain} 280 525 0 0 0.2 0.2 {}
C {nfet.sym} 510 600 0 0 {name=Nca model=nmos_rvt nfin=6}
C {lab_pin.sym} 530 570 0 0 {name=l35 lab=sb}
C {lab_pin.sym} 490 600 0 0 {name=l36 lab=rb}
C {lab_pin.sym} 530 630 0 0 {name=l37 lab=xa}
C {lab_pin.sym} 530 600 0 0 {name=l38 lab=vss}
T {cross-coupled, 6 fins for the latch's own offset} 450 525 0 0 0.2 0.2 {}
C {nfet.sym} 680 600 0 0 {name=Ncb model=nmos_rvt nfin=6}
C {lab_pin.sym} 700 570 0 0 {name=l39 lab=rb}
C {lab_pin.sym} 660 600 0 0 {name=l40 lab=sb}
C {lab_pin.sym} 700 630 0 0 {name=l41 lab=xb}
C {lab_pin.sym} 700 600 0 0 {name=l42 lab=vss}
T {cross-coupled, 6 fins for the latch's own offset} 620 525 0 0 0.2 0.2 {}
C {pfet.sym} 850 600 0 0 {name=Nqa model=pmos_rvt nfin=6}
C {lab_pin.sym} 870 570 0 0 {name=l43 lab=sb}
C {lab_pin.sym} 830 600 0 0 {name=l44 lab=rb}
C {lab_pin.sym} 870 630 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 870 600 0 0 {name=l46 lab=vdd}
T {cross-coupled, 6 fins for the latch's own offset} 790 525 0 0 0.2 0.2 {}
C {pfet.sym} 1020 600 0 0 {name=Nqb model=pmos_rvt nfin=6}
C {lab_pin.sym} 1040 570 0 0 {name=l47 lab=rb}
C {lab_pin.sym} 1000 600 0 0 {name=l48 lab=sb}
C {lab_pin.sym} 1040 630 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1040 600 0 0 {name=l50 lab=vdd}
T {cross-coupled, 6 fins for the latch's own offset} 960 525 0 0 0.2 0.2 {}
C {pfet.sym} 1190 600 0 0 {name=Nra model=pmos_rvt nfin=1}
C {lab_pin.sym} 1210 570 0 0 {name=l51 lab=sb}
C {lab_pin.sym} 1170 600 0 0 {name=l52 lab=clk}
C {lab_pin.sym} 1210 630 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1210 600 0 0 {name=l54 lab=vdd}
T {reset} 1130 525 0 0 0.2 0.2 {}
C {pfet.sym} 1360 600 0 0 {name=Nrb model=pmos_rvt nfin=1}
C {lab_pin.sym} 1380 570 0 0 {name=l55 lab=rb}
C {lab_pin.sym} 1340 600 0 0 {name=l56 lab=clk}
C {lab_pin.sym} 1380 630 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1380 600 0 0 {name=l58 lab=vdd}
T {reset} 1300 525 0 0 0.2 0.2 {}
C {pfet.sym} 1530 600 0 0 {name=Nrc model=pmos_rvt nfin=1}
C {lab_pin.sym} 1550 570 0 0 {name=l59 lab=xa}
C {lab_pin.sym} 1510 600 0 0 {name=l60 lab=clk}
C {lab_pin.sym} 1550 630 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1550 600 0 0 {name=l62 lab=vdd}
T {reset of the inner node} 1470 525 0 0 0.2 0.2 {}
C {pfet.sym} 1700 600 0 0 {name=Nrd model=pmos_rvt nfin=1}
C {lab_pin.sym} 1720 570 0 0 {name=l63 lab=xb}
C {lab_pin.sym} 1680 600 0 0 {name=l64 lab=clk}
C {lab_pin.sym} 1720 630 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1720 600 0 0 {name=l66 lab=vdd}
T {reset of the inner node} 1640 525 0 0 0.2 0.2 {}
T {NAND SR latch holds the decision through reset, then the output inverter} -200 790 0 0 0.2 0.2 {}
C {pfet.sym} 0 900 0 0 {name=Nlap model=pmos_rvt nfin=1}
C {lab_pin.sym} 20 870 0 0 {name=l67 lab=q}
C {lab_pin.sym} -20 900 0 0 {name=l68 lab=sb}
C {lab_pin.sym} 20 930 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 20 900 0 0 {name=l70 lab=vdd}
T {1 fin: logic} -60 825 0 0 0.2 0.2 {}
C {pfet.sym} 170 900 0 0 {name=Nlbp model=pmos_rvt nfin=1}
C {lab_pin.sym} 190 870 0 0 {name=l71 lab=q}
C {lab_pin.sym} 150 900 0 0 {name=l72 lab=qb}
C {lab_pin.sym} 190 930 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 190 900 0 0 {name=l74 lab=vdd}
T {1 fin: logic} 110 825 0 0 0.2 0.2 {}
C {nfet.sym} 340 900 0 0 {name=Nlan model=nmos_rvt nfin=1}
C {lab_pin.sym} 360 870 0 0 {name=l75 lab=q}
C {lab_pin.sym} 320 900 0 0 {name=l76 lab=sb}
C {lab_pin.sym} 360 930 0 0 {name=l77 lab=lq}
C {lab_pin.sym} 360 900 0 0 {name=l78 lab=vss}
T {1 fin: logic} 280 825 0 0 0.2 0.2 {}
C {nfet.sym} 510 900 0 0 {name=Nlbn model=nmos_rvt nfin=1}
C {lab_pin.sym} 530 870 0 0 {name=l79 lab=lq}
C {lab_pin.sym} 490 900 0 0 {name=l80 lab=qb}
C {lab_pin.sym} 530 930 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 530 900 0 0 {name=l82 lab=vss}
T {1 fin: logic} 450 825 0 0 0.2 0.2 {}
C {pfet.sym} 680 900 0 0 {name=Nlcp model=pmos_rvt nfin=1}
C {lab_pin.sym} 700 870 0 0 {name=l83 lab=qb}
C {lab_pin.sym} 660 900 0 0 {name=l84 lab=rb}
C {lab_pin.sym} 700 930 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 700 900 0 0 {name=l86 lab=vdd}
T {1 fin: logic} 620 825 0 0 0.2 0.2 {}
C {pfet.sym} 850 900 0 0 {name=Nldp model=pmos_rvt nfin=1}
C {lab_pin.sym} 870 870 0 0 {name=l87 lab=qb}
C {lab_pin.sym} 830 900 0 0 {name=l88 lab=q}
C {lab_pin.sym} 870 930 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 870 900 0 0 {name=l90 lab=vdd}
T {1 fin: logic} 790 825 0 0 0.2 0.2 {}
C {nfet.sym} 1020 900 0 0 {name=Nlcn model=nmos_rvt nfin=1}
C {lab_pin.sym} 1040 870 0 0 {name=l91 lab=qb}
C {lab_pin.sym} 1000 900 0 0 {name=l92 lab=rb}
C {lab_pin.sym} 1040 930 0 0 {name=l93 lab=lqb}
C {lab_pin.sym} 1040 900 0 0 {name=l94 lab=vss}
T {1 fin: logic} 960 825 0 0 0.2 0.2 {}
C {nfet.sym} 1190 900 0 0 {name=Nldn model=nmos_rvt nfin=1}
C {lab_pin.sym} 1210 870 0 0 {name=l95 lab=lqb}
C {lab_pin.sym} 1170 900 0 0 {name=l96 lab=q}
C {lab_pin.sym} 1210 930 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 1210 900 0 0 {name=l98 lab=vss}
T {1 fin: logic} 1130 825 0 0 0.2 0.2 {}
C {pfet.sym} 1360 900 0 0 {name=Nop model=pmos_rvt nfin=2}
C {lab_pin.sym} 1380 870 0 0 {name=l99 lab=out}
C {lab_pin.sym} 1340 900 0 0 {name=l100 lab=qb}
C {lab_pin.sym} 1380 930 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 1380 900 0 0 {name=l102 lab=vdd}
T {2 fins: drives the core's register} 1300 825 0 0 0.2 0.2 {}
C {nfet.sym} 1530 900 0 0 {name=Non model=nmos_rvt nfin=2}
C {lab_pin.sym} 1550 870 0 0 {name=l103 lab=out}
C {lab_pin.sym} 1510 900 0 0 {name=l104 lab=qb}
C {lab_pin.sym} 1550 930 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 1550 900 0 0 {name=l106 lab=vss}
T {2 fins: drives the core's register} 1470 825 0 0 0.2 0.2 {}
C {pfet.sym} 1700 900 0 0 {name=Ndp model=pmos_rvt nfin=2}
C {lab_pin.sym} 1720 870 0 0 {name=l107 lab=qd}
C {lab_pin.sym} 1680 900 0 0 {name=l108 lab=q}
C {lab_pin.sym} 1720 930 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 1720 900 0 0 {name=l110 lab=vdd}
T {dummy inverter: loads q like qb} 1640 825 0 0 0.2 0.2 {}
C {nfet.sym} 1870 900 0 0 {name=Ndn model=nmos_rvt nfin=2}
C {lab_pin.sym} 1890 870 0 0 {name=l111 lab=qd}
C {lab_pin.sym} 1850 900 0 0 {name=l112 lab=q}
C {lab_pin.sym} 1890 930 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 1890 900 0 0 {name=l114 lab=vss}
T {dummy inverter: loads q like qb} 1810 825 0 0 0.2 0.2 {}
T {wire loads} -200 1090 0 0 0.2 0.2 {}
C {capa.sym} 0 1200 0 0 {name=Cw0 value="'cwire*cscale'"}
C {lab_pin.sym} 0 1170 0 0 {name=l115 lab=nbias}
C {lab_pin.sym} 0 1230 0 0 {name=l116 lab=vss}
C {capa.sym} 100 1200 0 0 {name=Cw1 value="'cwire*cscale'"}
C {lab_pin.sym} 100 1170 0 0 {name=l117 lab=ptail}
C {lab_pin.sym} 100 1230 0 0 {name=l118 lab=vss}
C {capa.sym} 200 1200 0 0 {name=Cw2 value="'cwire*cscale'"}
C {lab_pin.sym} 200 1170 0 0 {name=l119 lab=an}
C {lab_pin.sym} 200 1230 0 0 {name=l120 lab=vss}
C {capa.sym} 300 1200 0 0 {name=Cw3 value="'cwire*cscale'"}
C {lab_pin.sym} 300 1170 0 0 {name=l121 lab=ap}
C {lab_pin.sym} 300 1230 0 0 {name=l122 lab=vss}
C {capa.sym} 400 1200 0 0 {name=Cw4 value="'cwire*cscale'"}
C {lab_pin.sym} 400 1170 0 0 {name=l123 lab=stail}
C {lab_pin.sym} 400 1230 0 0 {name=l124 lab=vss}
C {capa.sym} 500 1200 0 0 {name=Cw5 value="'cwire*cscale'"}
C {lab_pin.sym} 500 1170 0 0 {name=l125 lab=xa}
C {lab_pin.sym} 500 1230 0 0 {name=l126 lab=vss}
C {capa.sym} 600 1200 0 0 {name=Cw6 value="'cwire*cscale'"}
C {lab_pin.sym} 600 1170 0 0 {name=l127 lab=xb}
C {lab_pin.sym} 600 1230 0 0 {name=l128 lab=vss}
C {capa.sym} 700 1200 0 0 {name=Cw7 value="'cwire*cscale'"}
C {lab_pin.sym} 700 1170 0 0 {name=l129 lab=sb}
C {lab_pin.sym} 700 1230 0 0 {name=l130 lab=vss}
C {capa.sym} 800 1200 0 0 {name=Cw8 value="'cwire*cscale'"}
C {lab_pin.sym} 800 1170 0 0 {name=l131 lab=rb}
C {lab_pin.sym} 800 1230 0 0 {name=l132 lab=vss}
C {capa.sym} 900 1200 0 0 {name=Cw9 value="'cwire*cscale'"}
C {lab_pin.sym} 900 1170 0 0 {name=l133 lab=q}
C {lab_pin.sym} 900 1230 0 0 {name=l134 lab=vss}
C {capa.sym} 1000 1200 0 0 {name=Cw10 value="'cwire*cscale'"}
C {lab_pin.sym} 1000 1170 0 0 {name=l135 lab=qb}
C {lab_pin.sym} 1000 1230 0 0 {name=l136 lab=vss}
C {capa.sym} 1100 1200 0 0 {name=Cw11 value="'cwire*cscale'"}
C {lab_pin.sym} 1100 1170 0 0 {name=l137 lab=out}
C {lab_pin.sym} 1100 1230 0 0 {name=l138 lab=vss}
C {capa.sym} 1200 1200 0 0 {name=Cw12 value="'cwire*cscale'"}
C {lab_pin.sym} 1200 1170 0 0 {name=l139 lab=qd}
C {lab_pin.sym} 1200 1230 0 0 {name=l140 lab=vss}
C {capa.sym} 1300 1200 0 0 {name=Cw13 value="'cwire*cscale'"}
C {lab_pin.sym} 1300 1170 0 0 {name=l149 lab=dn}
C {lab_pin.sym} 1300 1230 0 0 {name=l150 lab=vss}
C {capa.sym} 1400 1200 0 0 {name=Cw14 value="'cwire*cscale'"}
C {lab_pin.sym} 1400 1170 0 0 {name=l151 lab=dp}
C {lab_pin.sym} 1400 1230 0 0 {name=l152 lab=vss}
