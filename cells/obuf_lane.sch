v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=CK}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=EN}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=INH}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=PASS}
C {devices/opin.sym} -300 160 0 0 {name=p5 lab=Q}
C {devices/opin.sym} -300 200 0 0 {name=p6 lab=NG}
C {devices/iopin.sym} -300 240 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -300 280 0 0 {name=p8 lab=VSS}
C {devices/nfet.sym} 0 0 0 0 {name=Nenbn model=nmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=ENB}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=EN}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {1 fin: request path has a whole period} 30 40 0 0 0.15 0.15 {}
C {devices/pfet.sym} 300 0 0 0 {name=Nenbp model=pmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 320 30 0 0 {name=l5 lab=ENB}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 280 0 0 0 {name=l7 lab=EN}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=VDD}
T {1 fin: request path has a whole period} 330 40 0 0 0.15 0.15 {}
C {devices/pfet.sym} 600 0 0 0 {name=Nreqpa model=pmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 620 30 0 0 {name=l9 lab=REQMID}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 580 0 0 0 {name=l11 lab=ENB}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=VDD}
T {2 fins: series pair of the NOR} 630 40 0 0 0.15 0.15 {}
C {devices/pfet.sym} 900 0 0 0 {name=Nreqpb model=pmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 920 30 0 0 {name=l13 lab=D}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l14 lab=REQMID}
C {devices/lab_pin.sym} 880 0 0 0 {name=l15 lab=INH}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=VDD}
T {2 fins: series pair of the NOR} 930 40 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 200 0 0 {name=Nreqna model=nmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 20 170 0 0 {name=l17 lab=D}
C {devices/lab_pin.sym} 20 230 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} -20 200 0 0 {name=l19 lab=ENB}
C {devices/lab_pin.sym} 20 200 0 0 {name=l20 lab=VSS}
T {1 fin: request path has a whole period} 30 240 0 0 0.15 0.15 {}
C {devices/nfet.sym} 300 200 0 0 {name=Nreqnb model=nmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 320 170 0 0 {name=l21 lab=D}
C {devices/lab_pin.sym} 320 230 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 280 200 0 0 {name=l23 lab=INH}
C {devices/lab_pin.sym} 320 200 0 0 {name=l24 lab=VSS}
T {1 fin: request path has a whole period} 330 240 0 0 0.15 0.15 {}
C {devices/nfet.sym} 600 200 0 0 {name=Ncknn model=nmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 620 170 0 0 {name=l25 lab=CKN}
C {devices/lab_pin.sym} 620 230 0 0 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 580 200 0 0 {name=l27 lab=CK}
C {devices/lab_pin.sym} 620 200 0 0 {name=l28 lab=VSS}
T {2 fins: least load on the ring's CK} 630 240 0 0 0.15 0.15 {}
C {devices/pfet.sym} 900 200 0 0 {name=Ncknp model=pmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 920 230 0 0 {name=l29 lab=CKN}
C {devices/lab_pin.sym} 920 170 0 0 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 880 200 0 0 {name=l31 lab=CK}
C {devices/lab_pin.sym} 920 200 0 0 {name=l32 lab=VDD}
T {2 fins: least load on the ring's CK} 930 240 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 400 0 0 {name=Nckpn model=nmos_rvt nfin=4 l=20n}
C {devices/lab_pin.sym} 20 370 0 0 {name=l33 lab=CKP}
C {devices/lab_pin.sym} 20 430 0 0 {name=l34 lab=VSS}
C {devices/lab_pin.sym} -20 400 0 0 {name=l35 lab=CKN}
C {devices/lab_pin.sym} 20 400 0 0 {name=l36 lab=VSS}
T {4 fins: local clock for the flop, the PASS latch and the gate} 30 440 0 0 0.15 0.15 {}
C {devices/pfet.sym} 300 400 0 0 {name=Nckpp model=pmos_rvt nfin=4 l=20n}
C {devices/lab_pin.sym} 320 430 0 0 {name=l37 lab=CKP}
C {devices/lab_pin.sym} 320 370 0 0 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 280 400 0 0 {name=l39 lab=CKN}
C {devices/lab_pin.sym} 320 400 0 0 {name=l40 lab=VDD}
T {4 fins: local clock for the flop, the PASS latch and the gate} 330 440 0 0 0.15 0.15 {}
C {devices/nfet.sym} 600 400 0 0 {name=Nmpassn model=nmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 620 370 0 0 {name=l41 lab=MASTER}
C {devices/lab_pin.sym} 620 430 0 0 {name=l42 lab=D}
C {devices/lab_pin.sym} 580 400 0 0 {name=l43 lab=CKP}
C {devices/lab_pin.sym} 620 400 0 0 {name=l44 lab=VSS}
T {master input, open while CK is high} 630 440 0 0 0.15 0.15 {}
C {devices/pfet.sym} 900 400 0 0 {name=Nmpassp model=pmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 920 430 0 0 {name=l45 lab=MASTER}
C {devices/lab_pin.sym} 920 370 0 0 {name=l46 lab=D}
C {devices/lab_pin.sym} 880 400 0 0 {name=l47 lab=CKN}
C {devices/lab_pin.sym} 920 400 0 0 {name=l48 lab=VDD}
T {master input, open while CK is high} 930 440 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 600 0 0 {name=Nminvn model=nmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 20 570 0 0 {name=l49 lab=MASTERN}
C {devices/lab_pin.sym} 20 630 0 0 {name=l50 lab=VSS}
C {devices/lab_pin.sym} -20 600 0 0 {name=l51 lab=MASTER}
C {devices/lab_pin.sym} 20 600 0 0 {name=l52 lab=VSS}
T {2 fins: drives the slave through its pass gate} 30 640 0 0 0.15 0.15 {}
C {devices/pfet.sym} 300 600 0 0 {name=Nminvp model=pmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 320 630 0 0 {name=l53 lab=MASTERN}
C {devices/lab_pin.sym} 320 570 0 0 {name=l54 lab=VDD}
C {devices/lab_pin.sym} 280 600 0 0 {name=l55 lab=MASTER}
C {devices/lab_pin.sym} 320 600 0 0 {name=l56 lab=VDD}
T {2 fins: drives the slave through its pass gate} 330 640 0 0 0.15 0.15 {}
C {devices/pfet.sym} 600 600 0 0 {name=Nmholdpa model=pmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 620 630 0 0 {name=l57 lab=MHOLDP}
C {devices/lab_pin.sym} 620 570 0 0 {name=l58 lab=VDD}
C {devices/lab_pin.sym} 580 600 0 0 {name=l59 lab=MASTERN}
C {devices/lab_pin.sym} 620 600 0 0 {name=l60 lab=VDD}
T {1 fin: keeper, off while the master is open} 630 640 0 0 0.15 0.15 {}
C {devices/pfet.sym} 900 600 0 0 {name=Nmholdpb model=pmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 920 630 0 0 {name=l61 lab=MASTER}
C {devices/lab_pin.sym} 920 570 0 0 {name=l62 lab=MHOLDP}
C {devices/lab_pin.sym} 880 600 0 0 {name=l63 lab=CKP}
C {devices/lab_pin.sym} 920 600 0 0 {name=l64 lab=VDD}
T {1 fin: keeper, off while the master is open} 930 640 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 800 0 0 {name=Nmholdnb model=nmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 20 770 0 0 {name=l65 lab=MASTER}
C {devices/lab_pin.sym} 20 830 0 0 {name=l66 lab=MHOLDN}
C {devices/lab_pin.sym} -20 800 0 0 {name=l67 lab=CKN}
C {devices/lab_pin.sym} 20 800 0 0 {name=l68 lab=VSS}
T {1 fin: keeper, off while the master is open} 30 840 0 0 0.15 0.15 {}
C {devices/nfet.sym} 300 800 0 0 {name=Nmholdna model=nmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 320 770 0 0 {name=l69 lab=MHOLDN}
C {devices/lab_pin.sym} 320 830 0 0 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 280 800 0 0 {name=l71 lab=MASTERN}
C {devices/lab_pin.sym} 320 800 0 0 {name=l72 lab=VSS}
T {1 fin: keeper, off while the master is open} 330 840 0 0 0.15 0.15 {}
C {devices/nfet.sym} 600 800 0 0 {name=Nspassn model=nmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 620 770 0 0 {name=l73 lab=SLAVE}
C {devices/lab_pin.sym} 620 830 0 0 {name=l74 lab=MASTERN}
C {devices/lab_pin.sym} 580 800 0 0 {name=l75 lab=CKN}
C {devices/lab_pin.sym} 620 800 0 0 {name=l76 lab=VSS}
T {2 fins: slave input, open while CK is low} 630 840 0 0 0.15 0.15 {}
C {devices/pfet.sym} 900 800 0 0 {name=Nspassp model=pmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 920 830 0 0 {name=l77 lab=SLAVE}
C {devices/lab_pin.sym} 920 770 0 0 {name=l78 lab=MASTERN}
C {devices/lab_pin.sym} 880 800 0 0 {name=l79 lab=CKP}
C {devices/lab_pin.sym} 920 800 0 0 {name=l80 lab=VDD}
T {2 fins: slave input, open while CK is low} 930 840 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 1000 0 0 {name=Nsinvn model=nmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 20 970 0 0 {name=l81 lab=SLAVEN}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l82 lab=VSS}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l83 lab=SLAVE}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l84 lab=VSS}
T {1 fin: feeds the keeper only} 30 1040 0 0 0.15 0.15 {}
C {devices/pfet.sym} 300 1000 0 0 {name=Nsinvp model=pmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 320 1030 0 0 {name=l85 lab=SLAVEN}
C {devices/lab_pin.sym} 320 970 0 0 {name=l86 lab=VDD}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l87 lab=SLAVE}
C {devices/lab_pin.sym} 320 1000 0 0 {name=l88 lab=VDD}
T {1 fin: feeds the keeper only} 330 1040 0 0 0.15 0.15 {}
C {devices/pfet.sym} 600 1000 0 0 {name=Nsholdpa model=pmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 620 1030 0 0 {name=l89 lab=SHOLDP}
C {devices/lab_pin.sym} 620 970 0 0 {name=l90 lab=VDD}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l91 lab=SLAVEN}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l92 lab=VDD}
T {1 fin: keeper, off while the slave is open} 630 1040 0 0 0.15 0.15 {}
C {devices/pfet.sym} 900 1000 0 0 {name=Nsholdpb model=pmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 920 1030 0 0 {name=l93 lab=SLAVE}
C {devices/lab_pin.sym} 920 970 0 0 {name=l94 lab=SHOLDP}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l95 lab=CKN}
C {devices/lab_pin.sym} 920 1000 0 0 {name=l96 lab=VDD}
T {1 fin: keeper, off while the slave is open} 930 1040 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 1200 0 0 {name=Nsholdnb model=nmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l97 lab=SLAVE}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l98 lab=SHOLDN}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l99 lab=CKP}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l100 lab=VSS}
T {1 fin: keeper, off while the slave is open} 30 1240 0 0 0.15 0.15 {}
C {devices/nfet.sym} 300 1200 0 0 {name=Nsholdna model=nmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 320 1170 0 0 {name=l101 lab=SHOLDN}
C {devices/lab_pin.sym} 320 1230 0 0 {name=l102 lab=VSS}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l103 lab=SLAVEN}
C {devices/lab_pin.sym} 320 1200 0 0 {name=l104 lab=VSS}
T {1 fin: keeper, off while the slave is open} 330 1240 0 0 0.15 0.15 {}
C {devices/nfet.sym} 600 1200 0 0 {name=Noutn model=nmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l105 lab=Q}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l106 lab=VSS}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l107 lab=SLAVE}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l108 lab=VSS}
T {2 fins: Q settles 25 ps after the falling edge} 630 1240 0 0 0.15 0.15 {}
C {devices/pfet.sym} 900 1200 0 0 {name=Noutp model=pmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 920 1230 0 0 {name=l109 lab=Q}
C {devices/lab_pin.sym} 920 1170 0 0 {name=l110 lab=VDD}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l111 lab=SLAVE}
C {devices/lab_pin.sym} 920 1200 0 0 {name=l112 lab=VDD}
T {2 fins: Q settles 25 ps after the falling edge} 930 1240 0 0 0.15 0.15 {}
C {devices/pfet.sym} 0 1400 0 0 {name=Ngatepa model=pmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l113 lab=NG}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l114 lab=VDD}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l115 lab=CKP}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l116 lab=VDD}
T {2 fins: on CKP, after the PASS latch has closed} 30 1440 0 0 0.15 0.15 {}
C {devices/pfet.sym} 300 1400 0 0 {name=Ngatepb model=pmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 320 1430 0 0 {name=l117 lab=NG}
C {devices/lab_pin.sym} 320 1370 0 0 {name=l118 lab=VDD}
C {devices/lab_pin.sym} 280 1400 0 0 {name=l119 lab=Q}
C {devices/lab_pin.sym} 320 1400 0 0 {name=l120 lab=VDD}
T {2 fins: matches the CK leg} 330 1440 0 0 0.15 0.15 {}
C {devices/pfet.sym} 600 1400 0 0 {name=Ngatepc model=pmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 620 1430 0 0 {name=l121 lab=NG}
C {devices/lab_pin.sym} 620 1370 0 0 {name=l122 lab=VDD}
C {devices/lab_pin.sym} 580 1400 0 0 {name=l123 lab=PASSL}
C {devices/lab_pin.sym} 620 1400 0 0 {name=l124 lab=VDD}
T {2 fins: matches the CK leg} 630 1440 0 0 0.15 0.15 {}
C {devices/nfet.sym} 900 1400 0 0 {name=Ngatena model=nmos_rvt nfin=4 l=20n}
C {devices/lab_pin.sym} 920 1370 0 0 {name=l125 lab=NG}
C {devices/lab_pin.sym} 920 1430 0 0 {name=l126 lab=GSTACK1}
C {devices/lab_pin.sym} 880 1400 0 0 {name=l127 lab=CKP}
C {devices/lab_pin.sym} 920 1400 0 0 {name=l128 lab=VSS}
T {4 fins: three in series, CKP on top for speed} 930 1440 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 1600 0 0 {name=Ngatenb model=nmos_rvt nfin=4 l=20n}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l129 lab=GSTACK1}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l130 lab=GSTACK2}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l131 lab=Q}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l132 lab=VSS}
T {4 fins: three in series} 30 1640 0 0 0.15 0.15 {}
C {devices/nfet.sym} 300 1600 0 0 {name=Ngatenc model=nmos_rvt nfin=4 l=20n}
C {devices/lab_pin.sym} 320 1570 0 0 {name=l133 lab=GSTACK2}
C {devices/lab_pin.sym} 320 1630 0 0 {name=l134 lab=VSS}
C {devices/lab_pin.sym} 280 1600 0 0 {name=l135 lab=PASSL}
C {devices/lab_pin.sym} 320 1600 0 0 {name=l136 lab=VSS}
T {4 fins: three in series} 330 1640 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 1900 0 0 {name=C1 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 0 1870 0 0 {name=l137 lab=ENB}
C {devices/lab_pin.sym} 0 1930 0 0 {name=l138 lab=VSS}
C {devices/capa.sym} 150 1900 0 0 {name=C2 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 150 1870 0 0 {name=l139 lab=REQMID}
C {devices/lab_pin.sym} 150 1930 0 0 {name=l140 lab=VSS}
C {devices/capa.sym} 300 1900 0 0 {name=C3 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 300 1870 0 0 {name=l141 lab=D}
C {devices/lab_pin.sym} 300 1930 0 0 {name=l142 lab=VSS}
C {devices/capa.sym} 450 1900 0 0 {name=C4 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 450 1870 0 0 {name=l143 lab=CKN}
C {devices/lab_pin.sym} 450 1930 0 0 {name=l144 lab=VSS}
C {devices/capa.sym} 600 1900 0 0 {name=C5 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 600 1870 0 0 {name=l145 lab=CKP}
C {devices/lab_pin.sym} 600 1930 0 0 {name=l146 lab=VSS}
C {devices/capa.sym} 750 1900 0 0 {name=C6 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 750 1870 0 0 {name=l147 lab=MASTER}
C {devices/lab_pin.sym} 750 1930 0 0 {name=l148 lab=VSS}
C {devices/capa.sym} 900 1900 0 0 {name=C7 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 900 1870 0 0 {name=l149 lab=MASTERN}
C {devices/lab_pin.sym} 900 1930 0 0 {name=l150 lab=VSS}
C {devices/capa.sym} 1050 1900 0 0 {name=C8 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 1050 1870 0 0 {name=l151 lab=MHOLDP}
C {devices/lab_pin.sym} 1050 1930 0 0 {name=l152 lab=VSS}
C {devices/capa.sym} 0 2020 0 0 {name=C9 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 0 1990 0 0 {name=l153 lab=MHOLDN}
C {devices/lab_pin.sym} 0 2050 0 0 {name=l154 lab=VSS}
C {devices/capa.sym} 150 2020 0 0 {name=C10 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 150 1990 0 0 {name=l155 lab=SLAVE}
C {devices/lab_pin.sym} 150 2050 0 0 {name=l156 lab=VSS}
C {devices/capa.sym} 300 2020 0 0 {name=C11 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 300 1990 0 0 {name=l157 lab=SLAVEN}
C {devices/lab_pin.sym} 300 2050 0 0 {name=l158 lab=VSS}
C {devices/capa.sym} 450 2020 0 0 {name=C12 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 450 1990 0 0 {name=l159 lab=SHOLDP}
C {devices/lab_pin.sym} 450 2050 0 0 {name=l160 lab=VSS}
C {devices/capa.sym} 600 2020 0 0 {name=C13 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 600 1990 0 0 {name=l161 lab=SHOLDN}
C {devices/lab_pin.sym} 600 2050 0 0 {name=l162 lab=VSS}
C {devices/capa.sym} 750 2020 0 0 {name=C14 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 750 1990 0 0 {name=l163 lab=Q}
C {devices/lab_pin.sym} 750 2050 0 0 {name=l164 lab=VSS}
C {devices/capa.sym} 900 2020 0 0 {name=C15 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 900 1990 0 0 {name=l165 lab=NG}
C {devices/lab_pin.sym} 900 2050 0 0 {name=l166 lab=VSS}
C {devices/capa.sym} 1050 2020 0 0 {name=C16 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 1050 1990 0 0 {name=l167 lab=GSTACK1}
C {devices/lab_pin.sym} 1050 2050 0 0 {name=l168 lab=VSS}
C {devices/capa.sym} 0 2140 0 0 {name=C17 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 0 2110 0 0 {name=l169 lab=GSTACK2}
C {devices/lab_pin.sym} 0 2170 0 0 {name=l170 lab=VSS}
C {devices/nfet.sym} 0 2400 0 0 {name=Nplpassn model=nmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l171 lab=PASSL}
C {devices/lab_pin.sym} 20 2430 0 0 {name=l172 lab=PASS}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l173 lab=CKN}
C {devices/lab_pin.sym} 20 2400 0 0 {name=l174 lab=VSS}
T {PASS latch input, open while CK is low} 30 2440 0 0 0.15 0.15 {}
C {devices/pfet.sym} 300 2400 0 0 {name=Nplpassp model=pmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 320 2430 0 0 {name=l175 lab=PASSL}
C {devices/lab_pin.sym} 320 2370 0 0 {name=l176 lab=PASS}
C {devices/lab_pin.sym} 280 2400 0 0 {name=l177 lab=CKP}
C {devices/lab_pin.sym} 320 2400 0 0 {name=l178 lab=VDD}
T {PASS latch input, open while CK is low} 330 2440 0 0 0.15 0.15 {}
C {devices/nfet.sym} 600 2400 0 0 {name=Nplinvn model=nmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 620 2370 0 0 {name=l179 lab=PASSLB}
C {devices/lab_pin.sym} 620 2430 0 0 {name=l180 lab=VSS}
C {devices/lab_pin.sym} 580 2400 0 0 {name=l181 lab=PASSL}
C {devices/lab_pin.sym} 620 2400 0 0 {name=l182 lab=VSS}
T {1 fin: feeds the keeper only} 630 2440 0 0 0.15 0.15 {}
C {devices/pfet.sym} 900 2400 0 0 {name=Nplinvp model=pmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 920 2430 0 0 {name=l183 lab=PASSLB}
C {devices/lab_pin.sym} 920 2370 0 0 {name=l184 lab=VDD}
C {devices/lab_pin.sym} 880 2400 0 0 {name=l185 lab=PASSL}
C {devices/lab_pin.sym} 920 2400 0 0 {name=l186 lab=VDD}
T {1 fin: feeds the keeper only} 930 2440 0 0 0.15 0.15 {}
C {devices/pfet.sym} 0 2600 0 0 {name=Nplholdpa model=pmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 20 2630 0 0 {name=l187 lab=PLHOLDP}
C {devices/lab_pin.sym} 20 2570 0 0 {name=l188 lab=VDD}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l189 lab=PASSLB}
C {devices/lab_pin.sym} 20 2600 0 0 {name=l190 lab=VDD}
T {1 fin: keeper, off while the latch is open} 30 2640 0 0 0.15 0.15 {}
C {devices/pfet.sym} 300 2600 0 0 {name=Nplholdpb model=pmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 320 2630 0 0 {name=l191 lab=PASSL}
C {devices/lab_pin.sym} 320 2570 0 0 {name=l192 lab=PLHOLDP}
C {devices/lab_pin.sym} 280 2600 0 0 {name=l193 lab=CKN}
C {devices/lab_pin.sym} 320 2600 0 0 {name=l194 lab=VDD}
T {1 fin: keeper, off while the latch is open} 330 2640 0 0 0.15 0.15 {}
C {devices/nfet.sym} 600 2600 0 0 {name=Nplholdnb model=nmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 620 2570 0 0 {name=l195 lab=PASSL}
C {devices/lab_pin.sym} 620 2630 0 0 {name=l196 lab=PLHOLDN}
C {devices/lab_pin.sym} 580 2600 0 0 {name=l197 lab=CKP}
C {devices/lab_pin.sym} 620 2600 0 0 {name=l198 lab=VSS}
T {1 fin: keeper, off while the latch is open} 630 2640 0 0 0.15 0.15 {}
C {devices/nfet.sym} 900 2600 0 0 {name=Nplholdna model=nmos_rvt nfin=1 l=20n}
C {devices/lab_pin.sym} 920 2570 0 0 {name=l199 lab=PLHOLDN}
C {devices/lab_pin.sym} 920 2630 0 0 {name=l200 lab=VSS}
C {devices/lab_pin.sym} 880 2600 0 0 {name=l201 lab=PASSLB}
C {devices/lab_pin.sym} 920 2600 0 0 {name=l202 lab=VSS}
T {1 fin: keeper, off while the latch is open} 930 2640 0 0 0.15 0.15 {}
C {devices/capa.sym} 150 2140 0 0 {name=C18 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 150 2110 0 0 {name=l203 lab=PASSL}
C {devices/lab_pin.sym} 150 2170 0 0 {name=l204 lab=VSS}
C {devices/capa.sym} 300 2140 0 0 {name=C19 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 300 2110 0 0 {name=l205 lab=PASSLB}
C {devices/lab_pin.sym} 300 2170 0 0 {name=l206 lab=VSS}
C {devices/capa.sym} 450 2140 0 0 {name=C20 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 450 2110 0 0 {name=l207 lab=PLHOLDP}
C {devices/lab_pin.sym} 450 2170 0 0 {name=l208 lab=VSS}
C {devices/capa.sym} 600 2140 0 0 {name=C21 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 600 2110 0 0 {name=l209 lab=PLHOLDN}
C {devices/lab_pin.sym} 600 2170 0 0 {name=l210 lab=VSS}
C {devices/capa.sym} 750 2140 0 0 {name=C22 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 750 2110 0 0 {name=l215 lab=PASS}
C {devices/lab_pin.sym} 750 2170 0 0 {name=l216 lab=VSS}
T {one lane of the output gate: Q takes EN and not INH on the falling edge of CK} -300 -120 0 0 0.25 0.25 {}
T {NG is low while CKP, Q and the latched PASS are all high. PASS is latched while CK is high and the latch closes one inverter ahead of CKP, so a PASS that falls at any time cannot cut a pulse that has begun} -300 -150 0 0 0.25 0.25 {}
