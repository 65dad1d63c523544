v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=vctrl}
C {opin.sym} -300 40 0 0 {name=p2 lab=vn}
C {opin.sym} -300 80 0 0 {name=p3 lab=vp}
C {opin.sym} -300 120 0 0 {name=p4 lab=vhi}
C {opin.sym} -300 160 0 0 {name=p5 lab=vlo}
C {opin.sym} -300 200 0 0 {name=p6 lab=vpf}
C {opin.sym} -300 240 0 0 {name=p7 lab=vpm}
C {opin.sym} -300 280 0 0 {name=p8 lab=vps}
C {iopin.sym} -300 320 0 0 {name=p9 lab=vdd}
C {iopin.sym} -300 360 0 0 {name=p10 lab=vss}
T {replica of a first inverter pulling down, sets vp} 120 -160 0 0 0.2 0.2 {}
C {pfet.sym} 200 0 0 0 {name=N1 model=pmos_slvt nfin=10}
C {lab_pin.sym} 180 0 0 0 {name=l1 lab=vp}
C {lab_pin.sym} 220 -30 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 220 30 0 0 {name=l4 lab=pa}
T {10 fins: stage pull-up and pull-down currents closest over corners in 8-stage chains} 260 -10 0 0 0.2 0.2 {}
C {pfet.sym} 200 120 0 0 {name=N2 model=pmos_slvt nfin=3}
C {lab_pin.sym} 180 120 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 220 90 0 0 {name=l6 lab=pa}
C {lab_pin.sym} 220 120 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 220 150 0 0 {name=l8 lab=vp}
T {3 fins: its drop still lowers vp at high current, less than 1 fin} 260 110 0 0 0.2 0.2 {}
C {nfet.sym} 200 240 0 0 {name=N3 model=nmos_slvt nfin=4}
C {lab_pin.sym} 180 240 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 220 210 0 0 {name=l10 lab=vp}
C {lab_pin.sym} 220 240 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 220 270 0 0 {name=l12 lab=na}
T {4 fins: 1/4 of the stage inverter} 260 230 0 0 0.2 0.2 {}
C {nfet.sym} 200 360 0 0 {name=N4 model=nmos_slvt nfin=8}
C {lab_pin.sym} 180 360 0 0 {name=l13 lab=vctrl}
C {lab_pin.sym} 220 330 0 0 {name=l14 lab=na}
C {lab_pin.sym} 220 360 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 220 390 0 0 {name=l16 lab=vss}
T {8 fins: 1/4 of the stage starve device} 260 350 0 0 0.2 0.2 {}
T {vn is vctrl itself: the stage starve gates and the pump mirror sit on it} 820 -160 0 0 0.2 0.2 {}
C {res.sym} 900 40 0 0 {name=R7 value="'1k*rscale'"}
C {lab_pin.sym} 900 10 0 0 {name=l17 lab=vctrl}
C {lab_pin.sym} 900 70 0 0 {name=l18 lab=vn}
T {1k: joins the two ports, only gates load vn} 930 30 0 0 0.2 0.2 {}
T {window and preset ladder, 17.5k: 40 uA at tt, so vctrl settles to a preset within 40 ns (at 140k it took 240 ns at ss)} 1520 -160 0 0 0.2 0.2 {}
C {res.sym} 1600 40 0 0 {name=R1 value="'3.15k*rscale'"}
C {lab_pin.sym} 1600 10 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1600 70 0 0 {name=l20 lab=vhi}
T {vhi = 0.82 vdd} 1630 30 0 0 0.2 0.2 {}
C {res.sym} 1600 160 0 0 {name=R2 value="'0.25k*rscale'"}
C {lab_pin.sym} 1600 130 0 0 {name=l21 lab=vhi}
C {lab_pin.sym} 1600 190 0 0 {name=l22 lab=vpf}
T {10 mV at 0.7 V} 1630 150 0 0 0.2 0.2 {}
C {res.sym} 1600 280 0 0 {name=R3 value="'2.9875k*rscale'"}
C {lab_pin.sym} 1600 250 0 0 {name=l23 lab=vpf}
C {lab_pin.sym} 1600 310 0 0 {name=l24 lab=vpm}
T {vpm halfway} 1630 270 0 0 0.2 0.2 {}
C {res.sym} 1600 400 0 0 {name=R4 value="'2.9875k*rscale'"}
C {lab_pin.sym} 1600 370 0 0 {name=l25 lab=vpm}
C {lab_pin.sym} 1600 430 0 0 {name=l26 lab=vps}
T {vpm halfway} 1630 390 0 0 0.2 0.2 {}
C {res.sym} 1600 520 0 0 {name=R5 value="'0.25k*rscale'"}
C {lab_pin.sym} 1600 490 0 0 {name=l27 lab=vps}
C {lab_pin.sym} 1600 550 0 0 {name=l28 lab=vlo}
T {10 mV at 0.7 V} 1630 510 0 0 0.2 0.2 {}
C {res.sym} 1600 640 0 0 {name=R6 value="'7.875k*rscale'"}
C {lab_pin.sym} 1600 610 0 0 {name=l29 lab=vlo}
C {lab_pin.sym} 1600 670 0 0 {name=l30 lab=vss}
T {vlo = 0.45 vdd: at 0.40 the line at band 496 ran 230 ps a stage at ss -40 C and lost its pulses} 1630 630 0 0 0.2 0.2 {}
T {wire load on each driven net} 120 540 0 0 0.2 0.2 {}
C {capa.sym} 200 640 0 0 {name=C1 value="'cwire*cscale'"}
C {lab_pin.sym} 200 610 0 0 {name=l31 lab=vn}
C {lab_pin.sym} 200 670 0 0 {name=l32 lab=vss}
C {capa.sym} 350 640 0 0 {name=C2 value="'cwire*cscale'"}
C {lab_pin.sym} 350 610 0 0 {name=l33 lab=vp}
C {lab_pin.sym} 350 670 0 0 {name=l34 lab=vss}
C {capa.sym} 500 640 0 0 {name=C3 value="'cwire*cscale'"}
C {lab_pin.sym} 500 610 0 0 {name=l35 lab=pa}
C {lab_pin.sym} 500 670 0 0 {name=l36 lab=vss}
C {capa.sym} 650 640 0 0 {name=C4 value="'cwire*cscale'"}
C {lab_pin.sym} 650 610 0 0 {name=l37 lab=na}
C {lab_pin.sym} 650 670 0 0 {name=l38 lab=vss}
C {capa.sym} 800 640 0 0 {name=C5 value="'cwire*cscale'"}
C {lab_pin.sym} 800 610 0 0 {name=l39 lab=vhi}
C {lab_pin.sym} 800 670 0 0 {name=l40 lab=vss}
C {capa.sym} 950 640 0 0 {name=C6 value="'cwire*cscale'"}
C {lab_pin.sym} 950 610 0 0 {name=l41 lab=vpf}
C {lab_pin.sym} 950 670 0 0 {name=l42 lab=vss}
C {capa.sym} 1100 640 0 0 {name=C7 value="'cwire*cscale'"}
C {lab_pin.sym} 1100 610 0 0 {name=l43 lab=vpm}
C {lab_pin.sym} 1100 670 0 0 {name=l44 lab=vss}
C {capa.sym} 1250 640 0 0 {name=C8 value="'cwire*cscale'"}
C {lab_pin.sym} 1250 610 0 0 {name=l45 lab=vps}
C {lab_pin.sym} 1250 670 0 0 {name=l46 lab=vss}
C {capa.sym} 1400 640 0 0 {name=C9 value="'cwire*cscale'"}
C {lab_pin.sym} 1400 610 0 0 {name=l47 lab=vlo}
C {lab_pin.sym} 1400 670 0 0 {name=l48 lab=vss}
