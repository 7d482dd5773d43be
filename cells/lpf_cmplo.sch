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
T {tail bias diode} -20 45 0 0 0.15 0.15 {}
C {devices/pfet.sym} 320 0 0 0 {name=NP2 model=pmos_rvt l=80n nfin=1}
C {devices/lab_pin.sym} 340 30 0 1 {name=l5 lab=TS}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=PB}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8 lab=VDD}
T {tail} 300 45 0 0 0.15 0.15 {}
C {devices/pfet.sym} 640 0 0 0 {name=NP3 model=pmos_rvt l=40n nfin=2}
C {devices/lab_pin.sym} 660 30 0 1 {name=l9 lab=A}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 lab=VIN}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l11 lab=TS}
C {devices/lab_pin.sym} 660 0 0 1 {name=l12 lab=VDD}
T {input pair, weak inversion} 620 45 0 0 0.15 0.15 {}
C {devices/pfet.sym} 960 0 0 0 {name=NP4 model=pmos_rvt l=40n nfin=2}
C {devices/lab_pin.sym} 980 30 0 1 {name=l13 lab=B}
C {devices/lab_pin.sym} 940 0 0 0 {name=l14 lab=VTH}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l15 lab=TS}
C {devices/lab_pin.sym} 980 0 0 1 {name=l16 lab=VDD}
T {input pair, weak inversion} 940 45 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1280 0 0 0 {name=NP5 model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l17 lab=C}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l18 lab=C}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l20 lab=VDD}
T {mirror} 1260 45 0 0 0.15 0.15 {}
C {devices/pfet.sym} 0 200 0 0 {name=NP6 model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 20 230 0 1 {name=l21 lab=D}
C {devices/lab_pin.sym} -20 200 0 0 {name=l22 lab=C}
C {devices/lab_pin.sym} 20 170 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 20 200 0 1 {name=l24 lab=VDD}
T {mirror} -20 245 0 0 0.15 0.15 {}
C {devices/pfet.sym} 320 200 0 0 {name=NP8 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 340 230 0 1 {name=l25 lab=OUT}
C {devices/lab_pin.sym} 300 200 0 0 {name=l26 lab=D}
C {devices/lab_pin.sym} 340 170 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 340 200 0 1 {name=l28 lab=VDD}
T {output inverter, 1 fF load} 300 245 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 400 0 0 {name=NN1 model=nmos_rvt l=80n nfin=1}
C {devices/lab_pin.sym} 20 370 0 1 {name=l29 lab=PB}
C {devices/lab_pin.sym} -20 400 0 0 {name=l30 lab=NBIAS}
C {devices/lab_pin.sym} 20 430 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 20 400 0 1 {name=l32 lab=VSS}
T {about 1 uA from NBIAS} -20 445 0 0 0.15 0.15 {}
C {devices/nfet.sym} 320 400 0 0 {name=NN2 model=nmos_rvt l=40n nfin=8}
C {devices/lab_pin.sym} 340 370 0 1 {name=l33 lab=A}
C {devices/lab_pin.sym} 300 400 0 0 {name=l34 lab=A}
C {devices/lab_pin.sym} 340 430 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 340 400 0 1 {name=l36 lab=VSS}
T {load diode} 300 445 0 0 0.15 0.15 {}
C {devices/nfet.sym} 640 400 0 0 {name=NN3 model=nmos_rvt l=40n nfin=8}
C {devices/lab_pin.sym} 660 370 0 1 {name=l37 lab=B}
C {devices/lab_pin.sym} 620 400 0 0 {name=l38 lab=B}
C {devices/lab_pin.sym} 660 430 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 660 400 0 1 {name=l40 lab=VSS}
T {load diode} 620 445 0 0 0.15 0.15 {}
C {devices/nfet.sym} 960 400 0 0 {name=NN4 model=nmos_rvt l=40n nfin=9}
C {devices/lab_pin.sym} 980 370 0 1 {name=l41 lab=A}
C {devices/lab_pin.sym} 940 400 0 0 {name=l42 lab=B}
C {devices/lab_pin.sym} 980 430 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 980 400 0 1 {name=l44 lab=VSS}
T {9/8 cross-coupled load sets the hysteresis} 940 445 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1280 400 0 0 {name=NN5 model=nmos_rvt l=40n nfin=9}
C {devices/lab_pin.sym} 1300 370 0 1 {name=l45 lab=B}
C {devices/lab_pin.sym} 1260 400 0 0 {name=l46 lab=A}
C {devices/lab_pin.sym} 1300 430 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1300 400 0 1 {name=l48 lab=VSS}
T {9/8 cross-coupled load sets the hysteresis} 1260 445 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 600 0 0 {name=NN6 model=nmos_rvt l=40n nfin=8}
C {devices/lab_pin.sym} 20 570 0 1 {name=l49 lab=C}
C {devices/lab_pin.sym} -20 600 0 0 {name=l50 lab=B}
C {devices/lab_pin.sym} 20 630 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 20 600 0 1 {name=l52 lab=VSS}
T {copy of side B} -20 645 0 0 0.15 0.15 {}
C {devices/nfet.sym} 320 600 0 0 {name=NN7 model=nmos_rvt l=40n nfin=8}
C {devices/lab_pin.sym} 340 570 0 1 {name=l53 lab=D}
C {devices/lab_pin.sym} 300 600 0 0 {name=l54 lab=A}
C {devices/lab_pin.sym} 340 630 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 340 600 0 1 {name=l56 lab=VSS}
T {copy of side A} 300 645 0 0 0.15 0.15 {}
C {devices/nfet.sym} 640 600 0 0 {name=NN8 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 660 570 0 1 {name=l57 lab=OUT}
C {devices/lab_pin.sym} 620 600 0 0 {name=l58 lab=D}
C {devices/lab_pin.sym} 660 630 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 660 600 0 1 {name=l60 lab=VSS}
T {output inverter, 1 fF load} 620 645 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 900 0 0 {name=CW1 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 0 870 0 1 {name=l61 lab=A}
C {devices/lab_pin.sym} 0 930 0 1 {name=l62 lab=VSS}
C {devices/capa.sym} 100 900 0 0 {name=CW2 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 100 870 0 1 {name=l63 lab=B}
C {devices/lab_pin.sym} 100 930 0 1 {name=l64 lab=VSS}
C {devices/capa.sym} 200 900 0 0 {name=CW3 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 200 870 0 1 {name=l65 lab=C}
C {devices/lab_pin.sym} 200 930 0 1 {name=l66 lab=VSS}
C {devices/capa.sym} 300 900 0 0 {name=CW4 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 300 870 0 1 {name=l67 lab=D}
C {devices/lab_pin.sym} 300 930 0 1 {name=l68 lab=VSS}
C {devices/capa.sym} 400 900 0 0 {name=CW5 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 400 870 0 1 {name=l69 lab=OUT}
C {devices/lab_pin.sym} 400 930 0 1 {name=l70 lab=VSS}
C {devices/capa.sym} 500 900 0 0 {name=CW6 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 500 870 0 1 {name=l71 lab=PB}
C {devices/lab_pin.sym} 500 930 0 1 {name=l72 lab=VSS}
C {devices/capa.sym} 600 900 0 0 {name=CW7 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 600 870 0 1 {name=l73 lab=TS}
C {devices/lab_pin.sym} 600 930 0 1 {name=l74 lab=VSS}
T {0.15 fF wire load on every driven net} 0 1020 0 0 0.2 0.2 {}
