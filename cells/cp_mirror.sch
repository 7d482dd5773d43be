v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -500 -200 0 0 {name=p1 lab=NBIAS}
C {devices/iopin.sym} -500 -160 0 0 {name=p2 lab=PB}
C {devices/iopin.sym} -500 -120 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -500 -80 0 0 {name=p4 lab=VSS}
C {devices/nfet.sym} 0 0 0 0 {name=N1 model=nmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=NM}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=NBIAS}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {same stack as the pump unit} -60 45 0 0 0.18 0.18 {}
C {devices/nfet.sym} 320 0 0 0 {name=N2 model=nmos_rvt l=40n nfin=2}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l5 lab=PB}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=NBIAS}
C {devices/lab_pin.sym} 340 30 0 1 {name=l7 lab=NM}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8 lab=VSS}
T {same stack as the pump unit} 260 45 0 0 0.18 0.18 {}
C {devices/pfet.sym} 640 0 0 0 {name=N3 model=pmos_rvt l=40n nfin=2}
C {devices/lab_pin.sym} 660 30 0 1 {name=l9 lab=PM}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 lab=PB}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 660 0 0 1 {name=l12 lab=VDD}
T {diode stack equal to the source unit} 580 45 0 0 0.18 0.18 {}
C {devices/pfet.sym} 960 0 0 0 {name=N4 model=pmos_rvt l=40n nfin=4}
C {devices/lab_pin.sym} 980 30 0 1 {name=l13 lab=PB}
C {devices/lab_pin.sym} 940 0 0 0 {name=l14 lab=PB}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l15 lab=PM}
C {devices/lab_pin.sym} 980 0 0 1 {name=l16 lab=VDD}
T {diode stack equal to the source unit} 900 45 0 0 0.18 0.18 {}
C {devices/capa.sym} 0 320 0 0 {name=C1 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 0 290 0 0 {name=l17 lab=NM}
C {devices/lab_pin.sym} 0 350 0 0 {name=l18 lab=VSS}
C {devices/capa.sym} 160 320 0 0 {name=C2 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 160 290 0 0 {name=l19 lab=PB}
C {devices/lab_pin.sym} 160 350 0 0 {name=l20 lab=VSS}
C {devices/capa.sym} 320 320 0 0 {name=C3 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 320 290 0 0 {name=l21 lab=PM}
C {devices/lab_pin.sym} 320 350 0 0 {name=l22 lab=VSS}
