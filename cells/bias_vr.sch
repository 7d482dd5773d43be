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
C {devices/pfet.sym} 0 0 0 0 {name=NP1 model=pmos_rvt l=40n nfin=2}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {mirror load} -20 45 0 0 0.15 0.15 {}
C {devices/pfet.sym} 320 0 0 0 {name=NP2 model=pmos_rvt l=40n nfin=2}
C {devices/lab_pin.sym} 340 30 0 1 {name=l5 lab=PG}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=X}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8 lab=VDD}
T {mirror load} 300 45 0 0 0.15 0.15 {}
C {devices/pfet.sym} 640 0 0 0 {name=NP3 model=pmos_rvt l=40n nfin=8}
C {devices/lab_pin.sym} 660 30 0 1 {name=l9 lab=VR}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 lab=PG}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 660 0 0 1 {name=l12 lab=VDD}
T {8 fins stay saturated with 0.24 V across at ss and rscale 0.8} 620 45 0 0 0.15 0.15 {}
C {devices/pfet.sym} 960 0 0 0 {name=NP4 model=pmos_rvt l=40n nfin=8}
C {devices/lab_pin.sym} 980 30 0 1 {name=l13 lab=NBIAS}
C {devices/lab_pin.sym} 940 0 0 0 {name=l14 lab=PG}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 980 0 0 1 {name=l16 lab=VDD}
T {copy of NP3} 940 45 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1280 0 0 0 {name=NP5 model=pmos_rvt l=40n nfin=4}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l17 lab=PBIAS}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l18 lab=PBIAS}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l20 lab=VDD}
T {PBIAS diode, 10 uA} 1260 45 0 0 0.15 0.15 {}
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
C {devices/nfet.sym} 0 600 0 0 {name=NN1 model=nmos_rvt l=40n nfin=4}
C {devices/lab_pin.sym} 20 570 0 1 {name=l37 lab=X}
C {devices/lab_pin.sym} -20 600 0 0 {name=l38 lab=VR}
C {devices/lab_pin.sym} 20 630 0 1 {name=l39 lab=TS}
C {devices/lab_pin.sym} 20 600 0 1 {name=l40 lab=VSS}
T {input pair, weak inversion} -20 645 0 0 0.15 0.15 {}
C {devices/nfet.sym} 320 600 0 0 {name=NN2 model=nmos_rvt l=40n nfin=4}
C {devices/lab_pin.sym} 340 570 0 1 {name=l41 lab=PG}
C {devices/lab_pin.sym} 300 600 0 0 {name=l42 lab=VREF}
C {devices/lab_pin.sym} 340 630 0 1 {name=l43 lab=TS}
C {devices/lab_pin.sym} 340 600 0 1 {name=l44 lab=VSS}
T {input pair, weak inversion} 300 645 0 0 0.15 0.15 {}
C {devices/nfet.sym} 640 600 0 0 {name=NN3 model=nmos_rvt l=40n nfin=2}
C {devices/lab_pin.sym} 660 570 0 1 {name=l45 lab=TS}
C {devices/lab_pin.sym} 620 600 0 0 {name=l46 lab=NCORE}
C {devices/lab_pin.sym} 660 630 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 660 600 0 1 {name=l48 lab=VSS}
T {tail, copy of the core} 620 645 0 0 0.15 0.15 {}
C {devices/nfet.sym} 960 600 0 0 {name=NN4 model=nmos_rvt l=40n nfin=4}
C {devices/lab_pin.sym} 980 570 0 1 {name=l49 lab=NBIAS}
C {devices/lab_pin.sym} 940 600 0 0 {name=l50 lab=NBIAS}
C {devices/lab_pin.sym} 980 630 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 980 600 0 1 {name=l52 lab=VSS}
T {NBIAS diode, 10 uA} 940 645 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1280 600 0 0 {name=NN5 model=nmos_rvt l=40n nfin=4}
C {devices/lab_pin.sym} 1300 570 0 1 {name=l53 lab=PBIAS}
C {devices/lab_pin.sym} 1260 600 0 0 {name=l54 lab=NBIAS}
C {devices/lab_pin.sym} 1300 630 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1300 600 0 1 {name=l56 lab=VSS}
T {copy of the NBIAS diode} 1260 645 0 0 0.15 0.15 {}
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
