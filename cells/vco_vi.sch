v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 200 0 0 {name=p1 lab=VCTRL}
C {devices/ipin.sym} -300 240 0 0 {name=p2 lab=EN}
C {devices/opin.sym} -300 280 0 0 {name=p3 lab=PB}
C {devices/opin.sym} -300 320 0 0 {name=p4 lab=NB}
C {devices/iopin.sym} -300 360 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -300 400 0 0 {name=p6 lab=VSS}
C {devices/pfet.sym} 0 200 0 0 {name=N1 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 170 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 200 0 0 {name=l2 lab=EN}
C {devices/lab_pin.sym} 20 230 0 1 {name=l3 lab=ENB}
C {devices/lab_pin.sym} 20 200 0 1 {name=l4 lab=VDD}
T {enable inverter, minimum} -60 250 0 0 0.18 0.18 {}
C {devices/nfet.sym} 420 200 0 0 {name=N2 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 440 170 0 1 {name=l5 lab=ENB}
C {devices/lab_pin.sym} 400 200 0 0 {name=l6 lab=EN}
C {devices/lab_pin.sym} 440 230 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 440 200 0 1 {name=l8 lab=VSS}
T {enable inverter, minimum} 360 250 0 0 0.18 0.18 {}
C {devices/pfet.sym} 840 200 0 0 {name=N3 model=pmos_rvt l=20n nfin=16}
C {devices/lab_pin.sym} 860 170 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 820 200 0 0 {name=l10 lab=ENB}
C {devices/lab_pin.sym} 860 230 0 1 {name=l11 lab=rb}
C {devices/lab_pin.sym} 860 200 0 1 {name=l12 lab=VDD}
T {bias switch, off while EN is low, 16 fins for the 32 uA reference} 780 250 0 0 0.18 0.18 {}
C {devices/res.sym} 1260 200 0 0 {name=R1 value="\{15.6k*rscale\}"}
C {devices/lab_pin.sym} 1260 170 0 1 {name=l13 lab=rb}
C {devices/lab_pin.sym} 1260 230 0 1 {name=l14 lab=tb}
T {about 32 uA, the reference for both amplifier tails} 1200 250 0 0 0.18 0.18 {}
C {devices/nfet.sym} 1680 200 0 0 {name=N4 model=nmos_slvt l=52n nfin=128}
C {devices/lab_pin.sym} 1700 170 0 1 {name=l15 lab=tb}
C {devices/lab_pin.sym} 1660 200 0 0 {name=l16 lab=tb}
C {devices/lab_pin.sym} 1700 230 0 1 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 1700 200 0 1 {name=l18 lab=VSS}
T {tail reference, as the control tail} 1620 250 0 0 0.18 0.18 {}
C {devices/pfet.sym} 2100 200 0 0 {name=N5 model=pmos_lvt l=52n nfin=16}
C {devices/lab_pin.sym} 2120 170 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l20 lab=gb}
C {devices/lab_pin.sym} 2120 230 0 1 {name=l21 lab=vd}
C {devices/lab_pin.sym} 2120 200 0 1 {name=l22 lab=VDD}
T {copy of the floor current into the diode, 16 against 576 keeps the diode at its first current} 2040 250 0 0 0.18 0.18 {}
C {devices/nfet.sym} 0 420 0 0 {name=N6 model=nmos_slvt l=52n nfin=3}
C {devices/lab_pin.sym} 20 390 0 1 {name=l23 lab=vd}
C {devices/lab_pin.sym} -20 420 0 0 {name=l24 lab=vd}
C {devices/lab_pin.sym} 20 450 0 1 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 20 420 0 1 {name=l26 lab=VSS}
T {floor diode at about 6 uA a fin, just under its zero temperature coefficient} -60 470 0 0 0.18 0.18 {}
C {devices/res.sym} 420 420 0 0 {name=R2 value="\{60k*rscale\}"}
C {devices/lab_pin.sym} 420 390 0 1 {name=l27 lab=rb}
C {devices/lab_pin.sym} 420 450 0 1 {name=l28 lab=vd}
T {start-up, and a small ratiometric share against the ring's own supply slope} 360 470 0 0 0.18 0.18 {}
C {devices/nfet.sym} 840 420 0 0 {name=N28 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 860 390 0 1 {name=l29 lab=vd}
C {devices/lab_pin.sym} 820 420 0 0 {name=l30 lab=ENB}
C {devices/lab_pin.sym} 860 450 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 860 420 0 1 {name=l32 lab=VSS}
T {holds the floor diode off while EN is low, so that the disabled state has one solution} 780 470 0 0 0.18 0.18 {}
C {devices/nfet.sym} 1260 420 0 0 {name=N7 model=nmos_slvt l=52n nfin=128}
C {devices/lab_pin.sym} 1280 390 0 1 {name=l33 lab=da}
C {devices/lab_pin.sym} 1240 420 0 0 {name=l34 lab=sa}
C {devices/lab_pin.sym} 1280 450 0 1 {name=l35 lab=ta}
C {devices/lab_pin.sym} 1280 420 0 1 {name=l36 lab=VSS}
T {input pair in weak inversion, works from VLO at 0.665 V} 1200 470 0 0 0.18 0.18 {}
C {devices/nfet.sym} 1680 420 0 0 {name=N8 model=nmos_slvt l=52n nfin=128}
C {devices/lab_pin.sym} 1700 390 0 1 {name=l37 lab=ga}
C {devices/lab_pin.sym} 1660 420 0 0 {name=l38 lab=VCTRL}
C {devices/lab_pin.sym} 1700 450 0 1 {name=l39 lab=ta}
C {devices/lab_pin.sym} 1700 420 0 1 {name=l40 lab=VSS}
T {input pair, VCTRL only sees a gate} 1620 470 0 0 0.18 0.18 {}
C {devices/nfet.sym} 2100 420 0 0 {name=N9 model=nmos_slvt l=52n nfin=128}
C {devices/lab_pin.sym} 2120 390 0 1 {name=l41 lab=ta}
C {devices/lab_pin.sym} 2080 420 0 0 {name=l42 lab=tb}
C {devices/lab_pin.sym} 2120 450 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 2120 420 0 1 {name=l44 lab=VSS}
T {tail, 32 uA, so the input pair's noise stays under R3's share} 2040 470 0 0 0.18 0.18 {}
C {devices/pfet.sym} 0 640 0 0 {name=N10 model=pmos_lvt l=52n nfin=16}
C {devices/lab_pin.sym} 20 610 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} -20 640 0 0 {name=l46 lab=da}
C {devices/lab_pin.sym} 20 670 0 1 {name=l47 lab=da}
C {devices/lab_pin.sym} 20 640 0 1 {name=l48 lab=VDD}
T {load at the pass device's density, so that ga sits at da and the offset stays small} -60 690 0 0 0.18 0.18 {}
C {devices/pfet.sym} 420 640 0 0 {name=N11 model=pmos_lvt l=52n nfin=16}
C {devices/lab_pin.sym} 440 610 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 400 640 0 0 {name=l50 lab=da}
C {devices/lab_pin.sym} 440 670 0 1 {name=l51 lab=ga}
C {devices/lab_pin.sym} 440 640 0 1 {name=l52 lab=VDD}
T {load} 360 690 0 0 0.18 0.18 {}
C {devices/capa.sym} 840 640 0 0 {name=C1 value="\{320f*cscale\}"}
C {devices/lab_pin.sym} 840 610 0 1 {name=l53 lab=ga}
C {devices/lab_pin.sym} 840 670 0 1 {name=l54 lab=VDD}
T {dominant pole of the control loop} 780 690 0 0 0.18 0.18 {}
C {devices/pfet.sym} 1260 640 0 0 {name=N12 model=pmos_lvt l=52n nfin=320}
C {devices/lab_pin.sym} 1280 610 0 1 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 1240 640 0 0 {name=l56 lab=ga}
C {devices/lab_pin.sym} 1280 670 0 1 {name=l57 lab=sa}
C {devices/lab_pin.sym} 1280 640 0 1 {name=l58 lab=VDD}
T {pass device, about 1 uA a fin at VMID, eight times the first converter's current} 1200 690 0 0 0.18 0.18 {}
C {devices/res.sym} 1680 640 0 0 {name=R3 value="\{1.19k*rscale\}"}
C {devices/lab_pin.sym} 1680 610 0 1 {name=l59 lab=sa}
C {devices/lab_pin.sym} 1680 670 0 1 {name=l60 lab=VSS}
T {control current, VCTRL over 1.19k, a little under an eighth of 10k to widen the bands at ss} 1620 690 0 0 0.18 0.18 {}
C {devices/pfet.sym} 2100 640 0 0 {name=N13 model=pmos_lvt l=52n nfin=320}
C {devices/lab_pin.sym} 2120 610 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 2080 640 0 0 {name=l62 lab=ga}
C {devices/lab_pin.sym} 2120 670 0 1 {name=l63 lab=NB}
C {devices/lab_pin.sym} 2120 640 0 1 {name=l64 lab=VDD}
T {copy of the control current} 2040 690 0 0 0.18 0.18 {}
C {devices/pfet.sym} 0 860 0 0 {name=N14 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 830 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} -20 860 0 0 {name=l66 lab=EN}
C {devices/lab_pin.sym} 20 890 0 1 {name=l67 lab=ga}
C {devices/lab_pin.sym} 20 860 0 1 {name=l68 lab=VDD}
T {holds the pass device off while EN is low} -60 910 0 0 0.18 0.18 {}
C {devices/nfet.sym} 420 860 0 0 {name=N15 model=nmos_slvt l=52n nfin=256}
C {devices/lab_pin.sym} 440 830 0 1 {name=l69 lab=db}
C {devices/lab_pin.sym} 400 860 0 0 {name=l70 lab=sb}
C {devices/lab_pin.sym} 440 890 0 1 {name=l71 lab=tf}
C {devices/lab_pin.sym} 440 860 0 1 {name=l72 lab=VSS}
T {input pair, as in the control amplifier} 360 910 0 0 0.18 0.18 {}
C {devices/nfet.sym} 840 860 0 0 {name=N16 model=nmos_slvt l=52n nfin=256}
C {devices/lab_pin.sym} 860 830 0 1 {name=l73 lab=gb}
C {devices/lab_pin.sym} 820 860 0 0 {name=l74 lab=vd}
C {devices/lab_pin.sym} 860 890 0 1 {name=l75 lab=tf}
C {devices/lab_pin.sym} 860 860 0 1 {name=l76 lab=VSS}
T {input pair} 780 910 0 0 0.18 0.18 {}
C {devices/nfet.sym} 1260 860 0 0 {name=N17 model=nmos_slvt l=52n nfin=256}
C {devices/lab_pin.sym} 1280 830 0 1 {name=l77 lab=tf}
C {devices/lab_pin.sym} 1240 860 0 0 {name=l78 lab=tb}
C {devices/lab_pin.sym} 1280 890 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1280 860 0 1 {name=l80 lab=VSS}
T {tail, 64 uA, to slew C17 within the logic's bias wait} 1200 910 0 0 0.18 0.18 {}
C {devices/pfet.sym} 1680 860 0 0 {name=N18 model=pmos_lvt l=52n nfin=32}
C {devices/lab_pin.sym} 1700 830 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 1660 860 0 0 {name=l82 lab=db}
C {devices/lab_pin.sym} 1700 890 0 1 {name=l83 lab=db}
C {devices/lab_pin.sym} 1700 860 0 1 {name=l84 lab=VDD}
T {load at the pass device's density} 1620 910 0 0 0.18 0.18 {}
C {devices/pfet.sym} 2100 860 0 0 {name=N19 model=pmos_lvt l=52n nfin=32}
C {devices/lab_pin.sym} 2120 830 0 1 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 2080 860 0 0 {name=l86 lab=db}
C {devices/lab_pin.sym} 2120 890 0 1 {name=l87 lab=gb}
C {devices/lab_pin.sym} 2120 860 0 1 {name=l88 lab=VDD}
T {load} 2040 910 0 0 0.18 0.18 {}
C {devices/capa.sym} 0 1080 0 0 {name=C2 value="\{320f*cscale\}"}
C {devices/lab_pin.sym} 0 1050 0 1 {name=l89 lab=gb}
C {devices/lab_pin.sym} 0 1110 0 1 {name=l90 lab=VDD}
T {dominant pole of the floor loop} -60 1130 0 0 0.18 0.18 {}
C {devices/pfet.sym} 420 1080 0 0 {name=N20 model=pmos_lvt l=52n nfin=576}
C {devices/lab_pin.sym} 440 1050 0 1 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 400 1080 0 0 {name=l92 lab=gb}
C {devices/lab_pin.sym} 440 1110 0 1 {name=l93 lab=sb}
C {devices/lab_pin.sym} 440 1080 0 1 {name=l94 lab=VDD}
T {pass device, about 1 uA a fin} 360 1130 0 0 0.18 0.18 {}
C {devices/res.sym} 840 1080 0 0 {name=R4 value="\{0.655k*rscale\}"}
C {devices/lab_pin.sym} 840 1050 0 1 {name=l95 lab=sb}
C {devices/lab_pin.sym} 840 1110 0 1 {name=l96 lab=VSS}
T {floor current, the diode voltage over 655, less the share that R6 takes} 780 1130 0 0 0.18 0.18 {}
C {devices/pfet.sym} 1260 1080 0 0 {name=N21 model=pmos_lvt l=52n nfin=576}
C {devices/lab_pin.sym} 1280 1050 0 1 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 1240 1080 0 0 {name=l98 lab=gf}
C {devices/lab_pin.sym} 1280 1110 0 1 {name=l99 lab=NB}
C {devices/lab_pin.sym} 1280 1080 0 1 {name=l100 lab=VDD}
T {copy of the floor current, its gate behind the floor filter} 1200 1130 0 0 0.18 0.18 {}
C {devices/pfet.sym} 1680 1080 0 0 {name=N22 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1700 1050 0 1 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 1660 1080 0 0 {name=l102 lab=EN}
C {devices/lab_pin.sym} 1700 1110 0 1 {name=l103 lab=gb}
C {devices/lab_pin.sym} 1700 1080 0 1 {name=l104 lab=VDD}
T {holds the pass device off while EN is low} 1620 1130 0 0 0.18 0.18 {}
C {devices/nfet.sym} 2100 1080 0 0 {name=N23 model=nmos_rvt l=52n nfin=1024}
C {devices/lab_pin.sym} 2120 1050 0 1 {name=l105 lab=NB}
C {devices/lab_pin.sym} 2080 1080 0 0 {name=l106 lab=NB}
C {devices/lab_pin.sym} 2120 1110 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 2120 1080 0 1 {name=l108 lab=VSS}
T {NB diode, 1024 fins against 640 in each starving NMOS, low impedance for the stages' switching} 2040 1130 0 0 0.18 0.18 {}
C {devices/nfet.sym} 0 1300 0 0 {name=N24 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l109 lab=NB}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l110 lab=ENB}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l112 lab=VSS}
T {holds NB at VSS while EN is low} -60 1350 0 0 0.18 0.18 {}
C {devices/nfet.sym} 420 1300 0 0 {name=N25 model=nmos_rvt l=52n nfin=1024}
C {devices/lab_pin.sym} 440 1270 0 1 {name=l113 lab=PB}
C {devices/lab_pin.sym} 400 1300 0 0 {name=l114 lab=NB}
C {devices/lab_pin.sym} 440 1330 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 440 1300 0 1 {name=l116 lab=VSS}
T {copies the summed current to the PMOS diode} 360 1350 0 0 0.18 0.18 {}
C {devices/pfet.sym} 840 1300 0 0 {name=N26 model=pmos_rvt l=52n nfin=512}
C {devices/lab_pin.sym} 860 1270 0 1 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 820 1300 0 0 {name=l118 lab=PB}
C {devices/lab_pin.sym} 860 1330 0 1 {name=l119 lab=PB}
C {devices/lab_pin.sym} 860 1300 0 1 {name=l120 lab=VDD}
T {PB diode, 512 fins against 320 in each starving PMOS} 780 1350 0 0 0.18 0.18 {}
C {devices/pfet.sym} 1260 1300 0 0 {name=N27 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1280 1270 0 1 {name=l121 lab=VDD}
C {devices/lab_pin.sym} 1240 1300 0 0 {name=l122 lab=EN}
C {devices/lab_pin.sym} 1280 1330 0 1 {name=l123 lab=PB}
C {devices/lab_pin.sym} 1280 1300 0 1 {name=l124 lab=VDD}
T {holds PB at VDD while EN is low} 1200 1350 0 0 0.18 0.18 {}
C {devices/capa.sym} 1680 1300 0 0 {name=C3 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 1680 1270 0 1 {name=l125 lab=PB}
C {devices/lab_pin.sym} 1680 1330 0 1 {name=l126 lab=VSS}
C {devices/capa.sym} 2100 1300 0 0 {name=C4 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 2100 1270 0 1 {name=l127 lab=NB}
C {devices/lab_pin.sym} 2100 1330 0 1 {name=l128 lab=VSS}
C {devices/capa.sym} 0 1520 0 0 {name=C5 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 0 1490 0 1 {name=l129 lab=ENB}
C {devices/lab_pin.sym} 0 1550 0 1 {name=l130 lab=VSS}
C {devices/capa.sym} 420 1520 0 0 {name=C6 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 420 1490 0 1 {name=l131 lab=rb}
C {devices/lab_pin.sym} 420 1550 0 1 {name=l132 lab=VSS}
C {devices/capa.sym} 840 1520 0 0 {name=C7 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 840 1490 0 1 {name=l133 lab=tb}
C {devices/lab_pin.sym} 840 1550 0 1 {name=l134 lab=VSS}
C {devices/capa.sym} 1260 1520 0 0 {name=C8 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 1260 1490 0 1 {name=l135 lab=vd}
C {devices/lab_pin.sym} 1260 1550 0 1 {name=l136 lab=VSS}
C {devices/capa.sym} 1680 1520 0 0 {name=C9 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 1680 1490 0 1 {name=l137 lab=da}
C {devices/lab_pin.sym} 1680 1550 0 1 {name=l138 lab=VSS}
C {devices/capa.sym} 2100 1520 0 0 {name=C10 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 2100 1490 0 1 {name=l139 lab=ga}
C {devices/lab_pin.sym} 2100 1550 0 1 {name=l140 lab=VSS}
C {devices/capa.sym} 0 1740 0 0 {name=C11 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 0 1710 0 1 {name=l141 lab=ta}
C {devices/lab_pin.sym} 0 1770 0 1 {name=l142 lab=VSS}
C {devices/capa.sym} 420 1740 0 0 {name=C12 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 420 1710 0 1 {name=l143 lab=sa}
C {devices/lab_pin.sym} 420 1770 0 1 {name=l144 lab=VSS}
C {devices/capa.sym} 840 1740 0 0 {name=C13 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 840 1710 0 1 {name=l145 lab=db}
C {devices/lab_pin.sym} 840 1770 0 1 {name=l146 lab=VSS}
C {devices/capa.sym} 1260 1740 0 0 {name=C14 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 1260 1710 0 1 {name=l147 lab=gb}
C {devices/lab_pin.sym} 1260 1770 0 1 {name=l148 lab=VSS}
C {devices/capa.sym} 1680 1740 0 0 {name=C15 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 1680 1710 0 1 {name=l149 lab=tf}
C {devices/lab_pin.sym} 1680 1770 0 1 {name=l150 lab=VSS}
C {devices/capa.sym} 2100 1740 0 0 {name=C16 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 2100 1710 0 1 {name=l151 lab=sb}
C {devices/lab_pin.sym} 2100 1770 0 1 {name=l152 lab=VSS}
T {0.15 fF wire load on every driven net} -60 2010 0 0 0.18 0.18 {}
T {ring current = VCTRL / R3 + a floor from the diode N6, both copied into NB and PB, the floor through a 160 kHz filter that is bypassed for about 300 ns after EN} -300 70 0 0 0.22 0.22 {}
T {with the ladder taps ratiometric, a band keeps its frequency over supply and temperature at each tap} -300 100 0 0 0.22 0.22 {}
C {devices/res.sym} 0 2240 0 0 {name=R5 value="\{50k*rscale\}"}
C {devices/lab_pin.sym} 0 2210 0 1 {name=l201 lab=gb}
C {devices/lab_pin.sym} 0 2270 0 1 {name=l202 lab=gf}
T {floor filter, 160 kHz with C17, keeps the floor amplifier's noise off NB at a low noise of its own} -60 2290 0 0 0.18 0.18 {}
C {devices/capa.sym} 420 2240 0 0 {name=C17 value="\{20p*cscale\}"}
C {devices/lab_pin.sym} 420 2210 0 1 {name=l203 lab=gf}
C {devices/lab_pin.sym} 420 2270 0 1 {name=l204 lab=VDD}
T {floor filter, slewed by the 64 uA floor tail in about 100 ns while bypassed} 360 2290 0 0 0.18 0.18 {}
C {devices/res.sym} 840 2240 0 0 {name=R6 value="\{6.5k*rscale\}"}
C {devices/lab_pin.sym} 840 2210 0 1 {name=l205 lab=rs}
C {devices/lab_pin.sym} 840 2270 0 1 {name=l206 lab=sb}
T {takes a share proportional to VDD off the floor, so the ring current rises more slowly than VDD} 780 2290 0 0 0.18 0.18 {}
C {devices/pfet.sym} 1260 2240 0 0 {name=N29 model=pmos_rvt l=20n nfin=32}
C {devices/lab_pin.sym} 1280 2210 0 1 {name=l207 lab=VDD}
C {devices/lab_pin.sym} 1240 2240 0 0 {name=l208 lab=ENB}
C {devices/lab_pin.sym} 1280 2270 0 1 {name=l209 lab=rs}
C {devices/lab_pin.sym} 1280 2240 0 1 {name=l210 lab=VDD}
T {supply share switch, off while EN is low, 32 fins keep it near 2% of R6} 1200 2290 0 0 0.18 0.18 {}
C {devices/res.sym} 0 2460 0 0 {name=R7 value="\{1Meg*rscale\}"}
C {devices/lab_pin.sym} 0 2430 0 1 {name=l211 lab=EN}
C {devices/lab_pin.sym} 0 2490 0 1 {name=l212 lab=tm}
T {start timer, releases the bypass about 300 ns after EN} -60 2510 0 0 0.18 0.18 {}
C {devices/capa.sym} 420 2460 0 0 {name=C18 value="\{430f*cscale\}"}
C {devices/lab_pin.sym} 420 2430 0 1 {name=l213 lab=tm}
C {devices/lab_pin.sym} 420 2490 0 1 {name=l214 lab=VSS}
T {start timer} 360 2510 0 0 0.18 0.18 {}
C {devices/nfet.sym} 840 2460 0 0 {name=N30 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 860 2430 0 1 {name=l215 lab=tm}
C {devices/lab_pin.sym} 820 2460 0 0 {name=l216 lab=ENB}
C {devices/lab_pin.sym} 860 2490 0 1 {name=l217 lab=VSS}
C {devices/lab_pin.sym} 860 2460 0 1 {name=l218 lab=VSS}
T {empties the timer while EN is low, so every enable gets the whole bypass} 780 2510 0 0 0.18 0.18 {}
C {devices/pfet.sym} 1260 2460 0 0 {name=N31 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1280 2430 0 1 {name=l219 lab=VDD}
C {devices/lab_pin.sym} 1240 2460 0 0 {name=l220 lab=tm}
C {devices/lab_pin.sym} 1280 2490 0 1 {name=l221 lab=hold}
C {devices/lab_pin.sym} 1280 2460 0 1 {name=l222 lab=VDD}
T {timer inverter, minimum} 1200 2510 0 0 0.18 0.18 {}
C {devices/nfet.sym} 1680 2460 0 0 {name=N32 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1700 2430 0 1 {name=l223 lab=hold}
C {devices/lab_pin.sym} 1660 2460 0 0 {name=l224 lab=tm}
C {devices/lab_pin.sym} 1700 2490 0 1 {name=l225 lab=VSS}
C {devices/lab_pin.sym} 1700 2460 0 1 {name=l226 lab=VSS}
T {timer inverter, minimum} 1620 2510 0 0 0.18 0.18 {}
C {devices/pfet.sym} 2100 2460 0 0 {name=N33 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 2120 2430 0 1 {name=l227 lab=VDD}
C {devices/lab_pin.sym} 2080 2460 0 0 {name=l228 lab=hold}
C {devices/lab_pin.sym} 2120 2490 0 1 {name=l229 lab=holdb}
C {devices/lab_pin.sym} 2120 2460 0 1 {name=l230 lab=VDD}
T {inverter for the bypass PMOS, minimum} 2040 2510 0 0 0.18 0.18 {}
C {devices/nfet.sym} 0 2680 0 0 {name=N34 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 2650 0 1 {name=l231 lab=holdb}
C {devices/lab_pin.sym} -20 2680 0 0 {name=l232 lab=hold}
C {devices/lab_pin.sym} 20 2710 0 1 {name=l233 lab=VSS}
C {devices/lab_pin.sym} 20 2680 0 1 {name=l234 lab=VSS}
T {inverter for the bypass PMOS, minimum} -60 2730 0 0 0.18 0.18 {}
C {devices/nfet.sym} 420 2680 0 0 {name=N35 model=nmos_rvt l=20n nfin=32}
C {devices/lab_pin.sym} 440 2650 0 1 {name=l235 lab=gf}
C {devices/lab_pin.sym} 400 2680 0 0 {name=l236 lab=hold}
C {devices/lab_pin.sym} 440 2710 0 1 {name=l237 lab=gb}
C {devices/lab_pin.sym} 440 2680 0 1 {name=l238 lab=VSS}
T {bypass, ties the filtered gate to the floor until the timer runs out} 360 2730 0 0 0.18 0.18 {}
C {devices/pfet.sym} 840 2680 0 0 {name=N36 model=pmos_rvt l=20n nfin=32}
C {devices/lab_pin.sym} 860 2650 0 1 {name=l239 lab=gb}
C {devices/lab_pin.sym} 820 2680 0 0 {name=l240 lab=holdb}
C {devices/lab_pin.sym} 860 2710 0 1 {name=l241 lab=gf}
C {devices/lab_pin.sym} 860 2680 0 1 {name=l242 lab=VDD}
T {bypass, 32 fins as N35, about 300 ohm against C17's 20 pF} 780 2730 0 0 0.18 0.18 {}
C {devices/capa.sym} 1260 2680 0 0 {name=C19 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 1260 2650 0 1 {name=l243 lab=gf}
C {devices/lab_pin.sym} 1260 2710 0 1 {name=l244 lab=VSS}
C {devices/capa.sym} 1680 2680 0 0 {name=C20 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 1680 2650 0 1 {name=l245 lab=rs}
C {devices/lab_pin.sym} 1680 2710 0 1 {name=l246 lab=VSS}
C {devices/capa.sym} 0 2900 0 0 {name=C21 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 0 2870 0 1 {name=l247 lab=tm}
C {devices/lab_pin.sym} 0 2930 0 1 {name=l248 lab=VSS}
C {devices/capa.sym} 420 2900 0 0 {name=C22 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 420 2870 0 1 {name=l249 lab=hold}
C {devices/lab_pin.sym} 420 2930 0 1 {name=l250 lab=VSS}
C {devices/capa.sym} 840 2900 0 0 {name=C23 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 840 2870 0 1 {name=l251 lab=holdb}
C {devices/lab_pin.sym} 840 2930 0 1 {name=l252 lab=VSS}
C {devices/capa.sym} 1260 2900 0 0 {name=C24 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 1260 2870 0 1 {name=l253 lab=EN}
C {devices/lab_pin.sym} 1260 2930 0 1 {name=l254 lab=VSS}
