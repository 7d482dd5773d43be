v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=NGA}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=NGB}
C {devices/opin.sym} -300 80 0 0 {name=p3 lab=OUT}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=VSS}
C {devices/pfet.sym} 0 0 0 0 {name=Norpa model=pmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=X0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l2 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=NGA}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {2 fins: OR of the two active-low lanes} 30 40 0 0 0.15 0.15 {}
C {devices/pfet.sym} 300 0 0 0 {name=Norpb model=pmos_rvt nfin=2 l=20n}
C {devices/lab_pin.sym} 320 30 0 0 {name=l5 lab=X0}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 280 0 0 0 {name=l7 lab=NGB}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=VDD}
T {2 fins: OR of the two active-low lanes} 330 40 0 0 0.15 0.15 {}
C {devices/nfet.sym} 600 0 0 0 {name=Norna model=nmos_rvt nfin=3 l=20n}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=X0}
C {devices/lab_pin.sym} 620 30 0 0 {name=l10 lab=ORMID}
C {devices/lab_pin.sym} 580 0 0 0 {name=l11 lab=NGA}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
T {3 fins: series pair, fall matched to rise} 630 40 0 0 0.15 0.15 {}
C {devices/nfet.sym} 900 0 0 0 {name=Nornb model=nmos_rvt nfin=3 l=20n}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=ORMID}
C {devices/lab_pin.sym} 920 30 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 880 0 0 0 {name=l15 lab=NGB}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=VSS}
T {3 fins: series pair, fall matched to rise} 930 40 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 200 0 0 {name=Ndrv1n model=nmos_rvt nfin=3 l=20n}
C {devices/lab_pin.sym} 20 170 0 0 {name=l17 lab=X1}
C {devices/lab_pin.sym} 20 230 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} -20 200 0 0 {name=l19 lab=X0}
C {devices/lab_pin.sym} 20 200 0 0 {name=l20 lab=VSS}
T {taper 3, 8, 20, 48 fins: fanout near 3 into 20 fF} 30 240 0 0 0.15 0.15 {}
C {devices/pfet.sym} 300 200 0 0 {name=Ndrv1p model=pmos_rvt nfin=3 l=20n}
C {devices/lab_pin.sym} 320 230 0 0 {name=l21 lab=X1}
C {devices/lab_pin.sym} 320 170 0 0 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 280 200 0 0 {name=l23 lab=X0}
C {devices/lab_pin.sym} 320 200 0 0 {name=l24 lab=VDD}
T {taper 3, 8, 20, 48 fins: fanout near 3 into 20 fF} 330 240 0 0 0.15 0.15 {}
C {devices/nfet.sym} 600 200 0 0 {name=Ndrv2n model=nmos_rvt nfin=8 l=20n}
C {devices/lab_pin.sym} 620 170 0 0 {name=l25 lab=X2}
C {devices/lab_pin.sym} 620 230 0 0 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 580 200 0 0 {name=l27 lab=X1}
C {devices/lab_pin.sym} 620 200 0 0 {name=l28 lab=VSS}
T {taper 3, 8, 20, 48 fins: fanout near 3 into 20 fF} 630 240 0 0 0.15 0.15 {}
C {devices/pfet.sym} 900 200 0 0 {name=Ndrv2p model=pmos_rvt nfin=8 l=20n}
C {devices/lab_pin.sym} 920 230 0 0 {name=l29 lab=X2}
C {devices/lab_pin.sym} 920 170 0 0 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 880 200 0 0 {name=l31 lab=X1}
C {devices/lab_pin.sym} 920 200 0 0 {name=l32 lab=VDD}
T {taper 3, 8, 20, 48 fins: fanout near 3 into 20 fF} 930 240 0 0 0.15 0.15 {}
C {devices/nfet.sym} 0 400 0 0 {name=Ndrv3n model=nmos_rvt nfin=20 l=20n}
C {devices/lab_pin.sym} 20 370 0 0 {name=l33 lab=X3}
C {devices/lab_pin.sym} 20 430 0 0 {name=l34 lab=VSS}
C {devices/lab_pin.sym} -20 400 0 0 {name=l35 lab=X2}
C {devices/lab_pin.sym} 20 400 0 0 {name=l36 lab=VSS}
T {taper 3, 8, 20, 48 fins: fanout near 3 into 20 fF} 30 440 0 0 0.15 0.15 {}
C {devices/pfet.sym} 300 400 0 0 {name=Ndrv3p model=pmos_rvt nfin=20 l=20n}
C {devices/lab_pin.sym} 320 430 0 0 {name=l37 lab=X3}
C {devices/lab_pin.sym} 320 370 0 0 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 280 400 0 0 {name=l39 lab=X2}
C {devices/lab_pin.sym} 320 400 0 0 {name=l40 lab=VDD}
T {taper 3, 8, 20, 48 fins: fanout near 3 into 20 fF} 330 440 0 0 0.15 0.15 {}
C {devices/nfet.sym} 600 400 0 0 {name=Ndrv4n model=nmos_rvt nfin=48 l=20n}
C {devices/lab_pin.sym} 620 370 0 0 {name=l41 lab=OUT}
C {devices/lab_pin.sym} 620 430 0 0 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 580 400 0 0 {name=l43 lab=X3}
C {devices/lab_pin.sym} 620 400 0 0 {name=l44 lab=VSS}
T {48 fins: 20 fF link-driver load, edges near 15 ps} 630 440 0 0 0.15 0.15 {}
C {devices/pfet.sym} 900 400 0 0 {name=Ndrv4p model=pmos_rvt nfin=48 l=20n}
C {devices/lab_pin.sym} 920 430 0 0 {name=l45 lab=OUT}
C {devices/lab_pin.sym} 920 370 0 0 {name=l46 lab=VDD}
C {devices/lab_pin.sym} 880 400 0 0 {name=l47 lab=X3}
C {devices/lab_pin.sym} 920 400 0 0 {name=l48 lab=VDD}
T {48 fins: 20 fF link-driver load, edges near 15 ps} 930 440 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 700 0 0 {name=C1 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 0 670 0 0 {name=l49 lab=X0}
C {devices/lab_pin.sym} 0 730 0 0 {name=l50 lab=VSS}
C {devices/capa.sym} 150 700 0 0 {name=C2 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 150 670 0 0 {name=l51 lab=ORMID}
C {devices/lab_pin.sym} 150 730 0 0 {name=l52 lab=VSS}
C {devices/capa.sym} 300 700 0 0 {name=C3 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 300 670 0 0 {name=l53 lab=X1}
C {devices/lab_pin.sym} 300 730 0 0 {name=l54 lab=VSS}
C {devices/capa.sym} 450 700 0 0 {name=C4 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 450 670 0 0 {name=l55 lab=X2}
C {devices/lab_pin.sym} 450 730 0 0 {name=l56 lab=VSS}
C {devices/capa.sym} 600 700 0 0 {name=C5 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 600 670 0 0 {name=l57 lab=X3}
C {devices/lab_pin.sym} 600 730 0 0 {name=l58 lab=VSS}
C {devices/capa.sym} 750 700 0 0 {name=C6 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 750 670 0 0 {name=l59 lab=OUT}
C {devices/lab_pin.sym} 750 730 0 0 {name=l60 lab=VSS}
T {OR of the two gated clocks and the tapered output driver} -300 -120 0 0 0.25 0.25 {}
