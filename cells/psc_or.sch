v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -500 -160 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -500 -120 0 0 {name=p2 lab=M}
C {devices/ipin.sym} -500 -80 0 0 {name=p3 lab=MB}
C {devices/opin.sym} -300 -40 0 0 {name=p4 lab=Y}
C {devices/iopin.sym} -500 0 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -500 40 0 0 {name=p6 lab=VSS}
C {devices/pfet.sym} 0 0 0 0 {name=N1 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=Y}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=MB}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {two fins: Y rises within the MC setup time when M rises} 25 22 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 160 0 0 {name=N2 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 130 0 0 {name=l5 lab=Y}
C {devices/lab_pin.sym} -20 160 0 0 {name=l6 lab=MB}
C {devices/lab_pin.sym} 20 190 0 0 {name=l7 lab=A}
C {devices/lab_pin.sym} 20 160 0 0 {name=l8 lab=VSS}
T {two fins: Y follows a low A within the MC setup time} 25 182 0 0 0.15 0.15 {}
C {devices/pfet.sym} 0 320 0 0 {name=N3 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 350 0 0 {name=l9 lab=Y}
C {devices/lab_pin.sym} -20 320 0 0 {name=l10 lab=M}
C {devices/lab_pin.sym} 20 290 0 0 {name=l11 lab=A}
C {devices/lab_pin.sym} 20 320 0 0 {name=l12 lab=VDD}
T {two fins pass a high of A} 25 342 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 540 0 0 {name=C1 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 0 510 0 0 {name=l13 lab=Y}
C {devices/lab_pin.sym} 0 570 0 0 {name=l14 lab=VSS}
C {devices/capa.sym} 120 540 0 0 {name=C2 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 120 510 0 0 {name=l15 lab=A}
C {devices/lab_pin.sym} 120 570 0 0 {name=l16 lab=VSS}
T {Y = A or M: M high pulls Y up, M low passes A} -500 -350 0 0 0.25 0.25 {}
