v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -500 -200 0 0 {name=p1 lab=CK}
C {devices/ipin.sym} -500 -160 0 0 {name=p2 lab=RST}
C {devices/opin.sym} -500 -120 0 0 {name=p3 lab=Q}
C {devices/opin.sym} -500 -80 0 0 {name=p4 lab=QB}
C {devices/opin.sym} -500 -40 0 0 {name=p7 lab=DYN}
C {devices/iopin.sym} -500 0 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -500 40 0 0 {name=p6 lab=VSS}
C {devices/pfet.sym} 0 0 0 0 {name=N1 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=PS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=RST}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {two fins, precharges PRE while the clock is low} -60 45 0 0 0.18 0.18 {}
C {devices/pfet.sym} 320 0 0 0 {name=N2 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 340 30 0 1 {name=l5 lab=PRE}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=CK}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l7 lab=PS}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8 lab=VDD}
T {matches N1 in the precharge stack} 260 45 0 0 0.18 0.18 {}
C {devices/nfet.sym} 640 0 0 0 {name=N3 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l9 lab=PRE}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 lab=RST}
C {devices/lab_pin.sym} 660 30 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 660 0 0 1 {name=l12 lab=VSS}
T {two fins pull PRE low first in the reset path} 580 45 0 0 0.18 0.18 {}
C {devices/pfet.sym} 960 0 0 0 {name=N4 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 980 30 0 1 {name=l13 lab=DYN}
C {devices/lab_pin.sym} 940 0 0 0 {name=l14 lab=PRE}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 980 0 0 1 {name=l16 lab=VDD}
T {two fins lift DYN in the reset path} 900 45 0 0 0.18 0.18 {}
C {devices/nfet.sym} 0 220 0 0 {name=N5 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 190 0 1 {name=l17 lab=DYN}
C {devices/lab_pin.sym} -20 220 0 0 {name=l18 lab=CK}
C {devices/lab_pin.sym} 20 250 0 1 {name=l19 lab=NS}
C {devices/lab_pin.sym} 20 220 0 1 {name=l20 lab=VSS}
T {two fins discharge DYN and overcome the keeper} -60 265 0 0 0.18 0.18 {}
C {devices/nfet.sym} 320 220 0 0 {name=N6 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 340 190 0 1 {name=l21 lab=NS}
C {devices/lab_pin.sym} 300 220 0 0 {name=l22 lab=PRE}
C {devices/lab_pin.sym} 340 250 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 340 220 0 1 {name=l24 lab=VSS}
T {same as N5 in the evaluate stack} 260 265 0 0 0.18 0.18 {}
C {devices/pfet.sym} 640 220 0 0 {name=N7 model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 660 250 0 1 {name=l25 lab=DYN}
C {devices/lab_pin.sym} 620 220 0 0 {name=l26 lab=MID}
C {devices/lab_pin.sym} 660 190 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 660 220 0 1 {name=l28 lab=VDD}
T {weak keeper, one fin at twice minimum length} 580 265 0 0 0.18 0.18 {}
C {devices/pfet.sym} 960 220 0 0 {name=N8 model=pmos_slvt l=20n nfin=3}
C {devices/lab_pin.sym} 980 250 0 1 {name=l29 lab=MID}
C {devices/lab_pin.sym} 940 220 0 0 {name=l30 lab=DYN}
C {devices/lab_pin.sym} 980 190 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 980 220 0 1 {name=l32 lab=VDD}
T {slvt, three fins raise MID before the reset lands; rvt left Q a runt near alignment} 900 265 0 0 0.18 0.18 {}
C {devices/nfet.sym} 0 440 0 0 {name=N9 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 410 0 1 {name=l33 lab=MID}
C {devices/lab_pin.sym} -20 440 0 0 {name=l34 lab=DYN}
C {devices/lab_pin.sym} 20 470 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 20 440 0 1 {name=l36 lab=VSS}
T {two fins balance the rise of MID against N8, slvt to match} -60 485 0 0 0.18 0.18 {}
C {devices/nfet.sym} 320 440 0 0 {name=N10 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 340 410 0 1 {name=l37 lab=Q}
C {devices/lab_pin.sym} 300 440 0 0 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 340 470 0 1 {name=l39 lab=MID}
C {devices/lab_pin.sym} 340 440 0 1 {name=l40 lab=VSS}
T {slvt pass pair matches the delay of the QB inverter} 260 485 0 0 0.18 0.18 {}
C {devices/pfet.sym} 640 440 0 0 {name=N11 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 660 470 0 1 {name=l41 lab=Q}
C {devices/lab_pin.sym} 620 440 0 0 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 660 410 0 1 {name=l43 lab=MID}
C {devices/lab_pin.sym} 660 440 0 1 {name=l44 lab=VDD}
T {pmos half of the pass pair} 580 485 0 0 0.18 0.18 {}
C {devices/pfet.sym} 960 440 0 0 {name=N12 model=pmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 980 470 0 1 {name=l45 lab=QB}
C {devices/lab_pin.sym} 940 440 0 0 {name=l46 lab=MID}
C {devices/lab_pin.sym} 980 410 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 980 440 0 1 {name=l48 lab=VDD}
T {two fins drive one steering gate of the pump, slvt as the pass pair} 900 485 0 0 0.18 0.18 {}
C {devices/nfet.sym} 0 660 0 0 {name=N13 model=nmos_slvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 630 0 1 {name=l49 lab=QB}
C {devices/lab_pin.sym} -20 660 0 0 {name=l50 lab=MID}
C {devices/lab_pin.sym} 20 690 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 20 660 0 1 {name=l52 lab=VSS}
T {two fins, slvt, QB falls with Q rising} -60 705 0 0 0.18 0.18 {}
C {devices/capa.sym} 0 980 0 0 {name=C1 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 0 950 0 0 {name=l53 lab=PS}
C {devices/lab_pin.sym} 0 1010 0 0 {name=l54 lab=VSS}
C {devices/capa.sym} 160 980 0 0 {name=C2 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 160 950 0 0 {name=l55 lab=PRE}
C {devices/lab_pin.sym} 160 1010 0 0 {name=l56 lab=VSS}
C {devices/capa.sym} 320 980 0 0 {name=C3 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 320 950 0 0 {name=l57 lab=DYN}
C {devices/lab_pin.sym} 320 1010 0 0 {name=l58 lab=VSS}
C {devices/capa.sym} 480 980 0 0 {name=C4 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 480 950 0 0 {name=l59 lab=NS}
C {devices/lab_pin.sym} 480 1010 0 0 {name=l60 lab=VSS}
C {devices/capa.sym} 640 980 0 0 {name=C5 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 640 950 0 0 {name=l61 lab=MID}
C {devices/lab_pin.sym} 640 1010 0 0 {name=l62 lab=VSS}
C {devices/capa.sym} 800 980 0 0 {name=C6 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 800 950 0 0 {name=l63 lab=Q}
C {devices/lab_pin.sym} 800 1010 0 0 {name=l64 lab=VSS}
C {devices/capa.sym} 960 980 0 0 {name=C7 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 960 950 0 0 {name=l65 lab=QB}
C {devices/lab_pin.sym} 960 1010 0 0 {name=l66 lab=VSS}
