v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -500 -200 0 0 {name=p1 lab=TRIM}
C {devices/ipin.sym} -500 -160 0 0 {name=p2 lab=NBIAS}
C {devices/ipin.sym} -500 -120 0 0 {name=p3 lab=PB}
C {devices/opin.sym} -500 -80 0 0 {name=p4 lab=NG}
C {devices/opin.sym} -500 -40 0 0 {name=p5 lab=PG}
C {devices/iopin.sym} -500 0 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -500 40 0 0 {name=p7 lab=VSS}
C {devices/pfet.sym} 0 0 0 0 {name=N1 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=TB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=TRIM}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {static select, minimum} -60 45 0 0 0.18 0.18 {}
C {devices/nfet.sym} 320 0 0 0 {name=N2 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l5 lab=TB}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=TRIM}
C {devices/lab_pin.sym} 340 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8 lab=VSS}
T {static select, minimum} 260 45 0 0 0.18 0.18 {}
C {devices/nfet.sym} 640 0 0 0 {name=N3 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l9 lab=NG}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 lab=TRIM}
C {devices/lab_pin.sym} 660 30 0 1 {name=l11 lab=NBIAS}
C {devices/lab_pin.sym} 660 0 0 1 {name=l12 lab=VSS}
T {passes bias to unit gates only, minimum} 580 45 0 0 0.18 0.18 {}
C {devices/pfet.sym} 960 0 0 0 {name=N4 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 980 30 0 1 {name=l13 lab=NG}
C {devices/lab_pin.sym} 940 0 0 0 {name=l14 lab=TB}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l15 lab=NBIAS}
C {devices/lab_pin.sym} 980 0 0 1 {name=l16 lab=VDD}
T {passes bias to unit gates only, minimum} 900 45 0 0 0.18 0.18 {}
C {devices/nfet.sym} 0 220 0 0 {name=N5 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 190 0 1 {name=l17 lab=NG}
C {devices/lab_pin.sym} -20 220 0 0 {name=l18 lab=TB}
C {devices/lab_pin.sym} 20 250 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 20 220 0 1 {name=l20 lab=VSS}
T {holds the unused sinks off} -60 265 0 0 0.18 0.18 {}
C {devices/nfet.sym} 320 220 0 0 {name=N6 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 340 190 0 1 {name=l21 lab=PG}
C {devices/lab_pin.sym} 300 220 0 0 {name=l22 lab=TRIM}
C {devices/lab_pin.sym} 340 250 0 1 {name=l23 lab=PB}
C {devices/lab_pin.sym} 340 220 0 1 {name=l24 lab=VSS}
T {passes bias to unit gates only, minimum} 260 265 0 0 0.18 0.18 {}
C {devices/pfet.sym} 640 220 0 0 {name=N7 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 660 250 0 1 {name=l25 lab=PG}
C {devices/lab_pin.sym} 620 220 0 0 {name=l26 lab=TB}
C {devices/lab_pin.sym} 660 190 0 1 {name=l27 lab=PB}
C {devices/lab_pin.sym} 660 220 0 1 {name=l28 lab=VDD}
T {passes bias to unit gates only, minimum} 580 265 0 0 0.18 0.18 {}
C {devices/pfet.sym} 960 220 0 0 {name=N8 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 980 250 0 1 {name=l29 lab=PG}
C {devices/lab_pin.sym} 940 220 0 0 {name=l30 lab=TRIM}
C {devices/lab_pin.sym} 980 190 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 980 220 0 1 {name=l32 lab=VDD}
T {holds the unused sources off} 900 265 0 0 0.18 0.18 {}
C {devices/capa.sym} 0 540 0 0 {name=C1 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 0 510 0 0 {name=l33 lab=TB}
C {devices/lab_pin.sym} 0 570 0 0 {name=l34 lab=VSS}
C {devices/capa.sym} 160 540 0 0 {name=C2 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 160 510 0 0 {name=l35 lab=NG}
C {devices/lab_pin.sym} 160 570 0 0 {name=l36 lab=VSS}
C {devices/capa.sym} 320 540 0 0 {name=C3 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 320 510 0 0 {name=l37 lab=NBIAS}
C {devices/lab_pin.sym} 320 570 0 0 {name=l38 lab=VSS}
C {devices/capa.sym} 480 540 0 0 {name=C4 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 480 510 0 0 {name=l39 lab=PG}
C {devices/lab_pin.sym} 480 570 0 0 {name=l40 lab=VSS}
C {devices/capa.sym} 640 540 0 0 {name=C5 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 640 510 0 0 {name=l41 lab=PB}
C {devices/lab_pin.sym} 640 570 0 0 {name=l42 lab=VSS}
