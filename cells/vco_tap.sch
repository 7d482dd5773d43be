v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=IN}
C {devices/opin.sym} -300 40 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -300 80 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=VSS}
C {devices/pfet.sym} 0 0 0 0 {name=N1 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=x}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {devices/nfet.sym} 420 0 0 0 {name=N2 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 440 30 0 1 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=IN}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l7 lab=x}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 lab=VSS}
T {2/2 fins, so that the input switches near mid-swing on the slow ring edges} -60 50 0 0 0.18 0.18 {}
C {devices/pfet.sym} 840 0 0 0 {name=N3 model=pmos_rvt l=20n nfin=3}
C {devices/lab_pin.sym} 860 30 0 1 {name=l9 lab=y}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 lab=x}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 860 0 0 1 {name=l12 lab=VDD}
C {devices/nfet.sym} 1260 0 0 0 {name=N4 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l14 lab=x}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l15 lab=y}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l16 lab=VSS}
T {a third inversion, so that OCK rests low while the ring is disabled, because the retime flop clears ENV only through its slave, which is open while its clock is low} 780 50 0 0 0.18 0.18 {}
C {devices/pfet.sym} 840 200 0 0 {name=N5 model=pmos_rvt l=20n nfin=8}
C {devices/lab_pin.sym} 860 230 0 1 {name=l21 lab=OUT}
C {devices/lab_pin.sym} 820 200 0 0 {name=l22 lab=y}
C {devices/lab_pin.sym} 860 170 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 860 200 0 1 {name=l24 lab=VDD}
C {devices/nfet.sym} 1260 200 0 0 {name=N6 model=nmos_rvt l=20n nfin=4}
C {devices/lab_pin.sym} 1280 230 0 1 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 1240 200 0 0 {name=l26 lab=y}
C {devices/lab_pin.sym} 1280 170 0 1 {name=l27 lab=OUT}
C {devices/lab_pin.sym} 1280 200 0 1 {name=l28 lab=VSS}
T {driver for the retime flop and output lane, its pull-up at 8 fins to take back the point of high time that the output buffer adds} 780 250 0 0 0.18 0.18 {}
C {devices/capa.sym} 1680 0 0 0 {name=C1 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 1680 -30 0 1 {name=l17 lab=x}
C {devices/lab_pin.sym} 1680 30 0 1 {name=l18 lab=VSS}
C {devices/capa.sym} 2100 0 0 0 {name=C2 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 2100 -30 0 1 {name=l19 lab=y}
C {devices/lab_pin.sym} 2100 30 0 1 {name=l20 lab=VSS}
C {devices/capa.sym} 2520 0 0 0 {name=C3 value="\{0.15f*wire\}"}
C {devices/lab_pin.sym} 2520 -30 0 1 {name=l29 lab=OUT}
C {devices/lab_pin.sym} 2520 30 0 1 {name=l30 lab=VSS}
C {devices/pfet.sym} 0 400 0 0 {name=N7 model=pmos_rvt l=20n nfin=6}
C {devices/lab_pin.sym} 20 430 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} -20 400 0 0 {name=l32 lab=IN}
C {devices/lab_pin.sym} 20 370 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 20 400 0 1 {name=l34 lab=VDD}
T {dummy gate, so that RING1 carries the 8/2 fins of the splitter input on RING2} -60 450 0 0 0.18 0.18 {}
