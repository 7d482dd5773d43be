v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -500 -160 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -500 -120 0 0 {name=p2 lab=CK}
C {devices/ipin.sym} -500 -80 0 0 {name=p3 lab=CKB}
C {devices/opin.sym} -300 -40 0 0 {name=p4 lab=QB}
C {devices/opin.sym} -300 0 0 0 {name=p5 lab=Q}
C {devices/iopin.sym} -500 40 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -500 80 0 0 {name=p7 lab=VSS}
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
T {clock device on top isolates QB in hold; 5 fins so that its gate-drain charge on the falling clock is made up within the overlap tolerance at ff; 5+3 series fins hold the low} 25 182 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 320 0 0 {name=N3 model=nmos_rvt l=20n nfin=3}
C {devices/lab_pin.sym} 20 290 0 0 {name=l9 lab=XA}
C {devices/lab_pin.sym} -20 320 0 0 {name=l10 lab=D}
C {devices/lab_pin.sym} 20 350 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 20 320 0 0 {name=l12 lab=VSS}
T {3 fins: data device, with the 5-fin clock device about 1.9 fins in series against the load} 25 342 0 0 0.15 0.15 {}
C {devices/pfet.sym} 700 0 0 0 {name=N4 model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 720 30 0 0 {name=l13 lab=Q}
C {devices/lab_pin.sym} 680 0 0 0 {name=l14 lab=CKB}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 720 0 0 0 {name=l16 lab=VDD}
T {one fin at 40n sets beta_P for a 0.1 V low} 725 22 0 0 0.15 0.15 {}
C {devices/nfet.sym} 700 160 0 0 {name=N5 model=nmos_rvt l=20n nfin=5}
C {devices/lab_pin.sym} 720 130 0 0 {name=l17 lab=Q}
C {devices/lab_pin.sym} 680 160 0 0 {name=l18 lab=CK}
C {devices/lab_pin.sym} 720 190 0 0 {name=l19 lab=XB}
C {devices/lab_pin.sym} 720 160 0 0 {name=l20 lab=VSS}
T {clock device on top isolates Q in hold; 5 fins so that its gate-drain charge on the falling clock is made up within the overlap tolerance at ff; 5+3 series fins hold the low} 725 182 0 0 0.15 0.15 {}
C {devices/nfet.sym} 700 320 0 0 {name=N6 model=nmos_rvt l=20n nfin=3}
C {devices/lab_pin.sym} 720 290 0 0 {name=l21 lab=XB}
C {devices/lab_pin.sym} 680 320 0 0 {name=l22 lab=QB}
C {devices/lab_pin.sym} 720 350 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 720 320 0 0 {name=l24 lab=VSS}
T {3 fins: data device, with the 5-fin clock device about 1.9 fins in series against the load} 725 342 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 540 0 0 {name=C1 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 0 510 0 0 {name=l25 lab=QB}
C {devices/lab_pin.sym} 0 570 0 0 {name=l26 lab=VSS}
C {devices/capa.sym} 120 540 0 0 {name=C2 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 120 510 0 0 {name=l27 lab=XA}
C {devices/lab_pin.sym} 120 570 0 0 {name=l28 lab=VSS}
C {devices/capa.sym} 240 540 0 0 {name=C3 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 240 510 0 0 {name=l29 lab=Q}
C {devices/lab_pin.sym} 240 570 0 0 {name=l30 lab=VSS}
C {devices/capa.sym} 360 540 0 0 {name=C4 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 360 510 0 0 {name=l31 lab=XB}
C {devices/lab_pin.sym} 360 570 0 0 {name=l32 lab=VSS}
T {first stage evaluates while CK is low, second while CK is high} -500 -470 0 0 0.25 0.25 {}
T {equations from Section II of A High-Speed CMOS Dual-Phase Dynamic-Pseudo NMOS ((DP)2) Latch and Its Application in a Dual-Modulus Prescaler} -500 -440 0 0 0.25 0.25 {}
T {V_QL by equation (3) at tt: VTN 0.29 V, VTP -0.29 V (40n), beta_N 425 and beta_P 241 uA/V2 a fin} -500 -410 0 0 0.25 0.25 {}
T {0.1 V needs beta_P/beta_NT = 0.43; one pmos fin against 5+3 nmos fins gives 0.30, below 0.1 V at every corner} -500 -380 0 0 0.25 0.25 {}
T {the clock device sets the overlap tolerance, not the low: at 3 fins the tolerance was 2.5 ps at ff} -500 -350 0 0 0.25 0.25 {}
