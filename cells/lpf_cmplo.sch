v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=VIN}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=VTH}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=NBIAS}
C {devices/opin.sym} 600 -280 0 0 {name=p4 lab=OUT}
C {devices/iopin.sym} 1000 -240 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} 1000 -200 0 0 {name=p6 lab=VSS}
C {devices/pfet.sym} 0 0 0 0 {name=NP1 model=pmos_rvt l=80n nfin=1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=PB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=PB}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {tail mirror diode} -20 45 0 0 0.15 0.15 {}
C {devices/pfet.sym} 320 0 0 0 {name=NP2 model=pmos_rvt l=80n nfin=1}
C {devices/lab_pin.sym} 340 30 0 1 {name=l5 lab=TS}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=PB}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8 lab=VDD}
T {tail, about 1 uA} 300 45 0 0 0.15 0.15 {}
C {devices/pfet.sym} 640 0 0 0 {name=NPA1 model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 660 30 0 1 {name=l9 lab=A}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 lab=VIN}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l11 lab=TS}
C {devices/lab_pin.sym} 660 0 0 1 {name=l12 lab=VDD}
T {input A, one of 16 single fins, so the offset averages down} 620 45 0 0 0.15 0.15 {}
C {devices/pfet.sym} 960 0 0 0 {name=NPA2 model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 980 30 0 1 {name=l13 lab=A}
C {devices/lab_pin.sym} 940 0 0 0 {name=l14 lab=VIN}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l15 lab=TS}
C {devices/lab_pin.sym} 980 0 0 1 {name=l16 lab=VDD}
T {input A, one of 16 single fins, so the offset averages down} 940 45 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1280 0 0 0 {name=NPA3 model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l17 lab=A}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l18 lab=VIN}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l19 lab=TS}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l20 lab=VDD}
T {input A, one of 16 single fins, so the offset averages down} 1260 45 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1600 0 0 0 {name=NPA4 model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l21 lab=A}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l22 lab=VIN}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l23 lab=TS}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l24 lab=VDD}
T {input A, one of 16 single fins, so the offset averages down} 1580 45 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1920 0 0 0 {name=NPA5 model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 1940 30 0 1 {name=l25 lab=A}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l26 lab=VIN}
C {devices/lab_pin.sym} 1940 -30 0 1 {name=l27 lab=TS}
C {devices/lab_pin.sym} 1940 0 0 1 {name=l28 lab=VDD}
T {input A, one of 16 single fins, so the offset averages down} 1900 45 0 0 0.15 0.15 {}
C {devices/pfet.sym} 2240 0 0 0 {name=NPA6 model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 2260 30 0 1 {name=l29 lab=A}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l30 lab=VIN}
C {devices/lab_pin.sym} 2260 -30 0 1 {name=l31 lab=TS}
C {devices/lab_pin.sym} 2260 0 0 1 {name=l32 lab=VDD}
T {input A, one of 16 single fins, so the offset averages down} 2220 45 0 0 0.15 0.15 {}
C {devices/pfet.sym} 0 200 0 0 {name=NPA7 model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 20 230 0 1 {name=l33 lab=A}
C {devices/lab_pin.sym} -20 200 0 0 {name=l34 lab=VIN}
C {devices/lab_pin.sym} 20 170 0 1 {name=l35 lab=TS}
C {devices/lab_pin.sym} 20 200 0 1 {name=l36 lab=VDD}
T {input A, one of 16 single fins, so the offset averages down} -20 245 0 0 0.15 0.15 {}
C {devices/pfet.sym} 320 200 0 0 {name=NPA8 model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 340 230 0 1 {name=l37 lab=A}
C {devices/lab_pin.sym} 300 200 0 0 {name=l38 lab=VIN}
C {devices/lab_pin.sym} 340 170 0 1 {name=l39 lab=TS}
C {devices/lab_pin.sym} 340 200 0 1 {name=l40 lab=VDD}
T {input A, one of 16 single fins, so the offset averages down} 300 245 0 0 0.15 0.15 {}
C {devices/pfet.sym} 640 200 0 0 {name=NPA9 model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 660 230 0 1 {name=l41 lab=A}
C {devices/lab_pin.sym} 620 200 0 0 {name=l42 lab=VIN}
C {devices/lab_pin.sym} 660 170 0 1 {name=l43 lab=TS}
C {devices/lab_pin.sym} 660 200 0 1 {name=l44 lab=VDD}
T {input A, one of 16 single fins, so the offset averages down} 620 245 0 0 0.15 0.15 {}
C {devices/pfet.sym} 960 200 0 0 {name=NPA10 model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 980 230 0 1 {name=l45 lab=A}
C {devices/lab_pin.sym} 940 200 0 0 {name=l46 lab=VIN}
C {devices/lab_pin.sym} 980 170 0 1 {name=l47 lab=TS}
C {devices/lab_pin.sym} 980 200 0 1 {name=l48 lab=VDD}
T {input A, one of 16 single fins, so the offset averages down} 940 245 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1280 200 0 0 {name=NPA11 model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 1300 230 0 1 {name=l49 lab=A}
C {devices/lab_pin.sym} 1260 200 0 0 {name=l50 lab=VIN}
C {devices/lab_pin.sym} 1300 170 0 1 {name=l51 lab=TS}
C {devices/lab_pin.sym} 1300 200 0 1 {name=l52 lab=VDD}
T {input A, one of 16 single fins, so the offset averages down} 1260 245 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1600 200 0 0 {name=NPA12 model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l53 lab=A}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l54 lab=VIN}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l55 lab=TS}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l56 lab=VDD}
T {input A, one of 16 single fins, so the offset averages down} 1580 245 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1920 200 0 0 {name=NPA13 model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 1940 230 0 1 {name=l57 lab=A}
C {devices/lab_pin.sym} 1900 200 0 0 {name=l58 lab=VIN}
C {devices/lab_pin.sym} 1940 170 0 1 {name=l59 lab=TS}
C {devices/lab_pin.sym} 1940 200 0 1 {name=l60 lab=VDD}
T {input A, one of 16 single fins, so the offset averages down} 1900 245 0 0 0.15 0.15 {}
C {devices/pfet.sym} 2240 200 0 0 {name=NPA14 model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 2260 230 0 1 {name=l61 lab=A}
C {devices/lab_pin.sym} 2220 200 0 0 {name=l62 lab=VIN}
C {devices/lab_pin.sym} 2260 170 0 1 {name=l63 lab=TS}
C {devices/lab_pin.sym} 2260 200 0 1 {name=l64 lab=VDD}
T {input A, one of 16 single fins, so the offset averages down} 2220 245 0 0 0.15 0.15 {}
C {devices/pfet.sym} 0 400 0 0 {name=NPA15 model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 20 430 0 1 {name=l65 lab=A}
C {devices/lab_pin.sym} -20 400 0 0 {name=l66 lab=VIN}
C {devices/lab_pin.sym} 20 370 0 1 {name=l67 lab=TS}
C {devices/lab_pin.sym} 20 400 0 1 {name=l68 lab=VDD}
T {input A, one of 16 single fins, so the offset averages down} -20 445 0 0 0.15 0.15 {}
C {devices/pfet.sym} 320 400 0 0 {name=NPA16 model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 340 430 0 1 {name=l69 lab=A}
C {devices/lab_pin.sym} 300 400 0 0 {name=l70 lab=VIN}
C {devices/lab_pin.sym} 340 370 0 1 {name=l71 lab=TS}
C {devices/lab_pin.sym} 340 400 0 1 {name=l72 lab=VDD}
T {input A, one of 16 single fins, so the offset averages down} 300 445 0 0 0.15 0.15 {}
C {devices/pfet.sym} 640 400 0 0 {name=NPB1 model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 660 430 0 1 {name=l73 lab=B}
C {devices/lab_pin.sym} 620 400 0 0 {name=l74 lab=VTH}
C {devices/lab_pin.sym} 660 370 0 1 {name=l75 lab=TS}
C {devices/lab_pin.sym} 660 400 0 1 {name=l76 lab=VDD}
T {input B, one of 16 single fins, so the offset averages down} 620 445 0 0 0.15 0.15 {}
C {devices/pfet.sym} 960 400 0 0 {name=NPB2 model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 980 430 0 1 {name=l77 lab=B}
C {devices/lab_pin.sym} 940 400 0 0 {name=l78 lab=VTH}
C {devices/lab_pin.sym} 980 370 0 1 {name=l79 lab=TS}
C {devices/lab_pin.sym} 980 400 0 1 {name=l80 lab=VDD}
T {input B, one of 16 single fins, so the offset averages down} 940 445 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1280 400 0 0 {name=NPB3 model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 1300 430 0 1 {name=l81 lab=B}
C {devices/lab_pin.sym} 1260 400 0 0 {name=l82 lab=VTH}
C {devices/lab_pin.sym} 1300 370 0 1 {name=l83 lab=TS}
C {devices/lab_pin.sym} 1300 400 0 1 {name=l84 lab=VDD}
T {input B, one of 16 single fins, so the offset averages down} 1260 445 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1600 400 0 0 {name=NPB4 model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l85 lab=B}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l86 lab=VTH}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l87 lab=TS}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l88 lab=VDD}
T {input B, one of 16 single fins, so the offset averages down} 1580 445 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1920 400 0 0 {name=NPB5 model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 1940 430 0 1 {name=l89 lab=B}
C {devices/lab_pin.sym} 1900 400 0 0 {name=l90 lab=VTH}
C {devices/lab_pin.sym} 1940 370 0 1 {name=l91 lab=TS}
C {devices/lab_pin.sym} 1940 400 0 1 {name=l92 lab=VDD}
T {input B, one of 16 single fins, so the offset averages down} 1900 445 0 0 0.15 0.15 {}
C {devices/pfet.sym} 2240 400 0 0 {name=NPB6 model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 2260 430 0 1 {name=l93 lab=B}
C {devices/lab_pin.sym} 2220 400 0 0 {name=l94 lab=VTH}
C {devices/lab_pin.sym} 2260 370 0 1 {name=l95 lab=TS}
C {devices/lab_pin.sym} 2260 400 0 1 {name=l96 lab=VDD}
T {input B, one of 16 single fins, so the offset averages down} 2220 445 0 0 0.15 0.15 {}
C {devices/pfet.sym} 0 600 0 0 {name=NPB7 model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 20 630 0 1 {name=l97 lab=B}
C {devices/lab_pin.sym} -20 600 0 0 {name=l98 lab=VTH}
C {devices/lab_pin.sym} 20 570 0 1 {name=l99 lab=TS}
C {devices/lab_pin.sym} 20 600 0 1 {name=l100 lab=VDD}
T {input B, one of 16 single fins, so the offset averages down} -20 645 0 0 0.15 0.15 {}
C {devices/pfet.sym} 320 600 0 0 {name=NPB8 model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 340 630 0 1 {name=l101 lab=B}
C {devices/lab_pin.sym} 300 600 0 0 {name=l102 lab=VTH}
C {devices/lab_pin.sym} 340 570 0 1 {name=l103 lab=TS}
C {devices/lab_pin.sym} 340 600 0 1 {name=l104 lab=VDD}
T {input B, one of 16 single fins, so the offset averages down} 300 645 0 0 0.15 0.15 {}
C {devices/pfet.sym} 640 600 0 0 {name=NPB9 model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 660 630 0 1 {name=l105 lab=B}
C {devices/lab_pin.sym} 620 600 0 0 {name=l106 lab=VTH}
C {devices/lab_pin.sym} 660 570 0 1 {name=l107 lab=TS}
C {devices/lab_pin.sym} 660 600 0 1 {name=l108 lab=VDD}
T {input B, one of 16 single fins, so the offset averages down} 620 645 0 0 0.15 0.15 {}
C {devices/pfet.sym} 960 600 0 0 {name=NPB10 model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 980 630 0 1 {name=l109 lab=B}
C {devices/lab_pin.sym} 940 600 0 0 {name=l110 lab=VTH}
C {devices/lab_pin.sym} 980 570 0 1 {name=l111 lab=TS}
C {devices/lab_pin.sym} 980 600 0 1 {name=l112 lab=VDD}
T {input B, one of 16 single fins, so the offset averages down} 940 645 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1280 600 0 0 {name=NPB11 model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 1300 630 0 1 {name=l113 lab=B}
C {devices/lab_pin.sym} 1260 600 0 0 {name=l114 lab=VTH}
C {devices/lab_pin.sym} 1300 570 0 1 {name=l115 lab=TS}
C {devices/lab_pin.sym} 1300 600 0 1 {name=l116 lab=VDD}
T {input B, one of 16 single fins, so the offset averages down} 1260 645 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1600 600 0 0 {name=NPB12 model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l117 lab=B}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l118 lab=VTH}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l119 lab=TS}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l120 lab=VDD}
T {input B, one of 16 single fins, so the offset averages down} 1580 645 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1920 600 0 0 {name=NPB13 model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 1940 630 0 1 {name=l121 lab=B}
C {devices/lab_pin.sym} 1900 600 0 0 {name=l122 lab=VTH}
C {devices/lab_pin.sym} 1940 570 0 1 {name=l123 lab=TS}
C {devices/lab_pin.sym} 1940 600 0 1 {name=l124 lab=VDD}
T {input B, one of 16 single fins, so the offset averages down} 1900 645 0 0 0.15 0.15 {}
C {devices/pfet.sym} 2240 600 0 0 {name=NPB14 model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 2260 630 0 1 {name=l125 lab=B}
C {devices/lab_pin.sym} 2220 600 0 0 {name=l126 lab=VTH}
C {devices/lab_pin.sym} 2260 570 0 1 {name=l127 lab=TS}
C {devices/lab_pin.sym} 2260 600 0 1 {name=l128 lab=VDD}
T {input B, one of 16 single fins, so the offset averages down} 2220 645 0 0 0.15 0.15 {}
C {devices/pfet.sym} 0 800 0 0 {name=NPB15 model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 20 830 0 1 {name=l129 lab=B}
C {devices/lab_pin.sym} -20 800 0 0 {name=l130 lab=VTH}
C {devices/lab_pin.sym} 20 770 0 1 {name=l131 lab=TS}
C {devices/lab_pin.sym} 20 800 0 1 {name=l132 lab=VDD}
T {input B, one of 16 single fins, so the offset averages down} -20 845 0 0 0.15 0.15 {}
C {devices/pfet.sym} 320 800 0 0 {name=NPB16 model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 340 830 0 1 {name=l133 lab=B}
C {devices/lab_pin.sym} 300 800 0 0 {name=l134 lab=VTH}
C {devices/lab_pin.sym} 340 770 0 1 {name=l135 lab=TS}
C {devices/lab_pin.sym} 340 800 0 1 {name=l136 lab=VDD}
T {input B, one of 16 single fins, so the offset averages down} 300 845 0 0 0.15 0.15 {}
C {devices/pfet.sym} 640 800 0 0 {name=NP5 model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 660 830 0 1 {name=l137 lab=C}
C {devices/lab_pin.sym} 620 800 0 0 {name=l138 lab=C}
C {devices/lab_pin.sym} 660 770 0 1 {name=l139 lab=VDD}
C {devices/lab_pin.sym} 660 800 0 1 {name=l140 lab=VDD}
T {mirror} 620 845 0 0 0.15 0.15 {}
C {devices/pfet.sym} 960 800 0 0 {name=NP6 model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 980 830 0 1 {name=l141 lab=D}
C {devices/lab_pin.sym} 940 800 0 0 {name=l142 lab=C}
C {devices/lab_pin.sym} 980 770 0 1 {name=l143 lab=VDD}
C {devices/lab_pin.sym} 980 800 0 1 {name=l144 lab=VDD}
T {mirror} 940 845 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1280 800 0 0 {name=NP8 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1300 830 0 1 {name=l145 lab=OUT}
C {devices/lab_pin.sym} 1260 800 0 0 {name=l146 lab=D}
C {devices/lab_pin.sym} 1300 770 0 1 {name=l147 lab=VDD}
C {devices/lab_pin.sym} 1300 800 0 1 {name=l148 lab=VDD}
T {output inverter, 1 fF load} 1260 845 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1600 800 0 0 {name=NN1 model=nmos_rvt l=80n nfin=1}
C {devices/lab_pin.sym} 1620 830 0 1 {name=l149 lab=VSS}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l150 lab=NBIAS}
C {devices/lab_pin.sym} 1620 770 0 1 {name=l151 lab=PB}
C {devices/lab_pin.sym} 1620 800 0 1 {name=l152 lab=VSS}
T {tail bias from NBIAS} 1580 845 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1920 800 0 0 {name=NNA1 model=nmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 1940 830 0 1 {name=l153 lab=VSS}
C {devices/lab_pin.sym} 1900 800 0 0 {name=l154 lab=A}
C {devices/lab_pin.sym} 1940 770 0 1 {name=l155 lab=A}
C {devices/lab_pin.sym} 1940 800 0 1 {name=l156 lab=VSS}
T {load diode A, one of 8 single fins for matching} 1900 845 0 0 0.15 0.15 {}
C {devices/nfet.sym} 2240 800 0 0 {name=NNA2 model=nmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 2260 830 0 1 {name=l157 lab=VSS}
C {devices/lab_pin.sym} 2220 800 0 0 {name=l158 lab=A}
C {devices/lab_pin.sym} 2260 770 0 1 {name=l159 lab=A}
C {devices/lab_pin.sym} 2260 800 0 1 {name=l160 lab=VSS}
T {load diode A, one of 8 single fins for matching} 2220 845 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 1000 0 0 {name=NNA3 model=nmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l161 lab=VSS}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l162 lab=A}
C {devices/lab_pin.sym} 20 970 0 1 {name=l163 lab=A}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l164 lab=VSS}
T {load diode A, one of 8 single fins for matching} -20 1045 0 0 0.15 0.15 {}
C {devices/nfet.sym} 320 1000 0 0 {name=NNA4 model=nmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 340 1030 0 1 {name=l165 lab=VSS}
C {devices/lab_pin.sym} 300 1000 0 0 {name=l166 lab=A}
C {devices/lab_pin.sym} 340 970 0 1 {name=l167 lab=A}
C {devices/lab_pin.sym} 340 1000 0 1 {name=l168 lab=VSS}
T {load diode A, one of 8 single fins for matching} 300 1045 0 0 0.15 0.15 {}
C {devices/nfet.sym} 640 1000 0 0 {name=NNA5 model=nmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 660 1030 0 1 {name=l169 lab=VSS}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l170 lab=A}
C {devices/lab_pin.sym} 660 970 0 1 {name=l171 lab=A}
C {devices/lab_pin.sym} 660 1000 0 1 {name=l172 lab=VSS}
T {load diode A, one of 8 single fins for matching} 620 1045 0 0 0.15 0.15 {}
C {devices/nfet.sym} 960 1000 0 0 {name=NNA6 model=nmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 980 1030 0 1 {name=l173 lab=VSS}
C {devices/lab_pin.sym} 940 1000 0 0 {name=l174 lab=A}
C {devices/lab_pin.sym} 980 970 0 1 {name=l175 lab=A}
C {devices/lab_pin.sym} 980 1000 0 1 {name=l176 lab=VSS}
T {load diode A, one of 8 single fins for matching} 940 1045 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1280 1000 0 0 {name=NNA7 model=nmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 1300 1030 0 1 {name=l177 lab=VSS}
C {devices/lab_pin.sym} 1260 1000 0 0 {name=l178 lab=A}
C {devices/lab_pin.sym} 1300 970 0 1 {name=l179 lab=A}
C {devices/lab_pin.sym} 1300 1000 0 1 {name=l180 lab=VSS}
T {load diode A, one of 8 single fins for matching} 1260 1045 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1600 1000 0 0 {name=NNA8 model=nmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 1620 1030 0 1 {name=l181 lab=VSS}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l182 lab=A}
C {devices/lab_pin.sym} 1620 970 0 1 {name=l183 lab=A}
C {devices/lab_pin.sym} 1620 1000 0 1 {name=l184 lab=VSS}
T {load diode A, one of 8 single fins for matching} 1580 1045 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1920 1000 0 0 {name=NNB1 model=nmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 1940 1030 0 1 {name=l185 lab=VSS}
C {devices/lab_pin.sym} 1900 1000 0 0 {name=l186 lab=B}
C {devices/lab_pin.sym} 1940 970 0 1 {name=l187 lab=B}
C {devices/lab_pin.sym} 1940 1000 0 1 {name=l188 lab=VSS}
T {load diode B, one of 8 single fins for matching} 1900 1045 0 0 0.15 0.15 {}
C {devices/nfet.sym} 2240 1000 0 0 {name=NNB2 model=nmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 2260 1030 0 1 {name=l189 lab=VSS}
C {devices/lab_pin.sym} 2220 1000 0 0 {name=l190 lab=B}
C {devices/lab_pin.sym} 2260 970 0 1 {name=l191 lab=B}
C {devices/lab_pin.sym} 2260 1000 0 1 {name=l192 lab=VSS}
T {load diode B, one of 8 single fins for matching} 2220 1045 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 1200 0 0 {name=NNB3 model=nmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l193 lab=VSS}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l194 lab=B}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l195 lab=B}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l196 lab=VSS}
T {load diode B, one of 8 single fins for matching} -20 1245 0 0 0.15 0.15 {}
C {devices/nfet.sym} 320 1200 0 0 {name=NNB4 model=nmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 340 1230 0 1 {name=l197 lab=VSS}
C {devices/lab_pin.sym} 300 1200 0 0 {name=l198 lab=B}
C {devices/lab_pin.sym} 340 1170 0 1 {name=l199 lab=B}
C {devices/lab_pin.sym} 340 1200 0 1 {name=l200 lab=VSS}
T {load diode B, one of 8 single fins for matching} 300 1245 0 0 0.15 0.15 {}
C {devices/nfet.sym} 640 1200 0 0 {name=NNB5 model=nmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 660 1230 0 1 {name=l201 lab=VSS}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l202 lab=B}
C {devices/lab_pin.sym} 660 1170 0 1 {name=l203 lab=B}
C {devices/lab_pin.sym} 660 1200 0 1 {name=l204 lab=VSS}
T {load diode B, one of 8 single fins for matching} 620 1245 0 0 0.15 0.15 {}
C {devices/nfet.sym} 960 1200 0 0 {name=NNB6 model=nmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 980 1230 0 1 {name=l205 lab=VSS}
C {devices/lab_pin.sym} 940 1200 0 0 {name=l206 lab=B}
C {devices/lab_pin.sym} 980 1170 0 1 {name=l207 lab=B}
C {devices/lab_pin.sym} 980 1200 0 1 {name=l208 lab=VSS}
T {load diode B, one of 8 single fins for matching} 940 1245 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1280 1200 0 0 {name=NNB7 model=nmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 1300 1230 0 1 {name=l209 lab=VSS}
C {devices/lab_pin.sym} 1260 1200 0 0 {name=l210 lab=B}
C {devices/lab_pin.sym} 1300 1170 0 1 {name=l211 lab=B}
C {devices/lab_pin.sym} 1300 1200 0 1 {name=l212 lab=VSS}
T {load diode B, one of 8 single fins for matching} 1260 1245 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1600 1200 0 0 {name=NNB8 model=nmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=l213 lab=VSS}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l214 lab=B}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l215 lab=B}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l216 lab=VSS}
T {load diode B, one of 8 single fins for matching} 1580 1245 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1920 1200 0 0 {name=NNXA1 model=nmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 1940 1230 0 1 {name=l217 lab=VSS}
C {devices/lab_pin.sym} 1900 1200 0 0 {name=l218 lab=B}
C {devices/lab_pin.sym} 1940 1170 0 1 {name=l219 lab=A}
C {devices/lab_pin.sym} 1940 1200 0 1 {name=l220 lab=VSS}
T {cross-coupled load A, 9 fins against 8 set the hysteresis} 1900 1245 0 0 0.15 0.15 {}
C {devices/nfet.sym} 2240 1200 0 0 {name=NNXA2 model=nmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 2260 1230 0 1 {name=l221 lab=VSS}
C {devices/lab_pin.sym} 2220 1200 0 0 {name=l222 lab=B}
C {devices/lab_pin.sym} 2260 1170 0 1 {name=l223 lab=A}
C {devices/lab_pin.sym} 2260 1200 0 1 {name=l224 lab=VSS}
T {cross-coupled load A, 9 fins against 8 set the hysteresis} 2220 1245 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 1400 0 0 {name=NNXA3 model=nmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l225 lab=VSS}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l226 lab=B}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l227 lab=A}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l228 lab=VSS}
T {cross-coupled load A, 9 fins against 8 set the hysteresis} -20 1445 0 0 0.15 0.15 {}
C {devices/nfet.sym} 320 1400 0 0 {name=NNXA4 model=nmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 340 1430 0 1 {name=l229 lab=VSS}
C {devices/lab_pin.sym} 300 1400 0 0 {name=l230 lab=B}
C {devices/lab_pin.sym} 340 1370 0 1 {name=l231 lab=A}
C {devices/lab_pin.sym} 340 1400 0 1 {name=l232 lab=VSS}
T {cross-coupled load A, 9 fins against 8 set the hysteresis} 300 1445 0 0 0.15 0.15 {}
C {devices/nfet.sym} 640 1400 0 0 {name=NNXA5 model=nmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 660 1430 0 1 {name=l233 lab=VSS}
C {devices/lab_pin.sym} 620 1400 0 0 {name=l234 lab=B}
C {devices/lab_pin.sym} 660 1370 0 1 {name=l235 lab=A}
C {devices/lab_pin.sym} 660 1400 0 1 {name=l236 lab=VSS}
T {cross-coupled load A, 9 fins against 8 set the hysteresis} 620 1445 0 0 0.15 0.15 {}
C {devices/nfet.sym} 960 1400 0 0 {name=NNXA6 model=nmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 980 1430 0 1 {name=l237 lab=VSS}
C {devices/lab_pin.sym} 940 1400 0 0 {name=l238 lab=B}
C {devices/lab_pin.sym} 980 1370 0 1 {name=l239 lab=A}
C {devices/lab_pin.sym} 980 1400 0 1 {name=l240 lab=VSS}
T {cross-coupled load A, 9 fins against 8 set the hysteresis} 940 1445 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1280 1400 0 0 {name=NNXA7 model=nmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 1300 1430 0 1 {name=l241 lab=VSS}
C {devices/lab_pin.sym} 1260 1400 0 0 {name=l242 lab=B}
C {devices/lab_pin.sym} 1300 1370 0 1 {name=l243 lab=A}
C {devices/lab_pin.sym} 1300 1400 0 1 {name=l244 lab=VSS}
T {cross-coupled load A, 9 fins against 8 set the hysteresis} 1260 1445 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1600 1400 0 0 {name=NNXA8 model=nmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 1620 1430 0 1 {name=l245 lab=VSS}
C {devices/lab_pin.sym} 1580 1400 0 0 {name=l246 lab=B}
C {devices/lab_pin.sym} 1620 1370 0 1 {name=l247 lab=A}
C {devices/lab_pin.sym} 1620 1400 0 1 {name=l248 lab=VSS}
T {cross-coupled load A, 9 fins against 8 set the hysteresis} 1580 1445 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1920 1400 0 0 {name=NNXA9 model=nmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 1940 1430 0 1 {name=l249 lab=VSS}
C {devices/lab_pin.sym} 1900 1400 0 0 {name=l250 lab=B}
C {devices/lab_pin.sym} 1940 1370 0 1 {name=l251 lab=A}
C {devices/lab_pin.sym} 1940 1400 0 1 {name=l252 lab=VSS}
T {cross-coupled load A, 9 fins against 8 set the hysteresis} 1900 1445 0 0 0.15 0.15 {}
C {devices/nfet.sym} 2240 1400 0 0 {name=NNXB1 model=nmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 2260 1430 0 1 {name=l253 lab=VSS}
C {devices/lab_pin.sym} 2220 1400 0 0 {name=l254 lab=A}
C {devices/lab_pin.sym} 2260 1370 0 1 {name=l255 lab=B}
C {devices/lab_pin.sym} 2260 1400 0 1 {name=l256 lab=VSS}
T {cross-coupled load B, 9 fins against 8 set the hysteresis} 2220 1445 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 1600 0 0 {name=NNXB2 model=nmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l257 lab=VSS}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l258 lab=A}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l259 lab=B}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l260 lab=VSS}
T {cross-coupled load B, 9 fins against 8 set the hysteresis} -20 1645 0 0 0.15 0.15 {}
C {devices/nfet.sym} 320 1600 0 0 {name=NNXB3 model=nmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 340 1630 0 1 {name=l261 lab=VSS}
C {devices/lab_pin.sym} 300 1600 0 0 {name=l262 lab=A}
C {devices/lab_pin.sym} 340 1570 0 1 {name=l263 lab=B}
C {devices/lab_pin.sym} 340 1600 0 1 {name=l264 lab=VSS}
T {cross-coupled load B, 9 fins against 8 set the hysteresis} 300 1645 0 0 0.15 0.15 {}
C {devices/nfet.sym} 640 1600 0 0 {name=NNXB4 model=nmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 660 1630 0 1 {name=l265 lab=VSS}
C {devices/lab_pin.sym} 620 1600 0 0 {name=l266 lab=A}
C {devices/lab_pin.sym} 660 1570 0 1 {name=l267 lab=B}
C {devices/lab_pin.sym} 660 1600 0 1 {name=l268 lab=VSS}
T {cross-coupled load B, 9 fins against 8 set the hysteresis} 620 1645 0 0 0.15 0.15 {}
C {devices/nfet.sym} 960 1600 0 0 {name=NNXB5 model=nmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 980 1630 0 1 {name=l269 lab=VSS}
C {devices/lab_pin.sym} 940 1600 0 0 {name=l270 lab=A}
C {devices/lab_pin.sym} 980 1570 0 1 {name=l271 lab=B}
C {devices/lab_pin.sym} 980 1600 0 1 {name=l272 lab=VSS}
T {cross-coupled load B, 9 fins against 8 set the hysteresis} 940 1645 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1280 1600 0 0 {name=NNXB6 model=nmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 1300 1630 0 1 {name=l273 lab=VSS}
C {devices/lab_pin.sym} 1260 1600 0 0 {name=l274 lab=A}
C {devices/lab_pin.sym} 1300 1570 0 1 {name=l275 lab=B}
C {devices/lab_pin.sym} 1300 1600 0 1 {name=l276 lab=VSS}
T {cross-coupled load B, 9 fins against 8 set the hysteresis} 1260 1645 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1600 1600 0 0 {name=NNXB7 model=nmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 1620 1630 0 1 {name=l277 lab=VSS}
C {devices/lab_pin.sym} 1580 1600 0 0 {name=l278 lab=A}
C {devices/lab_pin.sym} 1620 1570 0 1 {name=l279 lab=B}
C {devices/lab_pin.sym} 1620 1600 0 1 {name=l280 lab=VSS}
T {cross-coupled load B, 9 fins against 8 set the hysteresis} 1580 1645 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1920 1600 0 0 {name=NNXB8 model=nmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 1940 1630 0 1 {name=l281 lab=VSS}
C {devices/lab_pin.sym} 1900 1600 0 0 {name=l282 lab=A}
C {devices/lab_pin.sym} 1940 1570 0 1 {name=l283 lab=B}
C {devices/lab_pin.sym} 1940 1600 0 1 {name=l284 lab=VSS}
T {cross-coupled load B, 9 fins against 8 set the hysteresis} 1900 1645 0 0 0.15 0.15 {}
C {devices/nfet.sym} 2240 1600 0 0 {name=NNXB9 model=nmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 2260 1630 0 1 {name=l285 lab=VSS}
C {devices/lab_pin.sym} 2220 1600 0 0 {name=l286 lab=A}
C {devices/lab_pin.sym} 2260 1570 0 1 {name=l287 lab=B}
C {devices/lab_pin.sym} 2260 1600 0 1 {name=l288 lab=VSS}
T {cross-coupled load B, 9 fins against 8 set the hysteresis} 2220 1645 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 1800 0 0 {name=NN6 model=nmos_rvt l=40n nfin=8}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l289 lab=VSS}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l290 lab=B}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l291 lab=C}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l292 lab=VSS}
T {copy of side B} -20 1845 0 0 0.15 0.15 {}
C {devices/nfet.sym} 320 1800 0 0 {name=NN7 model=nmos_rvt l=40n nfin=8}
C {devices/lab_pin.sym} 340 1830 0 1 {name=l293 lab=VSS}
C {devices/lab_pin.sym} 300 1800 0 0 {name=l294 lab=A}
C {devices/lab_pin.sym} 340 1770 0 1 {name=l295 lab=D}
C {devices/lab_pin.sym} 340 1800 0 1 {name=l296 lab=VSS}
T {copy of side A} 300 1845 0 0 0.15 0.15 {}
C {devices/nfet.sym} 640 1800 0 0 {name=NN8 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 660 1830 0 1 {name=l297 lab=VSS}
C {devices/lab_pin.sym} 620 1800 0 0 {name=l298 lab=D}
C {devices/lab_pin.sym} 660 1770 0 1 {name=l299 lab=OUT}
C {devices/lab_pin.sym} 660 1800 0 1 {name=l300 lab=VSS}
T {output inverter, 1 fF load} 620 1845 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 2300 0 0 {name=CW1 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 0 2270 0 1 {name=l301 lab=A}
C {devices/lab_pin.sym} 0 2330 0 1 {name=l302 lab=VSS}
C {devices/capa.sym} 100 2300 0 0 {name=CW2 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 100 2270 0 1 {name=l303 lab=B}
C {devices/lab_pin.sym} 100 2330 0 1 {name=l304 lab=VSS}
C {devices/capa.sym} 200 2300 0 0 {name=CW3 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 200 2270 0 1 {name=l305 lab=C}
C {devices/lab_pin.sym} 200 2330 0 1 {name=l306 lab=VSS}
C {devices/capa.sym} 300 2300 0 0 {name=CW4 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 300 2270 0 1 {name=l307 lab=D}
C {devices/lab_pin.sym} 300 2330 0 1 {name=l308 lab=VSS}
C {devices/capa.sym} 400 2300 0 0 {name=CW5 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 400 2270 0 1 {name=l309 lab=OUT}
C {devices/lab_pin.sym} 400 2330 0 1 {name=l310 lab=VSS}
C {devices/capa.sym} 500 2300 0 0 {name=CW6 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 500 2270 0 1 {name=l311 lab=PB}
C {devices/lab_pin.sym} 500 2330 0 1 {name=l312 lab=VSS}
C {devices/capa.sym} 600 2300 0 0 {name=CW7 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 600 2270 0 1 {name=l313 lab=TS}
C {devices/lab_pin.sym} 600 2330 0 1 {name=l314 lab=VSS}
T {0.15 fF wire load on every driven net} 0 2420 0 0 0.2 0.2 {}
