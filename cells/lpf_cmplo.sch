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
C {devices/pfet.sym} 640 0 0 0 {name=NPA model=pmos_rvt l=40n nfin=1 m=16}
C {devices/lab_pin.sym} 660 30 0 1 {name=l9 lab=A}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 lab=VIN}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l11 lab=TS}
C {devices/lab_pin.sym} 660 0 0 1 {name=l12 lab=VDD}
T {input A, 16 single-fin units, so the offset averages down (m=16, one device to simulate)} 620 45 0 0 0.15 0.15 {}
C {devices/pfet.sym} 640 400 0 0 {name=NPB model=pmos_rvt l=40n nfin=1 m=16}
C {devices/lab_pin.sym} 660 430 0 1 {name=l73 lab=B}
C {devices/lab_pin.sym} 620 400 0 0 {name=l74 lab=VTH}
C {devices/lab_pin.sym} 660 370 0 1 {name=l75 lab=TS}
C {devices/lab_pin.sym} 660 400 0 1 {name=l76 lab=VDD}
T {input B, 16 single-fin units, so the offset averages down (m=16, one device to simulate)} 620 445 0 0 0.15 0.15 {}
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
C {devices/nfet.sym} 1920 800 0 0 {name=NNA model=nmos_rvt l=40n nfin=1 m=8}
C {devices/lab_pin.sym} 1940 830 0 1 {name=l153 lab=VSS}
C {devices/lab_pin.sym} 1900 800 0 0 {name=l154 lab=A}
C {devices/lab_pin.sym} 1940 770 0 1 {name=l155 lab=A}
C {devices/lab_pin.sym} 1940 800 0 1 {name=l156 lab=VSS}
T {load diode A, 8 single-fin units for matching (m=8, one device to simulate)} 1900 845 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1920 1000 0 0 {name=NNB model=nmos_rvt l=40n nfin=1 m=8}
C {devices/lab_pin.sym} 1940 1030 0 1 {name=l185 lab=VSS}
C {devices/lab_pin.sym} 1900 1000 0 0 {name=l186 lab=B}
C {devices/lab_pin.sym} 1940 970 0 1 {name=l187 lab=B}
C {devices/lab_pin.sym} 1940 1000 0 1 {name=l188 lab=VSS}
T {load diode B, 8 single-fin units for matching (m=8, one device to simulate)} 1900 1045 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1920 1200 0 0 {name=NNXA model=nmos_rvt l=40n nfin=1 m=9}
C {devices/lab_pin.sym} 1940 1230 0 1 {name=l217 lab=VSS}
C {devices/lab_pin.sym} 1900 1200 0 0 {name=l218 lab=B}
C {devices/lab_pin.sym} 1940 1170 0 1 {name=l219 lab=A}
C {devices/lab_pin.sym} 1940 1200 0 1 {name=l220 lab=VSS}
T {cross-coupled load A, 9 units against 8 set the hysteresis (m=9, one device to simulate)} 1900 1245 0 0 0.15 0.15 {}
C {devices/nfet.sym} 2240 1400 0 0 {name=NNXB model=nmos_rvt l=40n nfin=1 m=9}
C {devices/lab_pin.sym} 2260 1430 0 1 {name=l253 lab=VSS}
C {devices/lab_pin.sym} 2220 1400 0 0 {name=l254 lab=A}
C {devices/lab_pin.sym} 2260 1370 0 1 {name=l255 lab=B}
C {devices/lab_pin.sym} 2260 1400 0 1 {name=l256 lab=VSS}
T {cross-coupled load B, 9 units against 8 set the hysteresis (m=9, one device to simulate)} 2220 1445 0 0 0.15 0.15 {}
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
