v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -400 -240 0 0 {name=p2 lab=CKP}
C {devices/ipin.sym} -400 -180 0 0 {name=p3 lab=CKN}
C {devices/opin.sym} -400 -120 0 0 {name=p4 lab=Q}
C {devices/opin.sym} -400 -60 0 0 {name=p5 lab=QN}
C {devices/iopin.sym} -400 0 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -400 60 0 0 {name=p7 lab=VSS}
C {devices/nfet.sym} 0 260 0 0 {name=N1 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 230 0 1 {name=l1 lab=M1}
C {devices/lab_pin.sym} 20 290 0 1 {name=l2 lab=D}
C {devices/lab_pin.sym} 20 260 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} -20 260 0 0 {name=l4 lab=CKN}
T {2 fins: input gate in series with a mux gate} -60 305 0 0 0.16 0.16 {}
C {devices/pfet.sym} 0 -260 0 0 {name=N2 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l5 lab=M1}
C {devices/lab_pin.sym} 20 -290 0 1 {name=l6 lab=D}
C {devices/lab_pin.sym} 20 -260 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} -20 -260 0 0 {name=l8 lab=CKP}
T {2 fins, as N1} -60 -215 0 0 0.16 0.16 {}
C {devices/pfet.sym} 450 -260 0 0 {name=N3 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 470 -230 0 1 {name=l9 lab=M2}
C {devices/lab_pin.sym} 470 -290 0 1 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 470 -260 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 430 -260 0 0 {name=l12 lab=M1}
T {2 fins: drives the slave gate and keeper} 390 -215 0 0 0.16 0.16 {}
C {devices/nfet.sym} 450 260 0 0 {name=N4 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 470 230 0 1 {name=l13 lab=M2}
C {devices/lab_pin.sym} 470 290 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 470 260 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 430 260 0 0 {name=l16 lab=M1}
T {2 fins, as N3} 390 305 0 0 0.16 0.16 {}
C {devices/pfet.sym} 900 -520 0 0 {name=N5 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 920 -490 0 1 {name=l17 lab=MP}
C {devices/lab_pin.sym} 920 -550 0 1 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 920 -520 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 880 -520 0 0 {name=l20 lab=M2}
T {1 fin: weak keeper, the input gate wins} 840 -475 0 0 0.16 0.16 {}
C {devices/pfet.sym} 900 -260 0 0 {name=N6 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 920 -230 0 1 {name=l21 lab=M1}
C {devices/lab_pin.sym} 920 -290 0 1 {name=l22 lab=MP}
C {devices/lab_pin.sym} 920 -260 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 880 -260 0 0 {name=l24 lab=CKN}
T {1 fin: keeper clock gate} 840 -215 0 0 0.16 0.16 {}
C {devices/nfet.sym} 900 260 0 0 {name=N7 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 920 230 0 1 {name=l25 lab=M1}
C {devices/lab_pin.sym} 920 290 0 1 {name=l26 lab=MN}
C {devices/lab_pin.sym} 920 260 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 880 260 0 0 {name=l28 lab=CKP}
T {1 fin: keeper clock gate} 840 305 0 0 0.16 0.16 {}
C {devices/nfet.sym} 900 520 0 0 {name=N8 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 920 490 0 1 {name=l29 lab=MN}
C {devices/lab_pin.sym} 920 550 0 1 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 920 520 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 880 520 0 0 {name=l32 lab=M2}
T {1 fin: weak keeper, the input gate wins} 840 565 0 0 0.16 0.16 {}
C {devices/nfet.sym} 1350 260 0 0 {name=N9 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 1370 230 0 1 {name=l33 lab=S1}
C {devices/lab_pin.sym} 1370 290 0 1 {name=l34 lab=M2}
C {devices/lab_pin.sym} 1370 260 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 1330 260 0 0 {name=l36 lab=CKP}
T {2 fins: slave gate, sets clock to output} 1290 305 0 0 0.16 0.16 {}
C {devices/pfet.sym} 1350 -260 0 0 {name=N10 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 1370 -230 0 1 {name=l37 lab=S1}
C {devices/lab_pin.sym} 1370 -290 0 1 {name=l38 lab=M2}
C {devices/lab_pin.sym} 1370 -260 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 1330 -260 0 0 {name=l40 lab=CKN}
T {2 fins, as N9} 1290 -215 0 0 0.16 0.16 {}
C {devices/pfet.sym} 1800 -260 0 0 {name=N11 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 1820 -230 0 1 {name=l41 lab=Q}
C {devices/lab_pin.sym} 1820 -290 0 1 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 1820 -260 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 1780 -260 0 0 {name=l44 lab=S1}
T {2 fins: Q drives up to seven mux selects or the MC line} 1740 -215 0 0 0.16 0.16 {}
C {devices/nfet.sym} 1800 260 0 0 {name=N12 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l45 lab=Q}
C {devices/lab_pin.sym} 1820 290 0 1 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 1820 260 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1780 260 0 0 {name=l48 lab=S1}
T {2 fins, as N11} 1740 305 0 0 0.16 0.16 {}
C {devices/pfet.sym} 2250 -520 0 0 {name=N13 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 2270 -490 0 1 {name=l49 lab=SP}
C {devices/lab_pin.sym} 2270 -550 0 1 {name=l50 lab=VDD}
C {devices/lab_pin.sym} 2270 -520 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 2230 -520 0 0 {name=l52 lab=Q}
T {1 fin: weak keeper, the slave gate wins} 2190 -475 0 0 0.16 0.16 {}
C {devices/pfet.sym} 2250 -260 0 0 {name=N14 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 2270 -230 0 1 {name=l53 lab=S1}
C {devices/lab_pin.sym} 2270 -290 0 1 {name=l54 lab=SP}
C {devices/lab_pin.sym} 2270 -260 0 1 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 2230 -260 0 0 {name=l56 lab=CKP}
T {1 fin: keeper clock gate} 2190 -215 0 0 0.16 0.16 {}
C {devices/nfet.sym} 2250 260 0 0 {name=N15 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 2270 230 0 1 {name=l57 lab=S1}
C {devices/lab_pin.sym} 2270 290 0 1 {name=l58 lab=SN}
C {devices/lab_pin.sym} 2270 260 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 2230 260 0 0 {name=l60 lab=CKN}
T {1 fin: keeper clock gate} 2190 305 0 0 0.16 0.16 {}
C {devices/nfet.sym} 2250 520 0 0 {name=N16 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 2270 490 0 1 {name=l61 lab=SN}
C {devices/lab_pin.sym} 2270 550 0 1 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 2270 520 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 2230 520 0 0 {name=l64 lab=Q}
T {1 fin: weak keeper, the slave gate wins} 2190 565 0 0 0.16 0.16 {}
C {devices/pfet.sym} 2700 -260 0 0 {name=N17 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 2720 -230 0 1 {name=l65 lab=QN}
C {devices/lab_pin.sym} 2720 -290 0 1 {name=l66 lab=VDD}
C {devices/lab_pin.sym} 2720 -260 0 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 2680 -260 0 0 {name=l68 lab=Q}
T {2 fins: QN drives mux selects and gates} 2640 -215 0 0 0.16 0.16 {}
C {devices/nfet.sym} 2700 260 0 0 {name=N18 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 2720 230 0 1 {name=l69 lab=QN}
C {devices/lab_pin.sym} 2720 290 0 1 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 2720 260 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 2680 260 0 0 {name=l72 lab=Q}
T {2 fins, as N17} 2640 305 0 0 0.16 0.16 {}
C {devices/capa.sym} 0 1140 0 0 {name=C1 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 0 1110 0 0 {name=l73 lab=M1}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l74 lab=VSS}
C {devices/capa.sym} 200 1140 0 0 {name=C2 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 200 1110 0 0 {name=l75 lab=D}
C {devices/lab_pin.sym} 200 1170 0 0 {name=l76 lab=VSS}
C {devices/capa.sym} 400 1140 0 0 {name=C3 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 400 1110 0 0 {name=l77 lab=M2}
C {devices/lab_pin.sym} 400 1170 0 0 {name=l78 lab=VSS}
C {devices/capa.sym} 600 1140 0 0 {name=C4 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 600 1110 0 0 {name=l79 lab=MP}
C {devices/lab_pin.sym} 600 1170 0 0 {name=l80 lab=VSS}
C {devices/capa.sym} 800 1140 0 0 {name=C5 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 800 1110 0 0 {name=l81 lab=MN}
C {devices/lab_pin.sym} 800 1170 0 0 {name=l82 lab=VSS}
C {devices/capa.sym} 1000 1140 0 0 {name=C6 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 1000 1110 0 0 {name=l83 lab=S1}
C {devices/lab_pin.sym} 1000 1170 0 0 {name=l84 lab=VSS}
C {devices/capa.sym} 1200 1140 0 0 {name=C7 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 1200 1110 0 0 {name=l85 lab=Q}
C {devices/lab_pin.sym} 1200 1170 0 0 {name=l86 lab=VSS}
C {devices/capa.sym} 1400 1140 0 0 {name=C8 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 1400 1110 0 0 {name=l87 lab=SP}
C {devices/lab_pin.sym} 1400 1170 0 0 {name=l88 lab=VSS}
C {devices/capa.sym} 1600 1140 0 0 {name=C9 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 1600 1110 0 0 {name=l89 lab=SN}
C {devices/lab_pin.sym} 1600 1170 0 0 {name=l90 lab=VSS}
C {devices/capa.sym} 1800 1140 0 0 {name=C10 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 1800 1110 0 0 {name=l91 lab=QN}
C {devices/lab_pin.sym} 1800 1170 0 0 {name=l92 lab=VSS}
T {static flop, captures D on the rising edge of CKP} -400 -420 0 0 0.22 0.22 {}
T {CKN must be the complement of CKP} -400 -450 0 0 0.22 0.22 {}
T {minimum length throughout: logic levels, where matching and flicker noise do not matter} -400 -480 0 0 0.22 0.22 {}
