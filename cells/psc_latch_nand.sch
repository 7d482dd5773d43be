v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -500 -160 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -500 -120 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -500 -80 0 0 {name=p3 lab=CK}
C {devices/ipin.sym} -500 -40 0 0 {name=p4 lab=CKB}
C {devices/opin.sym} -300 0 0 0 {name=p5 lab=QB}
C {devices/opin.sym} -300 40 0 0 {name=p6 lab=Q}
C {devices/iopin.sym} -500 80 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -500 120 0 0 {name=p8 lab=VSS}
C {devices/pfet.sym} 0 0 0 0 {name=N1 model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=QB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=CK}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {one fin at 40n sets beta_P for a 0.1 V low} 25 22 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 160 0 0 {name=N2 model=nmos_rvt l=20n nfin=5}
C {devices/lab_pin.sym} 20 130 0 0 {name=l5 lab=QB}
C {devices/lab_pin.sym} -20 160 0 0 {name=l6 lab=CKB}
C {devices/lab_pin.sym} 20 190 0 0 {name=l7 lab=XA}
C {devices/lab_pin.sym} 20 160 0 0 {name=l8 lab=VSS}
T {clock device on top isolates QB in hold; 5 fins so that its gate-drain charge is made up within the overlap tolerance at ff, and CKB carries the 10 fins that CK does} 25 182 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 320 0 0 {name=N3 model=nmos_rvt l=20n nfin=4}
C {devices/lab_pin.sym} 20 290 0 0 {name=l9 lab=XA}
C {devices/lab_pin.sym} -20 320 0 0 {name=l10 lab=A}
C {devices/lab_pin.sym} 20 350 0 0 {name=l11 lab=XC}
C {devices/lab_pin.sym} 20 320 0 0 {name=l12 lab=VSS}
T {4 fins: with the 5-fin clock device and N4, three in series hold the 0.1 V low} 25 342 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 480 0 0 {name=N4 model=nmos_rvt l=20n nfin=4}
C {devices/lab_pin.sym} 20 450 0 0 {name=l13 lab=XC}
C {devices/lab_pin.sym} -20 480 0 0 {name=l14 lab=B}
C {devices/lab_pin.sym} 20 510 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 480 0 0 {name=l16 lab=VSS}
T {4 fins: with the 5-fin clock device and N3, three in series hold the 0.1 V low} 25 502 0 0 0.15 0.15 {}
C {devices/pfet.sym} 700 0 0 0 {name=N5 model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 720 30 0 0 {name=l17 lab=Q}
C {devices/lab_pin.sym} 680 0 0 0 {name=l18 lab=CKB}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 720 0 0 0 {name=l20 lab=VDD}
T {one fin at 40n sets beta_P for a 0.1 V low} 725 22 0 0 0.15 0.15 {}
C {devices/nfet.sym} 700 160 0 0 {name=N6 model=nmos_rvt l=20n nfin=5}
C {devices/lab_pin.sym} 720 130 0 0 {name=l21 lab=Q}
C {devices/lab_pin.sym} 680 160 0 0 {name=l22 lab=CK}
C {devices/lab_pin.sym} 720 190 0 0 {name=l23 lab=XB}
C {devices/lab_pin.sym} 720 160 0 0 {name=l24 lab=VSS}
T {clock device on top isolates Q in hold; 5 fins, as the plain latch's clock devices, for the overlap tolerance at ff} 725 182 0 0 0.15 0.15 {}
C {devices/nfet.sym} 700 320 0 0 {name=N7 model=nmos_rvt l=20n nfin=3}
C {devices/lab_pin.sym} 720 290 0 0 {name=l25 lab=XB}
C {devices/lab_pin.sym} 680 320 0 0 {name=l26 lab=QB}
C {devices/lab_pin.sym} 720 350 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 720 320 0 0 {name=l28 lab=VSS}
T {3 fins: data device, with the 5-fin clock device about 1.9 fins in series against the load} 725 342 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 700 0 0 {name=C1 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 0 670 0 0 {name=l29 lab=QB}
C {devices/lab_pin.sym} 0 730 0 0 {name=l30 lab=VSS}
C {devices/capa.sym} 120 700 0 0 {name=C2 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 120 670 0 0 {name=l31 lab=XA}
C {devices/lab_pin.sym} 120 730 0 0 {name=l32 lab=VSS}
C {devices/capa.sym} 240 700 0 0 {name=C3 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 240 670 0 0 {name=l33 lab=XC}
C {devices/lab_pin.sym} 240 730 0 0 {name=l34 lab=VSS}
C {devices/capa.sym} 360 700 0 0 {name=C4 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 360 670 0 0 {name=l35 lab=Q}
C {devices/lab_pin.sym} 360 730 0 0 {name=l36 lab=VSS}
C {devices/capa.sym} 480 700 0 0 {name=C5 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 480 670 0 0 {name=l37 lab=XB}
C {devices/lab_pin.sym} 480 730 0 0 {name=l38 lab=VSS}
T {NAND of A and B merged into the first clocked stage} -500 -380 0 0 0.25 0.25 {}
T {three nmos in series: 5+4+4 fins give beta_P/beta_NT = 0.40 at tt, V_QL about 92 mV by equation (1)} -500 -350 0 0 0.25 0.25 {}
