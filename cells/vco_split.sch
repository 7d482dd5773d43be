v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 200 0 0 {name=p1 lab=IN}
C {devices/opin.sym} -300 240 0 0 {name=p2 lab=CK}
C {devices/opin.sym} -300 280 0 0 {name=p3 lab=CKB}
C {devices/iopin.sym} -300 320 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -300 360 0 0 {name=p5 lab=VSS}
C {devices/pfet.sym} 0 200 0 0 {name=N1 model=pmos_rvt l=20n nfin=8}
C {devices/lab_pin.sym} 20 230 0 1 {name=l1 lab=x}
C {devices/lab_pin.sym} -20 200 0 0 {name=l2 lab=IN}
C {devices/lab_pin.sym} 20 170 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 200 0 1 {name=l4 lab=VDD}
C {devices/nfet.sym} 420 200 0 0 {name=N2 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 440 170 0 1 {name=l5 lab=x}
C {devices/lab_pin.sym} 400 200 0 0 {name=l6 lab=IN}
C {devices/lab_pin.sym} 440 230 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 440 200 0 1 {name=l8 lab=VSS}
C {devices/pfet.sym} 840 200 0 0 {name=N3 model=pmos_rvt l=20n nfin=8}
C {devices/lab_pin.sym} 860 230 0 1 {name=l9 lab=y}
C {devices/lab_pin.sym} 820 200 0 0 {name=l10 lab=x}
C {devices/lab_pin.sym} 860 170 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 860 200 0 1 {name=l12 lab=VDD}
C {devices/nfet.sym} 1260 200 0 0 {name=N4 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 1280 170 0 1 {name=l13 lab=y}
C {devices/lab_pin.sym} 1240 200 0 0 {name=l14 lab=x}
C {devices/lab_pin.sym} 1280 230 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1280 200 0 1 {name=l16 lab=VSS}
C {devices/pfet.sym} 1680 200 0 0 {name=N5 model=pmos_rvt l=20n nfin=10}
C {devices/lab_pin.sym} 1700 230 0 1 {name=l17 lab=CKB}
C {devices/lab_pin.sym} 1660 200 0 0 {name=l18 lab=y}
C {devices/lab_pin.sym} 1700 170 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 1700 200 0 1 {name=l20 lab=VDD}
C {devices/nfet.sym} 2100 200 0 0 {name=N6 model=nmos_rvt l=20n nfin=4}
C {devices/lab_pin.sym} 2120 170 0 1 {name=l21 lab=CKB}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l22 lab=y}
C {devices/lab_pin.sym} 2120 230 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 2120 200 0 1 {name=l24 lab=VSS}
C {devices/nfet.sym} 0 420 0 0 {name=N7 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 390 0 1 {name=l25 lab=x}
C {devices/lab_pin.sym} -20 420 0 0 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 20 450 0 1 {name=l27 lab=z}
C {devices/lab_pin.sym} 20 420 0 1 {name=l28 lab=VSS}
C {devices/pfet.sym} 420 420 0 0 {name=N8 model=pmos_rvt l=20n nfin=4}
C {devices/lab_pin.sym} 440 450 0 1 {name=l29 lab=z}
C {devices/lab_pin.sym} 400 420 0 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 440 390 0 1 {name=l31 lab=x}
C {devices/lab_pin.sym} 440 420 0 1 {name=l32 lab=VDD}
C {devices/pfet.sym} 840 420 0 0 {name=N9 model=pmos_rvt l=20n nfin=10}
C {devices/lab_pin.sym} 860 450 0 1 {name=l33 lab=CK}
C {devices/lab_pin.sym} 820 420 0 0 {name=l34 lab=z}
C {devices/lab_pin.sym} 860 390 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 860 420 0 1 {name=l36 lab=VDD}
C {devices/nfet.sym} 1260 420 0 0 {name=N10 model=nmos_rvt l=20n nfin=4}
C {devices/lab_pin.sym} 1280 390 0 1 {name=l37 lab=CK}
C {devices/lab_pin.sym} 1240 420 0 0 {name=l38 lab=z}
C {devices/lab_pin.sym} 1280 450 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1280 420 0 1 {name=l40 lab=VSS}
C {devices/pfet.sym} 1680 420 0 0 {name=N11 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1700 450 0 1 {name=l41 lab=CK}
C {devices/lab_pin.sym} 1660 420 0 0 {name=l42 lab=CKB}
C {devices/lab_pin.sym} 1700 390 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 1700 420 0 1 {name=l44 lab=VDD}
C {devices/nfet.sym} 2100 420 0 0 {name=N12 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 2120 390 0 1 {name=l45 lab=CK}
C {devices/lab_pin.sym} 2080 420 0 0 {name=l46 lab=CKB}
C {devices/lab_pin.sym} 2120 450 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 2120 420 0 1 {name=l48 lab=VSS}
C {devices/pfet.sym} 0 640 0 0 {name=N13 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 670 0 1 {name=l49 lab=CKB}
C {devices/lab_pin.sym} -20 640 0 0 {name=l50 lab=CK}
C {devices/lab_pin.sym} 20 610 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 20 640 0 1 {name=l52 lab=VDD}
C {devices/nfet.sym} 420 640 0 0 {name=N14 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 440 610 0 1 {name=l53 lab=CKB}
C {devices/lab_pin.sym} 400 640 0 0 {name=l54 lab=CK}
C {devices/lab_pin.sym} 440 670 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 440 640 0 1 {name=l56 lab=VSS}
C {devices/capa.sym} 840 640 0 0 {name=C1 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 840 610 0 1 {name=l57 lab=x}
C {devices/lab_pin.sym} 840 670 0 1 {name=l58 lab=VSS}
C {devices/capa.sym} 1260 640 0 0 {name=C2 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 1260 610 0 1 {name=l59 lab=y}
C {devices/lab_pin.sym} 1260 670 0 1 {name=l60 lab=VSS}
C {devices/capa.sym} 1680 640 0 0 {name=C3 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 1680 610 0 1 {name=l61 lab=z}
C {devices/lab_pin.sym} 1680 670 0 1 {name=l62 lab=VSS}
C {devices/capa.sym} 2100 640 0 0 {name=C4 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 2100 610 0 1 {name=l63 lab=CK}
C {devices/lab_pin.sym} 2100 670 0 1 {name=l64 lab=VSS}
C {devices/capa.sym} 0 860 0 0 {name=C5 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 0 830 0 1 {name=l65 lab=CKB}
C {devices/lab_pin.sym} 0 890 0 1 {name=l66 lab=VSS}
T {input inverter, light load on the ring node} -60 250 0 0 0.18 0.18 {}
T {input inverter, light load on the ring node} 360 250 0 0 0.18 0.18 {}
T {CKB path, first inverter} 780 250 0 0 0.18 0.18 {}
T {CKB path, first inverter} 1200 250 0 0 0.18 0.18 {}
T {CKB driver, 10 to 4 fins put the crossing near half swing} 1620 250 0 0 0.18 0.18 {}
T {CKB driver, 10 to 4 fins put the crossing near half swing} 2040 250 0 0 0.18 0.18 {}
T {always-on pass gate, matches the extra inverter of CKB} -60 470 0 0 0.18 0.18 {}
T {always-on pass gate, matches the extra inverter of CKB} 360 470 0 0 0.18 0.18 {}
T {CK driver, 10 to 4 fins put the crossing near half swing} 780 470 0 0 0.18 0.18 {}
T {CK driver, 10 to 4 fins put the crossing near half swing} 1200 470 0 0 0.18 0.18 {}
T {keeper, weak against the drivers} 1620 470 0 0 0.18 0.18 {}
T {keeper, weak against the drivers} 2040 470 0 0 0.18 0.18 {}
T {keeper, weak against the drivers} -60 690 0 0 0.18 0.18 {}
T {keeper, weak against the drivers} 360 690 0 0 0.18 0.18 {}
