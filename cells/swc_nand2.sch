v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -400 -240 0 0 {name=p2 lab=B}
C {devices/opin.sym} -400 -180 0 0 {name=p3 lab=Y}
C {devices/iopin.sym} -400 -120 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 -60 0 0 {name=p5 lab=VSS}
C {devices/pfet.sym} 0 -260 0 0 {name=N1 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l1 lab=Y}
C {devices/lab_pin.sym} 20 -290 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 20 -260 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} -20 -260 0 0 {name=l4 lab=A}
T {1 fin: as strong as the two-fin series pull-down} -60 -215 0 0 0.16 0.16 {}
C {devices/pfet.sym} 450 -260 0 0 {name=N2 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 470 -230 0 1 {name=l5 lab=Y}
C {devices/lab_pin.sym} 470 -290 0 1 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 470 -260 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 430 -260 0 0 {name=l8 lab=B}
T {1 fin, as N1} 390 -215 0 0 0.16 0.16 {}
C {devices/nfet.sym} 0 260 0 0 {name=N3 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 230 0 1 {name=l9 lab=Y}
C {devices/lab_pin.sym} 20 290 0 1 {name=l10 lab=NM}
C {devices/lab_pin.sym} 20 260 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} -20 260 0 0 {name=l12 lab=A}
T {2 fins: series pull-down} -60 305 0 0 0.16 0.16 {}
C {devices/nfet.sym} 450 260 0 0 {name=N4 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 470 230 0 1 {name=l13 lab=NM}
C {devices/lab_pin.sym} 470 290 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 470 260 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 430 260 0 0 {name=l16 lab=B}
T {2 fins: series pull-down} 390 305 0 0 0.16 0.16 {}
C {devices/capa.sym} 0 1140 0 0 {name=C1 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 0 1110 0 0 {name=l17 lab=Y}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l18 lab=VSS}
C {devices/capa.sym} 200 1140 0 0 {name=C2 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 200 1110 0 0 {name=l19 lab=NM}
C {devices/lab_pin.sym} 200 1170 0 0 {name=l20 lab=VSS}
T {minimum length throughout: logic levels, where matching and flicker noise do not matter} -400 -420 0 0 0.22 0.22 {}
