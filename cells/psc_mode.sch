v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -500 -160 0 0 {name=p1 lab=MC}
C {devices/ipin.sym} -500 -120 0 0 {name=p2 lab=MCB}
C {devices/ipin.sym} -500 -80 0 0 {name=p3 lab=QA}
C {devices/ipin.sym} -500 -40 0 0 {name=p4 lab=QAB}
C {devices/opin.sym} -300 0 0 0 {name=p5 lab=M}
C {devices/opin.sym} -300 40 0 0 {name=p6 lab=MB}
C {devices/iopin.sym} -500 80 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -500 120 0 0 {name=p8 lab=VSS}
C {devices/pfet.sym} 0 0 0 0 {name=N1 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=M}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=MC}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {two fins: M and MB set most of the MC setup time (45 ps at ss)} 25 22 0 0 0.15 0.15 {}
C {devices/pfet.sym} 0 160 0 0 {name=N2 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 190 0 0 {name=l5 lab=M}
C {devices/lab_pin.sym} -20 160 0 0 {name=l6 lab=QA}
C {devices/lab_pin.sym} 20 130 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 20 160 0 0 {name=l8 lab=VDD}
T {two fins, same as the MC device} 25 182 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 320 0 0 {name=N3 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 290 0 0 {name=l9 lab=M}
C {devices/lab_pin.sym} -20 320 0 0 {name=l10 lab=MC}
C {devices/lab_pin.sym} 20 350 0 0 {name=l11 lab=XM}
C {devices/lab_pin.sym} 20 320 0 0 {name=l12 lab=VSS}
T {two fins in series pull M down on MC rising} 25 342 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 480 0 0 {name=N4 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 450 0 0 {name=l13 lab=XM}
C {devices/lab_pin.sym} -20 480 0 0 {name=l14 lab=QA}
C {devices/lab_pin.sym} 20 510 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 480 0 0 {name=l16 lab=VSS}
T {two fins in series, as its partner} 25 502 0 0 0.15 0.15 {}
C {devices/pfet.sym} 700 0 0 0 {name=N5 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 720 30 0 0 {name=l17 lab=XP}
C {devices/lab_pin.sym} 680 0 0 0 {name=l18 lab=MCB}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 720 0 0 0 {name=l20 lab=VDD}
T {two fins in series lift MB, the slowest edge of the MC path} 725 22 0 0 0.15 0.15 {}
C {devices/pfet.sym} 700 160 0 0 {name=N6 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 720 190 0 0 {name=l21 lab=MB}
C {devices/lab_pin.sym} 680 160 0 0 {name=l22 lab=QAB}
C {devices/lab_pin.sym} 720 130 0 0 {name=l23 lab=XP}
C {devices/lab_pin.sym} 720 160 0 0 {name=l24 lab=VDD}
T {two fins in series, as its partner} 725 182 0 0 0.15 0.15 {}
C {devices/nfet.sym} 700 320 0 0 {name=N7 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 720 290 0 0 {name=l25 lab=MB}
C {devices/lab_pin.sym} 680 320 0 0 {name=l26 lab=MCB}
C {devices/lab_pin.sym} 720 350 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 720 320 0 0 {name=l28 lab=VSS}
T {two fins drive the three pass devices} 725 342 0 0 0.15 0.15 {}
C {devices/nfet.sym} 700 480 0 0 {name=N8 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 720 450 0 0 {name=l29 lab=MB}
C {devices/lab_pin.sym} 680 480 0 0 {name=l30 lab=QAB}
C {devices/lab_pin.sym} 720 510 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 720 480 0 0 {name=l32 lab=VSS}
T {two fins, same as the MCB device} 725 502 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 700 0 0 {name=C1 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 0 670 0 0 {name=l33 lab=M}
C {devices/lab_pin.sym} 0 730 0 0 {name=l34 lab=VSS}
C {devices/capa.sym} 120 700 0 0 {name=C2 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 120 670 0 0 {name=l35 lab=XM}
C {devices/lab_pin.sym} 120 730 0 0 {name=l36 lab=VSS}
C {devices/capa.sym} 240 700 0 0 {name=C3 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 240 670 0 0 {name=l37 lab=XP}
C {devices/lab_pin.sym} 240 730 0 0 {name=l38 lab=VSS}
C {devices/capa.sym} 360 700 0 0 {name=C4 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 360 670 0 0 {name=l39 lab=MB}
C {devices/lab_pin.sym} 360 730 0 0 {name=l40 lab=VSS}
T {M is the NAND of MC and QA, MB the NOR of MCB and QAB, so both change together} -500 -350 0 0 0.25 0.25 {}
