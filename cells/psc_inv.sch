v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -500 -160 0 0 {name=p1 lab=A}
C {devices/opin.sym} -300 -120 0 0 {name=p2 lab=Y}
C {devices/iopin.sym} -500 -80 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -500 -40 0 0 {name=p4 lab=VSS}
C {devices/pfet.sym} 0 0 0 0 {name=N1 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=Y}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {two fins drive a latch input, the flop clock and 2 fF of FP} 25 22 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 160 0 0 {name=N2 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 130 0 0 {name=l5 lab=Y}
C {devices/lab_pin.sym} -20 160 0 0 {name=l6 lab=A}
C {devices/lab_pin.sym} 20 190 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 160 0 0 {name=l8 lab=VSS}
T {two fins, balanced against the pmos} 25 182 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 380 0 0 {name=C1 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 0 350 0 0 {name=l9 lab=Y}
C {devices/lab_pin.sym} 0 410 0 0 {name=l10 lab=VSS}
