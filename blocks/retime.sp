* two stages because D comes from the REF domain at any phase, so a late first stage resolves before ENV moves
.subckt retime CK D Q CLR VDD VSS
Xfirst CK D SETTLE CLR VDD VSS ret_dff
Xsecond CK SETTLE Q CLR VDD VSS ret_dff
.ends retime
