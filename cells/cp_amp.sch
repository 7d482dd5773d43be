v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -500 -200 0 0 {name=p1 lab=X}
C {devices/iopin.sym} -500 -160 0 0 {name=p2 lab=DMP}
C {devices/iopin.sym} -500 -120 0 0 {name=p3 lab=TN}
C {devices/iopin.sym} -500 -80 0 0 {name=p4 lab=TP}
C {devices/ipin.sym} -500 -40 0 0 {name=p5 lab=NBIAS}
C {devices/ipin.sym} -500 0 0 0 {name=p6 lab=PB}
C {devices/iopin.sym} -500 40 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -500 80 0 0 {name=p8 lab=VSS}
T {second stage of the dump amplifier, Miller compensated with a nulling resistor, class AB through C22} -500 -350 0 0 0.25 0.25 {}
C {devices/nfet.sym} 0 0 0 0 {name=N1 model=nmos_rvt l=40n nfin=12}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=TN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=NBIAS}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {three times the NBIAS diode, 30 uA tail, 70 mV of room at VLO at ss} -60 45 0 0 0.18 0.18 {}
C {devices/pfet.sym} 320 0 0 0 {name=N2 model=pmos_rvt l=40n nfin=24}
C {devices/lab_pin.sym} 340 30 0 1 {name=l5 lab=PM}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=PB}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8 lab=VDD}
T {twelve source stacks in one, 18 uA tail} 260 45 0 0 0.18 0.18 {}
C {devices/pfet.sym} 640 0 0 0 {name=N3 model=pmos_rvt l=40n nfin=48}
C {devices/lab_pin.sym} 660 30 0 1 {name=l9 lab=TP}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 lab=PB}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l11 lab=PM}
C {devices/lab_pin.sym} 660 0 0 1 {name=l12 lab=VDD}
T {twelve source stacks in one, 18 uA tail} 580 45 0 0 0.18 0.18 {}
C {devices/pfet.sym} 960 0 0 0 {name=N4 model=pmos_slvt l=80n nfin=64}
C {devices/lab_pin.sym} 980 30 0 1 {name=l13 lab=DMP}
C {devices/lab_pin.sym} 940 0 0 0 {name=l14 lab=X}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 980 0 0 1 {name=l16 lab=VDD}
T {160 uA with X at the load diode voltage, no systematic offset} 900 45 0 0 0.18 0.18 {}
C {devices/nfet.sym} 0 220 0 0 {name=N5 model=nmos_rvt l=40n nfin=64}
C {devices/lab_pin.sym} 20 190 0 1 {name=l17 lab=DMP}
C {devices/lab_pin.sym} -20 220 0 0 {name=l18 lab=NG}
C {devices/lab_pin.sym} 20 250 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 20 220 0 1 {name=l20 lab=VSS}
T {16 times the NBIAS diode, 160 uA, sinks the whole UP current at TRIM 31 at every corner} -60 265 0 0 0.18 0.18 {}
C {devices/capa.sym} 0 540 0 0 {name=C1 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 0 510 0 0 {name=l21 lab=TN}
C {devices/lab_pin.sym} 0 570 0 0 {name=l22 lab=VSS}
C {devices/capa.sym} 160 540 0 0 {name=C2 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 160 510 0 0 {name=l23 lab=PM}
C {devices/lab_pin.sym} 160 570 0 0 {name=l24 lab=VSS}
C {devices/capa.sym} 320 540 0 0 {name=C3 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 320 510 0 0 {name=l25 lab=TP}
C {devices/lab_pin.sym} 320 570 0 0 {name=l26 lab=VSS}
C {devices/capa.sym} 480 540 0 0 {name=C4 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 480 510 0 0 {name=l27 lab=DMP}
C {devices/lab_pin.sym} 480 570 0 0 {name=l28 lab=VSS}
C {devices/capa.sym} 640 540 0 0 {name=C5 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 640 510 0 0 {name=l29 lab=CZ}
C {devices/lab_pin.sym} 640 570 0 0 {name=l30 lab=VSS}
C {devices/capa.sym} 800 540 0 0 {name=C20 value="\{0.05p*cscale\}"}
C {devices/lab_pin.sym} 800 510 0 0 {name=l31 lab=X}
C {devices/lab_pin.sym} 800 570 0 0 {name=l32 lab=CZ}
C {devices/capa.sym} 960 540 0 0 {name=C21 value="\{0.1p*cscale\}"}
C {devices/lab_pin.sym} 960 510 0 0 {name=l33 lab=DMP}
C {devices/lab_pin.sym} 960 570 0 0 {name=l34 lab=VSS}
C {devices/res.sym} -300 540 0 0 {name=R1 value="\{2k*rscale\}"}
C {devices/lab_pin.sym} -300 510 0 0 {name=l35 lab=CZ}
C {devices/lab_pin.sym} -300 570 0 0 {name=l36 lab=DMP}
T {small Miller capacitor for a fast loop, the class AB output keeps the second pole high} 800 590 0 0 0.18 0.18 {}
C {devices/res.sym} -140 540 0 0 {name=R2 value="\{20k*rscale\}"}
C {devices/lab_pin.sym} -140 510 0 0 {name=l37 lab=NBIAS}
C {devices/lab_pin.sym} -140 570 0 0 {name=l38 lab=NG}
T {holds the sink gate at NBIAS, 3 ns with C22, settled within the start-up} -200 590 0 0 0.18 0.18 {}
C {devices/capa.sym} 1120 540 0 0 {name=C22 value="\{0.15p*cscale\}"}
C {devices/lab_pin.sym} 1120 510 0 0 {name=l39 lab=X}
C {devices/lab_pin.sym} 1120 570 0 0 {name=l40 lab=NG}
T {moves the sink with X, so N5 takes the UP current while DN leads} 1060 590 0 0 0.18 0.18 {}
C {devices/capa.sym} 1280 540 0 0 {name=C23 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 1280 510 0 0 {name=l41 lab=NG}
C {devices/lab_pin.sym} 1280 570 0 0 {name=l42 lab=VSS}
C {devices/capa.sym} 1440 540 0 0 {name=C24 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 1440 510 0 0 {name=l43 lab=NBIAS}
C {devices/lab_pin.sym} 1440 570 0 0 {name=l44 lab=VSS}
