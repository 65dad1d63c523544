v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=ck}
C {opin.sym} 0 40 0 0 {name=p2 lab=pulse}
C {iopin.sym} 0 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} 0 120 0 0 {name=p4 lab=vss}
T {input: one fin each side keeps tap0's load small} 120 -160 0 0 0.2 0.2 {}
C {pfet.sym} 200 0 0 0 {name=Ninp model=pmos_rvt nfin=1}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=ckb}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=ck}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vdd}
C {nfet.sym} 370 0 0 0 {name=Ninn model=nmos_rvt nfin=1}
C {lab_pin.sym} 390 -30 0 0 {name=l5 lab=ckb}
C {lab_pin.sym} 350 0 0 0 {name=l6 lab=ck}
C {lab_pin.sym} 390 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 390 0 0 0 {name=l8 lab=vss}
T {delay chain: the pulse width is three inverter delays into 2 fF} 460 -160 0 0 0.2 0.2 {}
T {1 fin: slow edge} 460 -75 0 0 0.2 0.2 {}
C {pfet.sym} 540 0 0 0 {name=Nd1p model=pmos_rvt nfin=1}
C {lab_pin.sym} 560 -30 0 0 {name=l9 lab=d1}
C {lab_pin.sym} 520 0 0 0 {name=l10 lab=ckb}
C {lab_pin.sym} 560 30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 560 0 0 0 {name=l12 lab=vdd}
C {nfet.sym} 710 0 0 0 {name=Nd1n model=nmos_rvt nfin=1}
C {lab_pin.sym} 730 -30 0 0 {name=l13 lab=d1}
C {lab_pin.sym} 690 0 0 0 {name=l14 lab=ckb}
C {lab_pin.sym} 730 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 730 0 0 0 {name=l16 lab=vss}
T {sets the width} 820 -75 0 0 0.2 0.2 {}
C {capa.sym} 880 0 0 0 {name=Cd1 value="'2f*cscale'"}
C {lab_pin.sym} 880 -30 0 0 {name=l17 lab=d1}
C {lab_pin.sym} 880 30 0 0 {name=l18 lab=vss}
C {pfet.sym} 1050 0 0 0 {name=Nd2p model=pmos_rvt nfin=1}
C {lab_pin.sym} 1070 -30 0 0 {name=l19 lab=d2}
C {lab_pin.sym} 1030 0 0 0 {name=l20 lab=d1}
C {lab_pin.sym} 1070 30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1070 0 0 0 {name=l22 lab=vdd}
C {nfet.sym} 1220 0 0 0 {name=Nd2n model=nmos_rvt nfin=1}
C {lab_pin.sym} 1240 -30 0 0 {name=l23 lab=d2}
C {lab_pin.sym} 1200 0 0 0 {name=l24 lab=d1}
C {lab_pin.sym} 1240 30 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 1240 0 0 0 {name=l26 lab=vss}
C {capa.sym} 1390 0 0 0 {name=Cd2 value="'2f*cscale'"}
C {lab_pin.sym} 1390 -30 0 0 {name=l27 lab=d2}
C {lab_pin.sym} 1390 30 0 0 {name=l28 lab=vss}
C {pfet.sym} 1560 0 0 0 {name=Nd3p model=pmos_rvt nfin=1}
C {lab_pin.sym} 1580 -30 0 0 {name=l29 lab=d3}
C {lab_pin.sym} 1540 0 0 0 {name=l30 lab=d2}
C {lab_pin.sym} 1580 30 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l32 lab=vdd}
C {nfet.sym} 1730 0 0 0 {name=Nd3n model=nmos_rvt nfin=1}
C {lab_pin.sym} 1750 -30 0 0 {name=l33 lab=d3}
C {lab_pin.sym} 1710 0 0 0 {name=l34 lab=d2}
C {lab_pin.sym} 1750 30 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1750 0 0 0 {name=l36 lab=vss}
C {capa.sym} 1900 0 0 0 {name=Cd3 value="'2f*cscale'"}
C {lab_pin.sym} 1900 -30 0 0 {name=l37 lab=d3}
C {lab_pin.sym} 1900 30 0 0 {name=l38 lab=vss}
T {pulse while ck is low and the delayed ck still high: NAND, then a 2-fin driver} 1990 -160 0 0 0.2 0.2 {}
T {1 fin: logic} 1990 -75 0 0 0.2 0.2 {}
C {pfet.sym} 2070 0 0 0 {name=Nnap model=pmos_rvt nfin=1}
C {lab_pin.sym} 2090 -30 0 0 {name=l39 lab=pb}
C {lab_pin.sym} 2050 0 0 0 {name=l40 lab=ckb}
C {lab_pin.sym} 2090 30 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 2090 0 0 0 {name=l42 lab=vdd}
C {pfet.sym} 2240 0 0 0 {name=Nnbp model=pmos_rvt nfin=1}
C {lab_pin.sym} 2260 -30 0 0 {name=l43 lab=pb}
C {lab_pin.sym} 2220 0 0 0 {name=l44 lab=d3}
C {lab_pin.sym} 2260 30 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 2260 0 0 0 {name=l46 lab=vdd}
C {nfet.sym} 2410 0 0 0 {name=Nnan model=nmos_rvt nfin=1}
C {lab_pin.sym} 2430 -30 0 0 {name=l47 lab=pb}
C {lab_pin.sym} 2390 0 0 0 {name=l48 lab=ckb}
C {lab_pin.sym} 2430 30 0 0 {name=l49 lab=pm}
C {lab_pin.sym} 2430 0 0 0 {name=l50 lab=vss}
C {nfet.sym} 2580 0 0 0 {name=Nnbn model=nmos_rvt nfin=1}
C {lab_pin.sym} 2600 -30 0 0 {name=l51 lab=pm}
C {lab_pin.sym} 2560 0 0 0 {name=l52 lab=d3}
C {lab_pin.sym} 2600 30 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 2600 0 0 0 {name=l54 lab=vss}
T {2 fins: drives both steering gates} 2670 -75 0 0 0.2 0.2 {}
C {pfet.sym} 2750 0 0 0 {name=Noutp model=pmos_rvt nfin=2}
C {lab_pin.sym} 2770 -30 0 0 {name=l55 lab=pulse}
C {lab_pin.sym} 2730 0 0 0 {name=l56 lab=pb}
C {lab_pin.sym} 2770 30 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 2770 0 0 0 {name=l58 lab=vdd}
C {nfet.sym} 2920 0 0 0 {name=Noutn model=nmos_rvt nfin=2}
C {lab_pin.sym} 2940 -30 0 0 {name=l59 lab=pulse}
C {lab_pin.sym} 2900 0 0 0 {name=l60 lab=pb}
C {lab_pin.sym} 2940 30 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 2940 0 0 0 {name=l62 lab=vss}
T {wire load on each driven net} 3010 -160 0 0 0.2 0.2 {}
C {capa.sym} 3090 0 0 0 {name=Cw0 value="'cwire*cscale'"}
C {lab_pin.sym} 3090 -30 0 0 {name=l63 lab=ckb}
C {lab_pin.sym} 3090 30 0 0 {name=l64 lab=vss}
C {capa.sym} 3260 0 0 0 {name=Cw1 value="'cwire*cscale'"}
C {lab_pin.sym} 3260 -30 0 0 {name=l65 lab=d1}
C {lab_pin.sym} 3260 30 0 0 {name=l66 lab=vss}
C {capa.sym} 3430 0 0 0 {name=Cw2 value="'cwire*cscale'"}
C {lab_pin.sym} 3430 -30 0 0 {name=l67 lab=d2}
C {lab_pin.sym} 3430 30 0 0 {name=l68 lab=vss}
C {capa.sym} 3600 0 0 0 {name=Cw3 value="'cwire*cscale'"}
C {lab_pin.sym} 3600 -30 0 0 {name=l69 lab=d3}
C {lab_pin.sym} 3600 30 0 0 {name=l70 lab=vss}
C {capa.sym} 3770 0 0 0 {name=Cw4 value="'cwire*cscale'"}
C {lab_pin.sym} 3770 -30 0 0 {name=l71 lab=pb}
C {lab_pin.sym} 3770 30 0 0 {name=l72 lab=vss}
C {capa.sym} 3940 0 0 0 {name=Cw5 value="'cwire*cscale'"}
C {lab_pin.sym} 3940 -30 0 0 {name=l73 lab=pulse}
C {lab_pin.sym} 3940 30 0 0 {name=l74 lab=vss}
