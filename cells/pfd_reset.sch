v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -500 -200 0 0 {name=p1 lab=SETU}
C {devices/ipin.sym} -500 -160 0 0 {name=p2 lab=SETD}
C {devices/opin.sym} -500 -120 0 0 {name=p3 lab=RST}
C {devices/iopin.sym} -500 -80 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -500 -40 0 0 {name=p5 lab=VSS}
C {devices/pfet.sym} 0 0 0 0 {name=N1 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=PS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=SETU}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {series pmos of the nor, two fins hold the reset until the later flop's Q is at the rail; three fins left a runt that raised the pump gain near alignment, six a runt DN under mismatch} -60 45 0 0 0.18 0.18 {}
C {devices/pfet.sym} 320 0 0 0 {name=N2 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 340 30 0 1 {name=l5 lab=RST}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=SETD}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l7 lab=PS}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8 lab=VDD}
T {same as N1} 260 45 0 0 0.18 0.18 {}
C {devices/nfet.sym} 640 0 0 0 {name=N3 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l9 lab=RST}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 lab=SETU}
C {devices/lab_pin.sym} 660 30 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 660 0 0 1 {name=l12 lab=VSS}
T {two fins end the reset} 580 45 0 0 0.18 0.18 {}
C {devices/nfet.sym} 960 0 0 0 {name=N4 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l13 lab=RST}
C {devices/lab_pin.sym} 940 0 0 0 {name=l14 lab=SETD}
C {devices/lab_pin.sym} 980 30 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 980 0 0 1 {name=l16 lab=VSS}
T {two fins end the reset} 900 45 0 0 0.18 0.18 {}
C {devices/capa.sym} 0 320 0 0 {name=C1 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 0 290 0 0 {name=l17 lab=PS}
C {devices/lab_pin.sym} 0 350 0 0 {name=l18 lab=VSS}
C {devices/capa.sym} 160 320 0 0 {name=C2 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 160 290 0 0 {name=l19 lab=RST}
C {devices/lab_pin.sym} 160 350 0 0 {name=l20 lab=VSS}
