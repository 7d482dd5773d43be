v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 200 0 0 {name=p1 lab=IN}
C {devices/opin.sym} -300 240 0 0 {name=p2 lab=CK}
C {devices/opin.sym} -300 280 0 0 {name=p3 lab=CKB}
C {devices/iopin.sym} -300 320 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -300 360 0 0 {name=p5 lab=VSS}
C {devices/pfet.sym} 0 200 0 0 {name=N1 model=pmos_rvt l=20n nfin=8}
C {devices/lab_pin.sym} 20 230 0 1 {name=l1 lab=x}
C {devices/lab_pin.sym} -20 200 0 0 {name=l2 lab=IN}
C {devices/lab_pin.sym} 20 170 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 200 0 1 {name=l4 lab=VDD}
C {devices/nfet.sym} 420 200 0 0 {name=N2 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 440 230 0 1 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 400 200 0 0 {name=l6 lab=IN}
C {devices/lab_pin.sym} 440 170 0 1 {name=l7 lab=x}
C {devices/lab_pin.sym} 440 200 0 1 {name=l8 lab=VSS}
C {devices/pfet.sym} 840 200 0 0 {name=N3 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 860 230 0 1 {name=l9 lab=y}
C {devices/lab_pin.sym} 820 200 0 0 {name=l10 lab=x}
C {devices/lab_pin.sym} 860 170 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 860 200 0 1 {name=l12 lab=VDD}
C {devices/pfet.sym} 1260 200 0 0 {name=N4 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 1280 230 0 1 {name=l13 lab=y}
C {devices/lab_pin.sym} 1240 200 0 0 {name=l14 lab=x}
C {devices/lab_pin.sym} 1280 170 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 1280 200 0 1 {name=l16 lab=VDD}
C {devices/pfet.sym} 1680 200 0 0 {name=N5 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 1700 230 0 1 {name=l17 lab=y}
C {devices/lab_pin.sym} 1660 200 0 0 {name=l18 lab=x}
C {devices/lab_pin.sym} 1700 170 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 1700 200 0 1 {name=l20 lab=VDD}
C {devices/pfet.sym} 2100 200 0 0 {name=N6 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 2120 230 0 1 {name=l21 lab=y}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l22 lab=x}
C {devices/lab_pin.sym} 2120 170 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 2120 200 0 1 {name=l24 lab=VDD}
C {devices/nfet.sym} 0 420 0 0 {name=N7 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 450 0 1 {name=l25 lab=VSS}
C {devices/lab_pin.sym} -20 420 0 0 {name=l26 lab=x}
C {devices/lab_pin.sym} 20 390 0 1 {name=l27 lab=y}
C {devices/lab_pin.sym} 20 420 0 1 {name=l28 lab=VSS}
C {devices/nfet.sym} 420 420 0 0 {name=N8 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 440 450 0 1 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 400 420 0 0 {name=l30 lab=x}
C {devices/lab_pin.sym} 440 390 0 1 {name=l31 lab=y}
C {devices/lab_pin.sym} 440 420 0 1 {name=l32 lab=VSS}
C {devices/nfet.sym} 840 420 0 0 {name=N9 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 860 450 0 1 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 820 420 0 0 {name=l34 lab=x}
C {devices/lab_pin.sym} 860 390 0 1 {name=l35 lab=y}
C {devices/lab_pin.sym} 860 420 0 1 {name=l36 lab=VSS}
C {devices/pfet.sym} 1260 420 0 0 {name=N10 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 1280 450 0 1 {name=l37 lab=CKB}
C {devices/lab_pin.sym} 1240 420 0 0 {name=l38 lab=y}
C {devices/lab_pin.sym} 1280 390 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 1280 420 0 1 {name=l40 lab=VDD}
C {devices/pfet.sym} 1680 420 0 0 {name=N11 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 1700 450 0 1 {name=l41 lab=CKB}
C {devices/lab_pin.sym} 1660 420 0 0 {name=l42 lab=y}
C {devices/lab_pin.sym} 1700 390 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 1700 420 0 1 {name=l44 lab=VDD}
C {devices/pfet.sym} 2100 420 0 0 {name=N12 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 2120 450 0 1 {name=l45 lab=CKB}
C {devices/lab_pin.sym} 2080 420 0 0 {name=l46 lab=y}
C {devices/lab_pin.sym} 2120 390 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 2120 420 0 1 {name=l48 lab=VDD}
C {devices/pfet.sym} 0 640 0 0 {name=N13 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 670 0 1 {name=l49 lab=CKB}
C {devices/lab_pin.sym} -20 640 0 0 {name=l50 lab=y}
C {devices/lab_pin.sym} 20 610 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 20 640 0 1 {name=l52 lab=VDD}
C {devices/pfet.sym} 420 640 0 0 {name=N14 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 440 670 0 1 {name=l53 lab=CKB}
C {devices/lab_pin.sym} 400 640 0 0 {name=l54 lab=y}
C {devices/lab_pin.sym} 440 610 0 1 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 440 640 0 1 {name=l56 lab=VDD}
C {devices/nfet.sym} 840 640 0 0 {name=N15 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 860 670 0 1 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 820 640 0 0 {name=l58 lab=y}
C {devices/lab_pin.sym} 860 610 0 1 {name=l59 lab=CKB}
C {devices/lab_pin.sym} 860 640 0 1 {name=l60 lab=VSS}
C {devices/nfet.sym} 1260 640 0 0 {name=N16 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1280 670 0 1 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 1240 640 0 0 {name=l62 lab=y}
C {devices/lab_pin.sym} 1280 610 0 1 {name=l63 lab=CKB}
C {devices/lab_pin.sym} 1280 640 0 1 {name=l64 lab=VSS}
C {devices/nfet.sym} 1680 640 0 0 {name=N17 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1700 670 0 1 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 1660 640 0 0 {name=l66 lab=y}
C {devices/lab_pin.sym} 1700 610 0 1 {name=l67 lab=CKB}
C {devices/lab_pin.sym} 1700 640 0 1 {name=l68 lab=VSS}
C {devices/nfet.sym} 2100 640 0 0 {name=N18 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 2120 670 0 1 {name=l69 lab=VSS}
C {devices/lab_pin.sym} 2080 640 0 0 {name=l70 lab=y}
C {devices/lab_pin.sym} 2120 610 0 1 {name=l71 lab=CKB}
C {devices/lab_pin.sym} 2120 640 0 1 {name=l72 lab=VSS}
C {devices/nfet.sym} 0 860 0 0 {name=N19 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 890 0 1 {name=l73 lab=z}
C {devices/lab_pin.sym} -20 860 0 0 {name=l74 lab=VDD}
C {devices/lab_pin.sym} 20 830 0 1 {name=l75 lab=x}
C {devices/lab_pin.sym} 20 860 0 1 {name=l76 lab=VSS}
C {devices/nfet.sym} 420 860 0 0 {name=N20 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 440 890 0 1 {name=l77 lab=z}
C {devices/lab_pin.sym} 400 860 0 0 {name=l78 lab=VDD}
C {devices/lab_pin.sym} 440 830 0 1 {name=l79 lab=x}
C {devices/lab_pin.sym} 440 860 0 1 {name=l80 lab=VSS}
C {devices/pfet.sym} 840 860 0 0 {name=N21 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 860 890 0 1 {name=l81 lab=z}
C {devices/lab_pin.sym} 820 860 0 0 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 860 830 0 1 {name=l83 lab=x}
C {devices/lab_pin.sym} 860 860 0 1 {name=l84 lab=VDD}
C {devices/pfet.sym} 1260 860 0 0 {name=N22 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1280 890 0 1 {name=l85 lab=z}
C {devices/lab_pin.sym} 1240 860 0 0 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 1280 830 0 1 {name=l87 lab=x}
C {devices/lab_pin.sym} 1280 860 0 1 {name=l88 lab=VDD}
C {devices/pfet.sym} 1680 860 0 0 {name=N23 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1700 890 0 1 {name=l89 lab=z}
C {devices/lab_pin.sym} 1660 860 0 0 {name=l90 lab=VSS}
C {devices/lab_pin.sym} 1700 830 0 1 {name=l91 lab=x}
C {devices/lab_pin.sym} 1700 860 0 1 {name=l92 lab=VDD}
C {devices/pfet.sym} 2100 860 0 0 {name=N24 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 2120 890 0 1 {name=l93 lab=z}
C {devices/lab_pin.sym} 2080 860 0 0 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 2120 830 0 1 {name=l95 lab=x}
C {devices/lab_pin.sym} 2120 860 0 1 {name=l96 lab=VDD}
C {devices/pfet.sym} 0 1080 0 0 {name=N25 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 1110 0 1 {name=l97 lab=CK}
C {devices/lab_pin.sym} -20 1080 0 0 {name=l98 lab=z}
C {devices/lab_pin.sym} 20 1050 0 1 {name=l99 lab=VDD}
C {devices/lab_pin.sym} 20 1080 0 1 {name=l100 lab=VDD}
C {devices/pfet.sym} 420 1080 0 0 {name=N26 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 440 1110 0 1 {name=l101 lab=CK}
C {devices/lab_pin.sym} 400 1080 0 0 {name=l102 lab=z}
C {devices/lab_pin.sym} 440 1050 0 1 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 440 1080 0 1 {name=l104 lab=VDD}
C {devices/pfet.sym} 840 1080 0 0 {name=N27 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 860 1110 0 1 {name=l105 lab=CK}
C {devices/lab_pin.sym} 820 1080 0 0 {name=l106 lab=z}
C {devices/lab_pin.sym} 860 1050 0 1 {name=l107 lab=VDD}
C {devices/lab_pin.sym} 860 1080 0 1 {name=l108 lab=VDD}
C {devices/pfet.sym} 1260 1080 0 0 {name=N28 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 1280 1110 0 1 {name=l109 lab=CK}
C {devices/lab_pin.sym} 1240 1080 0 0 {name=l110 lab=z}
C {devices/lab_pin.sym} 1280 1050 0 1 {name=l111 lab=VDD}
C {devices/lab_pin.sym} 1280 1080 0 1 {name=l112 lab=VDD}
C {devices/pfet.sym} 1680 1080 0 0 {name=N29 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 1700 1110 0 1 {name=l113 lab=CK}
C {devices/lab_pin.sym} 1660 1080 0 0 {name=l114 lab=z}
C {devices/lab_pin.sym} 1700 1050 0 1 {name=l115 lab=VDD}
C {devices/lab_pin.sym} 1700 1080 0 1 {name=l116 lab=VDD}
C {devices/nfet.sym} 2100 1080 0 0 {name=N30 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 2120 1110 0 1 {name=l117 lab=VSS}
C {devices/lab_pin.sym} 2080 1080 0 0 {name=l118 lab=z}
C {devices/lab_pin.sym} 2120 1050 0 1 {name=l119 lab=CK}
C {devices/lab_pin.sym} 2120 1080 0 1 {name=l120 lab=VSS}
C {devices/nfet.sym} 0 1300 0 0 {name=N31 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l121 lab=VSS}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l122 lab=z}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l123 lab=CK}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l124 lab=VSS}
C {devices/nfet.sym} 420 1300 0 0 {name=N32 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 440 1330 0 1 {name=l125 lab=VSS}
C {devices/lab_pin.sym} 400 1300 0 0 {name=l126 lab=z}
C {devices/lab_pin.sym} 440 1270 0 1 {name=l127 lab=CK}
C {devices/lab_pin.sym} 440 1300 0 1 {name=l128 lab=VSS}
C {devices/nfet.sym} 840 1300 0 0 {name=N33 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 860 1330 0 1 {name=l129 lab=VSS}
C {devices/lab_pin.sym} 820 1300 0 0 {name=l130 lab=z}
C {devices/lab_pin.sym} 860 1270 0 1 {name=l131 lab=CK}
C {devices/lab_pin.sym} 860 1300 0 1 {name=l132 lab=VSS}
C {devices/capa.sym} 420 1520 0 0 {name=C1 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 420 1490 0 1 {name=l149 lab=x}
C {devices/lab_pin.sym} 420 1550 0 1 {name=l150 lab=VSS}
C {devices/capa.sym} 840 1520 0 0 {name=C2 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 840 1490 0 1 {name=l151 lab=y}
C {devices/lab_pin.sym} 840 1550 0 1 {name=l152 lab=VSS}
C {devices/capa.sym} 1260 1520 0 0 {name=C3 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 1260 1490 0 1 {name=l153 lab=z}
C {devices/lab_pin.sym} 1260 1550 0 1 {name=l154 lab=VSS}
C {devices/capa.sym} 1680 1520 0 0 {name=C4 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 1680 1490 0 1 {name=l155 lab=CK}
C {devices/lab_pin.sym} 1680 1550 0 1 {name=l156 lab=VSS}
C {devices/capa.sym} 2100 1520 0 0 {name=C5 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 2100 1490 0 1 {name=l157 lab=CKB}
C {devices/lab_pin.sym} 2100 1550 0 1 {name=l158 lab=VSS}
C {devices/pfet.sym} 0 1740 0 0 {name=N34 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l159 lab=ck_up1}
C {devices/lab_pin.sym} -20 1740 0 0 {name=l160 lab=CKB}
C {devices/lab_pin.sym} 20 1710 0 1 {name=l161 lab=VDD}
C {devices/lab_pin.sym} 20 1740 0 1 {name=l162 lab=VDD}
C {devices/pfet.sym} 420 1740 0 0 {name=N35 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 440 1770 0 1 {name=l163 lab=CK}
C {devices/lab_pin.sym} 400 1740 0 0 {name=l164 lab=CKB}
C {devices/lab_pin.sym} 440 1710 0 1 {name=l165 lab=ck_up1}
C {devices/lab_pin.sym} 440 1740 0 1 {name=l166 lab=VDD}
C {devices/pfet.sym} 840 1740 0 0 {name=N36 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 860 1770 0 1 {name=l167 lab=ck_up2}
C {devices/lab_pin.sym} 820 1740 0 0 {name=l168 lab=CKB}
C {devices/lab_pin.sym} 860 1710 0 1 {name=l169 lab=VDD}
C {devices/lab_pin.sym} 860 1740 0 1 {name=l170 lab=VDD}
C {devices/pfet.sym} 1260 1740 0 0 {name=N37 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1280 1770 0 1 {name=l171 lab=CK}
C {devices/lab_pin.sym} 1240 1740 0 0 {name=l172 lab=CKB}
C {devices/lab_pin.sym} 1280 1710 0 1 {name=l173 lab=ck_up2}
C {devices/lab_pin.sym} 1280 1740 0 1 {name=l174 lab=VDD}
C {devices/nfet.sym} 1680 1740 0 0 {name=N38 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1700 1770 0 1 {name=l175 lab=VSS}
C {devices/lab_pin.sym} 1660 1740 0 0 {name=l176 lab=CKB}
C {devices/lab_pin.sym} 1700 1710 0 1 {name=l177 lab=ck_down1}
C {devices/lab_pin.sym} 1700 1740 0 1 {name=l178 lab=VSS}
C {devices/nfet.sym} 2100 1740 0 0 {name=N39 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 2120 1770 0 1 {name=l179 lab=ck_down1}
C {devices/lab_pin.sym} 2080 1740 0 0 {name=l180 lab=CKB}
C {devices/lab_pin.sym} 2120 1710 0 1 {name=l181 lab=CK}
C {devices/lab_pin.sym} 2120 1740 0 1 {name=l182 lab=VSS}
C {devices/nfet.sym} 0 1960 0 0 {name=N40 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 1990 0 1 {name=l183 lab=VSS}
C {devices/lab_pin.sym} -20 1960 0 0 {name=l184 lab=CKB}
C {devices/lab_pin.sym} 20 1930 0 1 {name=l185 lab=ck_down2}
C {devices/lab_pin.sym} 20 1960 0 1 {name=l186 lab=VSS}
C {devices/nfet.sym} 420 1960 0 0 {name=N41 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 440 1990 0 1 {name=l187 lab=ck_down2}
C {devices/lab_pin.sym} 400 1960 0 0 {name=l188 lab=CKB}
C {devices/lab_pin.sym} 440 1930 0 1 {name=l189 lab=CK}
C {devices/lab_pin.sym} 440 1960 0 1 {name=l190 lab=VSS}
C {devices/pfet.sym} 840 1960 0 0 {name=N42 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 860 1990 0 1 {name=l191 lab=ckb_up1}
C {devices/lab_pin.sym} 820 1960 0 0 {name=l192 lab=CK}
C {devices/lab_pin.sym} 860 1930 0 1 {name=l193 lab=VDD}
C {devices/lab_pin.sym} 860 1960 0 1 {name=l194 lab=VDD}
C {devices/pfet.sym} 1260 1960 0 0 {name=N43 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1280 1990 0 1 {name=l195 lab=CKB}
C {devices/lab_pin.sym} 1240 1960 0 0 {name=l196 lab=CK}
C {devices/lab_pin.sym} 1280 1930 0 1 {name=l197 lab=ckb_up1}
C {devices/lab_pin.sym} 1280 1960 0 1 {name=l198 lab=VDD}
C {devices/pfet.sym} 1680 1960 0 0 {name=N44 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1700 1990 0 1 {name=l199 lab=ckb_up2}
C {devices/lab_pin.sym} 1660 1960 0 0 {name=l200 lab=CK}
C {devices/lab_pin.sym} 1700 1930 0 1 {name=l201 lab=VDD}
C {devices/lab_pin.sym} 1700 1960 0 1 {name=l202 lab=VDD}
C {devices/pfet.sym} 2100 1960 0 0 {name=N45 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 2120 1990 0 1 {name=l203 lab=CKB}
C {devices/lab_pin.sym} 2080 1960 0 0 {name=l204 lab=CK}
C {devices/lab_pin.sym} 2120 1930 0 1 {name=l205 lab=ckb_up2}
C {devices/lab_pin.sym} 2120 1960 0 1 {name=l206 lab=VDD}
C {devices/nfet.sym} 0 2180 0 0 {name=N46 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 2210 0 1 {name=l207 lab=VSS}
C {devices/lab_pin.sym} -20 2180 0 0 {name=l208 lab=CK}
C {devices/lab_pin.sym} 20 2150 0 1 {name=l209 lab=ckb_down1}
C {devices/lab_pin.sym} 20 2180 0 1 {name=l210 lab=VSS}
C {devices/nfet.sym} 420 2180 0 0 {name=N47 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 440 2210 0 1 {name=l211 lab=ckb_down1}
C {devices/lab_pin.sym} 400 2180 0 0 {name=l212 lab=CK}
C {devices/lab_pin.sym} 440 2150 0 1 {name=l213 lab=CKB}
C {devices/lab_pin.sym} 440 2180 0 1 {name=l214 lab=VSS}
C {devices/nfet.sym} 840 2180 0 0 {name=N48 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 860 2210 0 1 {name=l215 lab=VSS}
C {devices/lab_pin.sym} 820 2180 0 0 {name=l216 lab=CK}
C {devices/lab_pin.sym} 860 2150 0 1 {name=l217 lab=ckb_down2}
C {devices/lab_pin.sym} 860 2180 0 1 {name=l218 lab=VSS}
C {devices/nfet.sym} 1260 2180 0 0 {name=N49 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1280 2210 0 1 {name=l219 lab=ckb_down2}
C {devices/lab_pin.sym} 1240 2180 0 0 {name=l220 lab=CK}
C {devices/lab_pin.sym} 1280 2150 0 1 {name=l221 lab=CKB}
C {devices/lab_pin.sym} 1280 2180 0 1 {name=l222 lab=VSS}
C {devices/capa.sym} 0 2400 0 0 {name=C6 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 0 2370 0 1 {name=l223 lab=ck_up1}
C {devices/lab_pin.sym} 0 2430 0 1 {name=l224 lab=VSS}
C {devices/capa.sym} 420 2400 0 0 {name=C7 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 420 2370 0 1 {name=l225 lab=ck_up2}
C {devices/lab_pin.sym} 420 2430 0 1 {name=l226 lab=VSS}
C {devices/capa.sym} 840 2400 0 0 {name=C8 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 840 2370 0 1 {name=l227 lab=ck_down1}
C {devices/lab_pin.sym} 840 2430 0 1 {name=l228 lab=VSS}
C {devices/capa.sym} 1260 2400 0 0 {name=C9 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 1260 2370 0 1 {name=l229 lab=ck_down2}
C {devices/lab_pin.sym} 1260 2430 0 1 {name=l230 lab=VSS}
C {devices/capa.sym} 1680 2400 0 0 {name=C10 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 1680 2370 0 1 {name=l231 lab=ckb_up1}
C {devices/lab_pin.sym} 1680 2430 0 1 {name=l232 lab=VSS}
C {devices/capa.sym} 2100 2400 0 0 {name=C11 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 2100 2370 0 1 {name=l233 lab=ckb_up2}
C {devices/lab_pin.sym} 2100 2430 0 1 {name=l234 lab=VSS}
C {devices/capa.sym} 0 2620 0 0 {name=C12 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 0 2590 0 1 {name=l235 lab=ckb_down1}
C {devices/lab_pin.sym} 0 2650 0 1 {name=l236 lab=VSS}
C {devices/capa.sym} 420 2620 0 0 {name=C13 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 420 2590 0 1 {name=l237 lab=ckb_down2}
C {devices/lab_pin.sym} 420 2650 0 1 {name=l238 lab=VSS}
T {input inverter, light load on the ring node} -60 250 0 0 0.18 0.18 {}
T {input inverter, light load on the ring node} 360 250 0 0 0.18 0.18 {}
T {CKB path, first inverter, 8 fins in four} 780 250 0 0 0.18 0.18 {}
T {CKB path, first inverter, 8 fins in four} 1200 250 0 0 0.18 0.18 {}
T {CKB path, first inverter, 8 fins in four} 1620 250 0 0 0.18 0.18 {}
T {CKB path, first inverter, 8 fins in four} 2040 250 0 0 0.18 0.18 {}
T {CKB path, 3 fins: y falls as fast as z rises} -60 470 0 0 0.18 0.18 {}
T {CKB path, 3 fins: y falls as fast as z rises} 360 470 0 0 0.18 0.18 {}
T {CKB path, 3 fins: y falls as fast as z rises} 780 470 0 0 0.18 0.18 {}
T {CKB driver, 10 fins in five} 1200 470 0 0 0.18 0.18 {}
T {CKB driver, 10 fins in five} 1620 470 0 0 0.18 0.18 {}
T {CKB driver, 10 fins in five} 2040 470 0 0 0.18 0.18 {}
T {CKB driver, 10 fins in five} -60 690 0 0 0.18 0.18 {}
T {CKB driver, 10 fins in five} 360 690 0 0 0.18 0.18 {}
T {CKB driver, 4 fins in four} 780 690 0 0 0.18 0.18 {}
T {CKB driver, 4 fins in four} 1200 690 0 0 0.18 0.18 {}
T {CKB driver, 4 fins in four} 1620 690 0 0 0.18 0.18 {}
T {CKB driver, 4 fins in four} 2040 690 0 0 0.18 0.18 {}
T {always-on pass gate, matches the extra inverter of CKB} -60 910 0 0 0.18 0.18 {}
T {always-on pass gate, matches the extra inverter of CKB} 360 910 0 0 0.18 0.18 {}
T {always-on pass gate, matches the extra inverter of CKB} 780 910 0 0 0.18 0.18 {}
T {always-on pass gate, matches the extra inverter of CKB} 1200 910 0 0 0.18 0.18 {}
T {always-on pass gate, matches the extra inverter of CKB} 1620 910 0 0 0.18 0.18 {}
T {always-on pass gate, matches the extra inverter of CKB} 2040 910 0 0 0.18 0.18 {}
T {CK driver, 10 fins in five} -60 1130 0 0 0.18 0.18 {}
T {CK driver, 10 fins in five} 360 1130 0 0 0.18 0.18 {}
T {CK driver, 10 fins in five} 780 1130 0 0 0.18 0.18 {}
T {CK driver, 10 fins in five} 1200 1130 0 0 0.18 0.18 {}
T {CK driver, 10 fins in five} 1620 1130 0 0 0.18 0.18 {}
T {CK driver, 4 fins in four} 2040 1130 0 0 0.18 0.18 {}
T {CK driver, 4 fins in four} -60 1350 0 0 0.18 0.18 {}
T {CK driver, 4 fins in four} 360 1350 0 0 0.18 0.18 {}
T {CK driver, 4 fins in four} 780 1350 0 0 0.18 0.18 {}
T {CK keeper up, two stacked 1-fin pairs: weak, offset spread over four} -60 1790 0 0 0.18 0.18 {}
T {CK keeper up, two stacked 1-fin pairs: weak, offset spread over four} 360 1790 0 0 0.18 0.18 {}
T {CK keeper up, two stacked 1-fin pairs: weak, offset spread over four} 780 1790 0 0 0.18 0.18 {}
T {CK keeper up, two stacked 1-fin pairs: weak, offset spread over four} 1200 1790 0 0 0.18 0.18 {}
T {CK keeper down, two stacked 1-fin pairs: weak, offset spread over four} 1620 1790 0 0 0.18 0.18 {}
T {CK keeper down, two stacked 1-fin pairs: weak, offset spread over four} 2040 1790 0 0 0.18 0.18 {}
T {CK keeper down, two stacked 1-fin pairs: weak, offset spread over four} -60 2010 0 0 0.18 0.18 {}
T {CK keeper down, two stacked 1-fin pairs: weak, offset spread over four} 360 2010 0 0 0.18 0.18 {}
T {CKB keeper up, two stacked 1-fin pairs: weak, offset spread over four} 780 2010 0 0 0.18 0.18 {}
T {CKB keeper up, two stacked 1-fin pairs: weak, offset spread over four} 1200 2010 0 0 0.18 0.18 {}
T {CKB keeper up, two stacked 1-fin pairs: weak, offset spread over four} 1620 2010 0 0 0.18 0.18 {}
T {CKB keeper up, two stacked 1-fin pairs: weak, offset spread over four} 2040 2010 0 0 0.18 0.18 {}
T {CKB keeper down, two stacked 1-fin pairs: weak, offset spread over four} -60 2230 0 0 0.18 0.18 {}
T {CKB keeper down, two stacked 1-fin pairs: weak, offset spread over four} 360 2230 0 0 0.18 0.18 {}
T {CKB keeper down, two stacked 1-fin pairs: weak, offset spread over four} 780 2230 0 0 0.18 0.18 {}
T {CKB keeper down, two stacked 1-fin pairs: weak, offset spread over four} 1200 2230 0 0 0.18 0.18 {}
