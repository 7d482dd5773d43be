v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 200 0 0 {name=p1 lab=VCTRL}
C {devices/ipin.sym} -300 240 0 0 {name=p2 lab=EN}
C {devices/opin.sym} -300 280 0 0 {name=p3 lab=PB}
C {devices/opin.sym} -300 320 0 0 {name=p4 lab=NB}
C {devices/iopin.sym} -300 360 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -300 400 0 0 {name=p6 lab=VSS}
C {devices/nfet.sym} 0 200 0 0 {name=N1 model=nmos_lvt l=60n nfin=14}
C {devices/lab_pin.sym} 20 170 0 1 {name=l1 lab=PB}
C {devices/lab_pin.sym} -20 200 0 0 {name=l2 lab=VCTRL}
C {devices/lab_pin.sym} 20 230 0 1 {name=l3 lab=ns}
C {devices/lab_pin.sym} 20 200 0 1 {name=l4 lab=VSS}
C {devices/nfet.sym} 420 200 0 0 {name=N2 model=nmos_rvt l=60n nfin=4}
C {devices/lab_pin.sym} 440 170 0 1 {name=l5 lab=ns}
C {devices/lab_pin.sym} 400 200 0 0 {name=l6 lab=EN}
C {devices/lab_pin.sym} 440 230 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 440 200 0 1 {name=l8 lab=VSS}
C {devices/pfet.sym} 840 200 0 0 {name=N3 model=pmos_rvt l=52n nfin=29}
C {devices/lab_pin.sym} 860 230 0 1 {name=l9 lab=PB}
C {devices/lab_pin.sym} 820 200 0 0 {name=l10 lab=PB}
C {devices/lab_pin.sym} 860 170 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 860 200 0 1 {name=l12 lab=VDD}
C {devices/pfet.sym} 1260 200 0 0 {name=N4 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1280 230 0 1 {name=l13 lab=PB}
C {devices/lab_pin.sym} 1240 200 0 0 {name=l14 lab=EN}
C {devices/lab_pin.sym} 1280 170 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 1280 200 0 1 {name=l16 lab=VDD}
C {devices/pfet.sym} 1680 200 0 0 {name=N5 model=pmos_rvt l=52n nfin=29}
C {devices/lab_pin.sym} 1700 230 0 1 {name=l17 lab=NB}
C {devices/lab_pin.sym} 1660 200 0 0 {name=l18 lab=PB}
C {devices/lab_pin.sym} 1700 170 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 1700 200 0 1 {name=l20 lab=VDD}
C {devices/nfet.sym} 2100 200 0 0 {name=N6 model=nmos_rvt l=52n nfin=7}
C {devices/lab_pin.sym} 2120 170 0 1 {name=l21 lab=NB}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l22 lab=NB}
C {devices/lab_pin.sym} 2120 230 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 2120 200 0 1 {name=l24 lab=VSS}
C {devices/nfet.sym} 0 420 0 0 {name=N7 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 390 0 1 {name=l25 lab=NB}
C {devices/lab_pin.sym} -20 420 0 0 {name=l26 lab=ENB}
C {devices/lab_pin.sym} 20 450 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 20 420 0 1 {name=l28 lab=VSS}
C {devices/pfet.sym} 420 420 0 0 {name=N8 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 440 450 0 1 {name=l29 lab=ENB}
C {devices/lab_pin.sym} 400 420 0 0 {name=l30 lab=EN}
C {devices/lab_pin.sym} 440 390 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 440 420 0 1 {name=l32 lab=VDD}
C {devices/nfet.sym} 840 420 0 0 {name=N9 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 860 390 0 1 {name=l33 lab=ENB}
C {devices/lab_pin.sym} 820 420 0 0 {name=l34 lab=EN}
C {devices/lab_pin.sym} 860 450 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 860 420 0 1 {name=l36 lab=VSS}
C {devices/capa.sym} 1260 420 0 0 {name=C1 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 1260 390 0 1 {name=l37 lab=PB}
C {devices/lab_pin.sym} 1260 450 0 1 {name=l38 lab=VSS}
C {devices/capa.sym} 1680 420 0 0 {name=C2 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 1680 390 0 1 {name=l39 lab=NB}
C {devices/lab_pin.sym} 1680 450 0 1 {name=l40 lab=VSS}
C {devices/capa.sym} 2100 420 0 0 {name=C3 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 2100 390 0 1 {name=l41 lab=ns}
C {devices/lab_pin.sym} 2100 450 0 1 {name=l42 lab=VSS}
C {devices/capa.sym} 0 640 0 0 {name=C4 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 0 610 0 1 {name=l43 lab=ENB}
C {devices/lab_pin.sym} 0 670 0 1 {name=l44 lab=VSS}
T {lvt input, so that the gain is near its peak around VMID} -60 250 0 0 0.18 0.18 {}
T {triode degeneration, 4 fins flatten the gain; also the enable switch} 360 250 0 0 0.18 0.18 {}
T {reference diode, 29 fins against 126 in each starving PMOS} 780 250 0 0 0.18 0.18 {}
T {holds PB at VDD while EN is low} 1200 250 0 0 0.18 0.18 {}
T {copies the reference current 1:1 into the NMOS diode} 1620 250 0 0 0.18 0.18 {}
T {NMOS diode, 7 fins against 31 in each starving NMOS} 2040 250 0 0 0.18 0.18 {}
T {holds NB at VSS while EN is low} -60 470 0 0 0.18 0.18 {}
T {enable inverter, minimum} 360 470 0 0 0.18 0.18 {}
T {enable inverter, minimum} 780 470 0 0 0.18 0.18 {}
T {no resistor in the V-I, so the ring current does not follow rscale} -300 70 0 0 0.22 0.22 {}
