v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=clk}
C {opin.sym} 0 40 0 0 {name=p2 lab=q}
C {iopin.sym} 0 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} 0 120 0 0 {name=p4 lab=vss}
T {stage 1: follows qb while clk is low} 150 -150 0 0 0.3 0.3 {}
T {1 fin: one toggle in half a period} 240 -90 0 0 0.2 0.2 {}
C {pfet.sym} 300 0 0 0 {name=N1 model=pmos_rvt nfin=1}
C {lab_pin.sym} 320 -30 0 0 {name=l1 lab=x1_s}
C {lab_pin.sym} 280 0 0 0 {name=l2 lab=qb}
C {lab_pin.sym} 320 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l4 lab=vdd}
T {1 fin: keeps the clock load small} 660 -90 0 0 0.2 0.2 {}
C {pfet.sym} 720 0 0 0 {name=N2 model=pmos_rvt nfin=1}
C {lab_pin.sym} 740 -30 0 0 {name=l5 lab=x1}
C {lab_pin.sym} 700 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 740 30 0 0 {name=l7 lab=x1_s}
C {lab_pin.sym} 740 0 0 0 {name=l8 lab=vdd}
T {1 fin: one toggle in half a period} 1080 -90 0 0 0.2 0.2 {}
C {nfet.sym} 1140 0 0 0 {name=N3 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1160 -30 0 0 {name=l9 lab=x1}
C {lab_pin.sym} 1120 0 0 0 {name=l10 lab=qb}
C {lab_pin.sym} 1160 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1160 0 0 0 {name=l12 lab=vss}
T {stage 2: precharged while clk is low} 150 150 0 0 0.3 0.3 {}
T {1 fin: keeps the clock load small} 240 210 0 0 0.2 0.2 {}
C {pfet.sym} 300 300 0 0 {name=N4 model=pmos_rvt nfin=1}
C {lab_pin.sym} 320 270 0 0 {name=l13 lab=x2}
C {lab_pin.sym} 280 300 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 320 330 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 320 300 0 0 {name=l16 lab=vdd}
T {1 fin: one toggle in half a period} 660 210 0 0 0.2 0.2 {}
C {nfet.sym} 720 300 0 0 {name=N5 model=nmos_rvt nfin=1}
C {lab_pin.sym} 740 270 0 0 {name=l17 lab=x2}
C {lab_pin.sym} 700 300 0 0 {name=l18 lab=x1}
C {lab_pin.sym} 740 330 0 0 {name=l19 lab=x2_s}
C {lab_pin.sym} 740 300 0 0 {name=l20 lab=vss}
T {1 fin: keeps the clock load small} 1080 210 0 0 0.2 0.2 {}
C {nfet.sym} 1140 300 0 0 {name=N6 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1160 270 0 0 {name=l21 lab=x2_s}
C {lab_pin.sym} 1120 300 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 1160 330 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1160 300 0 0 {name=l24 lab=vss}
T {stage 3: qb toggles on the rising edge} 150 450 0 0 0.3 0.3 {}
T {1 fin: one toggle in half a period} 240 510 0 0 0.2 0.2 {}
C {pfet.sym} 300 600 0 0 {name=N7 model=pmos_rvt nfin=1}
C {lab_pin.sym} 320 570 0 0 {name=l25 lab=qb}
C {lab_pin.sym} 280 600 0 0 {name=l26 lab=x2}
C {lab_pin.sym} 320 630 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 320 600 0 0 {name=l28 lab=vdd}
T {1 fin: one toggle in half a period} 660 510 0 0 0.2 0.2 {}
C {nfet.sym} 720 600 0 0 {name=N8 model=nmos_rvt nfin=1}
C {lab_pin.sym} 740 570 0 0 {name=l29 lab=qb}
C {lab_pin.sym} 700 600 0 0 {name=l30 lab=x2}
C {lab_pin.sym} 740 630 0 0 {name=l31 lab=qb_s}
C {lab_pin.sym} 740 600 0 0 {name=l32 lab=vss}
T {1 fin: keeps the clock load small} 1080 510 0 0 0.2 0.2 {}
C {nfet.sym} 1140 600 0 0 {name=N9 model=nmos_rvt nfin=1}
C {lab_pin.sym} 1160 570 0 0 {name=l33 lab=qb_s}
C {lab_pin.sym} 1120 600 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 1160 630 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1160 600 0 0 {name=l36 lab=vss}
T {output} 150 750 0 0 0.3 0.3 {}
T {2 fins: drives the next stage or the core} 240 810 0 0 0.2 0.2 {}
C {pfet.sym} 300 900 0 0 {name=N10 model=pmos_rvt nfin=2}
C {lab_pin.sym} 320 870 0 0 {name=l37 lab=q}
C {lab_pin.sym} 280 900 0 0 {name=l38 lab=qb}
C {lab_pin.sym} 320 930 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 320 900 0 0 {name=l40 lab=vdd}
T {2 fins: drives the next stage or the core} 660 810 0 0 0.2 0.2 {}
C {nfet.sym} 720 900 0 0 {name=N11 model=nmos_rvt nfin=2}
C {lab_pin.sym} 740 870 0 0 {name=l41 lab=q}
C {lab_pin.sym} 700 900 0 0 {name=l42 lab=qb}
C {lab_pin.sym} 740 930 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 740 900 0 0 {name=l44 lab=vss}
T {wire load on each driven net} 150 1050 0 0 0.3 0.3 {}
C {capa.sym} 300 1200 0 0 {name=C1 value="'cwire*cscale'"}
C {lab_pin.sym} 300 1170 0 0 {name=l45 lab=x1}
C {lab_pin.sym} 300 1230 0 0 {name=l46 lab=vss}
C {capa.sym} 420 1200 0 0 {name=C2 value="'cwire*cscale'"}
C {lab_pin.sym} 420 1170 0 0 {name=l47 lab=x2}
C {lab_pin.sym} 420 1230 0 0 {name=l48 lab=vss}
C {capa.sym} 540 1200 0 0 {name=C3 value="'cwire*cscale'"}
C {lab_pin.sym} 540 1170 0 0 {name=l49 lab=qb}
C {lab_pin.sym} 540 1230 0 0 {name=l50 lab=vss}
C {capa.sym} 660 1200 0 0 {name=C4 value="'cwire*cscale'"}
C {lab_pin.sym} 660 1170 0 0 {name=l51 lab=q}
C {lab_pin.sym} 660 1230 0 0 {name=l52 lab=vss}
