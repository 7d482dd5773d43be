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
C {devices/pfet.sym} 0 0 0 0 {name=NPA model=pmos_rvt l=40n nfin=1 m=8}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=A}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {load diode A, 8 single-fin units for matching (m=8, one device to simulate)} -20 45 0 0 0.15 0.15 {}
C {devices/pfet.sym} 0 200 0 0 {name=NPB model=pmos_rvt l=40n nfin=1 m=8}
C {devices/lab_pin.sym} 20 230 0 1 {name=l33 lab=B}
C {devices/lab_pin.sym} -20 200 0 0 {name=l34 lab=B}
C {devices/lab_pin.sym} 20 170 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 20 200 0 1 {name=l36 lab=VDD}
T {load diode B, 8 single-fin units for matching (m=8, one device to simulate)} -20 245 0 0 0.15 0.15 {}
C {devices/pfet.sym} 0 400 0 0 {name=NPXA model=pmos_rvt l=40n nfin=1 m=9}
C {devices/lab_pin.sym} 20 430 0 1 {name=l65 lab=A}
C {devices/lab_pin.sym} -20 400 0 0 {name=l66 lab=B}
C {devices/lab_pin.sym} 20 370 0 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 20 400 0 1 {name=l68 lab=VDD}
T {cross-coupled load A, 9 units against 8 set the hysteresis (m=9, one device to simulate)} -20 445 0 0 0.15 0.15 {}
C {devices/pfet.sym} 320 600 0 0 {name=NPXB model=pmos_rvt l=40n nfin=1 m=9}
C {devices/lab_pin.sym} 340 630 0 1 {name=l101 lab=B}
C {devices/lab_pin.sym} 300 600 0 0 {name=l102 lab=A}
C {devices/lab_pin.sym} 340 570 0 1 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 340 600 0 1 {name=l104 lab=VDD}
T {cross-coupled load B, 9 units against 8 set the hysteresis (m=9, one device to simulate)} 300 645 0 0 0.15 0.15 {}
C {devices/pfet.sym} 640 800 0 0 {name=NP5 model=pmos_rvt l=40n nfin=8}
C {devices/lab_pin.sym} 660 830 0 1 {name=l137 lab=C}
C {devices/lab_pin.sym} 620 800 0 0 {name=l138 lab=A}
C {devices/lab_pin.sym} 660 770 0 1 {name=l139 lab=VDD}
C {devices/lab_pin.sym} 660 800 0 1 {name=l140 lab=VDD}
T {copy of side A} 620 845 0 0 0.15 0.15 {}
C {devices/pfet.sym} 960 800 0 0 {name=NP6 model=pmos_rvt l=40n nfin=8}
C {devices/lab_pin.sym} 980 830 0 1 {name=l141 lab=D}
C {devices/lab_pin.sym} 940 800 0 0 {name=l142 lab=B}
C {devices/lab_pin.sym} 980 770 0 1 {name=l143 lab=VDD}
C {devices/lab_pin.sym} 980 800 0 1 {name=l144 lab=VDD}
T {copy of side B} 940 845 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1280 800 0 0 {name=NP7 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1300 830 0 1 {name=l145 lab=OUT}
C {devices/lab_pin.sym} 1260 800 0 0 {name=l146 lab=D}
C {devices/lab_pin.sym} 1300 770 0 1 {name=l147 lab=VDD}
C {devices/lab_pin.sym} 1300 800 0 1 {name=l148 lab=VDD}
T {output inverter, 1 fF load} 1260 845 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1600 800 0 0 {name=NN1 model=nmos_rvt l=80n nfin=1}
C {devices/lab_pin.sym} 1620 830 0 1 {name=l149 lab=VSS}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l150 lab=NBIAS}
C {devices/lab_pin.sym} 1620 770 0 1 {name=l151 lab=TS}
C {devices/lab_pin.sym} 1620 800 0 1 {name=l152 lab=VSS}
T {tail, about 1 uA from NBIAS} 1580 845 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1920 800 0 0 {name=NNA model=nmos_rvt l=40n nfin=1 m=16}
C {devices/lab_pin.sym} 1940 830 0 1 {name=l153 lab=TS}
C {devices/lab_pin.sym} 1900 800 0 0 {name=l154 lab=VIN}
C {devices/lab_pin.sym} 1940 770 0 1 {name=l155 lab=A}
C {devices/lab_pin.sym} 1940 800 0 1 {name=l156 lab=VSS}
T {input A, 16 single-fin units, so the offset averages down (m=16, one device to simulate)} 1900 845 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1920 1200 0 0 {name=NNB model=nmos_rvt l=40n nfin=1 m=16}
C {devices/lab_pin.sym} 1940 1230 0 1 {name=l217 lab=TS}
C {devices/lab_pin.sym} 1900 1200 0 0 {name=l218 lab=VTH}
C {devices/lab_pin.sym} 1940 1170 0 1 {name=l219 lab=B}
C {devices/lab_pin.sym} 1940 1200 0 1 {name=l220 lab=VSS}
T {input B, 16 single-fin units, so the offset averages down (m=16, one device to simulate)} 1900 1245 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1920 1600 0 0 {name=NN4 model=nmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 1940 1630 0 1 {name=l281 lab=VSS}
C {devices/lab_pin.sym} 1900 1600 0 0 {name=l282 lab=C}
C {devices/lab_pin.sym} 1940 1570 0 1 {name=l283 lab=C}
C {devices/lab_pin.sym} 1940 1600 0 1 {name=l284 lab=VSS}
T {mirror} 1900 1645 0 0 0.15 0.15 {}
C {devices/nfet.sym} 2240 1600 0 0 {name=NN5 model=nmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 2260 1630 0 1 {name=l285 lab=VSS}
C {devices/lab_pin.sym} 2220 1600 0 0 {name=l286 lab=C}
C {devices/lab_pin.sym} 2260 1570 0 1 {name=l287 lab=D}
C {devices/lab_pin.sym} 2260 1600 0 1 {name=l288 lab=VSS}
T {mirror} 2220 1645 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 1800 0 0 {name=NN7 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l289 lab=VSS}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l290 lab=D}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l291 lab=OUT}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l292 lab=VSS}
T {output inverter, 1 fF load} -20 1845 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 2300 0 0 {name=CW1 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 0 2270 0 1 {name=l293 lab=A}
C {devices/lab_pin.sym} 0 2330 0 1 {name=l294 lab=VSS}
C {devices/capa.sym} 100 2300 0 0 {name=CW2 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 100 2270 0 1 {name=l295 lab=B}
C {devices/lab_pin.sym} 100 2330 0 1 {name=l296 lab=VSS}
C {devices/capa.sym} 200 2300 0 0 {name=CW3 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 200 2270 0 1 {name=l297 lab=C}
C {devices/lab_pin.sym} 200 2330 0 1 {name=l298 lab=VSS}
C {devices/capa.sym} 300 2300 0 0 {name=CW4 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 300 2270 0 1 {name=l299 lab=D}
C {devices/lab_pin.sym} 300 2330 0 1 {name=l300 lab=VSS}
C {devices/capa.sym} 400 2300 0 0 {name=CW5 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 400 2270 0 1 {name=l301 lab=OUT}
C {devices/lab_pin.sym} 400 2330 0 1 {name=l302 lab=VSS}
C {devices/capa.sym} 500 2300 0 0 {name=CW6 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 500 2270 0 1 {name=l303 lab=TS}
C {devices/lab_pin.sym} 500 2330 0 1 {name=l304 lab=VSS}
T {0.15 fF wire load on every driven net} 0 2420 0 0 0.2 0.2 {}
