* fwdclk analog core: every block of the loop and the output path

.subckt fwdclk REF EN BAND3 BAND2 BAND1 BAND0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 NB2 NB1 NB0 NA1 NA0
+ FORCE SEL1 SEL0 DUMP WCLR OUTEN BYPASS CLK_OUT FDIV FP WIDE HOLDUP HOLDDN VCTRL VDD VSS

* bias
xbias EN NBIAS PBIAS VDD VSS bias

* detector, pump and filter
xpfd REF FDIV UP UPB DN DNB WIDE WCLR VDD VSS pfd
xcp UP UPB DN DNB HOLDUP HOLDDN DUMP TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 NBIAS VCTRL VDD VSS cp
xlpf VCTRL VZ FORCE SEL1 SEL0 HOLDUP HOLDDN NBIAS VDD VSS lpf

* ring and divider
xvco VCTRL BAND3 BAND2 BAND1 BAND0 EN NBIAS CK CKB OCK VDD VSS vco
xpsc CK CKB MC FP VDD VSS prescaler
xswc FP NB2 NB1 NB0 NA1 NA0 MC FDIV VDD VSS swallow

* output path, retime cleared while the ring is off
xoff EN RINGOFF VDD VSS top_inv
xret OCK OUTEN ENV RINGOFF VDD VSS retime
xout OCK REF ENV BYPASS CLK_OUT VDD VSS outbuf
.ends fwdclk
