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
T {the 24 fixed unit sinks and sources of Iu, gates on NBIAS and PB} -500 -380 0 0 0.25 0.25 {}
T {the 24 units are drawn once with m=24, since they share every gate and rail} -500 -350 0 0 0.25 0.25 {}
C {devices/nfet.sym} 0 0 0 0 {name=N1 model=nmos_rvt l=40n nfin=1 m=24}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=NM}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=NG}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {l = 40n as the NBIAS diode, one fin} -60 45 0 0 0.18 0.18 {}
C {devices/nfet.sym} 320 0 0 0 {name=N2 model=nmos_rvt l=40n nfin=2 m=24}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l5 lab=SN}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=NG}
C {devices/lab_pin.sym} 340 30 0 1 {name=l7 lab=NM}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8 lab=VSS}
T {two fins on top set Iu near 1.5 uA with 0.14 V headroom} 260 45 0 0 0.18 0.18 {}
C {devices/pfet.sym} 640 0 0 0 {name=N3 model=pmos_rvt l=40n nfin=2 m=24}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 lab=PG}
C {devices/lab_pin.sym} 660 30 0 1 {name=l11 lab=PM}
C {devices/lab_pin.sym} 660 0 0 1 {name=l12 lab=VDD}
T {two fins, the pmos needs lower inversion for headroom} 580 45 0 0 0.18 0.18 {}
C {devices/pfet.sym} 960 0 0 0 {name=N4 model=pmos_rvt l=40n nfin=4 m=24}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l13 lab=PM}
C {devices/lab_pin.sym} 940 0 0 0 {name=l14 lab=PG}
C {devices/lab_pin.sym} 980 30 0 1 {name=l15 lab=SP}
C {devices/lab_pin.sym} 980 0 0 1 {name=l16 lab=VDD}
T {four fins on top, same ratio as the sink} 900 45 0 0 0.18 0.18 {}
C {devices/capa.sym} 0 320 0 0 {name=C1 value="\{0.15f*wire\}" m=24}
C {devices/lab_pin.sym} 0 290 0 0 {name=l17 lab=NM}
C {devices/lab_pin.sym} 0 350 0 0 {name=l18 lab=VSS}
C {devices/capa.sym} 160 320 0 0 {name=C2 value="\{0.15f*wire\}" m=3}
C {devices/lab_pin.sym} 160 290 0 0 {name=l19 lab=SN}
C {devices/lab_pin.sym} 160 350 0 0 {name=l20 lab=VSS}
C {devices/capa.sym} 320 320 0 0 {name=C3 value="\{0.15f*wire\}" m=24}
C {devices/lab_pin.sym} 320 290 0 0 {name=l21 lab=PM}
C {devices/lab_pin.sym} 320 350 0 0 {name=l22 lab=VSS}
C {devices/capa.sym} 480 320 0 0 {name=C4 value="\{0.15f*wire\}" m=3}
C {devices/lab_pin.sym} 480 290 0 0 {name=l23 lab=SP}
C {devices/lab_pin.sym} 480 350 0 0 {name=l24 lab=VSS}
T {NM and PM are private to each unit, so their loads carry m=24} -60 380 0 0 0.18 0.18 {}
T {SN and SP carry one load for each group of eight, m=3} -60 405 0 0 0.18 0.18 {}
