v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -500 -200 0 0 {name=p1 lab=NG}
C {devices/ipin.sym} -500 -160 0 0 {name=p2 lab=PG}
C {devices/iopin.sym} -500 -120 0 0 {name=p3 lab=SN}
C {devices/iopin.sym} -500 -80 0 0 {name=p4 lab=SP}
C {devices/iopin.sym} -500 -40 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -500 0 0 0 {name=p6 lab=VSS}
T {eight unit sinks and sources of Iu on one pair of rails} -500 -350 0 0 0.25 0.25 {}
C {devices/nfet.sym} 0 0 0 0 {name=N1 model=nmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=NM1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=NG}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {l = 40n as the NBIAS diode, one fin} -60 45 0 0 0.18 0.18 {}
C {devices/nfet.sym} 320 0 0 0 {name=N2 model=nmos_rvt l=40n nfin=2}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l5 lab=SN}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=NG}
C {devices/lab_pin.sym} 340 30 0 1 {name=l7 lab=NM1}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8 lab=VSS}
T {two fins on top set Iu near 1.5 uA} 260 45 0 0 0.18 0.18 {}
C {devices/pfet.sym} 640 0 0 0 {name=N3 model=pmos_rvt l=40n nfin=2}
C {devices/lab_pin.sym} 660 30 0 1 {name=l9 lab=PM1}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 lab=PG}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 660 0 0 1 {name=l12 lab=VDD}
T {two fins, lower inversion for headroom} 580 45 0 0 0.18 0.18 {}
C {devices/pfet.sym} 960 0 0 0 {name=N4 model=pmos_rvt l=40n nfin=4}
C {devices/lab_pin.sym} 980 30 0 1 {name=l13 lab=SP}
C {devices/lab_pin.sym} 940 0 0 0 {name=l14 lab=PG}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l15 lab=PM1}
C {devices/lab_pin.sym} 980 0 0 1 {name=l16 lab=VDD}
T {four fins on top, same ratio as the sink} 900 45 0 0 0.18 0.18 {}
C {devices/nfet.sym} 0 220 0 0 {name=N5 model=nmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 20 190 0 1 {name=l17 lab=NM2}
C {devices/lab_pin.sym} -20 220 0 0 {name=l18 lab=NG}
C {devices/lab_pin.sym} 20 250 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 20 220 0 1 {name=l20 lab=VSS}
T {l = 40n as the NBIAS diode, one fin} -60 265 0 0 0.18 0.18 {}
C {devices/nfet.sym} 320 220 0 0 {name=N6 model=nmos_rvt l=40n nfin=2}
C {devices/lab_pin.sym} 340 190 0 1 {name=l21 lab=SN}
C {devices/lab_pin.sym} 300 220 0 0 {name=l22 lab=NG}
C {devices/lab_pin.sym} 340 250 0 1 {name=l23 lab=NM2}
C {devices/lab_pin.sym} 340 220 0 1 {name=l24 lab=VSS}
T {two fins on top set Iu near 1.5 uA} 260 265 0 0 0.18 0.18 {}
C {devices/pfet.sym} 640 220 0 0 {name=N7 model=pmos_rvt l=40n nfin=2}
C {devices/lab_pin.sym} 660 250 0 1 {name=l25 lab=PM2}
C {devices/lab_pin.sym} 620 220 0 0 {name=l26 lab=PG}
C {devices/lab_pin.sym} 660 190 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 660 220 0 1 {name=l28 lab=VDD}
T {two fins, lower inversion for headroom} 580 265 0 0 0.18 0.18 {}
C {devices/pfet.sym} 960 220 0 0 {name=N8 model=pmos_rvt l=40n nfin=4}
C {devices/lab_pin.sym} 980 250 0 1 {name=l29 lab=SP}
C {devices/lab_pin.sym} 940 220 0 0 {name=l30 lab=PG}
C {devices/lab_pin.sym} 980 190 0 1 {name=l31 lab=PM2}
C {devices/lab_pin.sym} 980 220 0 1 {name=l32 lab=VDD}
T {four fins on top, same ratio as the sink} 900 265 0 0 0.18 0.18 {}
C {devices/nfet.sym} 0 440 0 0 {name=N9 model=nmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 20 410 0 1 {name=l33 lab=NM3}
C {devices/lab_pin.sym} -20 440 0 0 {name=l34 lab=NG}
C {devices/lab_pin.sym} 20 470 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 20 440 0 1 {name=l36 lab=VSS}
T {l = 40n as the NBIAS diode, one fin} -60 485 0 0 0.18 0.18 {}
C {devices/nfet.sym} 320 440 0 0 {name=N10 model=nmos_rvt l=40n nfin=2}
C {devices/lab_pin.sym} 340 410 0 1 {name=l37 lab=SN}
C {devices/lab_pin.sym} 300 440 0 0 {name=l38 lab=NG}
C {devices/lab_pin.sym} 340 470 0 1 {name=l39 lab=NM3}
C {devices/lab_pin.sym} 340 440 0 1 {name=l40 lab=VSS}
T {two fins on top set Iu near 1.5 uA} 260 485 0 0 0.18 0.18 {}
C {devices/pfet.sym} 640 440 0 0 {name=N11 model=pmos_rvt l=40n nfin=2}
C {devices/lab_pin.sym} 660 470 0 1 {name=l41 lab=PM3}
C {devices/lab_pin.sym} 620 440 0 0 {name=l42 lab=PG}
C {devices/lab_pin.sym} 660 410 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 660 440 0 1 {name=l44 lab=VDD}
T {two fins, lower inversion for headroom} 580 485 0 0 0.18 0.18 {}
C {devices/pfet.sym} 960 440 0 0 {name=N12 model=pmos_rvt l=40n nfin=4}
C {devices/lab_pin.sym} 980 470 0 1 {name=l45 lab=SP}
C {devices/lab_pin.sym} 940 440 0 0 {name=l46 lab=PG}
C {devices/lab_pin.sym} 980 410 0 1 {name=l47 lab=PM3}
C {devices/lab_pin.sym} 980 440 0 1 {name=l48 lab=VDD}
T {four fins on top, same ratio as the sink} 900 485 0 0 0.18 0.18 {}
C {devices/nfet.sym} 0 660 0 0 {name=N13 model=nmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 20 630 0 1 {name=l49 lab=NM4}
C {devices/lab_pin.sym} -20 660 0 0 {name=l50 lab=NG}
C {devices/lab_pin.sym} 20 690 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 20 660 0 1 {name=l52 lab=VSS}
T {l = 40n as the NBIAS diode, one fin} -60 705 0 0 0.18 0.18 {}
C {devices/nfet.sym} 320 660 0 0 {name=N14 model=nmos_rvt l=40n nfin=2}
C {devices/lab_pin.sym} 340 630 0 1 {name=l53 lab=SN}
C {devices/lab_pin.sym} 300 660 0 0 {name=l54 lab=NG}
C {devices/lab_pin.sym} 340 690 0 1 {name=l55 lab=NM4}
C {devices/lab_pin.sym} 340 660 0 1 {name=l56 lab=VSS}
T {two fins on top set Iu near 1.5 uA} 260 705 0 0 0.18 0.18 {}
C {devices/pfet.sym} 640 660 0 0 {name=N15 model=pmos_rvt l=40n nfin=2}
C {devices/lab_pin.sym} 660 690 0 1 {name=l57 lab=PM4}
C {devices/lab_pin.sym} 620 660 0 0 {name=l58 lab=PG}
C {devices/lab_pin.sym} 660 630 0 1 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 660 660 0 1 {name=l60 lab=VDD}
T {two fins, lower inversion for headroom} 580 705 0 0 0.18 0.18 {}
C {devices/pfet.sym} 960 660 0 0 {name=N16 model=pmos_rvt l=40n nfin=4}
C {devices/lab_pin.sym} 980 690 0 1 {name=l61 lab=SP}
C {devices/lab_pin.sym} 940 660 0 0 {name=l62 lab=PG}
C {devices/lab_pin.sym} 980 630 0 1 {name=l63 lab=PM4}
C {devices/lab_pin.sym} 980 660 0 1 {name=l64 lab=VDD}
T {four fins on top, same ratio as the sink} 900 705 0 0 0.18 0.18 {}
C {devices/nfet.sym} 0 880 0 0 {name=N17 model=nmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 20 850 0 1 {name=l65 lab=NM5}
C {devices/lab_pin.sym} -20 880 0 0 {name=l66 lab=NG}
C {devices/lab_pin.sym} 20 910 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 20 880 0 1 {name=l68 lab=VSS}
T {l = 40n as the NBIAS diode, one fin} -60 925 0 0 0.18 0.18 {}
C {devices/nfet.sym} 320 880 0 0 {name=N18 model=nmos_rvt l=40n nfin=2}
C {devices/lab_pin.sym} 340 850 0 1 {name=l69 lab=SN}
C {devices/lab_pin.sym} 300 880 0 0 {name=l70 lab=NG}
C {devices/lab_pin.sym} 340 910 0 1 {name=l71 lab=NM5}
C {devices/lab_pin.sym} 340 880 0 1 {name=l72 lab=VSS}
T {two fins on top set Iu near 1.5 uA} 260 925 0 0 0.18 0.18 {}
C {devices/pfet.sym} 640 880 0 0 {name=N19 model=pmos_rvt l=40n nfin=2}
C {devices/lab_pin.sym} 660 910 0 1 {name=l73 lab=PM5}
C {devices/lab_pin.sym} 620 880 0 0 {name=l74 lab=PG}
C {devices/lab_pin.sym} 660 850 0 1 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 660 880 0 1 {name=l76 lab=VDD}
T {two fins, lower inversion for headroom} 580 925 0 0 0.18 0.18 {}
C {devices/pfet.sym} 960 880 0 0 {name=N20 model=pmos_rvt l=40n nfin=4}
C {devices/lab_pin.sym} 980 910 0 1 {name=l77 lab=SP}
C {devices/lab_pin.sym} 940 880 0 0 {name=l78 lab=PG}
C {devices/lab_pin.sym} 980 850 0 1 {name=l79 lab=PM5}
C {devices/lab_pin.sym} 980 880 0 1 {name=l80 lab=VDD}
T {four fins on top, same ratio as the sink} 900 925 0 0 0.18 0.18 {}
C {devices/nfet.sym} 0 1100 0 0 {name=N21 model=nmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l81 lab=NM6}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l82 lab=NG}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l84 lab=VSS}
T {l = 40n as the NBIAS diode, one fin} -60 1145 0 0 0.18 0.18 {}
C {devices/nfet.sym} 320 1100 0 0 {name=N22 model=nmos_rvt l=40n nfin=2}
C {devices/lab_pin.sym} 340 1070 0 1 {name=l85 lab=SN}
C {devices/lab_pin.sym} 300 1100 0 0 {name=l86 lab=NG}
C {devices/lab_pin.sym} 340 1130 0 1 {name=l87 lab=NM6}
C {devices/lab_pin.sym} 340 1100 0 1 {name=l88 lab=VSS}
T {two fins on top set Iu near 1.5 uA} 260 1145 0 0 0.18 0.18 {}
C {devices/pfet.sym} 640 1100 0 0 {name=N23 model=pmos_rvt l=40n nfin=2}
C {devices/lab_pin.sym} 660 1130 0 1 {name=l89 lab=PM6}
C {devices/lab_pin.sym} 620 1100 0 0 {name=l90 lab=PG}
C {devices/lab_pin.sym} 660 1070 0 1 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 660 1100 0 1 {name=l92 lab=VDD}
T {two fins, lower inversion for headroom} 580 1145 0 0 0.18 0.18 {}
C {devices/pfet.sym} 960 1100 0 0 {name=N24 model=pmos_rvt l=40n nfin=4}
C {devices/lab_pin.sym} 980 1130 0 1 {name=l93 lab=SP}
C {devices/lab_pin.sym} 940 1100 0 0 {name=l94 lab=PG}
C {devices/lab_pin.sym} 980 1070 0 1 {name=l95 lab=PM6}
C {devices/lab_pin.sym} 980 1100 0 1 {name=l96 lab=VDD}
T {four fins on top, same ratio as the sink} 900 1145 0 0 0.18 0.18 {}
C {devices/nfet.sym} 0 1320 0 0 {name=N25 model=nmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 20 1290 0 1 {name=l97 lab=NM7}
C {devices/lab_pin.sym} -20 1320 0 0 {name=l98 lab=NG}
C {devices/lab_pin.sym} 20 1350 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 20 1320 0 1 {name=l100 lab=VSS}
T {l = 40n as the NBIAS diode, one fin} -60 1365 0 0 0.18 0.18 {}
C {devices/nfet.sym} 320 1320 0 0 {name=N26 model=nmos_rvt l=40n nfin=2}
C {devices/lab_pin.sym} 340 1290 0 1 {name=l101 lab=SN}
C {devices/lab_pin.sym} 300 1320 0 0 {name=l102 lab=NG}
C {devices/lab_pin.sym} 340 1350 0 1 {name=l103 lab=NM7}
C {devices/lab_pin.sym} 340 1320 0 1 {name=l104 lab=VSS}
T {two fins on top set Iu near 1.5 uA} 260 1365 0 0 0.18 0.18 {}
C {devices/pfet.sym} 640 1320 0 0 {name=N27 model=pmos_rvt l=40n nfin=2}
C {devices/lab_pin.sym} 660 1350 0 1 {name=l105 lab=PM7}
C {devices/lab_pin.sym} 620 1320 0 0 {name=l106 lab=PG}
C {devices/lab_pin.sym} 660 1290 0 1 {name=l107 lab=VDD}
C {devices/lab_pin.sym} 660 1320 0 1 {name=l108 lab=VDD}
T {two fins, lower inversion for headroom} 580 1365 0 0 0.18 0.18 {}
C {devices/pfet.sym} 960 1320 0 0 {name=N28 model=pmos_rvt l=40n nfin=4}
C {devices/lab_pin.sym} 980 1350 0 1 {name=l109 lab=SP}
C {devices/lab_pin.sym} 940 1320 0 0 {name=l110 lab=PG}
C {devices/lab_pin.sym} 980 1290 0 1 {name=l111 lab=PM7}
C {devices/lab_pin.sym} 980 1320 0 1 {name=l112 lab=VDD}
T {four fins on top, same ratio as the sink} 900 1365 0 0 0.18 0.18 {}
C {devices/nfet.sym} 0 1540 0 0 {name=N29 model=nmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 20 1510 0 1 {name=l113 lab=NM8}
C {devices/lab_pin.sym} -20 1540 0 0 {name=l114 lab=NG}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 20 1540 0 1 {name=l116 lab=VSS}
T {l = 40n as the NBIAS diode, one fin} -60 1585 0 0 0.18 0.18 {}
C {devices/nfet.sym} 320 1540 0 0 {name=N30 model=nmos_rvt l=40n nfin=2}
C {devices/lab_pin.sym} 340 1510 0 1 {name=l117 lab=SN}
C {devices/lab_pin.sym} 300 1540 0 0 {name=l118 lab=NG}
C {devices/lab_pin.sym} 340 1570 0 1 {name=l119 lab=NM8}
C {devices/lab_pin.sym} 340 1540 0 1 {name=l120 lab=VSS}
T {two fins on top set Iu near 1.5 uA} 260 1585 0 0 0.18 0.18 {}
C {devices/pfet.sym} 640 1540 0 0 {name=N31 model=pmos_rvt l=40n nfin=2}
C {devices/lab_pin.sym} 660 1570 0 1 {name=l121 lab=PM8}
C {devices/lab_pin.sym} 620 1540 0 0 {name=l122 lab=PG}
C {devices/lab_pin.sym} 660 1510 0 1 {name=l123 lab=VDD}
C {devices/lab_pin.sym} 660 1540 0 1 {name=l124 lab=VDD}
T {two fins, lower inversion for headroom} 580 1585 0 0 0.18 0.18 {}
C {devices/pfet.sym} 960 1540 0 0 {name=N32 model=pmos_rvt l=40n nfin=4}
C {devices/lab_pin.sym} 980 1570 0 1 {name=l125 lab=SP}
C {devices/lab_pin.sym} 940 1540 0 0 {name=l126 lab=PG}
C {devices/lab_pin.sym} 980 1510 0 1 {name=l127 lab=PM8}
C {devices/lab_pin.sym} 980 1540 0 1 {name=l128 lab=VDD}
T {four fins on top, same ratio as the sink} 900 1585 0 0 0.18 0.18 {}
C {devices/capa.sym} 0 1860 0 0 {name=C1 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 0 1830 0 0 {name=l129 lab=NM1}
C {devices/lab_pin.sym} 0 1890 0 0 {name=l130 lab=VSS}
C {devices/capa.sym} 160 1860 0 0 {name=C2 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 160 1830 0 0 {name=l131 lab=SN}
C {devices/lab_pin.sym} 160 1890 0 0 {name=l132 lab=VSS}
C {devices/capa.sym} 320 1860 0 0 {name=C3 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 320 1830 0 0 {name=l133 lab=PM1}
C {devices/lab_pin.sym} 320 1890 0 0 {name=l134 lab=VSS}
C {devices/capa.sym} 480 1860 0 0 {name=C4 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 480 1830 0 0 {name=l135 lab=SP}
C {devices/lab_pin.sym} 480 1890 0 0 {name=l136 lab=VSS}
C {devices/capa.sym} 640 1860 0 0 {name=C5 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 640 1830 0 0 {name=l137 lab=NM2}
C {devices/lab_pin.sym} 640 1890 0 0 {name=l138 lab=VSS}
C {devices/capa.sym} 800 1860 0 0 {name=C6 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 800 1830 0 0 {name=l139 lab=PM2}
C {devices/lab_pin.sym} 800 1890 0 0 {name=l140 lab=VSS}
C {devices/capa.sym} 960 1860 0 0 {name=C7 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 960 1830 0 0 {name=l141 lab=NM3}
C {devices/lab_pin.sym} 960 1890 0 0 {name=l142 lab=VSS}
C {devices/capa.sym} 1120 1860 0 0 {name=C8 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 1120 1830 0 0 {name=l143 lab=PM3}
C {devices/lab_pin.sym} 1120 1890 0 0 {name=l144 lab=VSS}
C {devices/capa.sym} 0 2020 0 0 {name=C9 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 0 1990 0 0 {name=l145 lab=NM4}
C {devices/lab_pin.sym} 0 2050 0 0 {name=l146 lab=VSS}
C {devices/capa.sym} 160 2020 0 0 {name=C10 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 160 1990 0 0 {name=l147 lab=PM4}
C {devices/lab_pin.sym} 160 2050 0 0 {name=l148 lab=VSS}
C {devices/capa.sym} 320 2020 0 0 {name=C11 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 320 1990 0 0 {name=l149 lab=NM5}
C {devices/lab_pin.sym} 320 2050 0 0 {name=l150 lab=VSS}
C {devices/capa.sym} 480 2020 0 0 {name=C12 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 480 1990 0 0 {name=l151 lab=PM5}
C {devices/lab_pin.sym} 480 2050 0 0 {name=l152 lab=VSS}
C {devices/capa.sym} 640 2020 0 0 {name=C13 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 640 1990 0 0 {name=l153 lab=NM6}
C {devices/lab_pin.sym} 640 2050 0 0 {name=l154 lab=VSS}
C {devices/capa.sym} 800 2020 0 0 {name=C14 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 800 1990 0 0 {name=l155 lab=PM6}
C {devices/lab_pin.sym} 800 2050 0 0 {name=l156 lab=VSS}
C {devices/capa.sym} 960 2020 0 0 {name=C15 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 960 1990 0 0 {name=l157 lab=NM7}
C {devices/lab_pin.sym} 960 2050 0 0 {name=l158 lab=VSS}
C {devices/capa.sym} 1120 2020 0 0 {name=C16 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 1120 1990 0 0 {name=l159 lab=PM7}
C {devices/lab_pin.sym} 1120 2050 0 0 {name=l160 lab=VSS}
C {devices/capa.sym} 0 2180 0 0 {name=C17 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 0 2150 0 0 {name=l161 lab=NM8}
C {devices/lab_pin.sym} 0 2210 0 0 {name=l162 lab=VSS}
C {devices/capa.sym} 160 2180 0 0 {name=C18 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 160 2150 0 0 {name=l163 lab=PM8}
C {devices/lab_pin.sym} 160 2210 0 0 {name=l164 lab=VSS}
