v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -500 -160 0 0 {name=p1 lab=CK}
C {devices/opin.sym} -300 -120 0 0 {name=p2 lab=Q}
C {devices/opin.sym} -300 -80 0 0 {name=p3 lab=QB}
C {devices/iopin.sym} -500 -40 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -500 0 0 0 {name=p5 lab=VSS}
C {devices/pfet.sym} 0 0 0 0 {name=N1 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=CKN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=CK}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {one fin: local clock, light load on the core} 25 22 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 160 0 0 {name=N2 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 130 0 0 {name=l5 lab=CKN}
C {devices/lab_pin.sym} -20 160 0 0 {name=l6 lab=CK}
C {devices/lab_pin.sym} 20 190 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 160 0 0 {name=l8 lab=VSS}
T {one fin is ample for a clock of 3.5 GHz at most} 25 182 0 0 0.15 0.15 {}
C {devices/pfet.sym} 0 320 0 0 {name=N3 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 350 0 0 {name=l9 lab=CKP}
C {devices/lab_pin.sym} -20 320 0 0 {name=l10 lab=CKN}
C {devices/lab_pin.sym} 20 290 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 20 320 0 0 {name=l12 lab=VDD}
T {one fin is ample for a clock of 3.5 GHz at most} 25 342 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 480 0 0 {name=N4 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 450 0 0 {name=l13 lab=CKP}
C {devices/lab_pin.sym} -20 480 0 0 {name=l14 lab=CKN}
C {devices/lab_pin.sym} 20 510 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 480 0 0 {name=l16 lab=VSS}
T {one fin is ample for a clock of 3.5 GHz at most} 25 502 0 0 0.15 0.15 {}
C {devices/nfet.sym} 700 0 0 0 {name=N5 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l17 lab=MS}
C {devices/lab_pin.sym} 680 0 0 0 {name=l18 lab=CKN}
C {devices/lab_pin.sym} 720 30 0 0 {name=l19 lab=QB}
C {devices/lab_pin.sym} 720 0 0 0 {name=l20 lab=VSS}
T {one fin: master gate open while CK is low} 725 22 0 0 0.15 0.15 {}
C {devices/pfet.sym} 700 160 0 0 {name=N6 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 720 190 0 0 {name=l21 lab=MS}
C {devices/lab_pin.sym} 680 160 0 0 {name=l22 lab=CKP}
C {devices/lab_pin.sym} 720 130 0 0 {name=l23 lab=QB}
C {devices/lab_pin.sym} 720 160 0 0 {name=l24 lab=VDD}
T {one fin is ample for a clock of 3.5 GHz at most} 725 182 0 0 0.15 0.15 {}
C {devices/pfet.sym} 700 320 0 0 {name=N7 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 720 350 0 0 {name=l25 lab=MSB}
C {devices/lab_pin.sym} 680 320 0 0 {name=l26 lab=MS}
C {devices/lab_pin.sym} 720 290 0 0 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 720 320 0 0 {name=l28 lab=VDD}
T {one fin is ample for a clock of 3.5 GHz at most} 725 342 0 0 0.15 0.15 {}
C {devices/nfet.sym} 700 480 0 0 {name=N8 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 720 450 0 0 {name=l29 lab=MSB}
C {devices/lab_pin.sym} 680 480 0 0 {name=l30 lab=MS}
C {devices/lab_pin.sym} 720 510 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 720 480 0 0 {name=l32 lab=VSS}
T {one fin is ample for a clock of 3.5 GHz at most} 725 502 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1400 0 0 0 {name=N9 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l33 lab=XK1}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l34 lab=MSB}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l36 lab=VDD}
T {one fin: master keeper, on while CK is high} 1425 22 0 0 0.15 0.15 {}
C {devices/pfet.sym} 1400 160 0 0 {name=N10 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1420 190 0 0 {name=l37 lab=MS}
C {devices/lab_pin.sym} 1380 160 0 0 {name=l38 lab=CKN}
C {devices/lab_pin.sym} 1420 130 0 0 {name=l39 lab=XK1}
C {devices/lab_pin.sym} 1420 160 0 0 {name=l40 lab=VDD}
T {one fin is ample for a clock of 3.5 GHz at most} 1425 182 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1400 320 0 0 {name=N11 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1420 290 0 0 {name=l41 lab=MS}
C {devices/lab_pin.sym} 1380 320 0 0 {name=l42 lab=CKP}
C {devices/lab_pin.sym} 1420 350 0 0 {name=l43 lab=XK2}
C {devices/lab_pin.sym} 1420 320 0 0 {name=l44 lab=VSS}
T {one fin is ample for a clock of 3.5 GHz at most} 1425 342 0 0 0.15 0.15 {}
C {devices/nfet.sym} 1400 480 0 0 {name=N12 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1420 450 0 0 {name=l45 lab=XK2}
C {devices/lab_pin.sym} 1380 480 0 0 {name=l46 lab=MSB}
C {devices/lab_pin.sym} 1420 510 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1420 480 0 0 {name=l48 lab=VSS}
T {one fin is ample for a clock of 3.5 GHz at most} 1425 502 0 0 0.15 0.15 {}
C {devices/nfet.sym} 2100 0 0 0 {name=N13 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l49 lab=QB}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l50 lab=CKP}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l51 lab=MSB}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l52 lab=VSS}
T {one fin: slave gate open while CK is high} 2125 22 0 0 0.15 0.15 {}
C {devices/pfet.sym} 2100 160 0 0 {name=N14 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 2120 190 0 0 {name=l53 lab=QB}
C {devices/lab_pin.sym} 2080 160 0 0 {name=l54 lab=CKN}
C {devices/lab_pin.sym} 2120 130 0 0 {name=l55 lab=MSB}
C {devices/lab_pin.sym} 2120 160 0 0 {name=l56 lab=VDD}
T {one fin is ample for a clock of 3.5 GHz at most} 2125 182 0 0 0.15 0.15 {}
C {devices/pfet.sym} 2100 320 0 0 {name=N15 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 2120 350 0 0 {name=l57 lab=Q}
C {devices/lab_pin.sym} 2080 320 0 0 {name=l58 lab=QB}
C {devices/lab_pin.sym} 2120 290 0 0 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 2120 320 0 0 {name=l60 lab=VDD}
T {two fins drive the mode NAND} 2125 342 0 0 0.15 0.15 {}
C {devices/nfet.sym} 2100 480 0 0 {name=N16 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 2120 450 0 0 {name=l61 lab=Q}
C {devices/lab_pin.sym} 2080 480 0 0 {name=l62 lab=QB}
C {devices/lab_pin.sym} 2120 510 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 2120 480 0 0 {name=l64 lab=VSS}
T {two fins, balanced against the pmos} 2125 502 0 0 0.15 0.15 {}
C {devices/pfet.sym} 2800 0 0 0 {name=N17 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 2820 30 0 0 {name=l65 lab=XK3}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l66 lab=Q}
C {devices/lab_pin.sym} 2820 -30 0 0 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l68 lab=VDD}
T {one fin: slave keeper, on while CK is low} 2825 22 0 0 0.15 0.15 {}
C {devices/pfet.sym} 2800 160 0 0 {name=N18 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 2820 190 0 0 {name=l69 lab=QB}
C {devices/lab_pin.sym} 2780 160 0 0 {name=l70 lab=CKP}
C {devices/lab_pin.sym} 2820 130 0 0 {name=l71 lab=XK3}
C {devices/lab_pin.sym} 2820 160 0 0 {name=l72 lab=VDD}
T {one fin is ample for a clock of 3.5 GHz at most} 2825 182 0 0 0.15 0.15 {}
C {devices/nfet.sym} 2800 320 0 0 {name=N19 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 2820 290 0 0 {name=l73 lab=QB}
C {devices/lab_pin.sym} 2780 320 0 0 {name=l74 lab=CKN}
C {devices/lab_pin.sym} 2820 350 0 0 {name=l75 lab=XK4}
C {devices/lab_pin.sym} 2820 320 0 0 {name=l76 lab=VSS}
T {one fin is ample for a clock of 3.5 GHz at most} 2825 342 0 0 0.15 0.15 {}
C {devices/nfet.sym} 2800 480 0 0 {name=N20 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 2820 450 0 0 {name=l77 lab=XK4}
C {devices/lab_pin.sym} 2780 480 0 0 {name=l78 lab=Q}
C {devices/lab_pin.sym} 2820 510 0 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 2820 480 0 0 {name=l80 lab=VSS}
T {one fin is ample for a clock of 3.5 GHz at most} 2825 502 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 700 0 0 {name=C1 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 0 670 0 0 {name=l81 lab=CKN}
C {devices/lab_pin.sym} 0 730 0 0 {name=l82 lab=VSS}
C {devices/capa.sym} 120 700 0 0 {name=C2 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 120 670 0 0 {name=l83 lab=CKP}
C {devices/lab_pin.sym} 120 730 0 0 {name=l84 lab=VSS}
C {devices/capa.sym} 240 700 0 0 {name=C3 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 240 670 0 0 {name=l85 lab=MS}
C {devices/lab_pin.sym} 240 730 0 0 {name=l86 lab=VSS}
C {devices/capa.sym} 360 700 0 0 {name=C4 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 360 670 0 0 {name=l87 lab=QB}
C {devices/lab_pin.sym} 360 730 0 0 {name=l88 lab=VSS}
C {devices/capa.sym} 480 700 0 0 {name=C5 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 480 670 0 0 {name=l89 lab=MSB}
C {devices/lab_pin.sym} 480 730 0 0 {name=l90 lab=VSS}
C {devices/capa.sym} 600 700 0 0 {name=C6 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 600 670 0 0 {name=l91 lab=XK1}
C {devices/lab_pin.sym} 600 730 0 0 {name=l92 lab=VSS}
C {devices/capa.sym} 720 700 0 0 {name=C7 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 720 670 0 0 {name=l93 lab=XK2}
C {devices/lab_pin.sym} 720 730 0 0 {name=l94 lab=VSS}
C {devices/capa.sym} 840 700 0 0 {name=C8 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 840 670 0 0 {name=l95 lab=Q}
C {devices/lab_pin.sym} 840 730 0 0 {name=l96 lab=VSS}
C {devices/capa.sym} 960 700 0 0 {name=C9 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 960 670 0 0 {name=l97 lab=XK3}
C {devices/lab_pin.sym} 960 730 0 0 {name=l98 lab=VSS}
C {devices/capa.sym} 1080 700 0 0 {name=C10 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 1080 670 0 0 {name=l99 lab=XK4}
C {devices/lab_pin.sym} 1080 730 0 0 {name=l100 lab=VSS}
T {static toggle flop on the rising edge of CK} -500 -350 0 0 0.25 0.25 {}
