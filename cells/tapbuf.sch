v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=in}
C {opin.sym} 0 40 0 0 {name=p2 lab=out}
C {iopin.sym} 0 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} 0 120 0 0 {name=p4 lab=vss}
T {first inverter: 3 fins each side hold the mismatch sigma near 0.45 ps} 120 -90 0 0 0.2 0.2 {}
C {pfet.sym} 200 0 0 0 {name=N1 model=pmos_rvt nfin=3}
C {lab_pin.sym} 180 0 0 0 {name=l1 lab=in}
C {lab_pin.sym} 220 -30 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 220 30 0 0 {name=l4 lab=mid}
C {nfet.sym} 200 120 0 0 {name=N2 model=nmos_rvt nfin=3}
C {lab_pin.sym} 180 120 0 0 {name=l5 lab=in}
C {lab_pin.sym} 220 90 0 0 {name=l6 lab=mid}
C {lab_pin.sym} 220 120 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 220 150 0 0 {name=l8 lab=vss}
T {second inverter: 6 fins drive the 2 fF sampler with sharp edges} 420 -90 0 0 0.2 0.2 {}
C {pfet.sym} 500 0 0 0 {name=N3 model=pmos_rvt nfin=6}
C {lab_pin.sym} 480 0 0 0 {name=l9 lab=mid}
C {lab_pin.sym} 520 -30 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 520 0 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 520 30 0 0 {name=l12 lab=out}
C {nfet.sym} 500 120 0 0 {name=N4 model=nmos_rvt nfin=6}
C {lab_pin.sym} 480 120 0 0 {name=l13 lab=mid}
C {lab_pin.sym} 520 90 0 0 {name=l14 lab=out}
C {lab_pin.sym} 520 120 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 520 150 0 0 {name=l16 lab=vss}
T {wire load on each driven net} 720 -90 0 0 0.2 0.2 {}
C {capa.sym} 800 0 0 0 {name=C1 value="'cwire*cscale'"}
C {lab_pin.sym} 800 -30 0 0 {name=l17 lab=mid}
C {lab_pin.sym} 800 30 0 0 {name=l18 lab=vss}
C {capa.sym} 900 0 0 0 {name=C2 value="'cwire*cscale'"}
C {lab_pin.sym} 900 -30 0 0 {name=l19 lab=out}
C {lab_pin.sym} 900 30 0 0 {name=l20 lab=vss}
