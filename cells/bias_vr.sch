v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=EN}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=NCORE}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=VREF}
C {devices/opin.sym} 600 -280 0 0 {name=p4 lab=NBIAS}
C {devices/opin.sym} 600 -240 0 0 {name=p5 lab=PBIAS}
C {devices/iopin.sym} 1000 -200 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} 1000 -160 0 0 {name=p7 lab=VSS}
C {devices/pfet.sym} 0 1400 0 0 {name=NP1A model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l79 lab=X}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l80 lab=X}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l82 lab=VDD}
T {mirror load, one of 2 single fins for matching} -20 1445 0 0 0.15 0.15 {}
C {devices/pfet.sym} 320 1400 0 0 {name=NP1B model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 340 1430 0 1 {name=l83 lab=X}
C {devices/lab_pin.sym} 300 1400 0 0 {name=l84 lab=X}
C {devices/lab_pin.sym} 340 1370 0 1 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 340 1400 0 1 {name=l86 lab=VDD}
T {mirror load, one of 2 single fins for matching} 300 1445 0 0 0.15 0.15 {}
C {devices/pfet.sym} 640 1400 0 0 {name=NP2A model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 660 1430 0 1 {name=l87 lab=PG}
C {devices/lab_pin.sym} 620 1400 0 0 {name=l88 lab=X}
C {devices/lab_pin.sym} 660 1370 0 1 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 660 1400 0 1 {name=l90 lab=VDD}
T {mirror load, one of 2 single fins for matching} 620 1445 0 0 0.15 0.15 {}
C {devices/pfet.sym} 960 1400 0 0 {name=NP2B model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 980 1430 0 1 {name=l91 lab=PG}
C {devices/lab_pin.sym} 940 1400 0 0 {name=l92 lab=X}
C {devices/lab_pin.sym} 980 1370 0 1 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 980 1400 0 1 {name=l94 lab=VDD}
T {mirror load, one of 2 single fins for matching} 940 1445 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1280 1400 0 0 {name=NP3A model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 1300 1430 0 1 {name=l95 lab=VR}
C {devices/lab_pin.sym} 1260 1400 0 0 {name=l96 lab=PG}
C {devices/lab_pin.sym} 1300 1370 0 1 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 1300 1400 0 1 {name=l98 lab=VDD}
T {one of 8 single fins, saturated with 0.24 V across at ss and rscale 0.8} 1260 1445 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1600 1400 0 0 {name=NP3B model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 1620 1430 0 1 {name=l99 lab=VR}
C {devices/lab_pin.sym} 1580 1400 0 0 {name=l100 lab=PG}
C {devices/lab_pin.sym} 1620 1370 0 1 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 1620 1400 0 1 {name=l102 lab=VDD}
T {one of 8 single fins, saturated with 0.24 V across at ss and rscale 0.8} 1580 1445 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1920 1400 0 0 {name=NP3C model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 1940 1430 0 1 {name=l103 lab=VR}
C {devices/lab_pin.sym} 1900 1400 0 0 {name=l104 lab=PG}
C {devices/lab_pin.sym} 1940 1370 0 1 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 1940 1400 0 1 {name=l106 lab=VDD}
T {one of 8 single fins, saturated with 0.24 V across at ss and rscale 0.8} 1900 1445 0 0 0.15 0.15 {}
C {devices/pfet.sym} 2240 1400 0 0 {name=NP3D model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 2260 1430 0 1 {name=l107 lab=VR}
C {devices/lab_pin.sym} 2220 1400 0 0 {name=l108 lab=PG}
C {devices/lab_pin.sym} 2260 1370 0 1 {name=l109 lab=VDD}
C {devices/lab_pin.sym} 2260 1400 0 1 {name=l110 lab=VDD}
T {one of 8 single fins, saturated with 0.24 V across at ss and rscale 0.8} 2220 1445 0 0 0.15 0.15 {}
C {devices/pfet.sym} 0 1600 0 0 {name=NP3E model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l111 lab=VR}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l112 lab=PG}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l114 lab=VDD}
T {one of 8 single fins, saturated with 0.24 V across at ss and rscale 0.8} -20 1645 0 0 0.15 0.15 {}
C {devices/pfet.sym} 320 1600 0 0 {name=NP3F model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 340 1630 0 1 {name=l115 lab=VR}
C {devices/lab_pin.sym} 300 1600 0 0 {name=l116 lab=PG}
C {devices/lab_pin.sym} 340 1570 0 1 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 340 1600 0 1 {name=l118 lab=VDD}
T {one of 8 single fins, saturated with 0.24 V across at ss and rscale 0.8} 300 1645 0 0 0.15 0.15 {}
C {devices/pfet.sym} 640 1600 0 0 {name=NP3G model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 660 1630 0 1 {name=l119 lab=VR}
C {devices/lab_pin.sym} 620 1600 0 0 {name=l120 lab=PG}
C {devices/lab_pin.sym} 660 1570 0 1 {name=l121 lab=VDD}
C {devices/lab_pin.sym} 660 1600 0 1 {name=l122 lab=VDD}
T {one of 8 single fins, saturated with 0.24 V across at ss and rscale 0.8} 620 1645 0 0 0.15 0.15 {}
C {devices/pfet.sym} 960 1600 0 0 {name=NP3H model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 980 1630 0 1 {name=l123 lab=VR}
C {devices/lab_pin.sym} 940 1600 0 0 {name=l124 lab=PG}
C {devices/lab_pin.sym} 980 1570 0 1 {name=l125 lab=VDD}
C {devices/lab_pin.sym} 980 1600 0 1 {name=l126 lab=VDD}
T {one of 8 single fins, saturated with 0.24 V across at ss and rscale 0.8} 940 1645 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1280 1600 0 0 {name=NP4A model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 1300 1630 0 1 {name=l127 lab=NBIAS}
C {devices/lab_pin.sym} 1260 1600 0 0 {name=l128 lab=PG}
C {devices/lab_pin.sym} 1300 1570 0 1 {name=l129 lab=VDD}
C {devices/lab_pin.sym} 1300 1600 0 1 {name=l130 lab=VDD}
T {copy of NP3, one of 8 single fins} 1260 1645 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1600 1600 0 0 {name=NP4B model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 1620 1630 0 1 {name=l131 lab=NBIAS}
C {devices/lab_pin.sym} 1580 1600 0 0 {name=l132 lab=PG}
C {devices/lab_pin.sym} 1620 1570 0 1 {name=l133 lab=VDD}
C {devices/lab_pin.sym} 1620 1600 0 1 {name=l134 lab=VDD}
T {copy of NP3, one of 8 single fins} 1580 1645 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1920 1600 0 0 {name=NP4C model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 1940 1630 0 1 {name=l135 lab=NBIAS}
C {devices/lab_pin.sym} 1900 1600 0 0 {name=l136 lab=PG}
C {devices/lab_pin.sym} 1940 1570 0 1 {name=l137 lab=VDD}
C {devices/lab_pin.sym} 1940 1600 0 1 {name=l138 lab=VDD}
T {copy of NP3, one of 8 single fins} 1900 1645 0 0 0.15 0.15 {}
C {devices/pfet.sym} 2240 1600 0 0 {name=NP4D model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 2260 1630 0 1 {name=l139 lab=NBIAS}
C {devices/lab_pin.sym} 2220 1600 0 0 {name=l140 lab=PG}
C {devices/lab_pin.sym} 2260 1570 0 1 {name=l141 lab=VDD}
C {devices/lab_pin.sym} 2260 1600 0 1 {name=l142 lab=VDD}
T {copy of NP3, one of 8 single fins} 2220 1645 0 0 0.15 0.15 {}
C {devices/pfet.sym} 0 1800 0 0 {name=NP4E model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l143 lab=NBIAS}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l144 lab=PG}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l145 lab=VDD}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l146 lab=VDD}
T {copy of NP3, one of 8 single fins} -20 1845 0 0 0.15 0.15 {}
C {devices/pfet.sym} 320 1800 0 0 {name=NP4F model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 340 1830 0 1 {name=l147 lab=NBIAS}
C {devices/lab_pin.sym} 300 1800 0 0 {name=l148 lab=PG}
C {devices/lab_pin.sym} 340 1770 0 1 {name=l149 lab=VDD}
C {devices/lab_pin.sym} 340 1800 0 1 {name=l150 lab=VDD}
T {copy of NP3, one of 8 single fins} 300 1845 0 0 0.15 0.15 {}
C {devices/pfet.sym} 640 1800 0 0 {name=NP4G model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 660 1830 0 1 {name=l151 lab=NBIAS}
C {devices/lab_pin.sym} 620 1800 0 0 {name=l152 lab=PG}
C {devices/lab_pin.sym} 660 1770 0 1 {name=l153 lab=VDD}
C {devices/lab_pin.sym} 660 1800 0 1 {name=l154 lab=VDD}
T {copy of NP3, one of 8 single fins} 620 1845 0 0 0.15 0.15 {}
C {devices/pfet.sym} 960 1800 0 0 {name=NP4H model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 980 1830 0 1 {name=l155 lab=NBIAS}
C {devices/lab_pin.sym} 940 1800 0 0 {name=l156 lab=PG}
C {devices/lab_pin.sym} 980 1770 0 1 {name=l157 lab=VDD}
C {devices/lab_pin.sym} 980 1800 0 1 {name=l158 lab=VDD}
T {copy of NP3, one of 8 single fins} 940 1845 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1280 1800 0 0 {name=NP5A model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 1300 1830 0 1 {name=l159 lab=PBIAS}
C {devices/lab_pin.sym} 1260 1800 0 0 {name=l160 lab=PBIAS}
C {devices/lab_pin.sym} 1300 1770 0 1 {name=l161 lab=VDD}
C {devices/lab_pin.sym} 1300 1800 0 1 {name=l162 lab=VDD}
T {PBIAS diode, 10 uA, one of 4 single fins} 1260 1845 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1600 1800 0 0 {name=NP5B model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 1620 1830 0 1 {name=l163 lab=PBIAS}
C {devices/lab_pin.sym} 1580 1800 0 0 {name=l164 lab=PBIAS}
C {devices/lab_pin.sym} 1620 1770 0 1 {name=l165 lab=VDD}
C {devices/lab_pin.sym} 1620 1800 0 1 {name=l166 lab=VDD}
T {PBIAS diode, 10 uA, one of 4 single fins} 1580 1845 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1920 1800 0 0 {name=NP5C model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 1940 1830 0 1 {name=l167 lab=PBIAS}
C {devices/lab_pin.sym} 1900 1800 0 0 {name=l168 lab=PBIAS}
C {devices/lab_pin.sym} 1940 1770 0 1 {name=l169 lab=VDD}
C {devices/lab_pin.sym} 1940 1800 0 1 {name=l170 lab=VDD}
T {PBIAS diode, 10 uA, one of 4 single fins} 1900 1845 0 0 0.15 0.15 {}
C {devices/pfet.sym} 2240 1800 0 0 {name=NP5D model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 2260 1830 0 1 {name=l171 lab=PBIAS}
C {devices/lab_pin.sym} 2220 1800 0 0 {name=l172 lab=PBIAS}
C {devices/lab_pin.sym} 2260 1770 0 1 {name=l173 lab=VDD}
C {devices/lab_pin.sym} 2260 1800 0 1 {name=l174 lab=VDD}
T {PBIAS diode, 10 uA, one of 4 single fins} 2220 1845 0 0 0.15 0.15 {}
C {devices/pfet.sym} 0 200 0 0 {name=NP6 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 230 0 1 {name=l21 lab=PG}
C {devices/lab_pin.sym} -20 200 0 0 {name=l22 lab=EN}
C {devices/lab_pin.sym} 20 170 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 20 200 0 1 {name=l24 lab=VDD}
T {off pull-up} -20 245 0 0 0.15 0.15 {}
C {devices/pfet.sym} 320 200 0 0 {name=NP7 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 340 230 0 1 {name=l25 lab=PBIAS}
C {devices/lab_pin.sym} 300 200 0 0 {name=l26 lab=EN}
C {devices/lab_pin.sym} 340 170 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 340 200 0 1 {name=l28 lab=VDD}
T {off pull-up} 300 245 0 0 0.15 0.15 {}
C {devices/pfet.sym} 640 200 0 0 {name=NP8 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 660 230 0 1 {name=l29 lab=ENB}
C {devices/lab_pin.sym} 620 200 0 0 {name=l30 lab=EN}
C {devices/lab_pin.sym} 660 170 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 660 200 0 1 {name=l32 lab=VDD}
T {enable inverter} 620 245 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 400 0 0 {name=CC value="\{50f*cscale\}"}
C {devices/lab_pin.sym} 0 370 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 0 430 0 1 {name=l34 lab=PG}
T {dominant pole of the V/R loop} -20 445 0 0 0.15 0.15 {}
C {devices/res.sym} 320 400 0 0 {name=RR value="\{42k*rscale\}"}
C {devices/lab_pin.sym} 320 370 0 1 {name=l35 lab=VR}
C {devices/lab_pin.sym} 320 430 0 1 {name=l36 lab=VSS}
T {0.6 VDD / 42k = 10 uA} 300 445 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 2000 0 0 {name=NN1A model=nmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l175 lab=X}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l176 lab=VR}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l177 lab=TS}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l178 lab=VSS}
T {input pair, weak inversion, one of 4 single fins} -20 2045 0 0 0.15 0.15 {}
C {devices/nfet.sym} 320 2000 0 0 {name=NN1B model=nmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 340 1970 0 1 {name=l179 lab=X}
C {devices/lab_pin.sym} 300 2000 0 0 {name=l180 lab=VR}
C {devices/lab_pin.sym} 340 2030 0 1 {name=l181 lab=TS}
C {devices/lab_pin.sym} 340 2000 0 1 {name=l182 lab=VSS}
T {input pair, weak inversion, one of 4 single fins} 300 2045 0 0 0.15 0.15 {}
C {devices/nfet.sym} 640 2000 0 0 {name=NN1C model=nmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 660 1970 0 1 {name=l183 lab=X}
C {devices/lab_pin.sym} 620 2000 0 0 {name=l184 lab=VR}
C {devices/lab_pin.sym} 660 2030 0 1 {name=l185 lab=TS}
C {devices/lab_pin.sym} 660 2000 0 1 {name=l186 lab=VSS}
T {input pair, weak inversion, one of 4 single fins} 620 2045 0 0 0.15 0.15 {}
C {devices/nfet.sym} 960 2000 0 0 {name=NN1D model=nmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 980 1970 0 1 {name=l187 lab=X}
C {devices/lab_pin.sym} 940 2000 0 0 {name=l188 lab=VR}
C {devices/lab_pin.sym} 980 2030 0 1 {name=l189 lab=TS}
C {devices/lab_pin.sym} 980 2000 0 1 {name=l190 lab=VSS}
T {input pair, weak inversion, one of 4 single fins} 940 2045 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1280 2000 0 0 {name=NN2A model=nmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 1300 1970 0 1 {name=l191 lab=PG}
C {devices/lab_pin.sym} 1260 2000 0 0 {name=l192 lab=VREF}
C {devices/lab_pin.sym} 1300 2030 0 1 {name=l193 lab=TS}
C {devices/lab_pin.sym} 1300 2000 0 1 {name=l194 lab=VSS}
T {input pair, weak inversion, one of 4 single fins} 1260 2045 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1600 2000 0 0 {name=NN2B model=nmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 1620 1970 0 1 {name=l195 lab=PG}
C {devices/lab_pin.sym} 1580 2000 0 0 {name=l196 lab=VREF}
C {devices/lab_pin.sym} 1620 2030 0 1 {name=l197 lab=TS}
C {devices/lab_pin.sym} 1620 2000 0 1 {name=l198 lab=VSS}
T {input pair, weak inversion, one of 4 single fins} 1580 2045 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1920 2000 0 0 {name=NN2C model=nmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 1940 1970 0 1 {name=l199 lab=PG}
C {devices/lab_pin.sym} 1900 2000 0 0 {name=l200 lab=VREF}
C {devices/lab_pin.sym} 1940 2030 0 1 {name=l201 lab=TS}
C {devices/lab_pin.sym} 1940 2000 0 1 {name=l202 lab=VSS}
T {input pair, weak inversion, one of 4 single fins} 1900 2045 0 0 0.15 0.15 {}
C {devices/nfet.sym} 2240 2000 0 0 {name=NN2D model=nmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 2260 1970 0 1 {name=l203 lab=PG}
C {devices/lab_pin.sym} 2220 2000 0 0 {name=l204 lab=VREF}
C {devices/lab_pin.sym} 2260 2030 0 1 {name=l205 lab=TS}
C {devices/lab_pin.sym} 2260 2000 0 1 {name=l206 lab=VSS}
T {input pair, weak inversion, one of 4 single fins} 2220 2045 0 0 0.15 0.15 {}
C {devices/nfet.sym} 640 600 0 0 {name=NN3 model=nmos_rvt l=40n nfin=2}
C {devices/lab_pin.sym} 660 570 0 1 {name=l45 lab=TS}
C {devices/lab_pin.sym} 620 600 0 0 {name=l46 lab=NCORE}
C {devices/lab_pin.sym} 660 630 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 660 600 0 1 {name=l48 lab=VSS}
T {tail, copy of the core} 620 645 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 2200 0 0 {name=NN4A model=nmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 20 2170 0 1 {name=l207 lab=NBIAS}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l208 lab=NBIAS}
C {devices/lab_pin.sym} 20 2230 0 1 {name=l209 lab=VSS}
C {devices/lab_pin.sym} 20 2200 0 1 {name=l210 lab=VSS}
T {NBIAS diode, 10 uA, one of 4 single fins} -20 2245 0 0 0.15 0.15 {}
C {devices/nfet.sym} 320 2200 0 0 {name=NN4B model=nmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 340 2170 0 1 {name=l211 lab=NBIAS}
C {devices/lab_pin.sym} 300 2200 0 0 {name=l212 lab=NBIAS}
C {devices/lab_pin.sym} 340 2230 0 1 {name=l213 lab=VSS}
C {devices/lab_pin.sym} 340 2200 0 1 {name=l214 lab=VSS}
T {NBIAS diode, 10 uA, one of 4 single fins} 300 2245 0 0 0.15 0.15 {}
C {devices/nfet.sym} 640 2200 0 0 {name=NN4C model=nmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 660 2170 0 1 {name=l215 lab=NBIAS}
C {devices/lab_pin.sym} 620 2200 0 0 {name=l216 lab=NBIAS}
C {devices/lab_pin.sym} 660 2230 0 1 {name=l217 lab=VSS}
C {devices/lab_pin.sym} 660 2200 0 1 {name=l218 lab=VSS}
T {NBIAS diode, 10 uA, one of 4 single fins} 620 2245 0 0 0.15 0.15 {}
C {devices/nfet.sym} 960 2200 0 0 {name=NN4D model=nmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 980 2170 0 1 {name=l219 lab=NBIAS}
C {devices/lab_pin.sym} 940 2200 0 0 {name=l220 lab=NBIAS}
C {devices/lab_pin.sym} 980 2230 0 1 {name=l221 lab=VSS}
C {devices/lab_pin.sym} 980 2200 0 1 {name=l222 lab=VSS}
T {NBIAS diode, 10 uA, one of 4 single fins} 940 2245 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1280 2200 0 0 {name=NN5A model=nmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 1300 2170 0 1 {name=l223 lab=PBIAS}
C {devices/lab_pin.sym} 1260 2200 0 0 {name=l224 lab=NBIAS}
C {devices/lab_pin.sym} 1300 2230 0 1 {name=l225 lab=VSS}
C {devices/lab_pin.sym} 1300 2200 0 1 {name=l226 lab=VSS}
T {copy of the NBIAS diode, one of 4 single fins} 1260 2245 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1600 2200 0 0 {name=NN5B model=nmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 1620 2170 0 1 {name=l227 lab=PBIAS}
C {devices/lab_pin.sym} 1580 2200 0 0 {name=l228 lab=NBIAS}
C {devices/lab_pin.sym} 1620 2230 0 1 {name=l229 lab=VSS}
C {devices/lab_pin.sym} 1620 2200 0 1 {name=l230 lab=VSS}
T {copy of the NBIAS diode, one of 4 single fins} 1580 2245 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1920 2200 0 0 {name=NN5C model=nmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 1940 2170 0 1 {name=l231 lab=PBIAS}
C {devices/lab_pin.sym} 1900 2200 0 0 {name=l232 lab=NBIAS}
C {devices/lab_pin.sym} 1940 2230 0 1 {name=l233 lab=VSS}
C {devices/lab_pin.sym} 1940 2200 0 1 {name=l234 lab=VSS}
T {copy of the NBIAS diode, one of 4 single fins} 1900 2245 0 0 0.15 0.15 {}
C {devices/nfet.sym} 2240 2200 0 0 {name=NN5D model=nmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 2260 2170 0 1 {name=l235 lab=PBIAS}
C {devices/lab_pin.sym} 2220 2200 0 0 {name=l236 lab=NBIAS}
C {devices/lab_pin.sym} 2260 2230 0 1 {name=l237 lab=VSS}
C {devices/lab_pin.sym} 2260 2200 0 1 {name=l238 lab=VSS}
T {copy of the NBIAS diode, one of 4 single fins} 2220 2245 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 800 0 0 {name=NN6 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 770 0 1 {name=l57 lab=NBIAS}
C {devices/lab_pin.sym} -20 800 0 0 {name=l58 lab=ENB}
C {devices/lab_pin.sym} 20 830 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 20 800 0 1 {name=l60 lab=VSS}
T {off pull-down} -20 845 0 0 0.15 0.15 {}
C {devices/nfet.sym} 320 800 0 0 {name=NN7 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 340 770 0 1 {name=l61 lab=ENB}
C {devices/lab_pin.sym} 300 800 0 0 {name=l62 lab=EN}
C {devices/lab_pin.sym} 340 830 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 340 800 0 1 {name=l64 lab=VSS}
T {enable inverter} 300 845 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 1100 0 0 {name=CW1 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 0 1070 0 1 {name=l65 lab=ENB}
C {devices/lab_pin.sym} 0 1130 0 1 {name=l66 lab=VSS}
C {devices/capa.sym} 100 1100 0 0 {name=CW2 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 100 1070 0 1 {name=l67 lab=NBIAS}
C {devices/lab_pin.sym} 100 1130 0 1 {name=l68 lab=VSS}
C {devices/capa.sym} 200 1100 0 0 {name=CW3 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 200 1070 0 1 {name=l69 lab=PBIAS}
C {devices/lab_pin.sym} 200 1130 0 1 {name=l70 lab=VSS}
C {devices/capa.sym} 300 1100 0 0 {name=CW4 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 300 1070 0 1 {name=l71 lab=PG}
C {devices/lab_pin.sym} 300 1130 0 1 {name=l72 lab=VSS}
C {devices/capa.sym} 400 1100 0 0 {name=CW5 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 400 1070 0 1 {name=l73 lab=TS}
C {devices/lab_pin.sym} 400 1130 0 1 {name=l74 lab=VSS}
C {devices/capa.sym} 500 1100 0 0 {name=CW6 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 500 1070 0 1 {name=l75 lab=VR}
C {devices/lab_pin.sym} 500 1130 0 1 {name=l76 lab=VSS}
C {devices/capa.sym} 600 1100 0 0 {name=CW7 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 600 1070 0 1 {name=l77 lab=X}
C {devices/lab_pin.sym} 600 1130 0 1 {name=l78 lab=VSS}
T {0.15 fF wire load on every driven net} 0 1220 0 0 0.2 0.2 {}
