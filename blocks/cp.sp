* current-steering charge pump, Icp = Iu (24 + TRIM)

.subckt cp UP UPB DN DNB HOLDUP HOLDDN DUMP TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 NBIAS VCTRL VDD VSS

* source bias, 32 replicas so that UP matches DN by averaging
* the replicas are drawn inside cp_mirror with m=32, so it is placed once
xbias NBIAS PB VDD VSS cp_mirror

* trim selects
xtrim4 TRIM4 NBIAS PB NG4 PG4 VDD VSS cp_trimbit
xtrim3 TRIM3 NBIAS PB NG3 PG3 VDD VSS cp_trimbit
xtrim2 TRIM2 NBIAS PB NG2 PG2 VDD VSS cp_trimbit
xtrim1 TRIM1 NBIAS PB NG1 PG1 VDD VSS cp_trimbit
xtrim0 TRIM0 NBIAS PB NG0 PG0 VDD VSS cp_trimbit

* 24 fixed units
xfix NBIAS PB SN SP VDD VSS cp_unit24

* trimmed units, 16 8 4 2 1
xb4 NG4 PG4 SN SP VDD VSS cp_unit16
xb3 NG3 PG3 SN SP VDD VSS cp_unit8
xb2 NG2 PG2 SN SP VDD VSS cp_unit4
xb1 NG1 PG1 SN SP VDD VSS cp_unit2
xb0 NG0 PG0 SN SP VDD VSS cp_unit

* steering
xsteer UP UPB DN DNB HOLDUP HOLDDN DUMP SP SN DMP VCTRL VDD VSS cp_steer

* dump amplifier
* the 24 input slices are drawn inside cp_ampslice with m=24, so it is placed once
xslice VCTRL DMP TN TP AN X F1 F2 VDD VSS cp_ampslice
xamp X DMP TN TP NBIAS PB VDD VSS cp_amp
.ends cp
