* three-stage current-starved ring with a 15-segment band bank per stage

.subckt vco VCTRL BAND3 BAND2 BAND1 BAND0 EN NBIAS CK CKB OCK VDD VSS

* NBIAS is left unconnected. The V-I converter makes its own current, VCTRL over a resistor plus a
* floor from a diode near its zero temperature coefficient, so that a band keeps its frequency at each
* ladder tap over supply and temperature.

* bias and band code
xvi VCTRL EN PB NB VDD VSS vco_vi
xdecode BAND3 BAND2 BAND1 BAND0 T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 VDD VSS vco_decode

* ring
* Only the first stage sees EN, so a disabled ring rests with RING1 high, RING2 low and RING3 high.
xstage1 RING3 EN PB NB T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 RING1 VDD VSS vco_stage
xstage2 RING1 VDD PB NB T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 RING2 VDD VSS vco_stage
xstage3 RING2 VDD PB NB T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 RING3 VDD VSS vco_stage

* clock outputs, CK low while disabled
xsplit RING2 CK CKB VDD VSS vco_split

* The output path takes its clock from RING1 through a copy of the splitter's input inverter, so that CK and CKB
* carry the prescaler alone and RING1 carries the load of RING2. OCK rests low while disabled, as CK does.
xtap RING1 OCK VDD VSS vco_tap

.ends vco
