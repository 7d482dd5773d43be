.subckt bias EN NBIAS PBIAS VDD VSS
xbeta EN NCORE VREF VDD VSS bias_beta
xvr EN NCORE VREF NBIAS PBIAS VDD VSS bias_vr
.ends bias
