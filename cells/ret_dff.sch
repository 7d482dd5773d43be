v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=CK}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=D}
C {devices/opin.sym} -300 80 0 0 {name=p3 lab=Q}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=CLR}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=VSS}
C {devices/nfet.sym} 0 0 0 0 {name=Ncknn model=nmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=CKN}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=CK}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {2 fins: least load on the ring's CK} 30 40 0 0 0.15 0.15 {}
C {devices/pfet.sym} 300 0 0 0 {name=Ncknp model=pmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 320 30 0 0 {name=l5 lab=CKN}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 280 0 0 0 {name=l7 lab=CK}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=VDD}
T {2 fins: least load on the ring's CK} 330 40 0 0 0.15 0.15 {}
C {devices/nfet.sym} 600 0 0 0 {name=Nckpn model=nmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=CKP}
C {devices/lab_pin.sym} 620 30 0 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 580 0 0 0 {name=l11 lab=CKN}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
T {2 fins: sharp local clock for four gates} 630 40 0 0 0.15 0.15 {}
C {devices/pfet.sym} 900 0 0 0 {name=Nckpp model=pmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 920 30 0 0 {name=l13 lab=CKP}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 880 0 0 0 {name=l15 lab=CKN}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=VDD}
T {2 fins: sharp local clock for four gates} 930 40 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 200 0 0 {name=Nmpassn model=nmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 20 170 0 0 {name=l17 lab=MASTER}
C {devices/lab_pin.sym} 20 230 0 0 {name=l18 lab=D}
C {devices/lab_pin.sym} -20 200 0 0 {name=l19 lab=CKP}
C {devices/lab_pin.sym} 20 200 0 0 {name=l20 lab=VSS}
T {master input, open while CK is high} 30 240 0 0 0.15 0.15 {}
C {devices/pfet.sym} 300 200 0 0 {name=Nmpassp model=pmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 320 230 0 0 {name=l21 lab=MASTER}
C {devices/lab_pin.sym} 320 170 0 0 {name=l22 lab=D}
C {devices/lab_pin.sym} 280 200 0 0 {name=l23 lab=CKN}
C {devices/lab_pin.sym} 320 200 0 0 {name=l24 lab=VDD}
T {master input, open while CK is high} 330 240 0 0 0.15 0.15 {}
C {devices/nfet.sym} 600 200 0 0 {name=Nclrn model=nmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 620 170 0 0 {name=l25 lab=CLRB}
C {devices/lab_pin.sym} 620 230 0 0 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 580 200 0 0 {name=l27 lab=CLR}
C {devices/lab_pin.sym} 620 200 0 0 {name=l28 lab=VSS}
T {1 fin: CLR is slow} 630 240 0 0 0.15 0.15 {}
C {devices/pfet.sym} 900 200 0 0 {name=Nclrp model=pmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 920 230 0 0 {name=l29 lab=CLRB}
C {devices/lab_pin.sym} 920 170 0 0 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 880 200 0 0 {name=l31 lab=CLR}
C {devices/lab_pin.sym} 920 200 0 0 {name=l32 lab=VDD}
T {1 fin: CLR is slow} 930 240 0 0 0.15 0.15 {}
C {devices/pfet.sym} 0 400 0 0 {name=Nmnanda model=pmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 20 430 0 0 {name=l33 lab=MASTERN}
C {devices/lab_pin.sym} 20 370 0 0 {name=l34 lab=VDD}
C {devices/lab_pin.sym} -20 400 0 0 {name=l35 lab=MASTER}
C {devices/lab_pin.sym} 20 400 0 0 {name=l36 lab=VDD}
T {2 fins: drives the slave through its pass gate} 30 440 0 0 0.15 0.15 {}
C {devices/pfet.sym} 300 400 0 0 {name=Nmnandc model=pmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 320 430 0 0 {name=l37 lab=MASTERN}
C {devices/lab_pin.sym} 320 370 0 0 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 280 400 0 0 {name=l39 lab=CLRB}
C {devices/lab_pin.sym} 320 400 0 0 {name=l40 lab=VDD}
T {2 fins: holds MASTERN high in clear} 330 440 0 0 0.15 0.15 {}
C {devices/nfet.sym} 600 400 0 0 {name=Nmnandna model=nmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 620 370 0 0 {name=l41 lab=MASTERN}
C {devices/lab_pin.sym} 620 430 0 0 {name=l42 lab=STACK}
C {devices/lab_pin.sym} 580 400 0 0 {name=l43 lab=MASTER}
C {devices/lab_pin.sym} 620 400 0 0 {name=l44 lab=VSS}
T {2 fins: series pair, fall within 15 ps} 630 440 0 0 0.15 0.15 {}
C {devices/nfet.sym} 900 400 0 0 {name=Nmnandnc model=nmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 920 370 0 0 {name=l45 lab=STACK}
C {devices/lab_pin.sym} 920 430 0 0 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 880 400 0 0 {name=l47 lab=CLRB}
C {devices/lab_pin.sym} 920 400 0 0 {name=l48 lab=VSS}
T {2 fins: series pair, fall within 15 ps} 930 440 0 0 0.15 0.15 {}
C {devices/pfet.sym} 0 600 0 0 {name=Nmholdpa model=pmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 20 630 0 0 {name=l49 lab=MHOLDP}
C {devices/lab_pin.sym} 20 570 0 0 {name=l50 lab=VDD}
C {devices/lab_pin.sym} -20 600 0 0 {name=l51 lab=MASTERN}
C {devices/lab_pin.sym} 20 600 0 0 {name=l52 lab=VDD}
T {1 fin: keeper, off while the master is open} 30 640 0 0 0.15 0.15 {}
C {devices/pfet.sym} 300 600 0 0 {name=Nmholdpb model=pmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 320 630 0 0 {name=l53 lab=MASTER}
C {devices/lab_pin.sym} 320 570 0 0 {name=l54 lab=MHOLDP}
C {devices/lab_pin.sym} 280 600 0 0 {name=l55 lab=CKP}
C {devices/lab_pin.sym} 320 600 0 0 {name=l56 lab=VDD}
T {1 fin: keeper, off while the master is open} 330 640 0 0 0.15 0.15 {}
C {devices/nfet.sym} 600 600 0 0 {name=Nmholdnb model=nmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 620 570 0 0 {name=l57 lab=MASTER}
C {devices/lab_pin.sym} 620 630 0 0 {name=l58 lab=MHOLDN}
C {devices/lab_pin.sym} 580 600 0 0 {name=l59 lab=CKN}
C {devices/lab_pin.sym} 620 600 0 0 {name=l60 lab=VSS}
T {1 fin: keeper, off while the master is open} 630 640 0 0 0.15 0.15 {}
C {devices/nfet.sym} 900 600 0 0 {name=Nmholdna model=nmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 920 570 0 0 {name=l61 lab=MHOLDN}
C {devices/lab_pin.sym} 920 630 0 0 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 880 600 0 0 {name=l63 lab=MASTERN}
C {devices/lab_pin.sym} 920 600 0 0 {name=l64 lab=VSS}
T {1 fin: keeper, off while the master is open} 930 640 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 800 0 0 {name=Nspassn model=nmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 20 770 0 0 {name=l65 lab=SLAVE}
C {devices/lab_pin.sym} 20 830 0 0 {name=l66 lab=MASTERN}
C {devices/lab_pin.sym} -20 800 0 0 {name=l67 lab=CKN}
C {devices/lab_pin.sym} 20 800 0 0 {name=l68 lab=VSS}
T {2 fins: slave input, open while CK is low} 30 840 0 0 0.15 0.15 {}
C {devices/pfet.sym} 300 800 0 0 {name=Nspassp model=pmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 320 830 0 0 {name=l69 lab=SLAVE}
C {devices/lab_pin.sym} 320 770 0 0 {name=l70 lab=MASTERN}
C {devices/lab_pin.sym} 280 800 0 0 {name=l71 lab=CKP}
C {devices/lab_pin.sym} 320 800 0 0 {name=l72 lab=VDD}
T {2 fins: slave input, open while CK is low} 330 840 0 0 0.15 0.15 {}
C {devices/nfet.sym} 600 800 0 0 {name=Nsinvn model=nmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 620 770 0 0 {name=l73 lab=SLAVEN}
C {devices/lab_pin.sym} 620 830 0 0 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 580 800 0 0 {name=l75 lab=SLAVE}
C {devices/lab_pin.sym} 620 800 0 0 {name=l76 lab=VSS}
T {1 fin: feeds the keeper only} 630 840 0 0 0.15 0.15 {}
C {devices/pfet.sym} 900 800 0 0 {name=Nsinvp model=pmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 920 830 0 0 {name=l77 lab=SLAVEN}
C {devices/lab_pin.sym} 920 770 0 0 {name=l78 lab=VDD}
C {devices/lab_pin.sym} 880 800 0 0 {name=l79 lab=SLAVE}
C {devices/lab_pin.sym} 920 800 0 0 {name=l80 lab=VDD}
T {1 fin: feeds the keeper only} 930 840 0 0 0.15 0.15 {}
C {devices/pfet.sym} 0 1000 0 0 {name=Nsholdpa model=pmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l81 lab=SHOLDP}
C {devices/lab_pin.sym} 20 970 0 0 {name=l82 lab=VDD}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l83 lab=SLAVEN}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l84 lab=VDD}
T {1 fin: keeper, off while the slave is open} 30 1040 0 0 0.15 0.15 {}
C {devices/pfet.sym} 300 1000 0 0 {name=Nsholdpb model=pmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 320 1030 0 0 {name=l85 lab=SLAVE}
C {devices/lab_pin.sym} 320 970 0 0 {name=l86 lab=SHOLDP}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l87 lab=CKN}
C {devices/lab_pin.sym} 320 1000 0 0 {name=l88 lab=VDD}
T {1 fin: keeper, off while the slave is open} 330 1040 0 0 0.15 0.15 {}
C {devices/nfet.sym} 600 1000 0 0 {name=Nsholdnb model=nmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 620 970 0 0 {name=l89 lab=SLAVE}
C {devices/lab_pin.sym} 620 1030 0 0 {name=l90 lab=SHOLDN}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l91 lab=CKP}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l92 lab=VSS}
T {1 fin: keeper, off while the slave is open} 630 1040 0 0 0.15 0.15 {}
C {devices/nfet.sym} 900 1000 0 0 {name=Nsholdna model=nmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 920 970 0 0 {name=l93 lab=SHOLDN}
C {devices/lab_pin.sym} 920 1030 0 0 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l95 lab=SLAVEN}
C {devices/lab_pin.sym} 920 1000 0 0 {name=l96 lab=VSS}
T {1 fin: keeper, off while the slave is open} 930 1040 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 1200 0 0 {name=Noutn model=nmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l97 lab=Q}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l98 lab=VSS}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l99 lab=SLAVE}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l100 lab=VSS}
T {2 fins: Q settles 25 ps after the falling edge} 30 1240 0 0 0.15 0.15 {}
C {devices/pfet.sym} 300 1200 0 0 {name=Noutp model=pmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 320 1230 0 0 {name=l101 lab=Q}
C {devices/lab_pin.sym} 320 1170 0 0 {name=l102 lab=VDD}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l103 lab=SLAVE}
C {devices/lab_pin.sym} 320 1200 0 0 {name=l104 lab=VDD}
T {2 fins: Q settles 25 ps after the falling edge} 330 1240 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 1500 0 0 {name=C1 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 0 1470 0 0 {name=l105 lab=CKN}
C {devices/lab_pin.sym} 0 1530 0 0 {name=l106 lab=VSS}
C {devices/capa.sym} 150 1500 0 0 {name=C2 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 150 1470 0 0 {name=l107 lab=CKP}
C {devices/lab_pin.sym} 150 1530 0 0 {name=l108 lab=VSS}
C {devices/capa.sym} 300 1500 0 0 {name=C3 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 300 1470 0 0 {name=l109 lab=MASTER}
C {devices/lab_pin.sym} 300 1530 0 0 {name=l110 lab=VSS}
C {devices/capa.sym} 450 1500 0 0 {name=C4 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 450 1470 0 0 {name=l111 lab=D}
C {devices/lab_pin.sym} 450 1530 0 0 {name=l112 lab=VSS}
C {devices/capa.sym} 600 1500 0 0 {name=C5 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 600 1470 0 0 {name=l113 lab=CLRB}
C {devices/lab_pin.sym} 600 1530 0 0 {name=l114 lab=VSS}
C {devices/capa.sym} 750 1500 0 0 {name=C6 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 750 1470 0 0 {name=l115 lab=MASTERN}
C {devices/lab_pin.sym} 750 1530 0 0 {name=l116 lab=VSS}
C {devices/capa.sym} 900 1500 0 0 {name=C7 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 900 1470 0 0 {name=l117 lab=STACK}
C {devices/lab_pin.sym} 900 1530 0 0 {name=l118 lab=VSS}
C {devices/capa.sym} 1050 1500 0 0 {name=C8 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 1050 1470 0 0 {name=l119 lab=MHOLDP}
C {devices/lab_pin.sym} 1050 1530 0 0 {name=l120 lab=VSS}
C {devices/capa.sym} 0 1620 0 0 {name=C9 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 0 1590 0 0 {name=l121 lab=MHOLDN}
C {devices/lab_pin.sym} 0 1650 0 0 {name=l122 lab=VSS}
C {devices/capa.sym} 150 1620 0 0 {name=C10 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 150 1590 0 0 {name=l123 lab=SLAVE}
C {devices/lab_pin.sym} 150 1650 0 0 {name=l124 lab=VSS}
C {devices/capa.sym} 300 1620 0 0 {name=C11 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 300 1590 0 0 {name=l125 lab=SLAVEN}
C {devices/lab_pin.sym} 300 1650 0 0 {name=l126 lab=VSS}
C {devices/capa.sym} 450 1620 0 0 {name=C12 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 450 1590 0 0 {name=l127 lab=SHOLDP}
C {devices/lab_pin.sym} 450 1650 0 0 {name=l128 lab=VSS}
C {devices/capa.sym} 600 1620 0 0 {name=C13 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 600 1590 0 0 {name=l129 lab=SHOLDN}
C {devices/lab_pin.sym} 600 1650 0 0 {name=l130 lab=VSS}
C {devices/capa.sym} 750 1620 0 0 {name=C14 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 750 1590 0 0 {name=l131 lab=Q}
C {devices/lab_pin.sym} 750 1650 0 0 {name=l132 lab=VSS}
T {flop on the falling edge of CK, Q cleared while CLR is high} -300 -120 0 0 0.25 0.25 {}
T {the clear acts on the master only, so Q falls only while CK is low} -300 -150 0 0 0.25 0.25 {}
