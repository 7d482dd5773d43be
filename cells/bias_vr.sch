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
C {devices/pfet.sym} 0 1400 0 0 {name=NP1 model=pmos_rvt l=40n nfin=1 m=2}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l79 lab=X}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l80 lab=X}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l82 lab=VDD}
T {mirror load, 2 single-fin units for matching (m=2, one device to simulate)} -20 1445 0 0 0.15 0.15 {}
C {devices/pfet.sym} 640 1400 0 0 {name=NP2 model=pmos_rvt l=40n nfin=1 m=2}
C {devices/lab_pin.sym} 660 1430 0 1 {name=l87 lab=PG}
C {devices/lab_pin.sym} 620 1400 0 0 {name=l88 lab=X}
C {devices/lab_pin.sym} 660 1370 0 1 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 660 1400 0 1 {name=l90 lab=VDD}
T {mirror load, 2 single-fin units for matching (m=2, one device to simulate)} 620 1445 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1280 1400 0 0 {name=NP3 model=pmos_rvt l=40n nfin=1 m=8}
C {devices/lab_pin.sym} 1300 1430 0 1 {name=l95 lab=VR}
C {devices/lab_pin.sym} 1260 1400 0 0 {name=l96 lab=PG}
C {devices/lab_pin.sym} 1300 1370 0 1 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 1300 1400 0 1 {name=l98 lab=VDD}
T {8 single-fin units, saturated with 0.24 V across at ss and rscale 0.8 (m=8, one device to simulate)} 1260 1445 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1280 1600 0 0 {name=NP4 model=pmos_rvt l=40n nfin=1 m=8}
C {devices/lab_pin.sym} 1300 1630 0 1 {name=l127 lab=NBIAS}
C {devices/lab_pin.sym} 1260 1600 0 0 {name=l128 lab=PG}
C {devices/lab_pin.sym} 1300 1570 0 1 {name=l129 lab=VDD}
C {devices/lab_pin.sym} 1300 1600 0 1 {name=l130 lab=VDD}
T {copy of NP3, 8 single-fin units (m=8, one device to simulate)} 1260 1645 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1280 1800 0 0 {name=NP5 model=pmos_rvt l=40n nfin=1 m=4}
C {devices/lab_pin.sym} 1300 1830 0 1 {name=l159 lab=PBIAS}
C {devices/lab_pin.sym} 1260 1800 0 0 {name=l160 lab=PBIAS}
C {devices/lab_pin.sym} 1300 1770 0 1 {name=l161 lab=VDD}
C {devices/lab_pin.sym} 1300 1800 0 1 {name=l162 lab=VDD}
T {PBIAS diode, 10 uA, 4 single-fin units (m=4, one device to simulate)} 1260 1845 0 0 0.15 0.15 {}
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
C {devices/nfet.sym} 0 2000 0 0 {name=NN1 model=nmos_rvt l=40n nfin=1 m=4}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l175 lab=X}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l176 lab=VR}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l177 lab=TS}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l178 lab=VSS}
T {input pair, weak inversion, 4 single-fin units (m=4, one device to simulate)} -20 2045 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1280 2000 0 0 {name=NN2 model=nmos_rvt l=40n nfin=1 m=4}
C {devices/lab_pin.sym} 1300 1970 0 1 {name=l191 lab=PG}
C {devices/lab_pin.sym} 1260 2000 0 0 {name=l192 lab=VREF}
C {devices/lab_pin.sym} 1300 2030 0 1 {name=l193 lab=TS}
C {devices/lab_pin.sym} 1300 2000 0 1 {name=l194 lab=VSS}
T {input pair, weak inversion, 4 single-fin units (m=4, one device to simulate)} 1260 2045 0 0 0.15 0.15 {}
C {devices/nfet.sym} 640 600 0 0 {name=NN3 model=nmos_rvt l=40n nfin=2}
C {devices/lab_pin.sym} 660 570 0 1 {name=l45 lab=TS}
C {devices/lab_pin.sym} 620 600 0 0 {name=l46 lab=NCORE}
C {devices/lab_pin.sym} 660 630 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 660 600 0 1 {name=l48 lab=VSS}
T {tail, copy of the core} 620 645 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 2200 0 0 {name=NN4 model=nmos_rvt l=40n nfin=1 m=4}
C {devices/lab_pin.sym} 20 2170 0 1 {name=l207 lab=NBIAS}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l208 lab=NBIAS}
C {devices/lab_pin.sym} 20 2230 0 1 {name=l209 lab=VSS}
C {devices/lab_pin.sym} 20 2200 0 1 {name=l210 lab=VSS}
T {NBIAS diode, 10 uA, 4 single-fin units (m=4, one device to simulate)} -20 2245 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1280 2200 0 0 {name=NN5 model=nmos_rvt l=40n nfin=1 m=4}
C {devices/lab_pin.sym} 1300 2170 0 1 {name=l223 lab=PBIAS}
C {devices/lab_pin.sym} 1260 2200 0 0 {name=l224 lab=NBIAS}
C {devices/lab_pin.sym} 1300 2230 0 1 {name=l225 lab=VSS}
C {devices/lab_pin.sym} 1300 2200 0 1 {name=l226 lab=VSS}
T {copy of the NBIAS diode, 4 single-fin units (m=4, one device to simulate)} 1260 2245 0 0 0.15 0.15 {}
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
