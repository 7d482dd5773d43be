v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 200 0 0 {name=p1 lab=IN}
C {devices/ipin.sym} -300 240 0 0 {name=p2 lab=EN}
C {devices/ipin.sym} -300 280 0 0 {name=p3 lab=PB}
C {devices/ipin.sym} -300 320 0 0 {name=p4 lab=NB}
C {devices/ipin.sym} -300 360 0 0 {name=p5 lab=T15}
C {devices/ipin.sym} -300 400 0 0 {name=p6 lab=T14}
C {devices/ipin.sym} -300 440 0 0 {name=p7 lab=T13}
C {devices/ipin.sym} -300 480 0 0 {name=p8 lab=T12}
C {devices/ipin.sym} -300 520 0 0 {name=p9 lab=T11}
C {devices/ipin.sym} -300 560 0 0 {name=p10 lab=T10}
C {devices/ipin.sym} -300 600 0 0 {name=p11 lab=T9}
C {devices/ipin.sym} -300 640 0 0 {name=p12 lab=T8}
C {devices/ipin.sym} -300 680 0 0 {name=p13 lab=T7}
C {devices/ipin.sym} -300 720 0 0 {name=p14 lab=T6}
C {devices/ipin.sym} -300 760 0 0 {name=p15 lab=T5}
C {devices/ipin.sym} -300 800 0 0 {name=p16 lab=T4}
C {devices/ipin.sym} -300 840 0 0 {name=p17 lab=T3}
C {devices/ipin.sym} -300 880 0 0 {name=p18 lab=T2}
C {devices/ipin.sym} -300 920 0 0 {name=p19 lab=T1}
C {devices/opin.sym} -300 960 0 0 {name=p20 lab=OUT}
C {devices/iopin.sym} -300 1000 0 0 {name=p21 lab=VDD}
C {devices/iopin.sym} -300 1040 0 0 {name=p22 lab=VSS}
C {devices/pfet.sym} 0 200 0 0 {name=N1 model=pmos_rvt l=52n nfin=1}
C {devices/lab_pin.sym} 20 230 0 1 {name=l1 lab=OUT}
C {devices/lab_pin.sym} -20 200 0 0 {name=l2 lab=IN}
C {devices/lab_pin.sym} 20 170 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 200 0 1 {name=l4 lab=VDD}
C {devices/nfet.sym} 420 200 0 0 {name=N2 model=nmos_rvt l=52n nfin=2}
C {devices/lab_pin.sym} 440 170 0 1 {name=l5 lab=OUT}
C {devices/lab_pin.sym} 400 200 0 0 {name=l6 lab=IN}
C {devices/lab_pin.sym} 440 230 0 1 {name=l7 lab=sa}
C {devices/lab_pin.sym} 440 200 0 1 {name=l8 lab=VSS}
C {devices/nfet.sym} 840 200 0 0 {name=N3 model=nmos_rvt l=52n nfin=2}
C {devices/lab_pin.sym} 860 170 0 1 {name=l9 lab=sa}
C {devices/lab_pin.sym} 820 200 0 0 {name=l10 lab=EN}
C {devices/lab_pin.sym} 860 230 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 860 200 0 1 {name=l12 lab=VSS}
C {devices/pfet.sym} 1260 200 0 0 {name=N4 model=pmos_rvt l=52n nfin=320}
C {devices/lab_pin.sym} 1280 230 0 1 {name=l13 lab=sp}
C {devices/lab_pin.sym} 1240 200 0 0 {name=l14 lab=PB}
C {devices/lab_pin.sym} 1280 170 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 1280 200 0 1 {name=l16 lab=VDD}
C {devices/pfet.sym} 1680 200 0 0 {name=N5 model=pmos_lvt l=20n nfin=96}
C {devices/lab_pin.sym} 1700 230 0 1 {name=l17 lab=OUT}
C {devices/lab_pin.sym} 1660 200 0 0 {name=l18 lab=IN}
C {devices/lab_pin.sym} 1700 170 0 1 {name=l19 lab=sp}
C {devices/lab_pin.sym} 1700 200 0 1 {name=l20 lab=VDD}
C {devices/nfet.sym} 2100 200 0 0 {name=N6 model=nmos_lvt l=20n nfin=48}
C {devices/lab_pin.sym} 2120 170 0 1 {name=l21 lab=OUT}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l22 lab=IN}
C {devices/lab_pin.sym} 2120 230 0 1 {name=l23 lab=sn}
C {devices/lab_pin.sym} 2120 200 0 1 {name=l24 lab=VSS}
C {devices/nfet.sym} 0 420 0 0 {name=N7 model=nmos_rvt l=52n nfin=640}
C {devices/lab_pin.sym} 20 390 0 1 {name=l25 lab=sn}
C {devices/lab_pin.sym} -20 420 0 0 {name=l26 lab=NB}
C {devices/lab_pin.sym} 20 450 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 20 420 0 1 {name=l28 lab=VSS}
C {devices/pfet.sym} 420 420 0 0 {name=N8 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 440 450 0 1 {name=l29 lab=OUT}
C {devices/lab_pin.sym} 400 420 0 0 {name=l30 lab=EN}
C {devices/lab_pin.sym} 440 390 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 440 420 0 1 {name=l32 lab=VDD}
C {devices/capa.sym} 840 420 0 0 {name=C1 value="\{8.89f*cscale\}"}
C {devices/lab_pin.sym} 840 390 0 1 {name=l33 lab=OUT}
C {devices/lab_pin.sym} 840 450 0 1 {name=l34 lab=m1}
C {devices/nfet.sym} 1260 420 0 0 {name=N9 model=nmos_rvt l=20n nfin=8}
C {devices/lab_pin.sym} 1280 390 0 1 {name=l35 lab=m1}
C {devices/lab_pin.sym} 1240 420 0 0 {name=l36 lab=T1}
C {devices/lab_pin.sym} 1280 450 0 1 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 1280 420 0 1 {name=l38 lab=VSS}
C {devices/capa.sym} 1680 420 0 0 {name=C2 value="\{8.21f*cscale\}"}
C {devices/lab_pin.sym} 1680 390 0 1 {name=l39 lab=OUT}
C {devices/lab_pin.sym} 1680 450 0 1 {name=l40 lab=m2}
C {devices/nfet.sym} 2100 420 0 0 {name=N10 model=nmos_rvt l=20n nfin=8}
C {devices/lab_pin.sym} 2120 390 0 1 {name=l41 lab=m2}
C {devices/lab_pin.sym} 2080 420 0 0 {name=l42 lab=T2}
C {devices/lab_pin.sym} 2120 450 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 2120 420 0 1 {name=l44 lab=VSS}
C {devices/capa.sym} 0 640 0 0 {name=C3 value="\{7.59f*cscale\}"}
C {devices/lab_pin.sym} 0 610 0 1 {name=l45 lab=OUT}
C {devices/lab_pin.sym} 0 670 0 1 {name=l46 lab=m3}
C {devices/nfet.sym} 420 640 0 0 {name=N11 model=nmos_rvt l=20n nfin=8}
C {devices/lab_pin.sym} 440 610 0 1 {name=l47 lab=m3}
C {devices/lab_pin.sym} 400 640 0 0 {name=l48 lab=T3}
C {devices/lab_pin.sym} 440 670 0 1 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 440 640 0 1 {name=l50 lab=VSS}
C {devices/capa.sym} 840 640 0 0 {name=C4 value="\{7.03f*cscale\}"}
C {devices/lab_pin.sym} 840 610 0 1 {name=l51 lab=OUT}
C {devices/lab_pin.sym} 840 670 0 1 {name=l52 lab=m4}
C {devices/nfet.sym} 1260 640 0 0 {name=N12 model=nmos_rvt l=20n nfin=8}
C {devices/lab_pin.sym} 1280 610 0 1 {name=l53 lab=m4}
C {devices/lab_pin.sym} 1240 640 0 0 {name=l54 lab=T4}
C {devices/lab_pin.sym} 1280 670 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1280 640 0 1 {name=l56 lab=VSS}
C {devices/capa.sym} 1680 640 0 0 {name=C5 value="\{6.5f*cscale\}"}
C {devices/lab_pin.sym} 1680 610 0 1 {name=l57 lab=OUT}
C {devices/lab_pin.sym} 1680 670 0 1 {name=l58 lab=m5}
C {devices/nfet.sym} 2100 640 0 0 {name=N13 model=nmos_rvt l=20n nfin=8}
C {devices/lab_pin.sym} 2120 610 0 1 {name=l59 lab=m5}
C {devices/lab_pin.sym} 2080 640 0 0 {name=l60 lab=T5}
C {devices/lab_pin.sym} 2120 670 0 1 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 2120 640 0 1 {name=l62 lab=VSS}
C {devices/capa.sym} 0 860 0 0 {name=C6 value="\{6.01f*cscale\}"}
C {devices/lab_pin.sym} 0 830 0 1 {name=l63 lab=OUT}
C {devices/lab_pin.sym} 0 890 0 1 {name=l64 lab=m6}
C {devices/nfet.sym} 420 860 0 0 {name=N14 model=nmos_rvt l=20n nfin=8}
C {devices/lab_pin.sym} 440 830 0 1 {name=l65 lab=m6}
C {devices/lab_pin.sym} 400 860 0 0 {name=l66 lab=T6}
C {devices/lab_pin.sym} 440 890 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 440 860 0 1 {name=l68 lab=VSS}
C {devices/capa.sym} 840 860 0 0 {name=C7 value="\{5.57f*cscale\}"}
C {devices/lab_pin.sym} 840 830 0 1 {name=l69 lab=OUT}
C {devices/lab_pin.sym} 840 890 0 1 {name=l70 lab=m7}
C {devices/nfet.sym} 1260 860 0 0 {name=N15 model=nmos_rvt l=20n nfin=8}
C {devices/lab_pin.sym} 1280 830 0 1 {name=l71 lab=m7}
C {devices/lab_pin.sym} 1240 860 0 0 {name=l72 lab=T7}
C {devices/lab_pin.sym} 1280 890 0 1 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 1280 860 0 1 {name=l74 lab=VSS}
C {devices/capa.sym} 1680 860 0 0 {name=C8 value="\{5.16f*cscale\}"}
C {devices/lab_pin.sym} 1680 830 0 1 {name=l75 lab=OUT}
C {devices/lab_pin.sym} 1680 890 0 1 {name=l76 lab=m8}
C {devices/nfet.sym} 2100 860 0 0 {name=N16 model=nmos_rvt l=20n nfin=8}
C {devices/lab_pin.sym} 2120 830 0 1 {name=l77 lab=m8}
C {devices/lab_pin.sym} 2080 860 0 0 {name=l78 lab=T8}
C {devices/lab_pin.sym} 2120 890 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 2120 860 0 1 {name=l80 lab=VSS}
C {devices/capa.sym} 0 1080 0 0 {name=C9 value="\{4.79f*cscale\}"}
C {devices/lab_pin.sym} 0 1050 0 1 {name=l81 lab=OUT}
C {devices/lab_pin.sym} 0 1110 0 1 {name=l82 lab=m9}
C {devices/nfet.sym} 420 1080 0 0 {name=N17 model=nmos_rvt l=20n nfin=8}
C {devices/lab_pin.sym} 440 1050 0 1 {name=l83 lab=m9}
C {devices/lab_pin.sym} 400 1080 0 0 {name=l84 lab=T9}
C {devices/lab_pin.sym} 440 1110 0 1 {name=l85 lab=VSS}
C {devices/lab_pin.sym} 440 1080 0 1 {name=l86 lab=VSS}
C {devices/capa.sym} 840 1080 0 0 {name=C10 value="\{4.44f*cscale\}"}
C {devices/lab_pin.sym} 840 1050 0 1 {name=l87 lab=OUT}
C {devices/lab_pin.sym} 840 1110 0 1 {name=l88 lab=m10}
C {devices/nfet.sym} 1260 1080 0 0 {name=N18 model=nmos_rvt l=20n nfin=8}
C {devices/lab_pin.sym} 1280 1050 0 1 {name=l89 lab=m10}
C {devices/lab_pin.sym} 1240 1080 0 0 {name=l90 lab=T10}
C {devices/lab_pin.sym} 1280 1110 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 1280 1080 0 1 {name=l92 lab=VSS}
C {devices/capa.sym} 1680 1080 0 0 {name=C11 value="\{4.12f*cscale\}"}
C {devices/lab_pin.sym} 1680 1050 0 1 {name=l93 lab=OUT}
C {devices/lab_pin.sym} 1680 1110 0 1 {name=l94 lab=m11}
C {devices/nfet.sym} 2100 1080 0 0 {name=N19 model=nmos_rvt l=20n nfin=8}
C {devices/lab_pin.sym} 2120 1050 0 1 {name=l95 lab=m11}
C {devices/lab_pin.sym} 2080 1080 0 0 {name=l96 lab=T11}
C {devices/lab_pin.sym} 2120 1110 0 1 {name=l97 lab=VSS}
C {devices/lab_pin.sym} 2120 1080 0 1 {name=l98 lab=VSS}
C {devices/capa.sym} 0 1300 0 0 {name=C12 value="\{3.83f*cscale\}"}
C {devices/lab_pin.sym} 0 1270 0 1 {name=l99 lab=OUT}
C {devices/lab_pin.sym} 0 1330 0 1 {name=l100 lab=m12}
C {devices/nfet.sym} 420 1300 0 0 {name=N20 model=nmos_rvt l=20n nfin=8}
C {devices/lab_pin.sym} 440 1270 0 1 {name=l101 lab=m12}
C {devices/lab_pin.sym} 400 1300 0 0 {name=l102 lab=T12}
C {devices/lab_pin.sym} 440 1330 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 440 1300 0 1 {name=l104 lab=VSS}
C {devices/capa.sym} 840 1300 0 0 {name=C13 value="\{3.57f*cscale\}"}
C {devices/lab_pin.sym} 840 1270 0 1 {name=l105 lab=OUT}
C {devices/lab_pin.sym} 840 1330 0 1 {name=l106 lab=m13}
C {devices/nfet.sym} 1260 1300 0 0 {name=N21 model=nmos_rvt l=20n nfin=8}
C {devices/lab_pin.sym} 1280 1270 0 1 {name=l107 lab=m13}
C {devices/lab_pin.sym} 1240 1300 0 0 {name=l108 lab=T13}
C {devices/lab_pin.sym} 1280 1330 0 1 {name=l109 lab=VSS}
C {devices/lab_pin.sym} 1280 1300 0 1 {name=l110 lab=VSS}
C {devices/capa.sym} 1680 1300 0 0 {name=C14 value="\{3.33f*cscale\}"}
C {devices/lab_pin.sym} 1680 1270 0 1 {name=l111 lab=OUT}
C {devices/lab_pin.sym} 1680 1330 0 1 {name=l112 lab=m14}
C {devices/nfet.sym} 2100 1300 0 0 {name=N22 model=nmos_rvt l=20n nfin=8}
C {devices/lab_pin.sym} 2120 1270 0 1 {name=l113 lab=m14}
C {devices/lab_pin.sym} 2080 1300 0 0 {name=l114 lab=T14}
C {devices/lab_pin.sym} 2120 1330 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 2120 1300 0 1 {name=l116 lab=VSS}
C {devices/capa.sym} 0 1520 0 0 {name=C15 value="\{3.12f*cscale\}"}
C {devices/lab_pin.sym} 0 1490 0 1 {name=l117 lab=OUT}
C {devices/lab_pin.sym} 0 1550 0 1 {name=l118 lab=m15}
C {devices/nfet.sym} 420 1520 0 0 {name=N23 model=nmos_rvt l=20n nfin=8}
C {devices/lab_pin.sym} 440 1490 0 1 {name=l119 lab=m15}
C {devices/lab_pin.sym} 400 1520 0 0 {name=l120 lab=T15}
C {devices/lab_pin.sym} 440 1550 0 1 {name=l121 lab=VSS}
C {devices/lab_pin.sym} 440 1520 0 1 {name=l122 lab=VSS}
C {devices/capa.sym} 840 1520 0 0 {name=C16 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 840 1490 0 1 {name=l123 lab=OUT}
C {devices/lab_pin.sym} 840 1550 0 1 {name=l124 lab=VSS}
C {devices/capa.sym} 1260 1520 0 0 {name=C17 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 1260 1490 0 1 {name=l125 lab=sa}
C {devices/lab_pin.sym} 1260 1550 0 1 {name=l126 lab=VSS}
C {devices/capa.sym} 1680 1520 0 0 {name=C18 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 1680 1490 0 1 {name=l127 lab=sp}
C {devices/lab_pin.sym} 1680 1550 0 1 {name=l128 lab=VSS}
C {devices/capa.sym} 2100 1520 0 0 {name=C19 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 2100 1490 0 1 {name=l129 lab=sn}
C {devices/lab_pin.sym} 2100 1550 0 1 {name=l130 lab=VSS}
C {devices/capa.sym} 0 1740 0 0 {name=C20 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 0 1710 0 1 {name=l131 lab=m1}
C {devices/lab_pin.sym} 0 1770 0 1 {name=l132 lab=VSS}
C {devices/capa.sym} 420 1740 0 0 {name=C21 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 420 1710 0 1 {name=l133 lab=m2}
C {devices/lab_pin.sym} 420 1770 0 1 {name=l134 lab=VSS}
C {devices/capa.sym} 840 1740 0 0 {name=C22 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 840 1710 0 1 {name=l135 lab=m3}
C {devices/lab_pin.sym} 840 1770 0 1 {name=l136 lab=VSS}
C {devices/capa.sym} 1260 1740 0 0 {name=C23 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 1260 1710 0 1 {name=l137 lab=m4}
C {devices/lab_pin.sym} 1260 1770 0 1 {name=l138 lab=VSS}
C {devices/capa.sym} 1680 1740 0 0 {name=C24 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 1680 1710 0 1 {name=l139 lab=m5}
C {devices/lab_pin.sym} 1680 1770 0 1 {name=l140 lab=VSS}
C {devices/capa.sym} 2100 1740 0 0 {name=C25 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 2100 1710 0 1 {name=l141 lab=m6}
C {devices/lab_pin.sym} 2100 1770 0 1 {name=l142 lab=VSS}
C {devices/capa.sym} 0 1960 0 0 {name=C26 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 0 1930 0 1 {name=l143 lab=m7}
C {devices/lab_pin.sym} 0 1990 0 1 {name=l144 lab=VSS}
C {devices/capa.sym} 420 1960 0 0 {name=C27 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 420 1930 0 1 {name=l145 lab=m8}
C {devices/lab_pin.sym} 420 1990 0 1 {name=l146 lab=VSS}
C {devices/capa.sym} 840 1960 0 0 {name=C28 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 840 1930 0 1 {name=l147 lab=m9}
C {devices/lab_pin.sym} 840 1990 0 1 {name=l148 lab=VSS}
C {devices/capa.sym} 1260 1960 0 0 {name=C29 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 1260 1930 0 1 {name=l149 lab=m10}
C {devices/lab_pin.sym} 1260 1990 0 1 {name=l150 lab=VSS}
C {devices/capa.sym} 1680 1960 0 0 {name=C30 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 1680 1930 0 1 {name=l151 lab=m11}
C {devices/lab_pin.sym} 1680 1990 0 1 {name=l152 lab=VSS}
C {devices/capa.sym} 2100 1960 0 0 {name=C31 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 2100 1930 0 1 {name=l153 lab=m12}
C {devices/lab_pin.sym} 2100 1990 0 1 {name=l154 lab=VSS}
C {devices/capa.sym} 0 2180 0 0 {name=C32 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 0 2150 0 1 {name=l155 lab=m13}
C {devices/lab_pin.sym} 0 2210 0 1 {name=l156 lab=VSS}
C {devices/capa.sym} 420 2180 0 0 {name=C33 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 420 2150 0 1 {name=l157 lab=m14}
C {devices/lab_pin.sym} 420 2210 0 1 {name=l158 lab=VSS}
C {devices/capa.sym} 840 2180 0 0 {name=C34 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 840 2150 0 1 {name=l159 lab=m15}
C {devices/lab_pin.sym} 840 2210 0 1 {name=l160 lab=VSS}
C {devices/capa.sym} 1260 2180 0 0 {name=C35 value="\{12f*cscale\}"}
C {devices/lab_pin.sym} 1260 2150 0 1 {name=l161 lab=OUT}
C {devices/lab_pin.sym} 1260 2210 0 1 {name=l162 lab=VSS}
T {fixed load, sets the fastest band and the spacing of the bands} 1200 2230 0 0 0.18 0.18 {}
T {keeper, holds the stage level while the ring is disabled} -60 250 0 0 0.18 0.18 {}
T {keeper, weak so that the starved current sets the delay} 360 250 0 0 0.18 0.18 {}
T {opens the keeper pull-down while EN is low} 780 250 0 0 0.18 0.18 {}
T {starving source, 5 times the PB diode, wide enough to stay saturated} 1200 250 0 0 0.18 0.18 {}
T {switch at minimum length and lvt, so that the starving source and not the switch sets the delay} 1620 250 0 0 0.18 0.18 {}
T {switch at minimum length and lvt} 2040 250 0 0 0.18 0.18 {}
T {starving sink, 5 times the NB diode; an NMOS fin carries about half a PMOS fin} -60 470 0 0 0.18 0.18 {}
T {holds OUT high while EN is low, small to load OUT little} 360 470 0 0 0.18 0.18 {}
T {segment 1, on while BAND is below 1} 780 470 0 0 0.18 0.18 {}
T {8 fins keep 2 pi f Ron C1 near 0.1 in band 0} 1200 470 0 0 0.18 0.18 {}
T {segment 2, on while BAND is below 2} 1620 470 0 0 0.18 0.18 {}
T {8 fins keep 2 pi f Ron C2 near 0.1 in band 1} 2040 470 0 0 0.18 0.18 {}
T {segment 3, on while BAND is below 3} -60 690 0 0 0.18 0.18 {}
T {8 fins keep 2 pi f Ron C3 near 0.1 in band 2} 360 690 0 0 0.18 0.18 {}
T {segment 4, on while BAND is below 4} 780 690 0 0 0.18 0.18 {}
T {8 fins keep 2 pi f Ron C4 near 0.1 in band 3} 1200 690 0 0 0.18 0.18 {}
T {segment 5, on while BAND is below 5} 1620 690 0 0 0.18 0.18 {}
T {8 fins keep 2 pi f Ron C5 near 0.1 in band 4} 2040 690 0 0 0.18 0.18 {}
T {segment 6, on while BAND is below 6} -60 910 0 0 0.18 0.18 {}
T {8 fins keep 2 pi f Ron C6 near 0.1 in band 5} 360 910 0 0 0.18 0.18 {}
T {segment 7, on while BAND is below 7} 780 910 0 0 0.18 0.18 {}
T {8 fins keep 2 pi f Ron C7 near 0.1 in band 6} 1200 910 0 0 0.18 0.18 {}
T {segment 8, on while BAND is below 8} 1620 910 0 0 0.18 0.18 {}
T {8 fins keep 2 pi f Ron C8 near 0.1 in band 7} 2040 910 0 0 0.18 0.18 {}
T {segment 9, on while BAND is below 9} -60 1130 0 0 0.18 0.18 {}
T {8 fins keep 2 pi f Ron C9 near 0.1 in band 8} 360 1130 0 0 0.18 0.18 {}
T {segment 10, on while BAND is below 10} 780 1130 0 0 0.18 0.18 {}
T {8 fins keep 2 pi f Ron C10 near 0.1 in band 9} 1200 1130 0 0 0.18 0.18 {}
T {segment 11, on while BAND is below 11} 1620 1130 0 0 0.18 0.18 {}
T {8 fins keep 2 pi f Ron C11 near 0.1 in band 10} 2040 1130 0 0 0.18 0.18 {}
T {segment 12, on while BAND is below 12} -60 1350 0 0 0.18 0.18 {}
T {8 fins keep 2 pi f Ron C12 near 0.1 in band 11} 360 1350 0 0 0.18 0.18 {}
T {segment 13, on while BAND is below 13} 780 1350 0 0 0.18 0.18 {}
T {8 fins keep 2 pi f Ron C13 near 0.1 in band 12} 1200 1350 0 0 0.18 0.18 {}
T {segment 14, on while BAND is below 14} 1620 1350 0 0 0.18 0.18 {}
T {8 fins keep 2 pi f Ron C14 near 0.1 in band 13} 2040 1350 0 0 0.18 0.18 {}
T {segment 15, on while BAND is below 15} -60 1570 0 0 0.18 0.18 {}
T {8 fins keep 2 pi f Ron C15 near 0.1 in band 14} 360 1570 0 0 0.18 0.18 {}
T {with the fixed load the steps run from about 9% in the slow bands to 12% in the fast ones at tt, BAND = 15 has none on} -300 70 0 0 0.22 0.22 {}
T {starving devices at l = 52n for flicker noise, switches at 20n for speed} -300 40 0 0 0.22 0.22 {}
