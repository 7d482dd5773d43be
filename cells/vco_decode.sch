v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 200 0 0 {name=p1 lab=BAND3}
C {devices/ipin.sym} -300 240 0 0 {name=p2 lab=BAND2}
C {devices/ipin.sym} -300 280 0 0 {name=p3 lab=BAND1}
C {devices/ipin.sym} -300 320 0 0 {name=p4 lab=BAND0}
C {devices/opin.sym} -300 360 0 0 {name=p5 lab=T15}
C {devices/opin.sym} -300 400 0 0 {name=p6 lab=T14}
C {devices/opin.sym} -300 440 0 0 {name=p7 lab=T13}
C {devices/opin.sym} -300 480 0 0 {name=p8 lab=T12}
C {devices/opin.sym} -300 520 0 0 {name=p9 lab=T11}
C {devices/opin.sym} -300 560 0 0 {name=p10 lab=T10}
C {devices/opin.sym} -300 600 0 0 {name=p11 lab=T9}
C {devices/opin.sym} -300 640 0 0 {name=p12 lab=T8}
C {devices/opin.sym} -300 680 0 0 {name=p13 lab=T7}
C {devices/opin.sym} -300 720 0 0 {name=p14 lab=T6}
C {devices/opin.sym} -300 760 0 0 {name=p15 lab=T5}
C {devices/opin.sym} -300 800 0 0 {name=p16 lab=T4}
C {devices/opin.sym} -300 840 0 0 {name=p17 lab=T3}
C {devices/opin.sym} -300 880 0 0 {name=p18 lab=T2}
C {devices/opin.sym} -300 920 0 0 {name=p19 lab=T1}
C {devices/iopin.sym} -300 960 0 0 {name=p20 lab=VDD}
C {devices/iopin.sym} -300 1000 0 0 {name=p21 lab=VSS}
C {devices/pfet.sym} 0 200 0 0 {name=N1 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 230 0 1 {name=l1 lab=a1_p}
C {devices/lab_pin.sym} -20 200 0 0 {name=l2 lab=BAND1}
C {devices/lab_pin.sym} 20 170 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 200 0 1 {name=l4 lab=VDD}
C {devices/pfet.sym} 420 200 0 0 {name=N2 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 440 230 0 1 {name=l5 lab=a1}
C {devices/lab_pin.sym} 400 200 0 0 {name=l6 lab=BAND0}
C {devices/lab_pin.sym} 440 170 0 1 {name=l7 lab=a1_p}
C {devices/lab_pin.sym} 440 200 0 1 {name=l8 lab=VDD}
C {devices/nfet.sym} 840 200 0 0 {name=N3 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 860 170 0 1 {name=l9 lab=a1}
C {devices/lab_pin.sym} 820 200 0 0 {name=l10 lab=BAND1}
C {devices/lab_pin.sym} 860 230 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 860 200 0 1 {name=l12 lab=VSS}
C {devices/nfet.sym} 1260 200 0 0 {name=N4 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1280 170 0 1 {name=l13 lab=a1}
C {devices/lab_pin.sym} 1240 200 0 0 {name=l14 lab=BAND0}
C {devices/lab_pin.sym} 1280 230 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1280 200 0 1 {name=l16 lab=VSS}
C {devices/pfet.sym} 1680 200 0 0 {name=N5 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1700 230 0 1 {name=l17 lab=a3}
C {devices/lab_pin.sym} 1660 200 0 0 {name=l18 lab=BAND1}
C {devices/lab_pin.sym} 1700 170 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 1700 200 0 1 {name=l20 lab=VDD}
C {devices/pfet.sym} 2100 200 0 0 {name=N6 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 2120 230 0 1 {name=l21 lab=a3}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l22 lab=BAND0}
C {devices/lab_pin.sym} 2120 170 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 2120 200 0 1 {name=l24 lab=VDD}
C {devices/nfet.sym} 0 420 0 0 {name=N7 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 390 0 1 {name=l25 lab=a3}
C {devices/lab_pin.sym} -20 420 0 0 {name=l26 lab=BAND1}
C {devices/lab_pin.sym} 20 450 0 1 {name=l27 lab=a3_n}
C {devices/lab_pin.sym} 20 420 0 1 {name=l28 lab=VSS}
C {devices/nfet.sym} 420 420 0 0 {name=N8 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 440 390 0 1 {name=l29 lab=a3_n}
C {devices/lab_pin.sym} 400 420 0 0 {name=l30 lab=BAND0}
C {devices/lab_pin.sym} 440 450 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 440 420 0 1 {name=l32 lab=VSS}
C {devices/pfet.sym} 840 420 0 0 {name=N9 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 860 450 0 1 {name=l33 lab=a1b}
C {devices/lab_pin.sym} 820 420 0 0 {name=l34 lab=a1}
C {devices/lab_pin.sym} 860 390 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 860 420 0 1 {name=l36 lab=VDD}
C {devices/nfet.sym} 1260 420 0 0 {name=N10 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1280 390 0 1 {name=l37 lab=a1b}
C {devices/lab_pin.sym} 1240 420 0 0 {name=l38 lab=a1}
C {devices/lab_pin.sym} 1280 450 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1280 420 0 1 {name=l40 lab=VSS}
C {devices/pfet.sym} 1680 420 0 0 {name=N11 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1700 450 0 1 {name=l41 lab=a3b}
C {devices/lab_pin.sym} 1660 420 0 0 {name=l42 lab=a3}
C {devices/lab_pin.sym} 1700 390 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 1700 420 0 1 {name=l44 lab=VDD}
C {devices/nfet.sym} 2100 420 0 0 {name=N12 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 2120 390 0 1 {name=l45 lab=a3b}
C {devices/lab_pin.sym} 2080 420 0 0 {name=l46 lab=a3}
C {devices/lab_pin.sym} 2120 450 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 2120 420 0 1 {name=l48 lab=VSS}
C {devices/pfet.sym} 0 640 0 0 {name=N13 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 670 0 1 {name=l49 lab=b1_p}
C {devices/lab_pin.sym} -20 640 0 0 {name=l50 lab=BAND2}
C {devices/lab_pin.sym} 20 610 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 20 640 0 1 {name=l52 lab=VDD}
C {devices/pfet.sym} 420 640 0 0 {name=N14 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 440 670 0 1 {name=l53 lab=b1}
C {devices/lab_pin.sym} 400 640 0 0 {name=l54 lab=a1b}
C {devices/lab_pin.sym} 440 610 0 1 {name=l55 lab=b1_p}
C {devices/lab_pin.sym} 440 640 0 1 {name=l56 lab=VDD}
C {devices/nfet.sym} 840 640 0 0 {name=N15 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 860 610 0 1 {name=l57 lab=b1}
C {devices/lab_pin.sym} 820 640 0 0 {name=l58 lab=BAND2}
C {devices/lab_pin.sym} 860 670 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 860 640 0 1 {name=l60 lab=VSS}
C {devices/nfet.sym} 1260 640 0 0 {name=N16 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1280 610 0 1 {name=l61 lab=b1}
C {devices/lab_pin.sym} 1240 640 0 0 {name=l62 lab=a1b}
C {devices/lab_pin.sym} 1280 670 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1280 640 0 1 {name=l64 lab=VSS}
C {devices/pfet.sym} 1680 640 0 0 {name=N17 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1700 670 0 1 {name=l65 lab=b2_p}
C {devices/lab_pin.sym} 1660 640 0 0 {name=l66 lab=BAND2}
C {devices/lab_pin.sym} 1700 610 0 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 1700 640 0 1 {name=l68 lab=VDD}
C {devices/pfet.sym} 2100 640 0 0 {name=N18 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 2120 670 0 1 {name=l69 lab=b2}
C {devices/lab_pin.sym} 2080 640 0 0 {name=l70 lab=BAND1}
C {devices/lab_pin.sym} 2120 610 0 1 {name=l71 lab=b2_p}
C {devices/lab_pin.sym} 2120 640 0 1 {name=l72 lab=VDD}
C {devices/nfet.sym} 0 860 0 0 {name=N19 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 830 0 1 {name=l73 lab=b2}
C {devices/lab_pin.sym} -20 860 0 0 {name=l74 lab=BAND2}
C {devices/lab_pin.sym} 20 890 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 20 860 0 1 {name=l76 lab=VSS}
C {devices/nfet.sym} 420 860 0 0 {name=N20 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 440 830 0 1 {name=l77 lab=b2}
C {devices/lab_pin.sym} 400 860 0 0 {name=l78 lab=BAND1}
C {devices/lab_pin.sym} 440 890 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 440 860 0 1 {name=l80 lab=VSS}
C {devices/pfet.sym} 840 860 0 0 {name=N21 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 860 890 0 1 {name=l81 lab=b3_p}
C {devices/lab_pin.sym} 820 860 0 0 {name=l82 lab=BAND2}
C {devices/lab_pin.sym} 860 830 0 1 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 860 860 0 1 {name=l84 lab=VDD}
C {devices/pfet.sym} 1260 860 0 0 {name=N22 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1280 890 0 1 {name=l85 lab=b3}
C {devices/lab_pin.sym} 1240 860 0 0 {name=l86 lab=a3b}
C {devices/lab_pin.sym} 1280 830 0 1 {name=l87 lab=b3_p}
C {devices/lab_pin.sym} 1280 860 0 1 {name=l88 lab=VDD}
C {devices/nfet.sym} 1680 860 0 0 {name=N23 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1700 830 0 1 {name=l89 lab=b3}
C {devices/lab_pin.sym} 1660 860 0 0 {name=l90 lab=BAND2}
C {devices/lab_pin.sym} 1700 890 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 1700 860 0 1 {name=l92 lab=VSS}
C {devices/nfet.sym} 2100 860 0 0 {name=N24 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 2120 830 0 1 {name=l93 lab=b3}
C {devices/lab_pin.sym} 2080 860 0 0 {name=l94 lab=a3b}
C {devices/lab_pin.sym} 2120 890 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 2120 860 0 1 {name=l96 lab=VSS}
C {devices/pfet.sym} 0 1080 0 0 {name=N25 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 1110 0 1 {name=l97 lab=b5}
C {devices/lab_pin.sym} -20 1080 0 0 {name=l98 lab=BAND2}
C {devices/lab_pin.sym} 20 1050 0 1 {name=l99 lab=VDD}
C {devices/lab_pin.sym} 20 1080 0 1 {name=l100 lab=VDD}
C {devices/pfet.sym} 420 1080 0 0 {name=N26 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 440 1110 0 1 {name=l101 lab=b5}
C {devices/lab_pin.sym} 400 1080 0 0 {name=l102 lab=a1b}
C {devices/lab_pin.sym} 440 1050 0 1 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 440 1080 0 1 {name=l104 lab=VDD}
C {devices/nfet.sym} 840 1080 0 0 {name=N27 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 860 1050 0 1 {name=l105 lab=b5}
C {devices/lab_pin.sym} 820 1080 0 0 {name=l106 lab=BAND2}
C {devices/lab_pin.sym} 860 1110 0 1 {name=l107 lab=b5_n}
C {devices/lab_pin.sym} 860 1080 0 1 {name=l108 lab=VSS}
C {devices/nfet.sym} 1260 1080 0 0 {name=N28 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1280 1050 0 1 {name=l109 lab=b5_n}
C {devices/lab_pin.sym} 1240 1080 0 0 {name=l110 lab=a1b}
C {devices/lab_pin.sym} 1280 1110 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 1280 1080 0 1 {name=l112 lab=VSS}
C {devices/pfet.sym} 1680 1080 0 0 {name=N29 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1700 1110 0 1 {name=l113 lab=b6}
C {devices/lab_pin.sym} 1660 1080 0 0 {name=l114 lab=BAND2}
C {devices/lab_pin.sym} 1700 1050 0 1 {name=l115 lab=VDD}
C {devices/lab_pin.sym} 1700 1080 0 1 {name=l116 lab=VDD}
C {devices/pfet.sym} 2100 1080 0 0 {name=N30 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 2120 1110 0 1 {name=l117 lab=b6}
C {devices/lab_pin.sym} 2080 1080 0 0 {name=l118 lab=BAND1}
C {devices/lab_pin.sym} 2120 1050 0 1 {name=l119 lab=VDD}
C {devices/lab_pin.sym} 2120 1080 0 1 {name=l120 lab=VDD}
C {devices/nfet.sym} 0 1300 0 0 {name=N31 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l121 lab=b6}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l122 lab=BAND2}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l123 lab=b6_n}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l124 lab=VSS}
C {devices/nfet.sym} 420 1300 0 0 {name=N32 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 440 1270 0 1 {name=l125 lab=b6_n}
C {devices/lab_pin.sym} 400 1300 0 0 {name=l126 lab=BAND1}
C {devices/lab_pin.sym} 440 1330 0 1 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 440 1300 0 1 {name=l128 lab=VSS}
C {devices/pfet.sym} 840 1300 0 0 {name=N33 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 860 1330 0 1 {name=l129 lab=b7}
C {devices/lab_pin.sym} 820 1300 0 0 {name=l130 lab=BAND2}
C {devices/lab_pin.sym} 860 1270 0 1 {name=l131 lab=VDD}
C {devices/lab_pin.sym} 860 1300 0 1 {name=l132 lab=VDD}
C {devices/pfet.sym} 1260 1300 0 0 {name=N34 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1280 1330 0 1 {name=l133 lab=b7}
C {devices/lab_pin.sym} 1240 1300 0 0 {name=l134 lab=a3b}
C {devices/lab_pin.sym} 1280 1270 0 1 {name=l135 lab=VDD}
C {devices/lab_pin.sym} 1280 1300 0 1 {name=l136 lab=VDD}
C {devices/nfet.sym} 1680 1300 0 0 {name=N35 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1700 1270 0 1 {name=l137 lab=b7}
C {devices/lab_pin.sym} 1660 1300 0 0 {name=l138 lab=BAND2}
C {devices/lab_pin.sym} 1700 1330 0 1 {name=l139 lab=b7_n}
C {devices/lab_pin.sym} 1700 1300 0 1 {name=l140 lab=VSS}
C {devices/nfet.sym} 2100 1300 0 0 {name=N36 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 2120 1270 0 1 {name=l141 lab=b7_n}
C {devices/lab_pin.sym} 2080 1300 0 0 {name=l142 lab=a3b}
C {devices/lab_pin.sym} 2120 1330 0 1 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 2120 1300 0 1 {name=l144 lab=VSS}
C {devices/pfet.sym} 0 1520 0 0 {name=N37 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 1550 0 1 {name=l145 lab=b1b}
C {devices/lab_pin.sym} -20 1520 0 0 {name=l146 lab=b1}
C {devices/lab_pin.sym} 20 1490 0 1 {name=l147 lab=VDD}
C {devices/lab_pin.sym} 20 1520 0 1 {name=l148 lab=VDD}
C {devices/nfet.sym} 420 1520 0 0 {name=N38 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 440 1490 0 1 {name=l149 lab=b1b}
C {devices/lab_pin.sym} 400 1520 0 0 {name=l150 lab=b1}
C {devices/lab_pin.sym} 440 1550 0 1 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 440 1520 0 1 {name=l152 lab=VSS}
C {devices/pfet.sym} 840 1520 0 0 {name=N39 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 860 1550 0 1 {name=l153 lab=b2b}
C {devices/lab_pin.sym} 820 1520 0 0 {name=l154 lab=b2}
C {devices/lab_pin.sym} 860 1490 0 1 {name=l155 lab=VDD}
C {devices/lab_pin.sym} 860 1520 0 1 {name=l156 lab=VDD}
C {devices/nfet.sym} 1260 1520 0 0 {name=N40 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1280 1490 0 1 {name=l157 lab=b2b}
C {devices/lab_pin.sym} 1240 1520 0 0 {name=l158 lab=b2}
C {devices/lab_pin.sym} 1280 1550 0 1 {name=l159 lab=VSS}
C {devices/lab_pin.sym} 1280 1520 0 1 {name=l160 lab=VSS}
C {devices/pfet.sym} 1680 1520 0 0 {name=N41 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1700 1550 0 1 {name=l161 lab=b3b}
C {devices/lab_pin.sym} 1660 1520 0 0 {name=l162 lab=b3}
C {devices/lab_pin.sym} 1700 1490 0 1 {name=l163 lab=VDD}
C {devices/lab_pin.sym} 1700 1520 0 1 {name=l164 lab=VDD}
C {devices/nfet.sym} 2100 1520 0 0 {name=N42 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 2120 1490 0 1 {name=l165 lab=b3b}
C {devices/lab_pin.sym} 2080 1520 0 0 {name=l166 lab=b3}
C {devices/lab_pin.sym} 2120 1550 0 1 {name=l167 lab=VSS}
C {devices/lab_pin.sym} 2120 1520 0 1 {name=l168 lab=VSS}
C {devices/pfet.sym} 0 1740 0 0 {name=N43 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l169 lab=b5b}
C {devices/lab_pin.sym} -20 1740 0 0 {name=l170 lab=b5}
C {devices/lab_pin.sym} 20 1710 0 1 {name=l171 lab=VDD}
C {devices/lab_pin.sym} 20 1740 0 1 {name=l172 lab=VDD}
C {devices/nfet.sym} 420 1740 0 0 {name=N44 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 440 1710 0 1 {name=l173 lab=b5b}
C {devices/lab_pin.sym} 400 1740 0 0 {name=l174 lab=b5}
C {devices/lab_pin.sym} 440 1770 0 1 {name=l175 lab=VSS}
C {devices/lab_pin.sym} 440 1740 0 1 {name=l176 lab=VSS}
C {devices/pfet.sym} 840 1740 0 0 {name=N45 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 860 1770 0 1 {name=l177 lab=b6b}
C {devices/lab_pin.sym} 820 1740 0 0 {name=l178 lab=b6}
C {devices/lab_pin.sym} 860 1710 0 1 {name=l179 lab=VDD}
C {devices/lab_pin.sym} 860 1740 0 1 {name=l180 lab=VDD}
C {devices/nfet.sym} 1260 1740 0 0 {name=N46 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1280 1710 0 1 {name=l181 lab=b6b}
C {devices/lab_pin.sym} 1240 1740 0 0 {name=l182 lab=b6}
C {devices/lab_pin.sym} 1280 1770 0 1 {name=l183 lab=VSS}
C {devices/lab_pin.sym} 1280 1740 0 1 {name=l184 lab=VSS}
C {devices/pfet.sym} 1680 1740 0 0 {name=N47 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1700 1770 0 1 {name=l185 lab=b7b}
C {devices/lab_pin.sym} 1660 1740 0 0 {name=l186 lab=b7}
C {devices/lab_pin.sym} 1700 1710 0 1 {name=l187 lab=VDD}
C {devices/lab_pin.sym} 1700 1740 0 1 {name=l188 lab=VDD}
C {devices/nfet.sym} 2100 1740 0 0 {name=N48 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 2120 1710 0 1 {name=l189 lab=b7b}
C {devices/lab_pin.sym} 2080 1740 0 0 {name=l190 lab=b7}
C {devices/lab_pin.sym} 2120 1770 0 1 {name=l191 lab=VSS}
C {devices/lab_pin.sym} 2120 1740 0 1 {name=l192 lab=VSS}
C {devices/pfet.sym} 0 1960 0 0 {name=N49 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 1990 0 1 {name=l193 lab=T1_p}
C {devices/lab_pin.sym} -20 1960 0 0 {name=l194 lab=BAND3}
C {devices/lab_pin.sym} 20 1930 0 1 {name=l195 lab=VDD}
C {devices/lab_pin.sym} 20 1960 0 1 {name=l196 lab=VDD}
C {devices/pfet.sym} 420 1960 0 0 {name=N50 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 440 1990 0 1 {name=l197 lab=T1}
C {devices/lab_pin.sym} 400 1960 0 0 {name=l198 lab=b1b}
C {devices/lab_pin.sym} 440 1930 0 1 {name=l199 lab=T1_p}
C {devices/lab_pin.sym} 440 1960 0 1 {name=l200 lab=VDD}
C {devices/nfet.sym} 840 1960 0 0 {name=N51 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 860 1930 0 1 {name=l201 lab=T1}
C {devices/lab_pin.sym} 820 1960 0 0 {name=l202 lab=BAND3}
C {devices/lab_pin.sym} 860 1990 0 1 {name=l203 lab=VSS}
C {devices/lab_pin.sym} 860 1960 0 1 {name=l204 lab=VSS}
C {devices/nfet.sym} 1260 1960 0 0 {name=N52 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1280 1930 0 1 {name=l205 lab=T1}
C {devices/lab_pin.sym} 1240 1960 0 0 {name=l206 lab=b1b}
C {devices/lab_pin.sym} 1280 1990 0 1 {name=l207 lab=VSS}
C {devices/lab_pin.sym} 1280 1960 0 1 {name=l208 lab=VSS}
C {devices/pfet.sym} 1680 1960 0 0 {name=N53 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1700 1990 0 1 {name=l209 lab=T2_p}
C {devices/lab_pin.sym} 1660 1960 0 0 {name=l210 lab=BAND3}
C {devices/lab_pin.sym} 1700 1930 0 1 {name=l211 lab=VDD}
C {devices/lab_pin.sym} 1700 1960 0 1 {name=l212 lab=VDD}
C {devices/pfet.sym} 2100 1960 0 0 {name=N54 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 2120 1990 0 1 {name=l213 lab=T2}
C {devices/lab_pin.sym} 2080 1960 0 0 {name=l214 lab=b2b}
C {devices/lab_pin.sym} 2120 1930 0 1 {name=l215 lab=T2_p}
C {devices/lab_pin.sym} 2120 1960 0 1 {name=l216 lab=VDD}
C {devices/nfet.sym} 0 2180 0 0 {name=N55 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 2150 0 1 {name=l217 lab=T2}
C {devices/lab_pin.sym} -20 2180 0 0 {name=l218 lab=BAND3}
C {devices/lab_pin.sym} 20 2210 0 1 {name=l219 lab=VSS}
C {devices/lab_pin.sym} 20 2180 0 1 {name=l220 lab=VSS}
C {devices/nfet.sym} 420 2180 0 0 {name=N56 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 440 2150 0 1 {name=l221 lab=T2}
C {devices/lab_pin.sym} 400 2180 0 0 {name=l222 lab=b2b}
C {devices/lab_pin.sym} 440 2210 0 1 {name=l223 lab=VSS}
C {devices/lab_pin.sym} 440 2180 0 1 {name=l224 lab=VSS}
C {devices/pfet.sym} 840 2180 0 0 {name=N57 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 860 2210 0 1 {name=l225 lab=T3_p}
C {devices/lab_pin.sym} 820 2180 0 0 {name=l226 lab=BAND3}
C {devices/lab_pin.sym} 860 2150 0 1 {name=l227 lab=VDD}
C {devices/lab_pin.sym} 860 2180 0 1 {name=l228 lab=VDD}
C {devices/pfet.sym} 1260 2180 0 0 {name=N58 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1280 2210 0 1 {name=l229 lab=T3}
C {devices/lab_pin.sym} 1240 2180 0 0 {name=l230 lab=b3b}
C {devices/lab_pin.sym} 1280 2150 0 1 {name=l231 lab=T3_p}
C {devices/lab_pin.sym} 1280 2180 0 1 {name=l232 lab=VDD}
C {devices/nfet.sym} 1680 2180 0 0 {name=N59 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1700 2150 0 1 {name=l233 lab=T3}
C {devices/lab_pin.sym} 1660 2180 0 0 {name=l234 lab=BAND3}
C {devices/lab_pin.sym} 1700 2210 0 1 {name=l235 lab=VSS}
C {devices/lab_pin.sym} 1700 2180 0 1 {name=l236 lab=VSS}
C {devices/nfet.sym} 2100 2180 0 0 {name=N60 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 2120 2150 0 1 {name=l237 lab=T3}
C {devices/lab_pin.sym} 2080 2180 0 0 {name=l238 lab=b3b}
C {devices/lab_pin.sym} 2120 2210 0 1 {name=l239 lab=VSS}
C {devices/lab_pin.sym} 2120 2180 0 1 {name=l240 lab=VSS}
C {devices/pfet.sym} 0 2400 0 0 {name=N61 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l241 lab=T4_p}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l242 lab=BAND3}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l243 lab=VDD}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l244 lab=VDD}
C {devices/pfet.sym} 420 2400 0 0 {name=N62 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 440 2430 0 1 {name=l245 lab=T4}
C {devices/lab_pin.sym} 400 2400 0 0 {name=l246 lab=BAND2}
C {devices/lab_pin.sym} 440 2370 0 1 {name=l247 lab=T4_p}
C {devices/lab_pin.sym} 440 2400 0 1 {name=l248 lab=VDD}
C {devices/nfet.sym} 840 2400 0 0 {name=N63 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 860 2370 0 1 {name=l249 lab=T4}
C {devices/lab_pin.sym} 820 2400 0 0 {name=l250 lab=BAND3}
C {devices/lab_pin.sym} 860 2430 0 1 {name=l251 lab=VSS}
C {devices/lab_pin.sym} 860 2400 0 1 {name=l252 lab=VSS}
C {devices/nfet.sym} 1260 2400 0 0 {name=N64 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1280 2370 0 1 {name=l253 lab=T4}
C {devices/lab_pin.sym} 1240 2400 0 0 {name=l254 lab=BAND2}
C {devices/lab_pin.sym} 1280 2430 0 1 {name=l255 lab=VSS}
C {devices/lab_pin.sym} 1280 2400 0 1 {name=l256 lab=VSS}
C {devices/pfet.sym} 1680 2400 0 0 {name=N65 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1700 2430 0 1 {name=l257 lab=T5_p}
C {devices/lab_pin.sym} 1660 2400 0 0 {name=l258 lab=BAND3}
C {devices/lab_pin.sym} 1700 2370 0 1 {name=l259 lab=VDD}
C {devices/lab_pin.sym} 1700 2400 0 1 {name=l260 lab=VDD}
C {devices/pfet.sym} 2100 2400 0 0 {name=N66 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 2120 2430 0 1 {name=l261 lab=T5}
C {devices/lab_pin.sym} 2080 2400 0 0 {name=l262 lab=b5b}
C {devices/lab_pin.sym} 2120 2370 0 1 {name=l263 lab=T5_p}
C {devices/lab_pin.sym} 2120 2400 0 1 {name=l264 lab=VDD}
C {devices/nfet.sym} 0 2620 0 0 {name=N67 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 2590 0 1 {name=l265 lab=T5}
C {devices/lab_pin.sym} -20 2620 0 0 {name=l266 lab=BAND3}
C {devices/lab_pin.sym} 20 2650 0 1 {name=l267 lab=VSS}
C {devices/lab_pin.sym} 20 2620 0 1 {name=l268 lab=VSS}
C {devices/nfet.sym} 420 2620 0 0 {name=N68 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 440 2590 0 1 {name=l269 lab=T5}
C {devices/lab_pin.sym} 400 2620 0 0 {name=l270 lab=b5b}
C {devices/lab_pin.sym} 440 2650 0 1 {name=l271 lab=VSS}
C {devices/lab_pin.sym} 440 2620 0 1 {name=l272 lab=VSS}
C {devices/pfet.sym} 840 2620 0 0 {name=N69 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 860 2650 0 1 {name=l273 lab=T6_p}
C {devices/lab_pin.sym} 820 2620 0 0 {name=l274 lab=BAND3}
C {devices/lab_pin.sym} 860 2590 0 1 {name=l275 lab=VDD}
C {devices/lab_pin.sym} 860 2620 0 1 {name=l276 lab=VDD}
C {devices/pfet.sym} 1260 2620 0 0 {name=N70 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1280 2650 0 1 {name=l277 lab=T6}
C {devices/lab_pin.sym} 1240 2620 0 0 {name=l278 lab=b6b}
C {devices/lab_pin.sym} 1280 2590 0 1 {name=l279 lab=T6_p}
C {devices/lab_pin.sym} 1280 2620 0 1 {name=l280 lab=VDD}
C {devices/nfet.sym} 1680 2620 0 0 {name=N71 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1700 2590 0 1 {name=l281 lab=T6}
C {devices/lab_pin.sym} 1660 2620 0 0 {name=l282 lab=BAND3}
C {devices/lab_pin.sym} 1700 2650 0 1 {name=l283 lab=VSS}
C {devices/lab_pin.sym} 1700 2620 0 1 {name=l284 lab=VSS}
C {devices/nfet.sym} 2100 2620 0 0 {name=N72 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 2120 2590 0 1 {name=l285 lab=T6}
C {devices/lab_pin.sym} 2080 2620 0 0 {name=l286 lab=b6b}
C {devices/lab_pin.sym} 2120 2650 0 1 {name=l287 lab=VSS}
C {devices/lab_pin.sym} 2120 2620 0 1 {name=l288 lab=VSS}
C {devices/pfet.sym} 0 2840 0 0 {name=N73 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 2870 0 1 {name=l289 lab=T7_p}
C {devices/lab_pin.sym} -20 2840 0 0 {name=l290 lab=BAND3}
C {devices/lab_pin.sym} 20 2810 0 1 {name=l291 lab=VDD}
C {devices/lab_pin.sym} 20 2840 0 1 {name=l292 lab=VDD}
C {devices/pfet.sym} 420 2840 0 0 {name=N74 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 440 2870 0 1 {name=l293 lab=T7}
C {devices/lab_pin.sym} 400 2840 0 0 {name=l294 lab=b7b}
C {devices/lab_pin.sym} 440 2810 0 1 {name=l295 lab=T7_p}
C {devices/lab_pin.sym} 440 2840 0 1 {name=l296 lab=VDD}
C {devices/nfet.sym} 840 2840 0 0 {name=N75 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 860 2810 0 1 {name=l297 lab=T7}
C {devices/lab_pin.sym} 820 2840 0 0 {name=l298 lab=BAND3}
C {devices/lab_pin.sym} 860 2870 0 1 {name=l299 lab=VSS}
C {devices/lab_pin.sym} 860 2840 0 1 {name=l300 lab=VSS}
C {devices/nfet.sym} 1260 2840 0 0 {name=N76 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1280 2810 0 1 {name=l301 lab=T7}
C {devices/lab_pin.sym} 1240 2840 0 0 {name=l302 lab=b7b}
C {devices/lab_pin.sym} 1280 2870 0 1 {name=l303 lab=VSS}
C {devices/lab_pin.sym} 1280 2840 0 1 {name=l304 lab=VSS}
C {devices/pfet.sym} 1680 2840 0 0 {name=N77 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1700 2870 0 1 {name=l305 lab=T8}
C {devices/lab_pin.sym} 1660 2840 0 0 {name=l306 lab=BAND3}
C {devices/lab_pin.sym} 1700 2810 0 1 {name=l307 lab=VDD}
C {devices/lab_pin.sym} 1700 2840 0 1 {name=l308 lab=VDD}
C {devices/nfet.sym} 2100 2840 0 0 {name=N78 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 2120 2810 0 1 {name=l309 lab=T8}
C {devices/lab_pin.sym} 2080 2840 0 0 {name=l310 lab=BAND3}
C {devices/lab_pin.sym} 2120 2870 0 1 {name=l311 lab=VSS}
C {devices/lab_pin.sym} 2120 2840 0 1 {name=l312 lab=VSS}
C {devices/pfet.sym} 0 3060 0 0 {name=N79 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 3090 0 1 {name=l313 lab=T9}
C {devices/lab_pin.sym} -20 3060 0 0 {name=l314 lab=BAND3}
C {devices/lab_pin.sym} 20 3030 0 1 {name=l315 lab=VDD}
C {devices/lab_pin.sym} 20 3060 0 1 {name=l316 lab=VDD}
C {devices/pfet.sym} 420 3060 0 0 {name=N80 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 440 3090 0 1 {name=l317 lab=T9}
C {devices/lab_pin.sym} 400 3060 0 0 {name=l318 lab=b1b}
C {devices/lab_pin.sym} 440 3030 0 1 {name=l319 lab=VDD}
C {devices/lab_pin.sym} 440 3060 0 1 {name=l320 lab=VDD}
C {devices/nfet.sym} 840 3060 0 0 {name=N81 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 860 3030 0 1 {name=l321 lab=T9}
C {devices/lab_pin.sym} 820 3060 0 0 {name=l322 lab=BAND3}
C {devices/lab_pin.sym} 860 3090 0 1 {name=l323 lab=T9_n}
C {devices/lab_pin.sym} 860 3060 0 1 {name=l324 lab=VSS}
C {devices/nfet.sym} 1260 3060 0 0 {name=N82 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1280 3030 0 1 {name=l325 lab=T9_n}
C {devices/lab_pin.sym} 1240 3060 0 0 {name=l326 lab=b1b}
C {devices/lab_pin.sym} 1280 3090 0 1 {name=l327 lab=VSS}
C {devices/lab_pin.sym} 1280 3060 0 1 {name=l328 lab=VSS}
C {devices/pfet.sym} 1680 3060 0 0 {name=N83 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1700 3090 0 1 {name=l329 lab=T10}
C {devices/lab_pin.sym} 1660 3060 0 0 {name=l330 lab=BAND3}
C {devices/lab_pin.sym} 1700 3030 0 1 {name=l331 lab=VDD}
C {devices/lab_pin.sym} 1700 3060 0 1 {name=l332 lab=VDD}
C {devices/pfet.sym} 2100 3060 0 0 {name=N84 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 2120 3090 0 1 {name=l333 lab=T10}
C {devices/lab_pin.sym} 2080 3060 0 0 {name=l334 lab=b2b}
C {devices/lab_pin.sym} 2120 3030 0 1 {name=l335 lab=VDD}
C {devices/lab_pin.sym} 2120 3060 0 1 {name=l336 lab=VDD}
C {devices/nfet.sym} 0 3280 0 0 {name=N85 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 3250 0 1 {name=l337 lab=T10}
C {devices/lab_pin.sym} -20 3280 0 0 {name=l338 lab=BAND3}
C {devices/lab_pin.sym} 20 3310 0 1 {name=l339 lab=T10_n}
C {devices/lab_pin.sym} 20 3280 0 1 {name=l340 lab=VSS}
C {devices/nfet.sym} 420 3280 0 0 {name=N86 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 440 3250 0 1 {name=l341 lab=T10_n}
C {devices/lab_pin.sym} 400 3280 0 0 {name=l342 lab=b2b}
C {devices/lab_pin.sym} 440 3310 0 1 {name=l343 lab=VSS}
C {devices/lab_pin.sym} 440 3280 0 1 {name=l344 lab=VSS}
C {devices/pfet.sym} 840 3280 0 0 {name=N87 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 860 3310 0 1 {name=l345 lab=T11}
C {devices/lab_pin.sym} 820 3280 0 0 {name=l346 lab=BAND3}
C {devices/lab_pin.sym} 860 3250 0 1 {name=l347 lab=VDD}
C {devices/lab_pin.sym} 860 3280 0 1 {name=l348 lab=VDD}
C {devices/pfet.sym} 1260 3280 0 0 {name=N88 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1280 3310 0 1 {name=l349 lab=T11}
C {devices/lab_pin.sym} 1240 3280 0 0 {name=l350 lab=b3b}
C {devices/lab_pin.sym} 1280 3250 0 1 {name=l351 lab=VDD}
C {devices/lab_pin.sym} 1280 3280 0 1 {name=l352 lab=VDD}
C {devices/nfet.sym} 1680 3280 0 0 {name=N89 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1700 3250 0 1 {name=l353 lab=T11}
C {devices/lab_pin.sym} 1660 3280 0 0 {name=l354 lab=BAND3}
C {devices/lab_pin.sym} 1700 3310 0 1 {name=l355 lab=T11_n}
C {devices/lab_pin.sym} 1700 3280 0 1 {name=l356 lab=VSS}
C {devices/nfet.sym} 2100 3280 0 0 {name=N90 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 2120 3250 0 1 {name=l357 lab=T11_n}
C {devices/lab_pin.sym} 2080 3280 0 0 {name=l358 lab=b3b}
C {devices/lab_pin.sym} 2120 3310 0 1 {name=l359 lab=VSS}
C {devices/lab_pin.sym} 2120 3280 0 1 {name=l360 lab=VSS}
C {devices/pfet.sym} 0 3500 0 0 {name=N91 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 3530 0 1 {name=l361 lab=T12}
C {devices/lab_pin.sym} -20 3500 0 0 {name=l362 lab=BAND3}
C {devices/lab_pin.sym} 20 3470 0 1 {name=l363 lab=VDD}
C {devices/lab_pin.sym} 20 3500 0 1 {name=l364 lab=VDD}
C {devices/pfet.sym} 420 3500 0 0 {name=N92 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 440 3530 0 1 {name=l365 lab=T12}
C {devices/lab_pin.sym} 400 3500 0 0 {name=l366 lab=BAND2}
C {devices/lab_pin.sym} 440 3470 0 1 {name=l367 lab=VDD}
C {devices/lab_pin.sym} 440 3500 0 1 {name=l368 lab=VDD}
C {devices/nfet.sym} 840 3500 0 0 {name=N93 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 860 3470 0 1 {name=l369 lab=T12}
C {devices/lab_pin.sym} 820 3500 0 0 {name=l370 lab=BAND3}
C {devices/lab_pin.sym} 860 3530 0 1 {name=l371 lab=T12_n}
C {devices/lab_pin.sym} 860 3500 0 1 {name=l372 lab=VSS}
C {devices/nfet.sym} 1260 3500 0 0 {name=N94 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1280 3470 0 1 {name=l373 lab=T12_n}
C {devices/lab_pin.sym} 1240 3500 0 0 {name=l374 lab=BAND2}
C {devices/lab_pin.sym} 1280 3530 0 1 {name=l375 lab=VSS}
C {devices/lab_pin.sym} 1280 3500 0 1 {name=l376 lab=VSS}
C {devices/pfet.sym} 1680 3500 0 0 {name=N95 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1700 3530 0 1 {name=l377 lab=T13}
C {devices/lab_pin.sym} 1660 3500 0 0 {name=l378 lab=BAND3}
C {devices/lab_pin.sym} 1700 3470 0 1 {name=l379 lab=VDD}
C {devices/lab_pin.sym} 1700 3500 0 1 {name=l380 lab=VDD}
C {devices/pfet.sym} 2100 3500 0 0 {name=N96 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 2120 3530 0 1 {name=l381 lab=T13}
C {devices/lab_pin.sym} 2080 3500 0 0 {name=l382 lab=b5b}
C {devices/lab_pin.sym} 2120 3470 0 1 {name=l383 lab=VDD}
C {devices/lab_pin.sym} 2120 3500 0 1 {name=l384 lab=VDD}
C {devices/nfet.sym} 0 3720 0 0 {name=N97 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 3690 0 1 {name=l385 lab=T13}
C {devices/lab_pin.sym} -20 3720 0 0 {name=l386 lab=BAND3}
C {devices/lab_pin.sym} 20 3750 0 1 {name=l387 lab=T13_n}
C {devices/lab_pin.sym} 20 3720 0 1 {name=l388 lab=VSS}
C {devices/nfet.sym} 420 3720 0 0 {name=N98 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 440 3690 0 1 {name=l389 lab=T13_n}
C {devices/lab_pin.sym} 400 3720 0 0 {name=l390 lab=b5b}
C {devices/lab_pin.sym} 440 3750 0 1 {name=l391 lab=VSS}
C {devices/lab_pin.sym} 440 3720 0 1 {name=l392 lab=VSS}
C {devices/pfet.sym} 840 3720 0 0 {name=N99 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 860 3750 0 1 {name=l393 lab=T14}
C {devices/lab_pin.sym} 820 3720 0 0 {name=l394 lab=BAND3}
C {devices/lab_pin.sym} 860 3690 0 1 {name=l395 lab=VDD}
C {devices/lab_pin.sym} 860 3720 0 1 {name=l396 lab=VDD}
C {devices/pfet.sym} 1260 3720 0 0 {name=N100 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1280 3750 0 1 {name=l397 lab=T14}
C {devices/lab_pin.sym} 1240 3720 0 0 {name=l398 lab=b6b}
C {devices/lab_pin.sym} 1280 3690 0 1 {name=l399 lab=VDD}
C {devices/lab_pin.sym} 1280 3720 0 1 {name=l400 lab=VDD}
C {devices/nfet.sym} 1680 3720 0 0 {name=N101 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1700 3690 0 1 {name=l401 lab=T14}
C {devices/lab_pin.sym} 1660 3720 0 0 {name=l402 lab=BAND3}
C {devices/lab_pin.sym} 1700 3750 0 1 {name=l403 lab=T14_n}
C {devices/lab_pin.sym} 1700 3720 0 1 {name=l404 lab=VSS}
C {devices/nfet.sym} 2100 3720 0 0 {name=N102 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 2120 3690 0 1 {name=l405 lab=T14_n}
C {devices/lab_pin.sym} 2080 3720 0 0 {name=l406 lab=b6b}
C {devices/lab_pin.sym} 2120 3750 0 1 {name=l407 lab=VSS}
C {devices/lab_pin.sym} 2120 3720 0 1 {name=l408 lab=VSS}
C {devices/pfet.sym} 0 3940 0 0 {name=N103 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 3970 0 1 {name=l409 lab=T15}
C {devices/lab_pin.sym} -20 3940 0 0 {name=l410 lab=BAND3}
C {devices/lab_pin.sym} 20 3910 0 1 {name=l411 lab=VDD}
C {devices/lab_pin.sym} 20 3940 0 1 {name=l412 lab=VDD}
C {devices/pfet.sym} 420 3940 0 0 {name=N104 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 440 3970 0 1 {name=l413 lab=T15}
C {devices/lab_pin.sym} 400 3940 0 0 {name=l414 lab=b7b}
C {devices/lab_pin.sym} 440 3910 0 1 {name=l415 lab=VDD}
C {devices/lab_pin.sym} 440 3940 0 1 {name=l416 lab=VDD}
C {devices/nfet.sym} 840 3940 0 0 {name=N105 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 860 3910 0 1 {name=l417 lab=T15}
C {devices/lab_pin.sym} 820 3940 0 0 {name=l418 lab=BAND3}
C {devices/lab_pin.sym} 860 3970 0 1 {name=l419 lab=T15_n}
C {devices/lab_pin.sym} 860 3940 0 1 {name=l420 lab=VSS}
C {devices/nfet.sym} 1260 3940 0 0 {name=N106 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1280 3910 0 1 {name=l421 lab=T15_n}
C {devices/lab_pin.sym} 1240 3940 0 0 {name=l422 lab=b7b}
C {devices/lab_pin.sym} 1280 3970 0 1 {name=l423 lab=VSS}
C {devices/lab_pin.sym} 1280 3940 0 1 {name=l424 lab=VSS}
C {devices/capa.sym} 1680 3940 0 0 {name=C1 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 1680 3910 0 1 {name=l425 lab=a1}
C {devices/lab_pin.sym} 1680 3970 0 1 {name=l426 lab=VSS}
C {devices/capa.sym} 2100 3940 0 0 {name=C2 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 2100 3910 0 1 {name=l427 lab=a3}
C {devices/lab_pin.sym} 2100 3970 0 1 {name=l428 lab=VSS}
C {devices/capa.sym} 0 4160 0 0 {name=C3 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 0 4130 0 1 {name=l429 lab=a1b}
C {devices/lab_pin.sym} 0 4190 0 1 {name=l430 lab=VSS}
C {devices/capa.sym} 420 4160 0 0 {name=C4 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 420 4130 0 1 {name=l431 lab=a3b}
C {devices/lab_pin.sym} 420 4190 0 1 {name=l432 lab=VSS}
C {devices/capa.sym} 840 4160 0 0 {name=C5 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 840 4130 0 1 {name=l433 lab=b1}
C {devices/lab_pin.sym} 840 4190 0 1 {name=l434 lab=VSS}
C {devices/capa.sym} 1260 4160 0 0 {name=C6 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 1260 4130 0 1 {name=l435 lab=b2}
C {devices/lab_pin.sym} 1260 4190 0 1 {name=l436 lab=VSS}
C {devices/capa.sym} 1680 4160 0 0 {name=C7 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 1680 4130 0 1 {name=l437 lab=b3}
C {devices/lab_pin.sym} 1680 4190 0 1 {name=l438 lab=VSS}
C {devices/capa.sym} 2100 4160 0 0 {name=C8 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 2100 4130 0 1 {name=l439 lab=b5}
C {devices/lab_pin.sym} 2100 4190 0 1 {name=l440 lab=VSS}
C {devices/capa.sym} 0 4380 0 0 {name=C9 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 0 4350 0 1 {name=l441 lab=b6}
C {devices/lab_pin.sym} 0 4410 0 1 {name=l442 lab=VSS}
C {devices/capa.sym} 420 4380 0 0 {name=C10 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 420 4350 0 1 {name=l443 lab=b7}
C {devices/lab_pin.sym} 420 4410 0 1 {name=l444 lab=VSS}
C {devices/capa.sym} 840 4380 0 0 {name=C11 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 840 4350 0 1 {name=l445 lab=b1b}
C {devices/lab_pin.sym} 840 4410 0 1 {name=l446 lab=VSS}
C {devices/capa.sym} 1260 4380 0 0 {name=C12 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 1260 4350 0 1 {name=l447 lab=b2b}
C {devices/lab_pin.sym} 1260 4410 0 1 {name=l448 lab=VSS}
C {devices/capa.sym} 1680 4380 0 0 {name=C13 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 1680 4350 0 1 {name=l449 lab=b3b}
C {devices/lab_pin.sym} 1680 4410 0 1 {name=l450 lab=VSS}
C {devices/capa.sym} 2100 4380 0 0 {name=C14 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 2100 4350 0 1 {name=l451 lab=b5b}
C {devices/lab_pin.sym} 2100 4410 0 1 {name=l452 lab=VSS}
C {devices/capa.sym} 0 4600 0 0 {name=C15 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 0 4570 0 1 {name=l453 lab=b6b}
C {devices/lab_pin.sym} 0 4630 0 1 {name=l454 lab=VSS}
C {devices/capa.sym} 420 4600 0 0 {name=C16 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 420 4570 0 1 {name=l455 lab=b7b}
C {devices/lab_pin.sym} 420 4630 0 1 {name=l456 lab=VSS}
C {devices/capa.sym} 840 4600 0 0 {name=C17 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 840 4570 0 1 {name=l457 lab=T15}
C {devices/lab_pin.sym} 840 4630 0 1 {name=l458 lab=VSS}
C {devices/capa.sym} 1260 4600 0 0 {name=C18 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 1260 4570 0 1 {name=l459 lab=T14}
C {devices/lab_pin.sym} 1260 4630 0 1 {name=l460 lab=VSS}
C {devices/capa.sym} 1680 4600 0 0 {name=C19 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 1680 4570 0 1 {name=l461 lab=T13}
C {devices/lab_pin.sym} 1680 4630 0 1 {name=l462 lab=VSS}
C {devices/capa.sym} 2100 4600 0 0 {name=C20 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 2100 4570 0 1 {name=l463 lab=T12}
C {devices/lab_pin.sym} 2100 4630 0 1 {name=l464 lab=VSS}
C {devices/capa.sym} 0 4820 0 0 {name=C21 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 0 4790 0 1 {name=l465 lab=T11}
C {devices/lab_pin.sym} 0 4850 0 1 {name=l466 lab=VSS}
C {devices/capa.sym} 420 4820 0 0 {name=C22 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 420 4790 0 1 {name=l467 lab=T10}
C {devices/lab_pin.sym} 420 4850 0 1 {name=l468 lab=VSS}
C {devices/capa.sym} 840 4820 0 0 {name=C23 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 840 4790 0 1 {name=l469 lab=T9}
C {devices/lab_pin.sym} 840 4850 0 1 {name=l470 lab=VSS}
C {devices/capa.sym} 1260 4820 0 0 {name=C24 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 1260 4790 0 1 {name=l471 lab=T8}
C {devices/lab_pin.sym} 1260 4850 0 1 {name=l472 lab=VSS}
C {devices/capa.sym} 1680 4820 0 0 {name=C25 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 1680 4790 0 1 {name=l473 lab=T7}
C {devices/lab_pin.sym} 1680 4850 0 1 {name=l474 lab=VSS}
C {devices/capa.sym} 2100 4820 0 0 {name=C26 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 2100 4790 0 1 {name=l475 lab=T6}
C {devices/lab_pin.sym} 2100 4850 0 1 {name=l476 lab=VSS}
C {devices/capa.sym} 0 5040 0 0 {name=C27 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 0 5010 0 1 {name=l477 lab=T5}
C {devices/lab_pin.sym} 0 5070 0 1 {name=l478 lab=VSS}
C {devices/capa.sym} 420 5040 0 0 {name=C28 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 420 5010 0 1 {name=l479 lab=T4}
C {devices/lab_pin.sym} 420 5070 0 1 {name=l480 lab=VSS}
C {devices/capa.sym} 840 5040 0 0 {name=C29 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 840 5010 0 1 {name=l481 lab=T3}
C {devices/lab_pin.sym} 840 5070 0 1 {name=l482 lab=VSS}
C {devices/capa.sym} 1260 5040 0 0 {name=C30 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 1260 5010 0 1 {name=l483 lab=T2}
C {devices/lab_pin.sym} 1260 5070 0 1 {name=l484 lab=VSS}
C {devices/capa.sym} 1680 5040 0 0 {name=C31 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 1680 5010 0 1 {name=l485 lab=T1}
C {devices/lab_pin.sym} 1680 5070 0 1 {name=l486 lab=VSS}
C {devices/capa.sym} 2100 5040 0 0 {name=C32 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 2100 5010 0 1 {name=l487 lab=a1_p}
C {devices/lab_pin.sym} 2100 5070 0 1 {name=l488 lab=VSS}
C {devices/capa.sym} 0 5260 0 0 {name=C33 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 0 5230 0 1 {name=l489 lab=a3_n}
C {devices/lab_pin.sym} 0 5290 0 1 {name=l490 lab=VSS}
C {devices/capa.sym} 420 5260 0 0 {name=C34 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 420 5230 0 1 {name=l491 lab=b1_p}
C {devices/lab_pin.sym} 420 5290 0 1 {name=l492 lab=VSS}
C {devices/capa.sym} 840 5260 0 0 {name=C35 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 840 5230 0 1 {name=l493 lab=b2_p}
C {devices/lab_pin.sym} 840 5290 0 1 {name=l494 lab=VSS}
C {devices/capa.sym} 1260 5260 0 0 {name=C36 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 1260 5230 0 1 {name=l495 lab=b3_p}
C {devices/lab_pin.sym} 1260 5290 0 1 {name=l496 lab=VSS}
C {devices/capa.sym} 1680 5260 0 0 {name=C37 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 1680 5230 0 1 {name=l497 lab=b5_n}
C {devices/lab_pin.sym} 1680 5290 0 1 {name=l498 lab=VSS}
C {devices/capa.sym} 2100 5260 0 0 {name=C38 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 2100 5230 0 1 {name=l499 lab=b6_n}
C {devices/lab_pin.sym} 2100 5290 0 1 {name=l500 lab=VSS}
C {devices/capa.sym} 0 5480 0 0 {name=C39 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 0 5450 0 1 {name=l501 lab=b7_n}
C {devices/lab_pin.sym} 0 5510 0 1 {name=l502 lab=VSS}
C {devices/capa.sym} 420 5480 0 0 {name=C40 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 420 5450 0 1 {name=l503 lab=T1_p}
C {devices/lab_pin.sym} 420 5510 0 1 {name=l504 lab=VSS}
C {devices/capa.sym} 840 5480 0 0 {name=C41 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 840 5450 0 1 {name=l505 lab=T2_p}
C {devices/lab_pin.sym} 840 5510 0 1 {name=l506 lab=VSS}
C {devices/capa.sym} 1260 5480 0 0 {name=C42 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 1260 5450 0 1 {name=l507 lab=T3_p}
C {devices/lab_pin.sym} 1260 5510 0 1 {name=l508 lab=VSS}
C {devices/capa.sym} 1680 5480 0 0 {name=C43 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 1680 5450 0 1 {name=l509 lab=T4_p}
C {devices/lab_pin.sym} 1680 5510 0 1 {name=l510 lab=VSS}
C {devices/capa.sym} 2100 5480 0 0 {name=C44 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 2100 5450 0 1 {name=l511 lab=T5_p}
C {devices/lab_pin.sym} 2100 5510 0 1 {name=l512 lab=VSS}
C {devices/capa.sym} 0 5700 0 0 {name=C45 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 0 5670 0 1 {name=l513 lab=T6_p}
C {devices/lab_pin.sym} 0 5730 0 1 {name=l514 lab=VSS}
C {devices/capa.sym} 420 5700 0 0 {name=C46 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 420 5670 0 1 {name=l515 lab=T7_p}
C {devices/lab_pin.sym} 420 5730 0 1 {name=l516 lab=VSS}
C {devices/capa.sym} 840 5700 0 0 {name=C47 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 840 5670 0 1 {name=l517 lab=T9_n}
C {devices/lab_pin.sym} 840 5730 0 1 {name=l518 lab=VSS}
C {devices/capa.sym} 1260 5700 0 0 {name=C48 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 1260 5670 0 1 {name=l519 lab=T10_n}
C {devices/lab_pin.sym} 1260 5730 0 1 {name=l520 lab=VSS}
C {devices/capa.sym} 1680 5700 0 0 {name=C49 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 1680 5670 0 1 {name=l521 lab=T11_n}
C {devices/lab_pin.sym} 1680 5730 0 1 {name=l522 lab=VSS}
C {devices/capa.sym} 2100 5700 0 0 {name=C50 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 2100 5670 0 1 {name=l523 lab=T12_n}
C {devices/lab_pin.sym} 2100 5730 0 1 {name=l524 lab=VSS}
C {devices/capa.sym} 0 5920 0 0 {name=C51 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 0 5890 0 1 {name=l525 lab=T13_n}
C {devices/lab_pin.sym} 0 5950 0 1 {name=l526 lab=VSS}
C {devices/capa.sym} 420 5920 0 0 {name=C52 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 420 5890 0 1 {name=l527 lab=T14_n}
C {devices/lab_pin.sym} 420 5950 0 1 {name=l528 lab=VSS}
C {devices/capa.sym} 840 5920 0 0 {name=C53 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 840 5890 0 1 {name=l529 lab=T15_n}
C {devices/lab_pin.sym} 840 5950 0 1 {name=l530 lab=VSS}
T {minimum gate, static code} -60 250 0 0 0.18 0.18 {}
T {minimum gate, static code} 360 250 0 0 0.18 0.18 {}
T {minimum gate, static code} 780 250 0 0 0.18 0.18 {}
T {minimum gate, static code} 1200 250 0 0 0.18 0.18 {}
T {minimum gate, static code} 1620 250 0 0 0.18 0.18 {}
T {minimum gate, static code} 2040 250 0 0 0.18 0.18 {}
T {minimum gate, static code} -60 470 0 0 0.18 0.18 {}
T {minimum gate, static code} 360 470 0 0 0.18 0.18 {}
T {minimum gate, static code} 780 470 0 0 0.18 0.18 {}
T {minimum gate, static code} 1200 470 0 0 0.18 0.18 {}
T {minimum gate, static code} 1620 470 0 0 0.18 0.18 {}
T {minimum gate, static code} 2040 470 0 0 0.18 0.18 {}
T {minimum gate, static code} -60 690 0 0 0.18 0.18 {}
T {minimum gate, static code} 360 690 0 0 0.18 0.18 {}
T {minimum gate, static code} 780 690 0 0 0.18 0.18 {}
T {minimum gate, static code} 1200 690 0 0 0.18 0.18 {}
T {minimum gate, static code} 1620 690 0 0 0.18 0.18 {}
T {minimum gate, static code} 2040 690 0 0 0.18 0.18 {}
T {minimum gate, static code} -60 910 0 0 0.18 0.18 {}
T {minimum gate, static code} 360 910 0 0 0.18 0.18 {}
T {minimum gate, static code} 780 910 0 0 0.18 0.18 {}
T {minimum gate, static code} 1200 910 0 0 0.18 0.18 {}
T {minimum gate, static code} 1620 910 0 0 0.18 0.18 {}
T {minimum gate, static code} 2040 910 0 0 0.18 0.18 {}
T {minimum gate, static code} -60 1130 0 0 0.18 0.18 {}
T {minimum gate, static code} 360 1130 0 0 0.18 0.18 {}
T {minimum gate, static code} 780 1130 0 0 0.18 0.18 {}
T {minimum gate, static code} 1200 1130 0 0 0.18 0.18 {}
T {minimum gate, static code} 1620 1130 0 0 0.18 0.18 {}
T {minimum gate, static code} 2040 1130 0 0 0.18 0.18 {}
T {minimum gate, static code} -60 1350 0 0 0.18 0.18 {}
T {minimum gate, static code} 360 1350 0 0 0.18 0.18 {}
T {minimum gate, static code} 780 1350 0 0 0.18 0.18 {}
T {minimum gate, static code} 1200 1350 0 0 0.18 0.18 {}
T {minimum gate, static code} 1620 1350 0 0 0.18 0.18 {}
T {minimum gate, static code} 2040 1350 0 0 0.18 0.18 {}
T {minimum gate, static code} -60 1570 0 0 0.18 0.18 {}
T {minimum gate, static code} 360 1570 0 0 0.18 0.18 {}
T {minimum gate, static code} 780 1570 0 0 0.18 0.18 {}
T {minimum gate, static code} 1200 1570 0 0 0.18 0.18 {}
T {minimum gate, static code} 1620 1570 0 0 0.18 0.18 {}
T {minimum gate, static code} 2040 1570 0 0 0.18 0.18 {}
T {minimum gate, static code} -60 1790 0 0 0.18 0.18 {}
T {minimum gate, static code} 360 1790 0 0 0.18 0.18 {}
T {minimum gate, static code} 780 1790 0 0 0.18 0.18 {}
T {minimum gate, static code} 1200 1790 0 0 0.18 0.18 {}
T {minimum gate, static code} 1620 1790 0 0 0.18 0.18 {}
T {minimum gate, static code} 2040 1790 0 0 0.18 0.18 {}
T {minimum gate, static code} -60 2010 0 0 0.18 0.18 {}
T {minimum gate, static code} 360 2010 0 0 0.18 0.18 {}
T {minimum gate, static code} 780 2010 0 0 0.18 0.18 {}
T {minimum gate, static code} 1200 2010 0 0 0.18 0.18 {}
T {minimum gate, static code} 1620 2010 0 0 0.18 0.18 {}
T {minimum gate, static code} 2040 2010 0 0 0.18 0.18 {}
T {minimum gate, static code} -60 2230 0 0 0.18 0.18 {}
T {minimum gate, static code} 360 2230 0 0 0.18 0.18 {}
T {minimum gate, static code} 780 2230 0 0 0.18 0.18 {}
T {minimum gate, static code} 1200 2230 0 0 0.18 0.18 {}
T {minimum gate, static code} 1620 2230 0 0 0.18 0.18 {}
T {minimum gate, static code} 2040 2230 0 0 0.18 0.18 {}
T {minimum gate, static code} -60 2450 0 0 0.18 0.18 {}
T {minimum gate, static code} 360 2450 0 0 0.18 0.18 {}
T {minimum gate, static code} 780 2450 0 0 0.18 0.18 {}
T {minimum gate, static code} 1200 2450 0 0 0.18 0.18 {}
T {minimum gate, static code} 1620 2450 0 0 0.18 0.18 {}
T {minimum gate, static code} 2040 2450 0 0 0.18 0.18 {}
T {minimum gate, static code} -60 2670 0 0 0.18 0.18 {}
T {minimum gate, static code} 360 2670 0 0 0.18 0.18 {}
T {minimum gate, static code} 780 2670 0 0 0.18 0.18 {}
T {minimum gate, static code} 1200 2670 0 0 0.18 0.18 {}
T {minimum gate, static code} 1620 2670 0 0 0.18 0.18 {}
T {minimum gate, static code} 2040 2670 0 0 0.18 0.18 {}
T {minimum gate, static code} -60 2890 0 0 0.18 0.18 {}
T {minimum gate, static code} 360 2890 0 0 0.18 0.18 {}
T {minimum gate, static code} 780 2890 0 0 0.18 0.18 {}
T {minimum gate, static code} 1200 2890 0 0 0.18 0.18 {}
T {minimum gate, static code} 1620 2890 0 0 0.18 0.18 {}
T {minimum gate, static code} 2040 2890 0 0 0.18 0.18 {}
T {minimum gate, static code} -60 3110 0 0 0.18 0.18 {}
T {minimum gate, static code} 360 3110 0 0 0.18 0.18 {}
T {minimum gate, static code} 780 3110 0 0 0.18 0.18 {}
T {minimum gate, static code} 1200 3110 0 0 0.18 0.18 {}
T {minimum gate, static code} 1620 3110 0 0 0.18 0.18 {}
T {minimum gate, static code} 2040 3110 0 0 0.18 0.18 {}
T {minimum gate, static code} -60 3330 0 0 0.18 0.18 {}
T {minimum gate, static code} 360 3330 0 0 0.18 0.18 {}
T {minimum gate, static code} 780 3330 0 0 0.18 0.18 {}
T {minimum gate, static code} 1200 3330 0 0 0.18 0.18 {}
T {minimum gate, static code} 1620 3330 0 0 0.18 0.18 {}
T {minimum gate, static code} 2040 3330 0 0 0.18 0.18 {}
T {minimum gate, static code} -60 3550 0 0 0.18 0.18 {}
T {minimum gate, static code} 360 3550 0 0 0.18 0.18 {}
T {minimum gate, static code} 780 3550 0 0 0.18 0.18 {}
T {minimum gate, static code} 1200 3550 0 0 0.18 0.18 {}
T {minimum gate, static code} 1620 3550 0 0 0.18 0.18 {}
T {minimum gate, static code} 2040 3550 0 0 0.18 0.18 {}
T {minimum gate, static code} -60 3770 0 0 0.18 0.18 {}
T {minimum gate, static code} 360 3770 0 0 0.18 0.18 {}
T {minimum gate, static code} 780 3770 0 0 0.18 0.18 {}
T {minimum gate, static code} 1200 3770 0 0 0.18 0.18 {}
T {minimum gate, static code} 1620 3770 0 0 0.18 0.18 {}
T {minimum gate, static code} 2040 3770 0 0 0.18 0.18 {}
T {minimum gate, static code} -60 3990 0 0 0.18 0.18 {}
T {minimum gate, static code} 360 3990 0 0 0.18 0.18 {}
T {minimum gate, static code} 780 3990 0 0 0.18 0.18 {}
T {minimum gate, static code} 1200 3990 0 0 0.18 0.18 {}
T {T(j) is high, its segments on, when BAND is below j} -300 70 0 0 0.22 0.22 {}
