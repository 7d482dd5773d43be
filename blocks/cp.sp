* current-steering charge pump, Icp = Iu (24 + TRIM)

.subckt cp UP UPB DN DNB HOLDUP HOLDDN DUMP TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 NBIAS VCTRL VDD VSS

* source bias, 32 replicas so that UP matches DN by averaging
xbias1 NBIAS PB VDD VSS cp_mirror
xbias2 NBIAS PB VDD VSS cp_mirror
xbias3 NBIAS PB VDD VSS cp_mirror
xbias4 NBIAS PB VDD VSS cp_mirror
xbias5 NBIAS PB VDD VSS cp_mirror
xbias6 NBIAS PB VDD VSS cp_mirror
xbias7 NBIAS PB VDD VSS cp_mirror
xbias8 NBIAS PB VDD VSS cp_mirror
xbias9 NBIAS PB VDD VSS cp_mirror
xbias10 NBIAS PB VDD VSS cp_mirror
xbias11 NBIAS PB VDD VSS cp_mirror
xbias12 NBIAS PB VDD VSS cp_mirror
xbias13 NBIAS PB VDD VSS cp_mirror
xbias14 NBIAS PB VDD VSS cp_mirror
xbias15 NBIAS PB VDD VSS cp_mirror
xbias16 NBIAS PB VDD VSS cp_mirror
xbias17 NBIAS PB VDD VSS cp_mirror
xbias18 NBIAS PB VDD VSS cp_mirror
xbias19 NBIAS PB VDD VSS cp_mirror
xbias20 NBIAS PB VDD VSS cp_mirror
xbias21 NBIAS PB VDD VSS cp_mirror
xbias22 NBIAS PB VDD VSS cp_mirror
xbias23 NBIAS PB VDD VSS cp_mirror
xbias24 NBIAS PB VDD VSS cp_mirror
xbias25 NBIAS PB VDD VSS cp_mirror
xbias26 NBIAS PB VDD VSS cp_mirror
xbias27 NBIAS PB VDD VSS cp_mirror
xbias28 NBIAS PB VDD VSS cp_mirror
xbias29 NBIAS PB VDD VSS cp_mirror
xbias30 NBIAS PB VDD VSS cp_mirror
xbias31 NBIAS PB VDD VSS cp_mirror
xbias32 NBIAS PB VDD VSS cp_mirror

* trim selects
xtrim4 TRIM4 NBIAS PB NG4 PG4 VDD VSS cp_trimbit
xtrim3 TRIM3 NBIAS PB NG3 PG3 VDD VSS cp_trimbit
xtrim2 TRIM2 NBIAS PB NG2 PG2 VDD VSS cp_trimbit
xtrim1 TRIM1 NBIAS PB NG1 PG1 VDD VSS cp_trimbit
xtrim0 TRIM0 NBIAS PB NG0 PG0 VDD VSS cp_trimbit

* 24 fixed units
xfix1 NBIAS PB SN SP VDD VSS cp_unit8
xfix2 NBIAS PB SN SP VDD VSS cp_unit8
xfix3 NBIAS PB SN SP VDD VSS cp_unit8

* trimmed units, 16 8 4 2 1
xb4u1 NG4 PG4 SN SP VDD VSS cp_unit8
xb4u2 NG4 PG4 SN SP VDD VSS cp_unit8
xb3u1 NG3 PG3 SN SP VDD VSS cp_unit8
xb2u1 NG2 PG2 SN SP VDD VSS cp_unit
xb2u2 NG2 PG2 SN SP VDD VSS cp_unit
xb2u3 NG2 PG2 SN SP VDD VSS cp_unit
xb2u4 NG2 PG2 SN SP VDD VSS cp_unit
xb1u1 NG1 PG1 SN SP VDD VSS cp_unit
xb1u2 NG1 PG1 SN SP VDD VSS cp_unit
xb0u1 NG0 PG0 SN SP VDD VSS cp_unit

* steering
xsteer UP UPB DN DNB HOLDUP HOLDDN DUMP SP SN DMP VCTRL VDD VSS cp_steer

* dump amplifier
xslice1 VCTRL DMP TN TP AN X F1 F2 VDD VSS cp_ampslice
xslice2 VCTRL DMP TN TP AN X F1 F2 VDD VSS cp_ampslice
xslice3 VCTRL DMP TN TP AN X F1 F2 VDD VSS cp_ampslice
xslice4 VCTRL DMP TN TP AN X F1 F2 VDD VSS cp_ampslice
xslice5 VCTRL DMP TN TP AN X F1 F2 VDD VSS cp_ampslice
xslice6 VCTRL DMP TN TP AN X F1 F2 VDD VSS cp_ampslice
xslice7 VCTRL DMP TN TP AN X F1 F2 VDD VSS cp_ampslice
xslice8 VCTRL DMP TN TP AN X F1 F2 VDD VSS cp_ampslice
xslice9 VCTRL DMP TN TP AN X F1 F2 VDD VSS cp_ampslice
xslice10 VCTRL DMP TN TP AN X F1 F2 VDD VSS cp_ampslice
xslice11 VCTRL DMP TN TP AN X F1 F2 VDD VSS cp_ampslice
xslice12 VCTRL DMP TN TP AN X F1 F2 VDD VSS cp_ampslice
xslice13 VCTRL DMP TN TP AN X F1 F2 VDD VSS cp_ampslice
xslice14 VCTRL DMP TN TP AN X F1 F2 VDD VSS cp_ampslice
xslice15 VCTRL DMP TN TP AN X F1 F2 VDD VSS cp_ampslice
xslice16 VCTRL DMP TN TP AN X F1 F2 VDD VSS cp_ampslice
xslice17 VCTRL DMP TN TP AN X F1 F2 VDD VSS cp_ampslice
xslice18 VCTRL DMP TN TP AN X F1 F2 VDD VSS cp_ampslice
xslice19 VCTRL DMP TN TP AN X F1 F2 VDD VSS cp_ampslice
xslice20 VCTRL DMP TN TP AN X F1 F2 VDD VSS cp_ampslice
xslice21 VCTRL DMP TN TP AN X F1 F2 VDD VSS cp_ampslice
xslice22 VCTRL DMP TN TP AN X F1 F2 VDD VSS cp_ampslice
xslice23 VCTRL DMP TN TP AN X F1 F2 VDD VSS cp_ampslice
xslice24 VCTRL DMP TN TP AN X F1 F2 VDD VSS cp_ampslice
xamp X DMP TN TP NBIAS PB VDD VSS cp_amp
.ends cp
