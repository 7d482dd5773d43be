v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=FORCE}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=SEL1}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=SEL0}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=V1}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=VMID}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=V2}
C {devices/ipin.sym} -400 -160 0 0 {name=p7 lab=NBIAS}
C {devices/opin.sym} 600 -120 0 0 {name=p8 lab=VZ}
C {devices/iopin.sym} 1000 -80 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} 1000 -40 0 0 {name=p10 lab=VSS}
C {devices/pfet.sym} 0 0 0 0 {name=NP1 model=pmos_rvt l=20n nfin=4}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=FORCEB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=FORCE}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {drives the 160-fin NP18} -20 45 0 0 0.15 0.15 {}
C {devices/pfet.sym} 320 0 0 0 {name=NP2 model=pmos_rvt l=20n nfin=4}
C {devices/lab_pin.sym} 340 30 0 1 {name=l5 lab=FORCEN}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=FORCEB}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8 lab=VDD}
T {drives the 80-fin NN20} 300 45 0 0 0.15 0.15 {}
C {devices/pfet.sym} 640 0 0 0 {name=NP3 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 660 30 0 1 {name=l9 lab=SEL0B}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 lab=SEL0}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 660 0 0 1 {name=l12 lab=VDD}
T {mux select} 620 45 0 0 0.15 0.15 {}
C {devices/pfet.sym} 960 0 0 0 {name=NP4 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 980 30 0 1 {name=l13 lab=SEL1B}
C {devices/lab_pin.sym} 940 0 0 0 {name=l14 lab=SEL1}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 980 0 0 1 {name=l16 lab=VDD}
T {mux select} 940 45 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1280 0 0 0 {name=NP5 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l17 lab=X}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l18 lab=SEL0}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l19 lab=VMID}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l20 lab=VDD}
T {loads only a gate} 1260 45 0 0 0.15 0.15 {}
C {devices/pfet.sym} 0 200 0 0 {name=NP6 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 230 0 1 {name=l21 lab=X}
C {devices/lab_pin.sym} -20 200 0 0 {name=l22 lab=SEL0B}
C {devices/lab_pin.sym} 20 170 0 1 {name=l23 lab=V1}
C {devices/lab_pin.sym} 20 200 0 1 {name=l24 lab=VDD}
T {loads only a gate} -20 245 0 0 0.15 0.15 {}
C {devices/pfet.sym} 320 200 0 0 {name=NP7 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 340 230 0 1 {name=l25 lab=REF}
C {devices/lab_pin.sym} 300 200 0 0 {name=l26 lab=SEL1}
C {devices/lab_pin.sym} 340 170 0 1 {name=l27 lab=X}
C {devices/lab_pin.sym} 340 200 0 1 {name=l28 lab=VDD}
T {loads only a gate} 300 245 0 0 0.15 0.15 {}
C {devices/pfet.sym} 640 200 0 0 {name=NP8 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 660 230 0 1 {name=l29 lab=REF}
C {devices/lab_pin.sym} 620 200 0 0 {name=l30 lab=SEL1B}
C {devices/lab_pin.sym} 660 170 0 1 {name=l31 lab=V2}
C {devices/lab_pin.sym} 660 200 0 1 {name=l32 lab=VDD}
T {loads only a gate} 620 245 0 0 0.15 0.15 {}
C {devices/pfet.sym} 960 200 0 0 {name=NP9 model=pmos_rvt l=40n nfin=4}
C {devices/lab_pin.sym} 980 230 0 1 {name=l33 lab=PF}
C {devices/lab_pin.sym} 940 200 0 0 {name=l34 lab=PF}
C {devices/lab_pin.sym} 980 170 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 980 200 0 1 {name=l36 lab=VDD}
T {bias diode, 10 uA} 940 245 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1280 200 0 0 {name=NP10 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1300 230 0 1 {name=l37 lab=PF}
C {devices/lab_pin.sym} 1260 200 0 0 {name=l38 lab=FORCE}
C {devices/lab_pin.sym} 1300 170 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 1300 200 0 1 {name=l40 lab=VDD}
T {off pull-up} 1260 245 0 0 0.15 0.15 {}
C {devices/pfet.sym} 0 400 0 0 {name=NP11 model=pmos_rvt l=40n nfin=4}
C {devices/lab_pin.sym} 20 430 0 1 {name=l41 lab=NT}
C {devices/lab_pin.sym} -20 400 0 0 {name=l42 lab=PF}
C {devices/lab_pin.sym} 20 370 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 20 400 0 1 {name=l44 lab=VDD}
T {10 uA into the tail diode} -20 445 0 0 0.15 0.15 {}
C {devices/pfet.sym} 320 400 0 0 {name=NP12 model=pmos_rvt l=20n nfin=16}
C {devices/lab_pin.sym} 340 430 0 1 {name=l45 lab=A}
C {devices/lab_pin.sym} 300 400 0 0 {name=l46 lab=A}
C {devices/lab_pin.sym} 340 370 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 340 400 0 1 {name=l48 lab=VDD}
T {16 fins hold A and B near VDD - 0.27 V} 300 445 0 0 0.15 0.15 {}
C {devices/pfet.sym} 640 400 0 0 {name=NP13 model=pmos_rvt l=20n nfin=16}
C {devices/lab_pin.sym} 660 430 0 1 {name=l49 lab=B}
C {devices/lab_pin.sym} 620 400 0 0 {name=l50 lab=B}
C {devices/lab_pin.sym} 660 370 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 660 400 0 1 {name=l52 lab=VDD}
T {16 fins hold A and B near VDD - 0.27 V} 620 445 0 0 0.15 0.15 {}
C {devices/pfet.sym} 960 400 0 0 {name=NP14 model=pmos_rvt l=20n nfin=16}
C {devices/lab_pin.sym} 980 430 0 1 {name=l53 lab=E1}
C {devices/lab_pin.sym} 940 400 0 0 {name=l54 lab=A}
C {devices/lab_pin.sym} 980 370 0 1 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 980 400 0 1 {name=l56 lab=VDD}
T {copy of side A} 940 445 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1280 400 0 0 {name=NP15 model=pmos_rvt l=40n nfin=2}
C {devices/lab_pin.sym} 1300 430 0 1 {name=l57 lab=F1}
C {devices/lab_pin.sym} 1260 400 0 0 {name=l58 lab=F1}
C {devices/lab_pin.sym} 1300 370 0 1 {name=l59 lab=WR}
C {devices/lab_pin.sym} 1300 400 0 1 {name=l60 lab=VDD}
T {unit of NP19} 1260 445 0 0 0.15 0.15 {}
C {devices/pfet.sym} 0 600 0 0 {name=NP25 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 630 0 1 {name=l61 lab=WR}
C {devices/lab_pin.sym} -20 600 0 0 {name=l62 lab=FORCEB}
C {devices/lab_pin.sym} 20 570 0 1 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 20 600 0 1 {name=l64 lab=VDD}
T {1/80 of NP18, keeps the mirror ratio as W drops} -20 645 0 0 0.15 0.15 {}
C {devices/pfet.sym} 320 600 0 0 {name=NP16 model=pmos_rvt l=20n nfin=16}
C {devices/lab_pin.sym} 340 630 0 1 {name=l65 lab=E2}
C {devices/lab_pin.sym} 300 600 0 0 {name=l66 lab=B}
C {devices/lab_pin.sym} 340 570 0 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 340 600 0 1 {name=l68 lab=VDD}
T {copy of side B} 300 645 0 0 0.15 0.15 {}
C {devices/pfet.sym} 640 600 0 0 {name=NP17 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 660 630 0 1 {name=l69 lab=F1}
C {devices/lab_pin.sym} 620 600 0 0 {name=l70 lab=FORCE}
C {devices/lab_pin.sym} 660 570 0 1 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 660 600 0 1 {name=l72 lab=VDD}
T {off pull-up} 620 645 0 0 0.15 0.15 {}
C {devices/pfet.sym} 960 600 0 0 {name=NP18 model=pmos_rvt l=20n nfin=160}
C {devices/lab_pin.sym} 980 630 0 1 {name=l73 lab=W}
C {devices/lab_pin.sym} 940 600 0 0 {name=l74 lab=FORCEB}
C {devices/lab_pin.sym} 980 570 0 1 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 980 600 0 1 {name=l76 lab=VDD}
T {output enable, 30 mV drop at 400 uA} 940 645 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1280 600 0 0 {name=NP19 model=pmos_rvt l=40n nfin=160}
C {devices/lab_pin.sym} 1300 630 0 1 {name=l77 lab=VZ}
C {devices/lab_pin.sym} 1260 600 0 0 {name=l78 lab=F1}
C {devices/lab_pin.sym} 1300 570 0 1 {name=l79 lab=W}
C {devices/lab_pin.sym} 1300 600 0 1 {name=l80 lab=VDD}
T {80 x NP15: 400 uA at rest, 800 uA slewing} 1260 645 0 0 0.15 0.15 {}
C {devices/pfet.sym} 0 800 0 0 {name=NP20 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 830 0 1 {name=l81 lab=Y}
C {devices/lab_pin.sym} -20 800 0 0 {name=l82 lab=FORCE}
C {devices/lab_pin.sym} 20 770 0 1 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 20 800 0 1 {name=l84 lab=VDD}
T {Y to VDD while off reverse-biases NN21} -20 845 0 0 0.15 0.15 {}
C {devices/res.sym} 0 1000 0 0 {name=R1 value="\{50k*rscale\}"}
C {devices/lab_pin.sym} 0 970 0 1 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 0 1030 0 1 {name=l86 lab=A1}
T {gain of 8 ahead of the mirrors, drop tracks 0.36 VDD} -20 1045 0 0 0.15 0.15 {}
C {devices/res.sym} 320 1000 0 0 {name=R2 value="\{50k*rscale\}"}
C {devices/lab_pin.sym} 320 970 0 1 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 320 1030 0 1 {name=l88 lab=B1}
T {gain of 8 ahead of the mirrors, drop tracks 0.36 VDD} 300 1045 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 1200 0 0 {name=NN1 model=nmos_rvt l=20n nfin=4}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l89 lab=FORCEB}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l90 lab=FORCE}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l92 lab=VSS}
T {drives the 160-fin NP18} -20 1245 0 0 0.15 0.15 {}
C {devices/nfet.sym} 320 1200 0 0 {name=NN2 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 340 1170 0 1 {name=l93 lab=FORCEN}
C {devices/lab_pin.sym} 300 1200 0 0 {name=l94 lab=FORCEB}
C {devices/lab_pin.sym} 340 1230 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 340 1200 0 1 {name=l96 lab=VSS}
T {drives the 80-fin NN20} 300 1245 0 0 0.15 0.15 {}
C {devices/nfet.sym} 640 1200 0 0 {name=NN3 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 660 1170 0 1 {name=l97 lab=SEL0B}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l98 lab=SEL0}
C {devices/lab_pin.sym} 660 1230 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 660 1200 0 1 {name=l100 lab=VSS}
T {mux select} 620 1245 0 0 0.15 0.15 {}
C {devices/nfet.sym} 960 1200 0 0 {name=NN4 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 980 1170 0 1 {name=l101 lab=SEL1B}
C {devices/lab_pin.sym} 940 1200 0 0 {name=l102 lab=SEL1}
C {devices/lab_pin.sym} 980 1230 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 980 1200 0 1 {name=l104 lab=VSS}
T {mux select} 940 1245 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1280 1200 0 0 {name=NN5 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1300 1170 0 1 {name=l105 lab=X}
C {devices/lab_pin.sym} 1260 1200 0 0 {name=l106 lab=SEL0B}
C {devices/lab_pin.sym} 1300 1230 0 1 {name=l107 lab=VMID}
C {devices/lab_pin.sym} 1300 1200 0 1 {name=l108 lab=VSS}
T {loads only a gate} 1260 1245 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 1400 0 0 {name=NN6 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l109 lab=X}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l110 lab=SEL0}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l111 lab=V1}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l112 lab=VSS}
T {loads only a gate} -20 1445 0 0 0.15 0.15 {}
C {devices/nfet.sym} 320 1400 0 0 {name=NN7 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 340 1370 0 1 {name=l113 lab=REF}
C {devices/lab_pin.sym} 300 1400 0 0 {name=l114 lab=SEL1B}
C {devices/lab_pin.sym} 340 1430 0 1 {name=l115 lab=X}
C {devices/lab_pin.sym} 340 1400 0 1 {name=l116 lab=VSS}
T {loads only a gate} 300 1445 0 0 0.15 0.15 {}
C {devices/nfet.sym} 640 1400 0 0 {name=NN8 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 660 1370 0 1 {name=l117 lab=REF}
C {devices/lab_pin.sym} 620 1400 0 0 {name=l118 lab=SEL1}
C {devices/lab_pin.sym} 660 1430 0 1 {name=l119 lab=V2}
C {devices/lab_pin.sym} 660 1400 0 1 {name=l120 lab=VSS}
T {loads only a gate} 620 1445 0 0 0.15 0.15 {}
C {devices/nfet.sym} 960 1400 0 0 {name=NN9 model=nmos_rvt l=40n nfin=4}
C {devices/lab_pin.sym} 980 1370 0 1 {name=l121 lab=BD}
C {devices/lab_pin.sym} 940 1400 0 0 {name=l122 lab=NBIAS}
C {devices/lab_pin.sym} 980 1430 0 1 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 980 1400 0 1 {name=l124 lab=VSS}
T {copy of the NBIAS diode, 10 uA while forcing} 940 1445 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1280 1400 0 0 {name=NN10 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1300 1370 0 1 {name=l125 lab=PF}
C {devices/lab_pin.sym} 1260 1400 0 0 {name=l126 lab=FORCE}
C {devices/lab_pin.sym} 1300 1430 0 1 {name=l127 lab=BD}
C {devices/lab_pin.sym} 1300 1400 0 1 {name=l128 lab=VSS}
T {bias enable} 1260 1445 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 1600 0 0 {name=NN11 model=nmos_rvt l=40n nfin=12}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l129 lab=NT}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l130 lab=NT}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l132 lab=VSS}
T {tail diode, 12 fins for weak inversion} -20 1645 0 0 0.15 0.15 {}
C {devices/nfet.sym} 320 1600 0 0 {name=NN12 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 340 1570 0 1 {name=l133 lab=NT}
C {devices/lab_pin.sym} 300 1600 0 0 {name=l134 lab=FORCEB}
C {devices/lab_pin.sym} 340 1630 0 1 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 340 1600 0 1 {name=l136 lab=VSS}
T {off pull-down} 300 1645 0 0 0.15 0.15 {}
C {devices/nfet.sym} 640 1600 0 0 {name=NN13 model=nmos_rvt l=40n nfin=12}
C {devices/lab_pin.sym} 660 1570 0 1 {name=l137 lab=TS1}
C {devices/lab_pin.sym} 620 1600 0 0 {name=l138 lab=NT}
C {devices/lab_pin.sym} 660 1630 0 1 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 660 1600 0 1 {name=l140 lab=VSS}
T {10 uA tail, saturated at 85 mV for V1} 620 1645 0 0 0.15 0.15 {}
C {devices/nfet.sym} 960 1600 0 0 {name=NN14 model=nmos_slvt l=20n nfin=16}
C {devices/lab_pin.sym} 980 1570 0 1 {name=l141 lab=A1}
C {devices/lab_pin.sym} 940 1600 0 0 {name=l142 lab=REF}
C {devices/lab_pin.sym} 980 1630 0 1 {name=l143 lab=TS1}
C {devices/lab_pin.sym} 980 1600 0 1 {name=l144 lab=VSS}
T {slvt: 0.15 V Vgs leaves the tail 85 mV at V1 on 0.665 V} 940 1645 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1280 1600 0 0 {name=NN15 model=nmos_slvt l=20n nfin=16}
C {devices/lab_pin.sym} 1300 1570 0 1 {name=l145 lab=B1}
C {devices/lab_pin.sym} 1260 1600 0 0 {name=l146 lab=VZ}
C {devices/lab_pin.sym} 1300 1630 0 1 {name=l147 lab=TS1}
C {devices/lab_pin.sym} 1300 1600 0 1 {name=l148 lab=VSS}
T {slvt: 0.15 V Vgs leaves the tail 85 mV at V1 on 0.665 V} 1260 1645 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 1800 0 0 {name=NN23 model=nmos_rvt l=40n nfin=12}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l149 lab=TS2}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l150 lab=NT}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l152 lab=VSS}
T {10 uA tail} -20 1845 0 0 0.15 0.15 {}
C {devices/nfet.sym} 320 1800 0 0 {name=NN24 model=nmos_rvt l=40n nfin=8}
C {devices/lab_pin.sym} 340 1770 0 1 {name=l153 lab=A}
C {devices/lab_pin.sym} 300 1800 0 0 {name=l154 lab=B1}
C {devices/lab_pin.sym} 340 1830 0 1 {name=l155 lab=TS2}
C {devices/lab_pin.sym} 340 1800 0 1 {name=l156 lab=VSS}
T {second pair, input level fixed near 0.64 VDD} 300 1845 0 0 0.15 0.15 {}
C {devices/nfet.sym} 640 1800 0 0 {name=NN25 model=nmos_rvt l=40n nfin=8}
C {devices/lab_pin.sym} 660 1770 0 1 {name=l157 lab=B}
C {devices/lab_pin.sym} 620 1800 0 0 {name=l158 lab=A1}
C {devices/lab_pin.sym} 660 1830 0 1 {name=l159 lab=TS2}
C {devices/lab_pin.sym} 660 1800 0 1 {name=l160 lab=VSS}
T {second pair, input level fixed near 0.64 VDD} 620 1845 0 0 0.15 0.15 {}
C {devices/nfet.sym} 960 1800 0 0 {name=NN16 model=nmos_rvt l=40n nfin=2}
C {devices/lab_pin.sym} 980 1770 0 1 {name=l161 lab=E1}
C {devices/lab_pin.sym} 940 1800 0 0 {name=l162 lab=E1}
C {devices/lab_pin.sym} 980 1830 0 1 {name=l163 lab=VSS}
C {devices/lab_pin.sym} 980 1800 0 1 {name=l164 lab=VSS}
T {diode for NN17} 940 1845 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1280 1800 0 0 {name=NN17 model=nmos_rvt l=40n nfin=2}
C {devices/lab_pin.sym} 1300 1770 0 1 {name=l165 lab=F1}
C {devices/lab_pin.sym} 1260 1800 0 0 {name=l166 lab=E1}
C {devices/lab_pin.sym} 1300 1830 0 1 {name=l167 lab=VSS}
C {devices/lab_pin.sym} 1300 1800 0 1 {name=l168 lab=VSS}
T {copy of NN16} 1260 1845 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 2000 0 0 {name=NN18 model=nmos_rvt l=40n nfin=2}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l169 lab=E2}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l170 lab=E2}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l171 lab=YR}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l172 lab=VSS}
T {unit of NN21} -20 2045 0 0 0.15 0.15 {}
C {devices/nfet.sym} 320 2000 0 0 {name=NN26 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 340 1970 0 1 {name=l173 lab=YR}
C {devices/lab_pin.sym} 300 2000 0 0 {name=l174 lab=FORCEN}
C {devices/lab_pin.sym} 340 2030 0 1 {name=l175 lab=VSS}
C {devices/lab_pin.sym} 340 2000 0 1 {name=l176 lab=VSS}
T {1/80 of NN20, keeps the mirror ratio as Y rises} 300 2045 0 0 0.15 0.15 {}
C {devices/nfet.sym} 640 2000 0 0 {name=NN19 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 660 1970 0 1 {name=l177 lab=E2}
C {devices/lab_pin.sym} 620 2000 0 0 {name=l178 lab=FORCEB}
C {devices/lab_pin.sym} 660 2030 0 1 {name=l179 lab=VSS}
C {devices/lab_pin.sym} 660 2000 0 1 {name=l180 lab=VSS}
T {off pull-down} 620 2045 0 0 0.15 0.15 {}
C {devices/nfet.sym} 960 2000 0 0 {name=NN20 model=nmos_rvt l=20n nfin=80}
C {devices/lab_pin.sym} 980 1970 0 1 {name=l181 lab=Y}
C {devices/lab_pin.sym} 940 2000 0 0 {name=l182 lab=FORCEN}
C {devices/lab_pin.sym} 980 2030 0 1 {name=l183 lab=VSS}
C {devices/lab_pin.sym} 980 2000 0 1 {name=l184 lab=VSS}
T {output enable, 30 mV drop at 400 uA} 940 2045 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1280 2000 0 0 {name=NN21 model=nmos_rvt l=40n nfin=160}
C {devices/lab_pin.sym} 1300 1970 0 1 {name=l185 lab=VZ}
C {devices/lab_pin.sym} 1260 2000 0 0 {name=l186 lab=E2}
C {devices/lab_pin.sym} 1300 2030 0 1 {name=l187 lab=Y}
C {devices/lab_pin.sym} 1300 2000 0 1 {name=l188 lab=VSS}
T {80 x NN18: 400 uA at rest, 800 uA slewing} 1260 2045 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 2200 0 0 {name=NN22 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 2170 0 1 {name=l189 lab=W}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l190 lab=FORCEB}
C {devices/lab_pin.sym} 20 2230 0 1 {name=l191 lab=VSS}
C {devices/lab_pin.sym} 20 2200 0 1 {name=l192 lab=VSS}
T {W to VSS while off reverse-biases NP19} -20 2245 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 2500 0 0 {name=CW1 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 0 2470 0 1 {name=l193 lab=A}
C {devices/lab_pin.sym} 0 2530 0 1 {name=l194 lab=VSS}
C {devices/capa.sym} 100 2500 0 0 {name=CW2 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 100 2470 0 1 {name=l195 lab=A1}
C {devices/lab_pin.sym} 100 2530 0 1 {name=l196 lab=VSS}
C {devices/capa.sym} 200 2500 0 0 {name=CW3 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 200 2470 0 1 {name=l197 lab=B}
C {devices/lab_pin.sym} 200 2530 0 1 {name=l198 lab=VSS}
C {devices/capa.sym} 300 2500 0 0 {name=CW4 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 300 2470 0 1 {name=l199 lab=B1}
C {devices/lab_pin.sym} 300 2530 0 1 {name=l200 lab=VSS}
C {devices/capa.sym} 400 2500 0 0 {name=CW5 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 400 2470 0 1 {name=l201 lab=BD}
C {devices/lab_pin.sym} 400 2530 0 1 {name=l202 lab=VSS}
C {devices/capa.sym} 500 2500 0 0 {name=CW6 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 500 2470 0 1 {name=l203 lab=E1}
C {devices/lab_pin.sym} 500 2530 0 1 {name=l204 lab=VSS}
C {devices/capa.sym} 600 2500 0 0 {name=CW7 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 600 2470 0 1 {name=l205 lab=E2}
C {devices/lab_pin.sym} 600 2530 0 1 {name=l206 lab=VSS}
C {devices/capa.sym} 700 2500 0 0 {name=CW8 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 700 2470 0 1 {name=l207 lab=F1}
C {devices/lab_pin.sym} 700 2530 0 1 {name=l208 lab=VSS}
C {devices/capa.sym} 800 2500 0 0 {name=CW9 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 800 2470 0 1 {name=l209 lab=FORCEB}
C {devices/lab_pin.sym} 800 2530 0 1 {name=l210 lab=VSS}
C {devices/capa.sym} 900 2500 0 0 {name=CW10 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 900 2470 0 1 {name=l211 lab=FORCEN}
C {devices/lab_pin.sym} 900 2530 0 1 {name=l212 lab=VSS}
C {devices/capa.sym} 0 2620 0 0 {name=CW11 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 0 2590 0 1 {name=l213 lab=NT}
C {devices/lab_pin.sym} 0 2650 0 1 {name=l214 lab=VSS}
C {devices/capa.sym} 100 2620 0 0 {name=CW12 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 100 2590 0 1 {name=l215 lab=PF}
C {devices/lab_pin.sym} 100 2650 0 1 {name=l216 lab=VSS}
C {devices/capa.sym} 200 2620 0 0 {name=CW13 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 200 2590 0 1 {name=l217 lab=REF}
C {devices/lab_pin.sym} 200 2650 0 1 {name=l218 lab=VSS}
C {devices/capa.sym} 300 2620 0 0 {name=CW14 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 300 2590 0 1 {name=l219 lab=SEL0B}
C {devices/lab_pin.sym} 300 2650 0 1 {name=l220 lab=VSS}
C {devices/capa.sym} 400 2620 0 0 {name=CW15 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 400 2590 0 1 {name=l221 lab=SEL1B}
C {devices/lab_pin.sym} 400 2650 0 1 {name=l222 lab=VSS}
C {devices/capa.sym} 500 2620 0 0 {name=CW16 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 500 2590 0 1 {name=l223 lab=TS1}
C {devices/lab_pin.sym} 500 2650 0 1 {name=l224 lab=VSS}
C {devices/capa.sym} 600 2620 0 0 {name=CW17 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 600 2590 0 1 {name=l225 lab=TS2}
C {devices/lab_pin.sym} 600 2650 0 1 {name=l226 lab=VSS}
C {devices/capa.sym} 700 2620 0 0 {name=CW18 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 700 2590 0 1 {name=l227 lab=V1}
C {devices/lab_pin.sym} 700 2650 0 1 {name=l228 lab=VSS}
C {devices/capa.sym} 800 2620 0 0 {name=CW19 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 800 2590 0 1 {name=l229 lab=V2}
C {devices/lab_pin.sym} 800 2650 0 1 {name=l230 lab=VSS}
C {devices/capa.sym} 900 2620 0 0 {name=CW20 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 900 2590 0 1 {name=l231 lab=VMID}
C {devices/lab_pin.sym} 900 2650 0 1 {name=l232 lab=VSS}
C {devices/capa.sym} 0 2740 0 0 {name=CW21 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 0 2710 0 1 {name=l233 lab=VZ}
C {devices/lab_pin.sym} 0 2770 0 1 {name=l234 lab=VSS}
C {devices/capa.sym} 100 2740 0 0 {name=CW22 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 100 2710 0 1 {name=l235 lab=W}
C {devices/lab_pin.sym} 100 2770 0 1 {name=l236 lab=VSS}
C {devices/capa.sym} 200 2740 0 0 {name=CW23 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 200 2710 0 1 {name=l237 lab=WR}
C {devices/lab_pin.sym} 200 2770 0 1 {name=l238 lab=VSS}
C {devices/capa.sym} 300 2740 0 0 {name=CW24 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 300 2710 0 1 {name=l239 lab=X}
C {devices/lab_pin.sym} 300 2770 0 1 {name=l240 lab=VSS}
C {devices/capa.sym} 400 2740 0 0 {name=CW25 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 400 2710 0 1 {name=l241 lab=Y}
C {devices/lab_pin.sym} 400 2770 0 1 {name=l242 lab=VSS}
C {devices/capa.sym} 500 2740 0 0 {name=CW26 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 500 2710 0 1 {name=l243 lab=YR}
C {devices/lab_pin.sym} 500 2770 0 1 {name=l244 lab=VSS}
T {0.15 fF wire load on every driven net} 0 2860 0 0 0.2 0.2 {}
