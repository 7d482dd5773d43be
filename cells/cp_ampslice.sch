v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -500 -200 0 0 {name=p1 lab=VCTRL}
C {devices/ipin.sym} -500 -160 0 0 {name=p2 lab=DMP}
C {devices/iopin.sym} -500 -120 0 0 {name=p3 lab=TN}
C {devices/iopin.sym} -500 -80 0 0 {name=p4 lab=TP}
C {devices/iopin.sym} -500 -40 0 0 {name=p5 lab=AN}
C {devices/iopin.sym} -500 0 0 0 {name=p6 lab=X}
C {devices/iopin.sym} -500 40 0 0 {name=p7 lab=F1}
C {devices/iopin.sym} -500 80 0 0 {name=p8 lab=F2}
C {devices/iopin.sym} -500 120 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -500 160 0 0 {name=p10 lab=VSS}
T {one of 24 equal slices of the dump amplifier input stage} -500 -380 0 0 0.25 0.25 {}
T {each slice carries its own offsets, so the amplifier offset falls as the slices add} -500 -350 0 0 0.25 0.25 {}
C {devices/nfet.sym} 0 0 0 0 {name=N1 model=nmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=AN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=DMP}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=TN}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {slvt in weak inversion, input down to 0.3 V} -60 45 0 0 0.18 0.18 {}
C {devices/nfet.sym} 320 0 0 0 {name=N2 model=nmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l5 lab=X}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=VCTRL}
C {devices/lab_pin.sym} 340 30 0 1 {name=l7 lab=TN}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8 lab=VSS}
T {equal to N1} 260 45 0 0 0.18 0.18 {}
C {devices/pfet.sym} 640 0 0 0 {name=N3 model=pmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 660 30 0 1 {name=l9 lab=F1}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 lab=DMP}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l11 lab=TP}
C {devices/lab_pin.sym} 660 0 0 1 {name=l12 lab=VDD}
T {slvt in weak inversion, input up to 0.35 V} 580 45 0 0 0.18 0.18 {}
C {devices/pfet.sym} 960 0 0 0 {name=N4 model=pmos_slvt l=40n nfin=1}
C {devices/lab_pin.sym} 980 30 0 1 {name=l13 lab=F2}
C {devices/lab_pin.sym} 940 0 0 0 {name=l14 lab=VCTRL}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l15 lab=TP}
C {devices/lab_pin.sym} 980 0 0 1 {name=l16 lab=VDD}
T {equal to N3} 900 45 0 0 0.18 0.18 {}
C {devices/pfet.sym} 0 220 0 0 {name=N5 model=pmos_slvt l=160n nfin=1}
C {devices/lab_pin.sym} 20 250 0 1 {name=l17 lab=AN}
C {devices/lab_pin.sym} -20 220 0 0 {name=l18 lab=AN}
C {devices/lab_pin.sym} 20 190 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 20 220 0 1 {name=l20 lab=VDD}
T {long load, lower gm than the input pair} -60 265 0 0 0.18 0.18 {}
C {devices/pfet.sym} 320 220 0 0 {name=N6 model=pmos_slvt l=160n nfin=1}
C {devices/lab_pin.sym} 340 250 0 1 {name=l21 lab=X}
C {devices/lab_pin.sym} 300 220 0 0 {name=l22 lab=AN}
C {devices/lab_pin.sym} 340 190 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 340 220 0 1 {name=l24 lab=VDD}
T {equal to N5} 260 265 0 0 0.18 0.18 {}
C {devices/nfet.sym} 640 220 0 0 {name=N7 model=nmos_slvt l=80n nfin=1}
C {devices/lab_pin.sym} 660 190 0 1 {name=l25 lab=F1}
C {devices/lab_pin.sym} 620 220 0 0 {name=l26 lab=F1}
C {devices/lab_pin.sym} 660 250 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 660 220 0 1 {name=l28 lab=VSS}
T {folds the pmos pair current into the load} 580 265 0 0 0.18 0.18 {}
C {devices/nfet.sym} 960 220 0 0 {name=N8 model=nmos_slvt l=80n nfin=1}
C {devices/lab_pin.sym} 980 190 0 1 {name=l29 lab=X}
C {devices/lab_pin.sym} 940 220 0 0 {name=l30 lab=F1}
C {devices/lab_pin.sym} 980 250 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 980 220 0 1 {name=l32 lab=VSS}
T {equal to N7} 900 265 0 0 0.18 0.18 {}
C {devices/nfet.sym} 0 440 0 0 {name=N9 model=nmos_slvt l=80n nfin=1}
C {devices/lab_pin.sym} 20 410 0 1 {name=l33 lab=F2}
C {devices/lab_pin.sym} -20 440 0 0 {name=l34 lab=F2}
C {devices/lab_pin.sym} 20 470 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 20 440 0 1 {name=l36 lab=VSS}
T {equal to N7} -60 485 0 0 0.18 0.18 {}
C {devices/nfet.sym} 320 440 0 0 {name=N10 model=nmos_slvt l=80n nfin=1}
C {devices/lab_pin.sym} 340 410 0 1 {name=l37 lab=AN}
C {devices/lab_pin.sym} 300 440 0 0 {name=l38 lab=F2}
C {devices/lab_pin.sym} 340 470 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 340 440 0 1 {name=l40 lab=VSS}
T {equal to N7} 260 485 0 0 0.18 0.18 {}
C {devices/capa.sym} 0 760 0 0 {name=C1 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 0 730 0 0 {name=l41 lab=AN}
C {devices/lab_pin.sym} 0 790 0 0 {name=l42 lab=VSS}
C {devices/capa.sym} 160 760 0 0 {name=C2 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 160 730 0 0 {name=l43 lab=TN}
C {devices/lab_pin.sym} 160 790 0 0 {name=l44 lab=VSS}
C {devices/capa.sym} 320 760 0 0 {name=C3 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 320 730 0 0 {name=l45 lab=X}
C {devices/lab_pin.sym} 320 790 0 0 {name=l46 lab=VSS}
C {devices/capa.sym} 480 760 0 0 {name=C4 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 480 730 0 0 {name=l47 lab=F1}
C {devices/lab_pin.sym} 480 790 0 0 {name=l48 lab=VSS}
C {devices/capa.sym} 640 760 0 0 {name=C5 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 640 730 0 0 {name=l49 lab=TP}
C {devices/lab_pin.sym} 640 790 0 0 {name=l50 lab=VSS}
C {devices/capa.sym} 800 760 0 0 {name=C6 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 800 730 0 0 {name=l51 lab=F2}
C {devices/lab_pin.sym} 800 790 0 0 {name=l52 lab=VSS}
