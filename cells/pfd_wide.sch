v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -500 -200 0 0 {name=p1 lab=UP}
C {devices/ipin.sym} -500 -160 0 0 {name=p2 lab=DN}
C {devices/ipin.sym} -500 -120 0 0 {name=p3 lab=WCLR}
C {devices/opin.sym} -500 -80 0 0 {name=p4 lab=WIDE}
C {devices/iopin.sym} -500 -40 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -500 0 0 0 {name=p6 lab=VSS}
T {WIDE is set when UP or DN stays high longer than the chain from ORB to DELB,} -500 -380 0 0 0.25 0.25 {}
T {about 240 ps at tt, and is held until WCLR clears it} -500 -350 0 0 0.25 0.25 {}
C {devices/pfet.sym} 0 0 0 0 {name=N1 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=OP}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=UP}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {one fin, light load on UP} -60 45 0 0 0.18 0.18 {}
C {devices/pfet.sym} 320 0 0 0 {name=N2 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 340 30 0 1 {name=l5 lab=ORB}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=DN}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l7 lab=OP}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8 lab=VDD}
T {one fin, light load on DN} 260 45 0 0 0.18 0.18 {}
C {devices/nfet.sym} 640 0 0 0 {name=N3 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l9 lab=ORB}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 lab=UP}
C {devices/lab_pin.sym} 660 30 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 660 0 0 1 {name=l12 lab=VSS}
T {one fin, light load on UP} 580 45 0 0 0.18 0.18 {}
C {devices/nfet.sym} 960 0 0 0 {name=N4 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l13 lab=ORB}
C {devices/lab_pin.sym} 940 0 0 0 {name=l14 lab=DN}
C {devices/lab_pin.sym} 980 30 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 980 0 0 1 {name=l16 lab=VSS}
T {one fin, light load on DN} 900 45 0 0 0.18 0.18 {}
C {devices/pfet.sym} 0 220 0 0 {name=N5 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 250 0 1 {name=l17 lab=SP}
C {devices/lab_pin.sym} -20 220 0 0 {name=l18 lab=ORB}
C {devices/lab_pin.sym} 20 190 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 20 220 0 1 {name=l20 lab=VDD}
T {minimum nor, SET is a static flag input} -60 265 0 0 0.18 0.18 {}
C {devices/pfet.sym} 320 220 0 0 {name=N6 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 340 250 0 1 {name=l21 lab=SET}
C {devices/lab_pin.sym} 300 220 0 0 {name=l22 lab=DELB}
C {devices/lab_pin.sym} 340 190 0 1 {name=l23 lab=SP}
C {devices/lab_pin.sym} 340 220 0 1 {name=l24 lab=VDD}
T {minimum nor} 260 265 0 0 0.18 0.18 {}
C {devices/nfet.sym} 640 220 0 0 {name=N7 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 660 190 0 1 {name=l25 lab=SET}
C {devices/lab_pin.sym} 620 220 0 0 {name=l26 lab=ORB}
C {devices/lab_pin.sym} 660 250 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 660 220 0 1 {name=l28 lab=VSS}
T {minimum nor} 580 265 0 0 0.18 0.18 {}
C {devices/nfet.sym} 960 220 0 0 {name=N8 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 980 190 0 1 {name=l29 lab=SET}
C {devices/lab_pin.sym} 940 220 0 0 {name=l30 lab=DELB}
C {devices/lab_pin.sym} 980 250 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 980 220 0 1 {name=l32 lab=VSS}
T {minimum nor} 900 265 0 0 0.18 0.18 {}
C {devices/pfet.sym} 0 440 0 0 {name=N9 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 470 0 1 {name=l33 lab=LP1}
C {devices/lab_pin.sym} -20 440 0 0 {name=l34 lab=WCLR}
C {devices/lab_pin.sym} 20 410 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 20 440 0 1 {name=l36 lab=VDD}
T {minimum latch nor} -60 485 0 0 0.18 0.18 {}
C {devices/pfet.sym} 320 440 0 0 {name=N10 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 340 470 0 1 {name=l37 lab=HELD}
C {devices/lab_pin.sym} 300 440 0 0 {name=l38 lab=HOLDB}
C {devices/lab_pin.sym} 340 410 0 1 {name=l39 lab=LP1}
C {devices/lab_pin.sym} 340 440 0 1 {name=l40 lab=VDD}
T {minimum latch nor} 260 485 0 0 0.18 0.18 {}
C {devices/nfet.sym} 640 440 0 0 {name=N11 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 660 410 0 1 {name=l41 lab=HELD}
C {devices/lab_pin.sym} 620 440 0 0 {name=l42 lab=WCLR}
C {devices/lab_pin.sym} 660 470 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 660 440 0 1 {name=l44 lab=VSS}
T {minimum latch nor} 580 485 0 0 0.18 0.18 {}
C {devices/nfet.sym} 960 440 0 0 {name=N12 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 980 410 0 1 {name=l45 lab=HELD}
C {devices/lab_pin.sym} 940 440 0 0 {name=l46 lab=HOLDB}
C {devices/lab_pin.sym} 980 470 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 980 440 0 1 {name=l48 lab=VSS}
T {minimum latch nor} 900 485 0 0 0.18 0.18 {}
C {devices/pfet.sym} 0 660 0 0 {name=N13 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 690 0 1 {name=l49 lab=LP2}
C {devices/lab_pin.sym} -20 660 0 0 {name=l50 lab=SET}
C {devices/lab_pin.sym} 20 630 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 20 660 0 1 {name=l52 lab=VDD}
T {minimum latch nor} -60 705 0 0 0.18 0.18 {}
C {devices/pfet.sym} 320 660 0 0 {name=N14 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 340 690 0 1 {name=l53 lab=HOLDB}
C {devices/lab_pin.sym} 300 660 0 0 {name=l54 lab=HELD}
C {devices/lab_pin.sym} 340 630 0 1 {name=l55 lab=LP2}
C {devices/lab_pin.sym} 340 660 0 1 {name=l56 lab=VDD}
T {minimum latch nor} 260 705 0 0 0.18 0.18 {}
C {devices/nfet.sym} 640 660 0 0 {name=N15 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 660 630 0 1 {name=l57 lab=HOLDB}
C {devices/lab_pin.sym} 620 660 0 0 {name=l58 lab=SET}
C {devices/lab_pin.sym} 660 690 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 660 660 0 1 {name=l60 lab=VSS}
T {minimum latch nor} 580 705 0 0 0.18 0.18 {}
C {devices/nfet.sym} 960 660 0 0 {name=N16 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 980 630 0 1 {name=l61 lab=HOLDB}
C {devices/lab_pin.sym} 940 660 0 0 {name=l62 lab=HELD}
C {devices/lab_pin.sym} 980 690 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 980 660 0 1 {name=l64 lab=VSS}
T {minimum latch nor} 900 705 0 0 0.18 0.18 {}
C {devices/pfet.sym} 0 880 0 0 {name=N17 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 910 0 1 {name=l65 lab=WIDE}
C {devices/lab_pin.sym} -20 880 0 0 {name=l66 lab=HOLDB}
C {devices/lab_pin.sym} 20 850 0 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 20 880 0 1 {name=l68 lab=VDD}
T {two fins drive the synchroniser input} -60 925 0 0 0.18 0.18 {}
C {devices/nfet.sym} 320 880 0 0 {name=N18 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 340 850 0 1 {name=l69 lab=WIDE}
C {devices/lab_pin.sym} 300 880 0 0 {name=l70 lab=HOLDB}
C {devices/lab_pin.sym} 340 910 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 340 880 0 1 {name=l72 lab=VSS}
T {two fins drive the synchroniser input} 260 925 0 0 0.18 0.18 {}
C {devices/pfet.sym} 640 880 0 0 {name=N20 model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 660 910 0 1 {name=l73 lab=PT1}
C {devices/lab_pin.sym} 620 880 0 0 {name=l74 lab=ORB}
C {devices/lab_pin.sym} 660 850 0 1 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 660 880 0 1 {name=l76 lab=VDD}
T {stacked long pmos sets about 23 ps a stage} 580 925 0 0 0.18 0.18 {}
C {devices/pfet.sym} 960 880 0 0 {name=N21 model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 980 910 0 1 {name=l77 lab=D1}
C {devices/lab_pin.sym} 940 880 0 0 {name=l78 lab=ORB}
C {devices/lab_pin.sym} 980 850 0 1 {name=l79 lab=PT1}
C {devices/lab_pin.sym} 980 880 0 1 {name=l80 lab=VDD}
T {second pmos of the slow stack} 900 925 0 0 0.18 0.18 {}
C {devices/nfet.sym} 0 1100 0 0 {name=N22 model=nmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l81 lab=D1}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l82 lab=ORB}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l83 lab=NT1}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l84 lab=VSS}
T {stacked long nmos sets about 23 ps a stage} -60 1145 0 0 0.18 0.18 {}
C {devices/nfet.sym} 320 1100 0 0 {name=N23 model=nmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 340 1070 0 1 {name=l85 lab=NT1}
C {devices/lab_pin.sym} 300 1100 0 0 {name=l86 lab=ORB}
C {devices/lab_pin.sym} 340 1130 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 340 1100 0 1 {name=l88 lab=VSS}
T {second nmos of the slow stack} 260 1145 0 0 0.18 0.18 {}
C {devices/pfet.sym} 640 1100 0 0 {name=N24 model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 660 1130 0 1 {name=l89 lab=PT2}
C {devices/lab_pin.sym} 620 1100 0 0 {name=l90 lab=D1}
C {devices/lab_pin.sym} 660 1070 0 1 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 660 1100 0 1 {name=l92 lab=VDD}
T {stacked long pmos sets about 23 ps a stage} 580 1145 0 0 0.18 0.18 {}
C {devices/pfet.sym} 960 1100 0 0 {name=N25 model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 980 1130 0 1 {name=l93 lab=D2}
C {devices/lab_pin.sym} 940 1100 0 0 {name=l94 lab=D1}
C {devices/lab_pin.sym} 980 1070 0 1 {name=l95 lab=PT2}
C {devices/lab_pin.sym} 980 1100 0 1 {name=l96 lab=VDD}
T {second pmos of the slow stack} 900 1145 0 0 0.18 0.18 {}
C {devices/nfet.sym} 0 1320 0 0 {name=N26 model=nmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 20 1290 0 1 {name=l97 lab=D2}
C {devices/lab_pin.sym} -20 1320 0 0 {name=l98 lab=D1}
C {devices/lab_pin.sym} 20 1350 0 1 {name=l99 lab=NT2}
C {devices/lab_pin.sym} 20 1320 0 1 {name=l100 lab=VSS}
T {stacked long nmos sets about 23 ps a stage} -60 1365 0 0 0.18 0.18 {}
C {devices/nfet.sym} 320 1320 0 0 {name=N27 model=nmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 340 1290 0 1 {name=l101 lab=NT2}
C {devices/lab_pin.sym} 300 1320 0 0 {name=l102 lab=D1}
C {devices/lab_pin.sym} 340 1350 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 340 1320 0 1 {name=l104 lab=VSS}
T {second nmos of the slow stack} 260 1365 0 0 0.18 0.18 {}
C {devices/pfet.sym} 640 1320 0 0 {name=N28 model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 660 1350 0 1 {name=l105 lab=PT3}
C {devices/lab_pin.sym} 620 1320 0 0 {name=l106 lab=D2}
C {devices/lab_pin.sym} 660 1290 0 1 {name=l107 lab=VDD}
C {devices/lab_pin.sym} 660 1320 0 1 {name=l108 lab=VDD}
T {stacked long pmos sets about 23 ps a stage} 580 1365 0 0 0.18 0.18 {}
C {devices/pfet.sym} 960 1320 0 0 {name=N29 model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 980 1350 0 1 {name=l109 lab=D3}
C {devices/lab_pin.sym} 940 1320 0 0 {name=l110 lab=D2}
C {devices/lab_pin.sym} 980 1290 0 1 {name=l111 lab=PT3}
C {devices/lab_pin.sym} 980 1320 0 1 {name=l112 lab=VDD}
T {second pmos of the slow stack} 900 1365 0 0 0.18 0.18 {}
C {devices/nfet.sym} 0 1540 0 0 {name=N30 model=nmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 20 1510 0 1 {name=l113 lab=D3}
C {devices/lab_pin.sym} -20 1540 0 0 {name=l114 lab=D2}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l115 lab=NT3}
C {devices/lab_pin.sym} 20 1540 0 1 {name=l116 lab=VSS}
T {stacked long nmos sets about 23 ps a stage} -60 1585 0 0 0.18 0.18 {}
C {devices/nfet.sym} 320 1540 0 0 {name=N31 model=nmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 340 1510 0 1 {name=l117 lab=NT3}
C {devices/lab_pin.sym} 300 1540 0 0 {name=l118 lab=D2}
C {devices/lab_pin.sym} 340 1570 0 1 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 340 1540 0 1 {name=l120 lab=VSS}
T {second nmos of the slow stack} 260 1585 0 0 0.18 0.18 {}
C {devices/pfet.sym} 640 1540 0 0 {name=N32 model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 660 1570 0 1 {name=l121 lab=PT4}
C {devices/lab_pin.sym} 620 1540 0 0 {name=l122 lab=D3}
C {devices/lab_pin.sym} 660 1510 0 1 {name=l123 lab=VDD}
C {devices/lab_pin.sym} 660 1540 0 1 {name=l124 lab=VDD}
T {stacked long pmos sets about 23 ps a stage} 580 1585 0 0 0.18 0.18 {}
C {devices/pfet.sym} 960 1540 0 0 {name=N33 model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 980 1570 0 1 {name=l125 lab=D4}
C {devices/lab_pin.sym} 940 1540 0 0 {name=l126 lab=D3}
C {devices/lab_pin.sym} 980 1510 0 1 {name=l127 lab=PT4}
C {devices/lab_pin.sym} 980 1540 0 1 {name=l128 lab=VDD}
T {second pmos of the slow stack} 900 1585 0 0 0.18 0.18 {}
C {devices/nfet.sym} 0 1760 0 0 {name=N34 model=nmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 20 1730 0 1 {name=l129 lab=D4}
C {devices/lab_pin.sym} -20 1760 0 0 {name=l130 lab=D3}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l131 lab=NT4}
C {devices/lab_pin.sym} 20 1760 0 1 {name=l132 lab=VSS}
T {stacked long nmos sets about 23 ps a stage} -60 1805 0 0 0.18 0.18 {}
C {devices/nfet.sym} 320 1760 0 0 {name=N35 model=nmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 340 1730 0 1 {name=l133 lab=NT4}
C {devices/lab_pin.sym} 300 1760 0 0 {name=l134 lab=D3}
C {devices/lab_pin.sym} 340 1790 0 1 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 340 1760 0 1 {name=l136 lab=VSS}
T {second nmos of the slow stack} 260 1805 0 0 0.18 0.18 {}
C {devices/pfet.sym} 640 1760 0 0 {name=N36 model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 660 1790 0 1 {name=l137 lab=PT5}
C {devices/lab_pin.sym} 620 1760 0 0 {name=l138 lab=D4}
C {devices/lab_pin.sym} 660 1730 0 1 {name=l139 lab=VDD}
C {devices/lab_pin.sym} 660 1760 0 1 {name=l140 lab=VDD}
T {stacked long pmos sets about 23 ps a stage} 580 1805 0 0 0.18 0.18 {}
C {devices/pfet.sym} 960 1760 0 0 {name=N37 model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 980 1790 0 1 {name=l141 lab=D5}
C {devices/lab_pin.sym} 940 1760 0 0 {name=l142 lab=D4}
C {devices/lab_pin.sym} 980 1730 0 1 {name=l143 lab=PT5}
C {devices/lab_pin.sym} 980 1760 0 1 {name=l144 lab=VDD}
T {second pmos of the slow stack} 900 1805 0 0 0.18 0.18 {}
C {devices/nfet.sym} 0 1980 0 0 {name=N38 model=nmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 20 1950 0 1 {name=l145 lab=D5}
C {devices/lab_pin.sym} -20 1980 0 0 {name=l146 lab=D4}
C {devices/lab_pin.sym} 20 2010 0 1 {name=l147 lab=NT5}
C {devices/lab_pin.sym} 20 1980 0 1 {name=l148 lab=VSS}
T {stacked long nmos sets about 23 ps a stage} -60 2025 0 0 0.18 0.18 {}
C {devices/nfet.sym} 320 1980 0 0 {name=N39 model=nmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 340 1950 0 1 {name=l149 lab=NT5}
C {devices/lab_pin.sym} 300 1980 0 0 {name=l150 lab=D4}
C {devices/lab_pin.sym} 340 2010 0 1 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 340 1980 0 1 {name=l152 lab=VSS}
T {second nmos of the slow stack} 260 2025 0 0 0.18 0.18 {}
C {devices/pfet.sym} 640 1980 0 0 {name=N40 model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 660 2010 0 1 {name=l153 lab=PT6}
C {devices/lab_pin.sym} 620 1980 0 0 {name=l154 lab=D5}
C {devices/lab_pin.sym} 660 1950 0 1 {name=l155 lab=VDD}
C {devices/lab_pin.sym} 660 1980 0 1 {name=l156 lab=VDD}
T {stacked long pmos sets about 23 ps a stage} 580 2025 0 0 0.18 0.18 {}
C {devices/pfet.sym} 960 1980 0 0 {name=N41 model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 980 2010 0 1 {name=l157 lab=D6}
C {devices/lab_pin.sym} 940 1980 0 0 {name=l158 lab=D5}
C {devices/lab_pin.sym} 980 1950 0 1 {name=l159 lab=PT6}
C {devices/lab_pin.sym} 980 1980 0 1 {name=l160 lab=VDD}
T {second pmos of the slow stack} 900 2025 0 0 0.18 0.18 {}
C {devices/nfet.sym} 0 2200 0 0 {name=N42 model=nmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 20 2170 0 1 {name=l161 lab=D6}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l162 lab=D5}
C {devices/lab_pin.sym} 20 2230 0 1 {name=l163 lab=NT6}
C {devices/lab_pin.sym} 20 2200 0 1 {name=l164 lab=VSS}
T {stacked long nmos sets about 23 ps a stage} -60 2245 0 0 0.18 0.18 {}
C {devices/nfet.sym} 320 2200 0 0 {name=N43 model=nmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 340 2170 0 1 {name=l165 lab=NT6}
C {devices/lab_pin.sym} 300 2200 0 0 {name=l166 lab=D5}
C {devices/lab_pin.sym} 340 2230 0 1 {name=l167 lab=VSS}
C {devices/lab_pin.sym} 340 2200 0 1 {name=l168 lab=VSS}
T {second nmos of the slow stack} 260 2245 0 0 0.18 0.18 {}
C {devices/pfet.sym} 640 2200 0 0 {name=N44 model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 660 2230 0 1 {name=l169 lab=PT7}
C {devices/lab_pin.sym} 620 2200 0 0 {name=l170 lab=D6}
C {devices/lab_pin.sym} 660 2170 0 1 {name=l171 lab=VDD}
C {devices/lab_pin.sym} 660 2200 0 1 {name=l172 lab=VDD}
T {stacked long pmos sets about 23 ps a stage} 580 2245 0 0 0.18 0.18 {}
C {devices/pfet.sym} 960 2200 0 0 {name=N45 model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 980 2230 0 1 {name=l173 lab=D7}
C {devices/lab_pin.sym} 940 2200 0 0 {name=l174 lab=D6}
C {devices/lab_pin.sym} 980 2170 0 1 {name=l175 lab=PT7}
C {devices/lab_pin.sym} 980 2200 0 1 {name=l176 lab=VDD}
T {second pmos of the slow stack} 900 2245 0 0 0.18 0.18 {}
C {devices/nfet.sym} 0 2420 0 0 {name=N46 model=nmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 20 2390 0 1 {name=l177 lab=D7}
C {devices/lab_pin.sym} -20 2420 0 0 {name=l178 lab=D6}
C {devices/lab_pin.sym} 20 2450 0 1 {name=l179 lab=NT7}
C {devices/lab_pin.sym} 20 2420 0 1 {name=l180 lab=VSS}
T {stacked long nmos sets about 23 ps a stage} -60 2465 0 0 0.18 0.18 {}
C {devices/nfet.sym} 320 2420 0 0 {name=N47 model=nmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 340 2390 0 1 {name=l181 lab=NT7}
C {devices/lab_pin.sym} 300 2420 0 0 {name=l182 lab=D6}
C {devices/lab_pin.sym} 340 2450 0 1 {name=l183 lab=VSS}
C {devices/lab_pin.sym} 340 2420 0 1 {name=l184 lab=VSS}
T {second nmos of the slow stack} 260 2465 0 0 0.18 0.18 {}
C {devices/pfet.sym} 640 2420 0 0 {name=N48 model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 660 2450 0 1 {name=l185 lab=PT8}
C {devices/lab_pin.sym} 620 2420 0 0 {name=l186 lab=D7}
C {devices/lab_pin.sym} 660 2390 0 1 {name=l187 lab=VDD}
C {devices/lab_pin.sym} 660 2420 0 1 {name=l188 lab=VDD}
T {stacked long pmos sets about 23 ps a stage} 580 2465 0 0 0.18 0.18 {}
C {devices/pfet.sym} 960 2420 0 0 {name=N49 model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 980 2450 0 1 {name=l189 lab=D8}
C {devices/lab_pin.sym} 940 2420 0 0 {name=l190 lab=D7}
C {devices/lab_pin.sym} 980 2390 0 1 {name=l191 lab=PT8}
C {devices/lab_pin.sym} 980 2420 0 1 {name=l192 lab=VDD}
T {second pmos of the slow stack} 900 2465 0 0 0.18 0.18 {}
C {devices/nfet.sym} 0 2640 0 0 {name=N50 model=nmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 20 2610 0 1 {name=l193 lab=D8}
C {devices/lab_pin.sym} -20 2640 0 0 {name=l194 lab=D7}
C {devices/lab_pin.sym} 20 2670 0 1 {name=l195 lab=NT8}
C {devices/lab_pin.sym} 20 2640 0 1 {name=l196 lab=VSS}
T {stacked long nmos sets about 23 ps a stage} -60 2685 0 0 0.18 0.18 {}
C {devices/nfet.sym} 320 2640 0 0 {name=N51 model=nmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 340 2610 0 1 {name=l197 lab=NT8}
C {devices/lab_pin.sym} 300 2640 0 0 {name=l198 lab=D7}
C {devices/lab_pin.sym} 340 2670 0 1 {name=l199 lab=VSS}
C {devices/lab_pin.sym} 340 2640 0 1 {name=l200 lab=VSS}
T {second nmos of the slow stack} 260 2685 0 0 0.18 0.18 {}
C {devices/pfet.sym} 640 2640 0 0 {name=N52 model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 660 2670 0 1 {name=l201 lab=D9}
C {devices/lab_pin.sym} 620 2640 0 0 {name=l202 lab=D8}
C {devices/lab_pin.sym} 660 2610 0 1 {name=l203 lab=VDD}
C {devices/lab_pin.sym} 660 2640 0 1 {name=l204 lab=VDD}
T {single long pmos trims the window by about 15 ps} 580 2685 0 0 0.18 0.18 {}
C {devices/nfet.sym} 960 2640 0 0 {name=N53 model=nmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 980 2610 0 1 {name=l205 lab=D9}
C {devices/lab_pin.sym} 940 2640 0 0 {name=l206 lab=D8}
C {devices/lab_pin.sym} 980 2670 0 1 {name=l207 lab=VSS}
C {devices/lab_pin.sym} 980 2640 0 1 {name=l208 lab=VSS}
T {single long nmos trims the window by about 15 ps} 900 2685 0 0 0.18 0.18 {}
C {devices/pfet.sym} 0 2860 0 0 {name=N54 model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 20 2890 0 1 {name=l209 lab=DELB}
C {devices/lab_pin.sym} -20 2860 0 0 {name=l210 lab=D9}
C {devices/lab_pin.sym} 20 2830 0 1 {name=l211 lab=VDD}
C {devices/lab_pin.sym} 20 2860 0 1 {name=l212 lab=VDD}
T {single long pmos trims the window by about 15 ps} -60 2905 0 0 0.18 0.18 {}
C {devices/nfet.sym} 320 2860 0 0 {name=N55 model=nmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 340 2830 0 1 {name=l213 lab=DELB}
C {devices/lab_pin.sym} 300 2860 0 0 {name=l214 lab=D9}
C {devices/lab_pin.sym} 340 2890 0 1 {name=l215 lab=VSS}
C {devices/lab_pin.sym} 340 2860 0 1 {name=l216 lab=VSS}
T {single long nmos trims the window by about 15 ps} 260 2905 0 0 0.18 0.18 {}
C {devices/capa.sym} 0 3180 0 0 {name=C1 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 0 3150 0 0 {name=l217 lab=OP}
C {devices/lab_pin.sym} 0 3210 0 0 {name=l218 lab=VSS}
C {devices/capa.sym} 160 3180 0 0 {name=C2 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 160 3150 0 0 {name=l219 lab=ORB}
C {devices/lab_pin.sym} 160 3210 0 0 {name=l220 lab=VSS}
C {devices/capa.sym} 320 3180 0 0 {name=C3 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 320 3150 0 0 {name=l221 lab=SP}
C {devices/lab_pin.sym} 320 3210 0 0 {name=l222 lab=VSS}
C {devices/capa.sym} 480 3180 0 0 {name=C4 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 480 3150 0 0 {name=l223 lab=SET}
C {devices/lab_pin.sym} 480 3210 0 0 {name=l224 lab=VSS}
C {devices/capa.sym} 640 3180 0 0 {name=C5 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 640 3150 0 0 {name=l225 lab=LP1}
C {devices/lab_pin.sym} 640 3210 0 0 {name=l226 lab=VSS}
C {devices/capa.sym} 800 3180 0 0 {name=C6 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 800 3150 0 0 {name=l227 lab=HELD}
C {devices/lab_pin.sym} 800 3210 0 0 {name=l228 lab=VSS}
C {devices/capa.sym} 960 3180 0 0 {name=C7 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 960 3150 0 0 {name=l229 lab=LP2}
C {devices/lab_pin.sym} 960 3210 0 0 {name=l230 lab=VSS}
C {devices/capa.sym} 1120 3180 0 0 {name=C8 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 1120 3150 0 0 {name=l231 lab=HOLDB}
C {devices/lab_pin.sym} 1120 3210 0 0 {name=l232 lab=VSS}
C {devices/capa.sym} 0 3340 0 0 {name=C9 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 0 3310 0 0 {name=l233 lab=WIDE}
C {devices/lab_pin.sym} 0 3370 0 0 {name=l234 lab=VSS}
C {devices/capa.sym} 160 3340 0 0 {name=C10 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 160 3310 0 0 {name=l235 lab=PT1}
C {devices/lab_pin.sym} 160 3370 0 0 {name=l236 lab=VSS}
C {devices/capa.sym} 320 3340 0 0 {name=C11 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 320 3310 0 0 {name=l237 lab=D1}
C {devices/lab_pin.sym} 320 3370 0 0 {name=l238 lab=VSS}
C {devices/capa.sym} 480 3340 0 0 {name=C12 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 480 3310 0 0 {name=l239 lab=NT1}
C {devices/lab_pin.sym} 480 3370 0 0 {name=l240 lab=VSS}
C {devices/capa.sym} 640 3340 0 0 {name=C13 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 640 3310 0 0 {name=l241 lab=PT2}
C {devices/lab_pin.sym} 640 3370 0 0 {name=l242 lab=VSS}
C {devices/capa.sym} 800 3340 0 0 {name=C14 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 800 3310 0 0 {name=l243 lab=D2}
C {devices/lab_pin.sym} 800 3370 0 0 {name=l244 lab=VSS}
C {devices/capa.sym} 960 3340 0 0 {name=C15 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 960 3310 0 0 {name=l245 lab=NT2}
C {devices/lab_pin.sym} 960 3370 0 0 {name=l246 lab=VSS}
C {devices/capa.sym} 1120 3340 0 0 {name=C16 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 1120 3310 0 0 {name=l247 lab=PT3}
C {devices/lab_pin.sym} 1120 3370 0 0 {name=l248 lab=VSS}
C {devices/capa.sym} 0 3500 0 0 {name=C17 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 0 3470 0 0 {name=l249 lab=D3}
C {devices/lab_pin.sym} 0 3530 0 0 {name=l250 lab=VSS}
C {devices/capa.sym} 160 3500 0 0 {name=C18 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 160 3470 0 0 {name=l251 lab=NT3}
C {devices/lab_pin.sym} 160 3530 0 0 {name=l252 lab=VSS}
C {devices/capa.sym} 320 3500 0 0 {name=C19 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 320 3470 0 0 {name=l253 lab=PT4}
C {devices/lab_pin.sym} 320 3530 0 0 {name=l254 lab=VSS}
C {devices/capa.sym} 480 3500 0 0 {name=C20 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 480 3470 0 0 {name=l255 lab=D4}
C {devices/lab_pin.sym} 480 3530 0 0 {name=l256 lab=VSS}
C {devices/capa.sym} 640 3500 0 0 {name=C21 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 640 3470 0 0 {name=l257 lab=NT4}
C {devices/lab_pin.sym} 640 3530 0 0 {name=l258 lab=VSS}
C {devices/capa.sym} 800 3500 0 0 {name=C22 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 800 3470 0 0 {name=l259 lab=PT5}
C {devices/lab_pin.sym} 800 3530 0 0 {name=l260 lab=VSS}
C {devices/capa.sym} 960 3500 0 0 {name=C23 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 960 3470 0 0 {name=l261 lab=D5}
C {devices/lab_pin.sym} 960 3530 0 0 {name=l262 lab=VSS}
C {devices/capa.sym} 1120 3500 0 0 {name=C24 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 1120 3470 0 0 {name=l263 lab=NT5}
C {devices/lab_pin.sym} 1120 3530 0 0 {name=l264 lab=VSS}
C {devices/capa.sym} 0 3660 0 0 {name=C25 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 0 3630 0 0 {name=l265 lab=PT6}
C {devices/lab_pin.sym} 0 3690 0 0 {name=l266 lab=VSS}
C {devices/capa.sym} 160 3660 0 0 {name=C26 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 160 3630 0 0 {name=l267 lab=D6}
C {devices/lab_pin.sym} 160 3690 0 0 {name=l268 lab=VSS}
C {devices/capa.sym} 320 3660 0 0 {name=C27 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 320 3630 0 0 {name=l269 lab=NT6}
C {devices/lab_pin.sym} 320 3690 0 0 {name=l270 lab=VSS}
C {devices/capa.sym} 480 3660 0 0 {name=C28 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 480 3630 0 0 {name=l271 lab=PT7}
C {devices/lab_pin.sym} 480 3690 0 0 {name=l272 lab=VSS}
C {devices/capa.sym} 640 3660 0 0 {name=C29 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 640 3630 0 0 {name=l273 lab=D7}
C {devices/lab_pin.sym} 640 3690 0 0 {name=l274 lab=VSS}
C {devices/capa.sym} 800 3660 0 0 {name=C30 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 800 3630 0 0 {name=l275 lab=NT7}
C {devices/lab_pin.sym} 800 3690 0 0 {name=l276 lab=VSS}
C {devices/capa.sym} 960 3660 0 0 {name=C31 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 960 3630 0 0 {name=l277 lab=PT8}
C {devices/lab_pin.sym} 960 3690 0 0 {name=l278 lab=VSS}
C {devices/capa.sym} 1120 3660 0 0 {name=C32 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 1120 3630 0 0 {name=l279 lab=D8}
C {devices/lab_pin.sym} 1120 3690 0 0 {name=l280 lab=VSS}
C {devices/capa.sym} 0 3820 0 0 {name=C33 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 0 3790 0 0 {name=l281 lab=NT8}
C {devices/lab_pin.sym} 0 3850 0 0 {name=l282 lab=VSS}
C {devices/capa.sym} 160 3820 0 0 {name=C34 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 160 3790 0 0 {name=l283 lab=D9}
C {devices/lab_pin.sym} 160 3850 0 0 {name=l284 lab=VSS}
C {devices/capa.sym} 320 3820 0 0 {name=C35 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 320 3790 0 0 {name=l285 lab=DELB}
C {devices/lab_pin.sym} 320 3850 0 0 {name=l286 lab=VSS}
